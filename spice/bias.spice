* bias: beta multiplier, references, replica currents and bias_ok

.subckt bias vref vbl vbls vtop ivg iin ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer bias_ok cal hold vdd vss

* beta multiplier in weak inversion, 1 uA
XMN1 nref nref vss vss sky130_fd_pr__nfet_01v8 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; weak inversion at 1 uA so the current follows kT/q over rb
XMN2 pgate nref degen vss sky130_fd_pr__nfet_01v8 w=160 l=2 ad=46.4 as=46.4 pd=320.58 ps=320.58 ; eight times mn1, ln 8 sets the drop on rb
XRB degen vss vss sky130_fd_pr__res_high_po w=0.35 l=70 ; 70 kOhm, 1 uA at tt
XMP1 pgate pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; mirror reference, long for output resistance
XMP2 nref pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; equal to mp1

* start-up
XMS1 start vss start_mid1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; weak pull-up of three in series, near 0.1 uA
XMS4 start_mid1 vss start_mid2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up
XMS5 start_mid2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pull-up
XMS2 start nref vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; half the reference, overrides the pull-up once running
XMS3 pgate start vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; kicks the pmos gate low from the zero-current state
XCS vdd start sky130_fd_pr__cap_mim_m3_1 w=5 l=5 ; lifts start with a fast supply ramp, before the pull-up can

* block currents
XMO1 ib_csa pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 2 uA
XMO2 ib_mult pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 uA
XMO3 ib_shaper pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 uA
XMO4 ib_disc pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 uA
XMO5 ib_trim pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 uA
XMO7 ib_timer pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 uA

* reference string: a diode for the falling part, resistors for the rising part. 20 uA keeps it stiff
* against the nanoamperes that the vg replica and the held csa draw from vtop while the SCFET gate
* settles: at 2 uA those moved vtop, vbl and vref by several mV during the search at ss_cold
XMO6 vtop pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 m=10 ; ten 2 uA units into the string
XRS1 vtop vbl_raw vss sky130_fd_pr__res_high_po w=0.35 l=74 m=10 ; vtop - vbl, 0.15 V
XRS2 vbl_raw vref_raw vss sky130_fd_pr__res_high_po w=0.35 l=49 m=10 ; vbl - vref, 0.10 V
XRS3 vref_raw string_foot vss sky130_fd_pr__res_high_po w=0.35 l=44 m=10 ; puts vref 0.09 V above the diode
XMSD string_foot string_foot vss vss sky130_fd_pr__nfet_01v8 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=10 ; weak inversion, its falling vgs flattens the string over temperature
XCT vtop vss sky130_fd_pr__cap_mim_m3_1 w=15 l=15 ; holds vtop while the hold switch charges node a

* quiet references, filters bypassed until bias_ok and while cal is high: the string still moves for
* some 3 us after bias_ok, the filters settle with 6 us, and the discriminator's threshold node, switched
* from vth to vbl when a search starts, moved the filtered vbl by up to 1 mV
XMF1 nor_mid references_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor gate
XMF2 filters_nor cal nor_mid vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; nor gate
XMF3 filters_nor references_hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor gate
XMF4 filters_nor cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nor gate
XMF5 filters_hold filters_nor vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverter
XMF6 filters_hold filters_nor vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
* 2 MOhm and 3 pF leave the filters' resistors under 3% of the output noise; 500 kOhm and 2 pF left 15%
XRFR1 vref_raw vref_f1 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; one of four 500 kOhm pieces
XRFR2 vref_f1 vref_f2 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; filter piece
XRFR3 vref_f2 vref_f3 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; filter piece
XRFR4 vref_f3 vref vss sky130_fd_pr__res_high_po w=0.35 l=500 ; filter piece
XCFR vref vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 3 pF, corner near 27 kHz
XSFR vref_raw filters_hold vref vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bypass for a fast start and a settled vref while cal is high; as xsfb, 0.42 um left some draws nearly off at ss_cold
XRFB1 vbl_raw vbl_f1 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; one of four 500 kOhm pieces
XRFB2 vbl_f1 vbl_f2 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; filter piece
XRFB3 vbl_f2 vbl_f3 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; filter piece
XRFB4 vbl_f3 vbl vss sky130_fd_pr__res_high_po w=0.35 l=500 ; filter piece
XCFB vbl vss sky130_fd_pr__cap_mim_m3_1 w=38 l=38 ; 3 pF
XSFB vbl_raw filters_hold vbl vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; bypass for a fast start and a settled, stiff vbl while cal is high; near 0.7 V its gate drive is small, and at ss_cold 0.42 um left some mismatch draws nearly off (row filter_bypass)

