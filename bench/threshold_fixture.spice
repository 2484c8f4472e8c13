* threshold_fixture: the blocks that set the baseline at s and judge it, without the logic

* every block, of which signoff keeps those that the configuration does not list
.include ../spice/bias.spice
.include ../spice/multiplier.spice
.include ../spice/shaper.spice
.include ../spice/discriminator.spice
.include ../spice/trim_dac.spice
.include ../spice/channel.spice

xbias vref vbl vbls vtop vg in ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer bias_ok cal hold vdd 0 bias
xmultiplier x vbl m m ib_mult vdd 0 multiplier
xshaper m vbls s s peaking1 peaking0 ib_shaper vdd 0 shaper
xdiscriminator s vbl vth cal trim_p trim_n hit ib_disc vdd 0 discriminator
xtrim trim4 trim3 trim2 trim1 trim0 cal trim_p trim_n ib_trim vdd 0 trim_dac

* no replica timer, to keep this bench short: elapsed stays low, so the logic falls back to the typical shaper
* code at the end of its hold
relapsed 0 elapsed 10k

* the eight copy capacitors at x; the csa holds their other plate, node a, at a low impedance
xcopies x 0 sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92 m=8

* the chain's wire load estimates on these nodes
cw_x x 0 20f ; wire load estimate
cw_m m 0 20f ; wire load estimate
cw_s s 0 20f ; wire load estimate
cw_vbl vbl 0 50f ; wire load estimate

* threshold generator: vbl less the setting, within its own supply, through its output resistance
bthreshold threshold 0 v=max(0, min(v(vdd), v(vbl)-v(setting)))
rthreshold threshold vth 10k

* levels for the measurements
vninety ninety 0 {0.9*vdd}
vhalf half 0 {0.5*vdd}

.option method=gear
