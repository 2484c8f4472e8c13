* model_fixture: the discriminator and trim DAC on their bias, for the model's block decks

* every block, of which signoff keeps those that the configuration does not list
.include ../spice/bias.spice
.include ../spice/discriminator.spice
.include ../spice/trim_dac.spice

vsupply supply 0 {vdd}
rsupply supply vdd 1

xbias vref vbl vbls vtop vg in ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer bias_ok cal hold vdd 0 bias
xdiscriminator s vbl vth cal trim_p trim_n hit ib_disc vdd 0 discriminator
xtrim trim4 trim3 trim2 trim1 trim0 cal trim_p trim_n ib_trim vdd 0 trim_dac

* the chain's wire load estimates on these nodes
cw_s s 0 20f ; wire load estimate
cw_vbl vbl 0 50f ; wire load estimate

.option method=gear
