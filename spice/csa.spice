* csa: pmos-input folded-cascode charge amplifier with hold switches
.subckt csa in ref vtop out hold ib vdd vss

* bias
xnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 ; two 1 uA units, long for strong inversion
xnp pbias ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=2 mult=2 ; 2 uA into the pmos diode
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=2 mult=2 ; two 1 uA units for the tail
xpn ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA into the cascode bias
xnca ncas ncas nc0 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; density of the nmos cascodes
xncb nc0 ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode drop puts the fold near 0.48 V, above the sink vdsat
xnpc pcas ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1 uA out of the pmos cascode bias
xpca pcas pcas pc0 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; density of the pmos cascodes
xpcb pc0 pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=3 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode drop, 0.19 to 0.28 V across the mirror

* input pair
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=26 mult=26 ; 26 uA, saturated at ss_cold
xin fold1 in tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; lvt for headroom at 0.6 V, wide for gm against 300 fF at the input
xref fold2 ref tail tail sky130_fd_pr__pfet_01v8_lvt w=30 l=0.5 ad=8.7 as=8.7 pd=60.58 ps=60.58 ; matches xin

* folded cascode
xsink1 fold1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 ; 15 uA, strong inversion keeps its noise below the pair
xsink2 fold2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=15 mult=15 ; matches xsink1
xnc1 out ncas fold1 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for gain, low vdsat for the 0.75 V floor
xnc2 mirror ncas fold2 vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xnc1
xpc1 out pcas top1 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; long for gain, low vdsat for 1.25 V at ss_cold
xpc2 mirror pcas top2 vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; matches xpc1
xpt1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; lvt keeps the mirror node above the fold at ss_cold
xpt2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; matches xpt1

* hold switches
xhp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; inverter for the complement of hold
xhn holdb hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; inverter
xsin in hold ref vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; off at vgs = -0.6 V, fA leakage at 70 C
xson out hold vtop vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; presets out to vtop
xsop out holdb vtop vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos half of the out switch

* output branch off while out is held, so no current reaches vtop
xoffn ncas hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; nmos cascodes off
xoffp pcas holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; pmos cascodes off
xoffm mirror holdb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; mirror off

.ends
