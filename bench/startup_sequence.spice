* startup_sequence: calibration from a supply ramp, the flip point right after done and 0.5 ms later,
* and test charges below and above a 3,000 e- threshold

.include channel_fixture.spice
.option klu

* supply ramps in 5 us through the package; cal_en follows the supply
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 1
renable vdd cal_en 10k

* the clock stops once done is seen, and after a counted burst of 25 us in any case
vclock clock_running 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 250)
bclock clock_source 0 v=(v(done) < v(half)) ? v(clock_running) : 0

* threshold under vbl: ramps through the baseline at 5 mV/us right after done and again from 524 us,
* and 3,000 e- at about 10.5 uV/e- for the charges
vsetting setting 0 pwl(0 0.015 25u 0.015 31u -0.015 37u 0.015 38u 0.0315
+ 57u 0.0315 58u 0.015 524u 0.015 530u -0.015 536u 0.015)

* 1,000 and 2,000 e- stay under the threshold, 4,500 to 36,000 e- cross it, then 18,000 e- for the gain
vtest charge_source 0 pwl(0 0
+ 40u 0 40.005u -0.0173
+ 43u -0.0173 43.005u -0.052
+ 46u -0.052 46.005u -0.130
+ 49u -0.130 49.005u -0.286
+ 52u -0.286 52.005u -0.598
+ 55u -0.598 55.005u -1.222
+ 540u -1.222 540.005u -1.534)

.control
set num_threads=1
save v(vdd) v(ninety) v(half) v(done) v(hit) v(vbl) v(xchannel.xchain.xbias.vbl_raw)
+ v(xchannel.xchain.vref) v(xchannel.xchain.xbias.vref_raw) v(vth) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xchannel.xchain.s) v(charge_source) i(vtest)
tran 1n 544u 0 200n

let above_ninety = v(vdd) - v(ninety)
let done_level = v(done) - v(half)
meas tran supply_ninety when above_ninety=0 rise=1
meas tran done_rise when done_level=0 rise=1
let done_us = (done_rise - supply_ninety) / 1u
echo "done_us = $&done_us"

* a hit in each 2.5 us window must match the charge
let errors = 0
let window = 0
let expected = 0 * vector(6)
let expected[2] = 1
let expected[3] = 1
let expected[4] = 1
let expected[5] = 1
while window lt 6
  let start = 40u + 3u * window
  let finish = start + 2.5u
  meas tran hit_peak max v(hit) from=$&start to=$&finish
  meas tran half_level find v(half) at=$&start
  let seen = hit_peak gt half_level
  if seen ne expected[window]
    let errors = errors + 1
  end
  let window = window + 1
end
echo "hit_errors = $&errors"

write startup.raw v(vbl) v(xchannel.xchain.xbias.vbl_raw) v(xchannel.xchain.vref)
+ v(xchannel.xchain.xbias.vref_raw) v(vth) v(half) v(hit) v(done) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
+ v(xchannel.xchain.s) v(charge_source) i(vtest)
.endc
