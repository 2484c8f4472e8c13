* currents: supply current of each block at rest, the chain's connections with one supply branch a block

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

* supply in 2 us through the package
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1

* one ammeter a block
vbias_supply vdd vdd_bias 0
vcsa_supply vdd vdd_csa 0
varray_supply vdd vdd_array 0
vmultiplier_supply vdd vdd_multiplier 0
vshaper_supply vdd vdd_shaper 0
vdiscriminator_supply vdd vdd_discriminator 0
vtrim_supply vdd vdd_trim 0
vtimer_supply vdd vdd_timer 0
vlogic_supply vdd vdd_logic 0

xbias vref vbl vbls vtop vg in ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer bias_ok cal hold vdd_bias 0 bias
xcsa in vref vtop a hold ib_csa vdd_csa 0 csa
xarray in a x vg vtop vdd_array 0 scfet_array
xmultiplier x vbl m m ib_mult vdd_multiplier 0 multiplier
xshaper m vbls s s peaking1 peaking0 ib_shaper vdd_shaper 0 shaper
xdiscriminator s vbl vth cal trim_p trim_n hit ib_disc vdd_discriminator 0 discriminator
xtrim trim4 trim3 trim2 trim1 trim0 cal trim_p trim_n ib_trim vdd_trim 0 trim_dac
xtimer timing elapsed ib_timer vdd_timer 0 rc_timer

* the logic's input buffers on hit, elapsed and bias_ok
xbuf_hit hit 0 0 vdd_logic vdd_logic hit_b sky130_fd_sc_hd__buf_2
xbuf_elapsed elapsed 0 0 vdd_logic vdd_logic elapsed_b sky130_fd_sc_hd__buf_2
xbuf_reset bias_ok 0 0 vdd_logic vdd_logic reset_b sky130_fd_sc_hd__buf_2

* wire load estimates, as in the chain
cw_in in 0 20f
cw_a a 0 30f
cw_x x 0 20f
cw_m m 0 20f
cw_s s 0 20f
cw_vbl vbl 0 50f

* pixel: 150 fF with 50 pA
xdetector in 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
ileak in 0 50p

* controls as after calibration, threshold 30 mV under vbl
.include held_controls.spice
.include held_code.spice

.option method=gear

.control
save vdd i(vbias_supply) i(vcsa_supply) i(varray_supply) i(vmultiplier_supply) i(vshaper_supply)
+ i(vdiscriminator_supply) i(vtrim_supply) i(vtimer_supply) i(vlogic_supply) i(vsupply)
tran 10n 20u 0 50n
meas tran bias_current avg i(vbias_supply) from=15u to=20u
meas tran csa_current avg i(vcsa_supply) from=15u to=20u
meas tran scfet_array_current avg i(varray_supply) from=15u to=20u
meas tran multiplier_current avg i(vmultiplier_supply) from=15u to=20u
meas tran shaper_current avg i(vshaper_supply) from=15u to=20u
meas tran discriminator_current avg i(vdiscriminator_supply) from=15u to=20u
meas tran trim_dac_current avg i(vtrim_supply) from=15u to=20u
meas tran rc_timer_current avg i(vtimer_supply) from=15u to=20u
meas tran logic_current avg i(vlogic_supply) from=15u to=20u
meas tran supply_current avg i(vsupply) from=15u to=20u

let bias_ua = bias_current * 1e6
echo "bias_ua = $&bias_ua"
let csa_ua = csa_current * 1e6
echo "csa_ua = $&csa_ua"
let scfet_array_ua = scfet_array_current * 1e6
echo "scfet_array_ua = $&scfet_array_ua"
let multiplier_ua = multiplier_current * 1e6
echo "multiplier_ua = $&multiplier_ua"
let shaper_ua = shaper_current * 1e6
echo "shaper_ua = $&shaper_ua"
let discriminator_ua = discriminator_current * 1e6
echo "discriminator_ua = $&discriminator_ua"
let trim_dac_ua = trim_dac_current * 1e6
echo "trim_dac_ua = $&trim_dac_ua"
let rc_timer_ua = rc_timer_current * 1e6
echo "rc_timer_ua = $&rc_timer_ua"
let logic_ua = logic_current * 1e6
echo "logic_ua = $&logic_ua"
let supply_ua = -supply_current * 1e6
echo "supply_ua = $&supply_ua"
.endc

.end
