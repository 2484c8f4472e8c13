* model_front: the chain with its controls held, a charge of about 9,000 e- for the multiplier's step and decay,
* then the 18,000 e- pulse that the model is judged against

.param leak=0
.include chain_fixture.spice
.include held_code.spice

vtest charge_source 0 pwl(0 0 0.5u 0 0.505u -0.156)

.control
save v(xchain.a) v(xchain.m) v(xchain.s) v(vbl) v(charge_source) i(vtest)
tran 1n 2.1u 0 2n
write model_front.raw v(xchain.a) v(xchain.m) v(xchain.s) v(vbl) v(charge_source) i(vtest)

* the test capacitor follows the corner, so the first charge gives the volts for 18,000 e-
meas tran charge integ i(vtest) from=0.49u to=0.7u
let volts = -18000 * 0.156 / abs(charge / 1.602176634e-19)
set appendwrite
alter @vtest[pwl] = [ 0 0 0.5u 0 0.505u $&volts ]
tran 1n 1.5u 0 2n
write model_front.raw v(xchain.a) v(xchain.m) v(xchain.s) v(vbl) v(charge_source) i(vtest)
.endc

.end
