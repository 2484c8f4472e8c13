* bias_loads: the blocks' inputs on the bias outputs

* block inputs: each block sinks its current in a diode, the replica hangs from vtop
.subckt block_loads ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer vg vtop vbls vbl vdd vss
xcsa ib_csa ib_csa vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmult ib_mult ib_mult vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xshaper ib_shaper ib_shaper vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdisc ib_disc ib_disc vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtrim ib_trim ib_trim vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtimer ib_timer ib_timer vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xreplica vg vg vtop vtop sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xgain vbls vbl vss sky130_fd_pr__res_high_po w=0.35 l=200
.ends block_loads
