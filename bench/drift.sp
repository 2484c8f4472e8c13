* drift: the threshold right after the calibration at power-up and 0.5 ms later

.param leak=0
.include channel_fixture.spice
.option klu

* supply in 5 us through the package; cal_en follows the supply
vsupply supply 0 pwl(0 0 5u {vdd})
rsupply supply vdd 1
renable vdd cal_en 10k

* the clock stops once done is seen
vclock clock_running 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 300)
bclock clock_source 0 v=(v(done) < v(half)) ? v(clock_running) : 0

* threshold ramps through the baseline at 1 mV/us, up and down, from 24 us and from 524 us
vsetting setting 0 pwl(0 0.01 24u 0.01 44u -0.01 64u 0.01 524u 0.01 544u -0.01 564u 0.01)

* 18,000 e- at 570 us for the gain
vtest charge_source 0 pwl(0 0 570u 0 570.005u -0.312)

.control
save v(vbl) v(vth) v(half) v(hit) v(done) v(xchannel.xchain.s) v(charge_source) i(vtest)
tran 1n 574u 0 200n
write drift.raw v(vbl) v(vth) v(half) v(hit) v(done) v(xchannel.xchain.s) v(charge_source) i(vtest)
.endc

.end