* vbls buffer: two-stage follower, stiff up to a few MHz for the gain network's current
XMB1 buffer_tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=64 l=2 ad=18.56 as=18.56 pd=128.58 ps=128.58 ; 4 uA tail
XMB2 buffer_mirror vbls buffer_tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; lvt pair for headroom at vbl, large because its offset reaches s times k - 1; 48/2 left 216 e- of untrimmed sigma at tt
XMB3 buffer_out1 vbl buffer_tail vdd sky130_fd_pr__pfet_01v8_lvt w=96 l=2 ad=27.84 as=27.84 pd=192.58 ps=192.58 ; equal to mb2
XMB4 buffer_mirror buffer_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; mirror load, long and in strong inversion for a small offset
XMB5 buffer_out1 buffer_mirror vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; equal to mb4
XMB6 vbls buffer_out1 vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; second stage at the density of mb4, for a balanced offset
XMB7 vbls pgate vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=2 ad=37.12 as=37.12 pd=256.58 ps=256.58 ; 8 uA, sources the gain network's current
XCB buffer_out1 buffer_zero sky130_fd_pr__cap_mim_m3_1 w=12 l=12 ; 0.3 pF miller capacitor, near 30 MHz of gain-bandwidth
XRZ buffer_zero vbls vss sky130_fd_pr__res_high_po w=0.35 l=5 ; nulling resistor near 1/gm of mb6

* replica and input currents
XMR2 nano nref nano_mid1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; three in series near 1/500 of mn1, 2 nA
XMR7 nano_mid1 nref nano_mid2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit, l of 20 fails to converge at ss
XMR8 nano_mid2 nref vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMR3 nano nano vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; turns the nano current round
XMR4 pico nano vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to mr3
XMR5 pico pico vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; short units keep the gate area on pico to a fifth of 0.42/4 units', so 2 nA settles it in a few us
* nano held low until the supply and current are up, so both mirrors settle from the side where their diodes are fast
XMRK nano settle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; start kick
* while the csa is held, a second sink on vg pulls the replica loop down from where the supply ramp
* coupled the gate, so the gate waits under its rest level and rises to it, the fast direction, at release
XMRB1 ivg nref boost vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; about 4 nA, twice the replica current
XMRB2 boost hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; on while hold is high
XMR1 ivg pico vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 m=14 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; equal to mr5, the vg replica current
XMR6 iin pico vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; one long unit sinks about the replica unit current, so node a rests near vtop; a series chain had inner nodes that took 100 us to settle

* supply detector, about 1.5 V
XMD1 supply_tap supply_tap vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a diode at 6 nA/sq drops about 0.78 V, so the tap reaches vbl near 1.5 V; small so the tap falls fast once the sink runs
XMD2 supply_tap nref vss vss sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.05 uA from the multiplier, so the tap stays low while the references are still rising
XMC1 detect_tail pgate vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 1 uA tail
XMC2 detect_mirror vbl detect_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; comparator pair
XMC3 detect_out supply_tap detect_tail vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; comparator pair
XMC4 detect_mirror detect_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
XMC5 detect_out detect_mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; detect_out low once the tap is above vbl
XMC6 supply_ok detect_out vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
XMC7 supply_ok detect_out vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter

* bias_ok: current up and supply in range
XMK0 current_sense pgate vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=2 ad=9.28 as=9.28 pd=64.58 ps=64.58 ; 2 uA against the sink below
XMK10 current_sense vdd current_sink1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; eight long nmos in series with their gates on vdd sink well under 1 uA, and hold current_sense low while the multiplier is off
XMK11 current_sink1 vdd current_sink2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMK12 current_sink2 vdd current_sink3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMK13 current_sink3 vdd current_sink4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMK14 current_sink4 vdd current_sink5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMK15 current_sink5 vdd current_sink6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMK16 current_sink6 vdd current_sink7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMK17 current_sink7 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; series unit
XMK1 current_low current_sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
XMK2 current_low current_sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
XMK18 current_ok current_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
XMK19 current_ok current_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
XMK3 settle current_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nand gate
XMK4 settle supply_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nand gate
XMK5 settle current_ok nand_mid vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nand gate, series nmos
XMK6 nand_mid supply_ok vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nand gate, series nmos

* bias_ok about 2 us after both conditions hold, cleared at once when either fails
XMT1 timer settle vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; empties the timer
XMT2 timer pgate timer_limit vdd sky130_fd_pr__pfet_01v8 w=1.6 l=2 ad=0.464 as=0.464 pd=4.38 ps=4.38 ; 0.1 uA charges the timer
XMT5 timer_limit vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; caps the charge current while the start-up pulls pgate low
XCT2 timer vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 ; 200 fF, about 2 us to the inverter threshold
XMT3 references_hold timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter, high until the timer runs out
XMT4 references_hold timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
XCT3 vdd references_hold sky130_fd_pr__cap_mim_m3_1 w=3 l=3 ; keeps references_hold up with the supply at power-up
XMK7 bias_ok references_hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; output inverter
XMK8 bias_ok references_hold vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; strong pull-down holds bias_ok low at a low supply

* wire load estimates
cw1 pgate vss 20f ; wire load estimate
cw2 vbl vss 10f ; wire load estimate
cw3 vref vss 10f ; wire load estimate
cw4 vbls vss 10f ; wire load estimate

.ends bias
