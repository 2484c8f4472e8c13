* model_shaper: the shaper's response from m to s about the baseline, with the discriminator as its load

.include model_fixture.spice
.include ../spice/shaper.spice

xshaper m vbls s s peaking1 peaking0 ib_shaper vdd 0 shaper
cw_m m 0 20f ; wire load estimate
.include held_controls.spice
.include held_code.spice

* the multiplier's output: a source at the baseline through about its output resistance
vdrive drive 0 dc 0.7 ac 1
rdrive drive m 100

.control
op
let baseline = v(vbl)
alter @vdrive[dc] = $&baseline
ac dec 20 10k 100meg
wrdata model_shaper.dat v(s)
.endc

.end
