* trim_dac: sign-magnitude current sinks steered into the discriminator loads

.subckt trim_dac_inv in out vdd vss
Xp out in vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; minimum logic
Xn out in vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
.ends

.subckt trim_dac_nor2 a b out vdd vss
Xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; stacked pair, twice the inverter width
Xpb out b mid vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.49 as=0.49 pd=3.94 ps=3.94 ; stacked pair, twice the inverter width
Xna out a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
Xnb out b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum logic
.ends

* exactly one switch of a set is on, so a sink always has a path
.subckt trim_dac_steer sink to_p to_n dump outp outn vdd vss
Xp outp to_p sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; under 1 ua, minimum switch
Xn outn to_n sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; under 1 ua, minimum switch
Xd vdd dump sink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; under 1 ua, minimum switch
.ends

.subckt trim_dac trim4 trim3 trim2 trim1 trim0 cal outp outn ib vdd vss

* decoding
Xinv_sign trim4 sign_b vdd vss trim_dac_inv
Xinv3 trim3 bit3_b vdd vss trim_dac_inv
Xinv2 trim2 bit2_b vdd vss trim_dac_inv
Xinv1 trim1 bit1_b vdd vss trim_dac_inv
Xinv0 trim0 bit0_b vdd vss trim_dac_inv
Xinv_cal cal cal_b vdd vss trim_dac_inv
Xp3 bit3_b sign_b p3 vdd vss trim_dac_nor2
Xn3 bit3_b trim4 n3 vdd vss trim_dac_nor2
Xp2 bit2_b sign_b p2 vdd vss trim_dac_nor2
Xn2 bit2_b trim4 n2 vdd vss trim_dac_nor2
Xp1 bit1_b sign_b p1 vdd vss trim_dac_nor2
Xn1 bit1_b trim4 n1 vdd vss trim_dac_nor2
Xp0 bit0_b sign_b p0 vdd vss trim_dac_nor2
Xn0 bit0_b trim4 n0 vdd vss trim_dac_nor2

* the half unit goes to the side opposite the sign
Xp_half cal_b trim4 p_half vdd vss trim_dac_nor2
Xn_half cal_b sign_b n_half vdd vss trim_dac_nor2

* reference, 18 units for 1 ua at the ib pin, so a unit is 56 na: 20 units left a range of 3.3 sigma of the
* untrimmed offset at tt, and 16 units a half lsb of 75 e- at ss_cold, over the 71 e- that the threshold allows
Xref00 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref01 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref02 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref03 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref04 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref05 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref06 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref07 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref08 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref09 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref10 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref11 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref12 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref13 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref14 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref15 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref16 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device
Xref17 ib ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; unit device

* binary-weighted sinks, one instance per unit
Xunit0 sink0 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit1_a sink1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit1_b sink1 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit2_a sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit2_b sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit2_c sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit2_d sink2 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_a sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_b sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_c sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_d sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_e sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_f sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_g sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xunit3_h sink3 ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; long unit for 1% matching
Xhalf_top sink_half ib half_mid vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units in series make a half unit
Xhalf_bottom half_mid ib vss vss sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; two units in series make a half unit

* steering, an unused sink dumps into vdd and stays on
Xsteer0 sink0 p0 n0 bit0_b outp outn vdd vss trim_dac_steer
Xsteer1 sink1 p1 n1 bit1_b outp outn vdd vss trim_dac_steer
Xsteer2 sink2 p2 n2 bit2_b outp outn vdd vss trim_dac_steer
Xsteer3 sink3 p3 n3 bit3_b outp outn vdd vss trim_dac_steer
Xsteer_half sink_half p_half n_half cal_b outp outn vdd vss trim_dac_steer

* wiring
cw_outp outp vss 10f ; wire load estimate
cw_outn outn vss 10f ; wire load estimate
cw_gate ib vss 20f ; wire load estimate

.ends
