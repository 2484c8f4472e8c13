* shaper_loop: loop gain of the shaper amplifier in its sallen-key network, double injection between shaper.s and shaper.feedback,
* with the shaper code that the replica timer sets at the corner

vsupply vdd 0 {vdd}

* references and block currents from the bias cell
xbias vref vbl vbls vtop vg in ib_csa ib_mult ib_shaper ib_disc ib_trim ib_timer bias_ok cal hold vdd 0 bias

* pixel and hold released through its driver impedance
xdetector in 0 sky130_fd_pr__cap_mim_m3_1 w=8.5 l=8.5
vcontrol control 0 0
rhold control hold 1k

* front end and multiplier drive m
xcsa in vref vtop a hold ib_csa vdd 0 csa
xarray in a x vg vtop vdd 0 scfet_array
xmultiplier x vbl m m ib_mult vdd 0 multiplier

* shaper, its loop opened between the amplifier output and the network
xshaper m vbls s feedback peaking1 peaking0 ib_shaper vdd 0 shaper
vprobe feedback s dc 0 ac 1
iprobe 0 feedback dc 0 ac 0

* discriminator and trim dac as the load on s, controls through their driver impedance
* cal is held low as in operation. With cal high the threshold input sits on vbl, and the probe also sees the path
* from s through the discriminator pair, vbl and the multiplier reference back to m, which this bench does not judge.
xdiscriminator s vbl vth cal trim_p trim_n hit ib_disc vdd 0 discriminator
xtrim trim4 trim3 trim2 trim1 trim0 cal trim_p trim_n ib_trim vdd 0 trim_dac
rcal control cal 1k
rtrim4 control trim4 1k
rtrim3 control trim3 1k
rtrim2 control trim2 1k
rtrim1 control trim1 1k
rtrim0 control trim0 1k
* the shaper code that the replica timer sets at this corner, read by tcl/bench/shaper_loop.tcl from the
* pulse bench's start-up and given as the bits peaking1_bit and peaking0_bit
vpeaking1 peaking1_source 0 {vdd*peaking1_bit}
vpeaking0 peaking0_source 0 {vdd*peaking0_bit}
rpeaking1 peaking1_source peaking1 1k
rpeaking0 peaking0_source peaking0 1k
bthreshold threshold 0 v=v(vbl)-0.03
rthreshold threshold vth 10k

cw_in in 0 20f ; wire load estimate
cw_a a 0 30f ; wire load estimate
cw_x x 0 20f ; wire load estimate
cw_m m 0 20f ; wire load estimate
cw_s s 0 20f ; wire load estimate
cw_vbl vbl 0 50f ; wire load estimate

.control
ac dec 40 10 1g
set voltage_run = $curplot
let vs = v(s)
let vf = v(feedback)
alter vprobe ac = 0
alter iprobe ac = 1
ac dec 40 10 1g
let ip = i(vprobe)
let tv = -{$voltage_run}.vs/{$voltage_run}.vf
let ti = ip/(1 - ip)
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_deg = 180*cph(loop)/pi
meas ac ugf_hz when loop_mag=1 fall=last
meas ac phase_deg find loop_deg when loop_mag=1 fall=last
let pm = phase_deg + 180
echo "loop_pm_deg = $&pm"
echo "loop_ugf_hz = $&ugf_hz"
.endc

.end
