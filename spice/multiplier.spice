* multiplier: charge amplifier for the copy currents, cf2 and r2 feedback
.subckt multiplier x ref m feedback ib vdd vss

* feedback
* r2 is 1.41 MOhm, about 13% more than 195 ns over cf2, because the capacitance of the poly
* to the substrate shortens the decay of m; the shaper's capacitors are set on the decay at m.
* the resistors use the kit's 0.35 um model, which is what the layout extracts to
xcf2 x feedback sky130_fd_pr__cap_mim_m3_1 w=8.71 l=8.71 ; 157 fF, 8 x 36,000 e- gives 0.294 V
xr2_1 feedback r2_1 vss sky130_fd_pr__res_high_po_0p35 l=210 ; one of six pieces of r2
xr2_2 r2_1 r2_2 vss sky130_fd_pr__res_high_po_0p35 l=210 ; r2
xr2_3 r2_2 r2_3 vss sky130_fd_pr__res_high_po_0p35 l=210 ; r2
xr2_4 r2_3 r2_4 vss sky130_fd_pr__res_high_po_0p35 l=210 ; r2
xr2_5 r2_4 r2_5 vss sky130_fd_pr__res_high_po_0p35 l=210 ; r2
xr2_6 r2_5 x vss sky130_fd_pr__res_high_po_0p35 l=210 ; r2

* bias
xnd ib ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1 uA unit, long for strong inversion
xnp pbias ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; 1 uA into the pmos diode
xpd pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; 1 uA unit for tail and output stage
xpn ncas pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; about 0.4 uA into the cascode bias
xnca ncas ncas nc0 vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; density of the nmos cascodes
xncb1 nc0 ncas nc1 vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode drop puts the fold near 0.4 V
xncb2 nc1 ncas vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; second half of the triode drop
xnpc pcas ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=16 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; about 0.5 uA out of the pmos cascode bias
xpca pcas pcas pc0 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; density of the pmos cascodes
xpcb pc0 pcas vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=5 ad=0.145 as=0.145 pd=1.58 ps=1.58 ; triode drop, 0.24 to 0.33 V across the mirror

* input pair
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=6 mult=6 ; 6 uA
* the pair sets most of the untrimmed threshold offset. 288 um2 a side gives 0.91 mV of pair
* sigma against 2.2 mV at 48 um2, for about 390 fF more at x and 4% more enc. l stays short
* because the gate capacitance in weak inversion grows with l at a given area
xin fold1 x tail tail sky130_fd_pr__pfet_01v8_lvt w=192 l=1.5 ad=55.68 as=55.68 pd=384.58 ps=384.58 ; lvt for headroom at 0.7 V, area for offset
xref fold2 ref tail tail sky130_fd_pr__pfet_01v8_lvt w=192 l=1.5 ad=55.68 as=55.68 pd=384.58 ps=384.58 ; matches xin

* folded cascode
xsink1 fold1 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 ; 4 uA, strong inversion for low noise
xsink2 fold2 ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=8 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=4 mult=4 ; matches xsink1
xnc1 mirror ncas fold1 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; small for a fast fold node
xnc2 stage ncas fold2 vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; matches xnc1
xpc1 mirror pcas top1 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; small for a fast mirror node
xpc2 stage pcas top2 vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; matches xpc1
* the mirror's share of the offset falls with l in strong inversion: l=6 gives a third of what l=2 gave.
* Longer mirrors cost enc (l=8 adds 4% more), and w=1.5 leaves the mirror node 0.2 V above the fold at ss_cold
xpt1 top1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; lvt for room above the fold
xpt2 top2 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1.5 l=6 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; matches xpt1

* output stage
* a class-a stage drives the shaper's input resistor, which a folded cascode alone would load down to a loop gain near 2
xout m stage vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sinks the shaper input current as m falls to 0.25 V
xsrc m pbias vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=3 mult=3 ; 3 uA
xcc comp m sky130_fd_pr__cap_mim_m3_1 w=6.2 l=6.2 ; about 82 fF miller capacitor, small enough for the peaking at ss_cold with the larger pair
xrz stage comp vss sky130_fd_pr__res_high_po_0p35 l=200 ; about 230 kOhm, a zero near 8 MHz that gives back the phase lost to the larger pair and mirror

.ends
