* pulse: peaking time of the shaped pulse after an 18,000 e- test charge, once the logic has set the shaper's code

.param leak=0
.include chain_fixture.spice
.include ../spice/channel.spice

* the logic on the chain, its reset released by the bench after a clock edge, since its flops see a reset only
* on an edge; hold, cal and trim stay held, and cal_en is low
xcontrol clk cal_en hit elapsed release logic_trim4 logic_trim3 logic_trim2 logic_trim1 logic_trim0
+ logic_cal logic_hold done peaking1 peaking0 timing vdd 0 control
vrelease release_source 0 pwl(0 0 150n 0 151n {vdd})
rrelease release_source release 1k
renable 0 cal_en 10k

* 10 MHz clock with 1 ns edges through its driver, stopped once the replica has been timed
vhalf half 0 {0.5*vdd}
vclock clock_running 0 pulse(0 {vdd} 50n 1n 1n 49n 100n 60)
bclock clock_source 0 v=(time < 1u || v(timing) > v(half)) ? v(clock_running) : 0
rclock clock_source clk 50

* the charge after the latest code, set by 4.75 us for a count of 44; the code only switches capacitors
* out, which leaves the baseline where it was
vtest charge_source 0 pwl(0 0 4.8u 0 4.805u -0.312)

.control
save v(xchain.s) v(charge_source) i(vtest) v(timing) v(elapsed) v(peaking1) v(peaking0) v(half)
tran 1n 5.8u 0 2n
write pulse.raw v(xchain.s) v(charge_source) i(vtest)

* the replica's count in clocks, and the code it set
let timing_level = v(timing) - v(half)
meas tran timing_rise when timing_level=0 rise=1
meas tran timing_fall when timing_level=0 fall=1
let replica_clocks = (timing_fall - timing_rise) / 100n
echo "replica_clocks = $&replica_clocks"
meas tran code_2 find v(peaking1) at=4.7u
meas tran code_1 find v(peaking0) at=4.7u
meas tran half_level find v(half) at=4.7u
let code = 2 * (code_2 gt half_level) + (code_1 gt half_level)
echo "shaper_code = $&code"
.endc

.end
