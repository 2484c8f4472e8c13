* calibration: threshold error before and after calibration, at the baseline and 0.3 V under it

.include threshold_fixture.spice
xcontrol clk cal_en hit elapsed bias_ok trim4 trim3 trim2 trim1 trim0 cal hold done peaking1 peaking0 timing vdd 0 control

* supply in 2 us; cal_en low at power-up, so the untrimmed flip is taken at code 0, then high from 58 us
vsupply supply 0 pwl(0 0 2u {vdd})
rsupply supply vdd 1
venable enable_source 0 pwl(0 0 58u 0 58.01u {vdd})
renable enable_source cal_en 10k

* 10 MHz clock with 1 ns edges through its driver, a counted burst for the start and one for the search;
* the logic is in reset until bias_ok, so the first burst starts with the supply near its top. Each clock
* cycle costs more CPU than a microsecond of ramp, so the bursts stop a few cycles after done: the first
* done came by 14.15 us (ss_cold) and the second at 67.95 us over the 20 samples at each corner
vclock_first clock_first 0 pulse(0 {vdd} 2.55u 1n 1n 49n 100n 125)
vclock_second clock_source clock_first pulse(0 {vdd} 58.05u 1n 1n 49n 100n 102)
rclock clock_source clk 50

* threshold under vbl: untrimmed ramps up and down at 5 mV/us, trimmed ramps at 1 mV/us,
* then the same at 5 mV/us with s held low
vsetting setting 0 pwl(0 0.05 16u 0.05 36u -0.05 56u 0.05
+ 72u 0.01 92u -0.01 112u 0.01
+ 122u 0.45 182u 0.15 242u 0.45)

* 96 nA into x from 114 us holds s about 0.3 V under its baseline, as 12 nA out of the csa input would
iheld 0 x pwl(0 0 114u 0 116u 96n)

.control
save v(vbl) v(vbls) v(m) v(vth) v(half) v(hit) v(done) v(s) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
tran 1n 242u 0 200n
write calibration.raw v(vbl) v(vbls) v(m) v(vth) v(half) v(hit) v(done) v(s) v(trim4) v(trim3) v(trim2) v(trim1) v(trim0)
.endc

.end
