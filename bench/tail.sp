* tail: distance from the baseline 2 us after a 36,000 e- pulse, at 0 and 50 pA of leakage

.param leak=0
.include chain_fixture.spice
.include held_code.spice

vtest charge_source 0 pwl(0 0 1u 0 1.005u -0.1)

.control
save v(xchain.s) v(charge_source) i(vtest)

* the test capacitor follows the corner, so a first step finds the volts for 36,000 e-
tran 1n 1.3u 0 2n
meas tran charge integ i(vtest) from=0.99u to=1.2u
let volts = -36000 * 0.1 / abs(charge / 1.602176634e-19)
alter @vtest[pwl] = [ 0 0 1u 0 1.005u $&volts ]

set appendwrite
tran 1n 4u 0 2n
write tail.raw v(xchain.s) v(charge_source) i(vtest)
alter @ileak[dc] = 50p
tran 1n 4u 0 2n
write tail.raw v(xchain.s) v(charge_source) i(vtest)
.endc

.end
