* scfet_array: csa feedback, eight copies for the charge multiplier, vg replica
.subckt scfet_array in a x vg vtop vdd vss

* every scfet has its body at its source, so no body effect lifts vsg and vg stays clear of vss at ss_cold,
* and the drain junction at in is reverse biased by only 0.25 V

* feedback unit
xcf in a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; 100 fF
xf1 f0 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; long and narrow, sets 20 pA at vsg near 0.56 V
xf2 in gate f0 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; sixteen times the w/l of xf1, cascodes it

* copies into x
xc1 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm11 c1 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm12 x gate c1 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2
xc2 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm21 c2 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm22 x gate c2 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2
xc3 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm31 c3 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm32 x gate c3 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2
xc4 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm41 c4 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm42 x gate c4 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2
xc5 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm51 c5 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm52 x gate c5 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2
xc6 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm61 c6 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm62 x gate c6 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2
xc7 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm71 c7 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm72 x gate c7 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2
xc8 x a sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 ; equal to xcf
xm81 c8 gate a a sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; equal to xf1
xm82 x gate c8 a sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; equal to xf2

* vg replica, 85 units from vtop
* a follower drives the unit gates from the replica drain, because a plain diode-connected replica
* settles with a 12 us time constant (its 1 nA charges 0.3 pF of gate); the follower brings it near 2 us
xr1 r0 gate vtop vtop sky130_fd_pr__pfet_01v8 w=0.5 l=4 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=85 mult=85 ; 85 times xf1, the ratio of the replica current to the input current of the bias
xr2 vg gate r0 vtop sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=85 mult=85 ; 85 times xf2
xb1 vdd vg gate vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; lvt for a low vgs, and no wider, because its gate loads vg and slows the replica loop
xb2 gate vtop vss vss sky130_fd_pr__nfet_01v8 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 0.2 to 0.8 uA follower load, pulls the large gate node down at power-up

.ends
