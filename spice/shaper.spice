* shaper: third-order sallen-key low-pass with a gain of 2.2 around a two-stage miller amplifier

.subckt shaper m vbls s feedback ib vdd vss

* sallen-key network
* the four network capacitors (xc1, xc2, xc3, xcf) scale together to move the peaking time
XR1 m first vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kOhm, keeps the current drawn from m near 2.5 uA at full scale
XC1 first vss sky130_fd_pr__cap_mim_m3_1 w=15.44 l=15.44 ; 486 fF, 315 ns peaking with a 195 ns multiplier tail
XR2 first second vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kOhm, equal to xr1
XC2 second feedback sky130_fd_pr__cap_mim_m3_1 w=8.92 l=8.92 ; 165 fF, sets the q of the complex pair with the gain
XR3 second plus vss sky130_fd_pr__res_high_po w=0.35 l=150 ; 150 kOhm, equal to xr1
XC3 plus vss sky130_fd_pr__cap_mim_m3_1 w=10.23 l=10.23 ; 216 fF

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
XCF feedback minus sky130_fd_pr__cap_mim_m3_1 w=12.49 l=12.49 ; 320 fF, lowers the noise gain above the band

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
XRZ stage1 zero vss sky130_fd_pr__res_high_po w=0.35 l=3 ; 4 kOhm, moves the miller zero into the left half plane
XCC zero s sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99 ; 400 fF
XCL s vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21 ; 1 pF, limits the bandwidth of the output stage noise

* wire load estimates
cw_s s vss 10f ; wire load estimate
cw_stage1 stage1 vss 5f ; wire load estimate
cw_plus plus vss 5f ; wire load estimate
cw_minus minus vss 5f ; wire load estimate

.ends shaper
