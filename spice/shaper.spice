* shaper: third-order sallen-key low-pass with a gain of 2.2 around a two-stage miller amplifier

.subckt shaper_inverter in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter, the code is static
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
.ends shaper_inverter

.subckt shaper m vbls s feedback peaking1 peaking0 ib vdd vss

* sallen-key network
* the four network capacitors (xc1, xc2, xc3, xcf) scale together to move the peaking time; each is half
* fixed, with a half that peaking1 switches out and a quarter that peaking0 switches out, so codes 0 to 3
* give 1.25, 1, 0.75 and 0.5 of it and code 1 is the typical network
XR1 m first vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kOhm, keeps the current drawn from m near 2.5 uA at full scale
XC1 first vss sky130_fd_pr__cap_mim_m3_1 w=10.87 l=10.87 ; 243 fF fixed of 486 fF, 315 ns peaking with a 195 ns multiplier tail
XC1H first first_high sky130_fd_pr__cap_mim_m3_1 w=10.87 l=10.87 ; 243 fF, out with peaking1
XC1L first first_low sky130_fd_pr__cap_mim_m3_1 w=7.63 l=7.63 ; 122 fF, out with peaking0
XR2 first second vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kOhm, equal to xr1
XC2 second feedback sky130_fd_pr__cap_mim_m3_1 w=6.26 l=6.26 ; 83 fF fixed of 165 fF, sets the q of the complex pair with the gain
XC2H second second_high sky130_fd_pr__cap_mim_m3_1 w=6.26 l=6.26 ; 83 fF, out with peaking1
XC2L second second_low sky130_fd_pr__cap_mim_m3_1 w=4.37 l=4.37 ; 41 fF, out with peaking0
XR3 second plus vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kOhm, equal to xr1
XC3 plus vss sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 ; 108 fF fixed of 216 fF
XC3H plus plus_high sky130_fd_pr__cap_mim_m3_1 w=7.18 l=7.18 ; 108 fF, out with peaking1
XC3L plus plus_low sky130_fd_pr__cap_mim_m3_1 w=5.03 l=5.03 ; 54 fF, out with peaking0

* gain network
XRF1 feedback gain_f1 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; rf is six units and rg five, so k = 2.2 from the ratio alone
XRF2 gain_f1 gain_f2 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRF3 gain_f2 gain_f3 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRF4 gain_f3 gain_f4 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRF5 gain_f4 gain_f5 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRF6 gain_f5 minus vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRG1 minus gain_g1 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; 295 kOhm in all, under 1.5 uA from vbls at full scale
XRG2 gain_g1 gain_g2 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRG3 gain_g2 gain_g3 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRG4 gain_g3 gain_g4 vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XRG5 gain_g4 vbls vss sky130_fd_pr__res_high_po w=0.35 l=26 ; unit
XCF feedback minus sky130_fd_pr__cap_mim_m3_1 w=8.78 l=8.78 ; 160 fF fixed of 320 fF, lowers the noise gain above the band
XCFH minus minus_high sky130_fd_pr__cap_mim_m3_1 w=8.78 l=8.78 ; 160 fF, out with peaking1
XCFL minus minus_low sky130_fd_pr__cap_mim_m3_1 w=6.16 l=6.16 ; 80 fF, out with peaking0

* capacitor switches, nmos only because every network node rests near 0.7 V and the pulse runs down from it.
* a grounded piece is switched at vss and a floating one at s; a piece that is out is shorted across, so its
* free plate follows the network node instead of floating and never falls below vss to open the off switch.
* Switching a piece out keeps the network's charge, and switching one in draws it from the node, so the
* pieces are in while the code is low, as the logic's outputs are before its reset.
XIH peaking1 keep1 vdd vss shaper_inverter
XIL peaking0 keep0 vdd vss shaper_inverter
XS1H first_high keep1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; about 1 kOhm, a pole near 600 MHz with its piece
XS1L first_low keep0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xs1h
XS3H plus_high keep1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xs1h
XS3L plus_low keep0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xs1h
XS2H second_high keep1 feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; some 2 kOhm at 0.7 V
XS2L second_low keep0 feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xs2h
XSFH minus_high keep1 feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xs2h
XSFL minus_low keep0 feedback vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as xs2h
XH1H first_high peaking1 first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short of a piece that is out, minimum size, since its gate capacitance stays on the node
XH1L first_low peaking0 first vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short
XH3H plus_high peaking1 plus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short
XH3L plus_low peaking0 plus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short
XH2H second_high peaking1 second vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short
XH2L second_low peaking0 second vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short
XHFH minus_high peaking1 minus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short
XHFL minus_low peaking0 minus vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short

* bias
XMNB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA, holds ib near 0.64 V
XMNM pbias ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; equal to xmnb
XMPB pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; unit of the pmos mirrors
XRP pbias pgate vss sky130_fd_pr__res_high_po w=0.35 l=200 ; 200 kOhm, keeps the noise of the bias branch out of the shaping band
XCP pgate vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF, 0.2 us with xrp, returned to vss so that the mirrors start fully on at power-up

* input stage
XMT tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=16 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 16 uA, restores the loop bandwidth that the pair capacitance takes
XM1 mirror minus tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58 ; lvt for headroom at ss_cold, area for offset; larger slows the peaking at ss_cold past 400 ns
XM2 stage1 plus tail tail sky130_fd_pr__pfet_01v8_lvt w=240 l=2 ad=69.6 as=69.6 pd=480.58 ps=480.58 ; equal to xm1
XM3 mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; area for offset and 1/f noise, w/l holds its vgs at that of xm5
XM4 stage1 mirror vss vss sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; equal to xm3

* output stage
XM5 s stage1 vss vss sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; its gate sits near the mirror voltage at 20 uA, little systematic offset
XM6 s pgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=1 m=20 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 20 uA

* compensation
XRZ stage1 zero vss sky130_fd_pr__res_high_po w=0.35 l=8 ; 10 kOhm, moves the miller zero into the left half plane, low enough to add phase at the crossover: 4.5 kOhm left 59 deg with code 0 at ff_hot
XCC zero s sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 ; 400 fF
XCL s vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF, limits the bandwidth of the output stage noise

* wire load estimates
cw_s s vss 10f ; wire load estimate
cw_stage1 stage1 vss 5f ; wire load estimate
cw_plus plus vss 5f ; wire load estimate
cw_minus minus vss 5f ; wire load estimate

.ends shaper

