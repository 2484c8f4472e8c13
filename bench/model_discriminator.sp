* model_discriminator: flip points from slow ramps of s about vbl at codes 0, +8 and -8 and with cal high,
* then the delay of a step to 5 mV under vbl

.include model_fixture.spice

* s and vth from generators that sense vbl, through their output resistance; the sweep is s - vbl.
* Each ramp runs at 2 mV/us up and down across its flip, and the mean of the two flips cancels most of
* the comparator's delay
vsweep sweep 0 pwl(0 -3m 0.5u -3m 3.5u 3m 4u 3m 7u -3m
+ 7.001u 6.8m 7.5u 6.8m 10.5u 12.8m 11u 12.8m 14u 6.8m
+ 14.001u -12.8m 14.5u -12.8m 17.5u -6.8m 18u -6.8m 21u -12.8m
+ 21.001u -3.6m 21.5u -3.6m 24.5u 2.4m 25u 2.4m 28u -3.6m
+ 28.001u 10m 30u 10m 30.001u -5m 32u -5m 32.001u 10m 34u 10m)
bs s_source 0 v=v(vbl)+v(sweep)
rs s_source s 100
bth vth_source 0 v=v(vbl)
rth vth_source vth 10k

* controls through their driver impedance: code +8 from 7 us, -8 from 14 us, 0 with cal high from 21 us
vcal cal_source 0 pwl(0 0 21u 0 21.01u {vdd} 28u {vdd} 28.01u 0)
rcal cal_source cal 1k
vsign sign_source 0 pwl(0 0 14u 0 14.01u {vdd} 21u {vdd} 21.01u 0)
rsign sign_source trim4 1k
vbit3 bit3_source 0 pwl(0 0 7u 0 7.01u {vdd} 21u {vdd} 21.01u 0)
rbit3 bit3_source trim3 1k
vcontrol control 0 0
rtrim2 control trim2 1k
rtrim1 control trim1 1k
rtrim0 control trim0 1k
rhold control hold 1k
.include held_code.spice

.control
save v(s) v(vbl) v(hit) v(vdd)
tran 5n 34u 0 10n
write model_discriminator.raw v(s) v(vbl) v(hit) v(vdd)
.endc

.end
