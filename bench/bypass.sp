* bypass: the bias with cal high, whose vbl and vref set the levels at which tcl/bench/bypass.tcl
* measures copies of the VREF and VBL filters' bypass switches; the script adds the copies and the analysis

.include ../spice/bias.spice
.include bias_loads.spice

* supply through the package, at the operating point; cal high through its driver, so the filters are
* bypassed
vsupply supply 0 {vdd}
rsupply supply vdd 1
rcal vdd cal 1k

xbias vref vbl vbls vtop vg vref ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer bias_ok cal 0 vdd 0 bias
xload ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer vg vtop vbls vbl vdd 0 block_loads

* each copy sits between its node's level and 1 mV above it, taken through followers so that a thousand
* copies do not load the string, with its gate at the supply as the filters' hold drives it
evbl_level vbl_source 0 vbl 0 1
vvbl_drop vbl_drain vbl_source 1m
evref_level vref_source 0 vref 0 1
vvref_drop vref_drain vref_source 1m

.option method=gear
