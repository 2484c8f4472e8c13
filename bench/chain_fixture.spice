* chain_fixture: the analog chain on its pixel, with its controls held, for the pulse and noise benches

* every block, of which signoff keeps those that the configuration does not list
.include ../spice/bias.spice
.include ../spice/csa.spice
.include ../spice/scfet_array.spice
.include ../spice/multiplier.spice
.include ../spice/shaper.spice
.include ../spice/discriminator.spice
.include ../spice/trim_dac.spice
.include ../spice/rc_timer.spice
.include ../spice/chain.spice

* supply through the package
vsupply supply 0 {vdd}
rsupply supply vdd 1

xchain in vth vbl hold cal trim4 trim3 trim2 trim1 trim0 peaking1 peaking0 timing elapsed hit bias_ok vdd 0 chain

* pixel: 150 fF with its leakage
xdetector in 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
ileak in 0 {leak}

* test charge: a 5 ns step through a kit capacitor, counted from the source current
rtest charge_source charge_drive 50
xtestcap charge_drive in sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* controls held, threshold 30 mV under vbl
.include held_controls.spice

.option method=gear
