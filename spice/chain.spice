* chain: the analog blocks of the channel, from the pixel to the discriminator

.subckt chain in vth vbl hold cal trim4 trim3 trim2 trim1 trim0 peaking1 peaking0 timing elapsed hit bias_ok vdd vss

xbias vref vbl vbls vtop vg in ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer bias_ok cal hold vdd vss bias
xcsa in vref vtop a hold ib_csa vdd vss csa
xarray in a x vg vtop vdd vss scfet_array
xmultiplier x vbl m m ib_mult vdd vss multiplier
xshaper m vbls s s peaking1 peaking0 ib_shaper vdd vss shaper
xdiscriminator s vbl vth cal trim_p trim_n hit ib_disc vdd vss discriminator
xtrim trim4 trim3 trim2 trim1 trim0 cal trim_p trim_n ib_trim vdd vss trim_dac
xtimer timing elapsed ib_timer vdd vss rc_timer

* estimated loads of the wires between blocks, until the channel is drawn
cw_in in vss 20f ; wire load estimate
cw_a a vss 30f ; wire load estimate
cw_x x vss 20f ; wire load estimate
cw_m m vss 20f ; wire load estimate
cw_s s vss 20f ; wire load estimate
cw_vbl vbl vss 50f ; wire load estimate

.ends chain
