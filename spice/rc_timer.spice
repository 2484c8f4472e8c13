* rc_timer: a replica of the shaper's resistor and capacitor, timed against the clock at start-up

.subckt rc_timer_inverter in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum inverter
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum inverter
.ends rc_timer_inverter

.subckt rc_timer start elapsed ib vdd vss

* replica: ramp charged from start, emptied while start is low
XR1 start ramp1 vss sky130_fd_pr__res_high_po w=0.35 l=250 ; one of four 250 kOhm pieces, 1 MOhm with 2 pF crosses 3/4 of the supply after 2.8 us
XR2 ramp1 ramp2 vss sky130_fd_pr__res_high_po w=0.35 l=250 ; replica piece
XR3 ramp2 ramp3 vss sky130_fd_pr__res_high_po w=0.35 l=250 ; replica piece
XR4 ramp3 ramp vss sky130_fd_pr__res_high_po w=0.35 l=250 ; replica piece
XC ramp vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 ; 2 pF
XIR start start_n vdd vss rc_timer_inverter
XMR ramp start_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; empties 2 pF in some 50 ns, long for little leakage off the ramp

* 3/4 of the supply from the same resistor, so the crossing is ln 4 times rc at any supply
XRD1 vdd tap vss sky130_fd_pr__res_high_po w=0.35 l=500 ; 500 kOhm, 0.9 uA through the divider at 1.8 V
XRD2 tap tap1 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; three times xrd1 below the tap
XRD3 tap1 tap2 vss sky130_fd_pr__res_high_po w=0.35 l=500 ; divider piece
XRD4 tap2 vss vss sky130_fd_pr__res_high_po w=0.35 l=500 ; divider piece

* comparator: nmos pair for an input near 3/4 of the supply, output high once the ramp passes the tap
XMB ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA from the bias
XMT tail ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA tail
XM1 compare ramp tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a few mV of offset, some 10 ns of the ramp
XM2 mirror tap tail vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; equal to xm1
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; mirror load
XM4 compare mirror vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; compare falls once the ramp passes the tap
XIO compare elapsed vdd vss rc_timer_inverter

* wire load estimates
cw_ramp ramp vss 5f ; wire load estimate
cw_elapsed elapsed vss 5f ; wire load estimate

.ends rc_timer
