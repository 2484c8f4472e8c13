* bias_start: bias current settling after fast and slow supply ramps

* supplies: 1 us and 1 ms ramps from zero, through the package resistance
vfast fast_source 0 pwl(0 0 1u {vdd})
rfast fast_source vdd_fast 1
vslow slow_source 0 pwl(0 0 1m {vdd})
rslow slow_source vdd_slow 1

xfast vref_f vbl_f vbls_f vtop_f vg_f vref_f ib_csa_f ib_mult_f ib_shaper_f ib_disc_f ib_trim_f ib_timer_f ok_f 0 0 vdd_fast 0 bias
xslow vref_s vbl_s vbls_s vtop_s vg_s vref_s ib_csa_s ib_mult_s ib_shaper_s ib_disc_s ib_trim_s ib_timer_s ok_s 0 0 vdd_slow 0 bias

.include bias_loads.spice

vmeter_f ib_mult_f ib_mult_fm 0
vmeter_s ib_mult_s ib_mult_sm 0
xload_f ib_csa_f ib_mult_fm ib_shaper_f ib_disc_f ib_trim_f ib_timer_f vg_f vtop_f vbls_f vbl_f vdd_fast 0 block_loads
xload_s ib_csa_s ib_mult_sm ib_shaper_s ib_disc_s ib_trim_s ib_timer_s vg_s vtop_s vbls_s vbl_s vdd_slow 0 block_loads

.option method=gear

.control
tran 20n 1.2m 0 2u

* settling: last time the current leaves 5% of its final value, after 90% of the supply
meas tran final_fast find i(vmeter_f) at=1.19m
meas tran final_slow find i(vmeter_s) at=1.19m
let error_fast = abs(i(vmeter_f) / final_fast - 1)
let error_slow = abs(i(vmeter_s) / final_slow - 1)
meas tran last_fast when error_fast=0.05 cross=last
meas tran last_slow when error_slow=0.05 cross=last
let settle_fast = (last_fast - 0.9u) / 1u
let settle_slow = (last_slow - 0.9m) / 1u
if settle_fast lt 0
  let settle_fast = 0
end
if settle_slow lt 0
  let settle_slow = 0
end
echo "settle_us = $&settle_fast"
echo "settle_us = $&settle_slow"

* supply at which bias_ok first passes the logic threshold on the slow ramp
meas tran ok_time when v(ok_s)=0.9 rise=1
meas tran ok_vdd find v(vdd_slow) at=ok_time
meas tran ok_fast_time when v(ok_f)=0.9 rise=1
let ok_fast_us = ok_fast_time / 1u
echo "ok_fast_us = $&ok_fast_us"

* references at the end
meas tran vref_final find v(vref_s) at=1.19m
meas tran vbl_final find v(vbl_s) at=1.19m
meas tran vtop_final find v(vtop_s) at=1.19m
let vbls_offset = (v(vbls_s) - v(vbl_s)) * 1000
meas tran vbls_offset_mv find vbls_offset at=1.19m
.endc

.end
