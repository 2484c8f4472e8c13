* linearity: peak amplitude of eight test charges from 4,500 to 36,000 e-

.param leak=0
.include chain_fixture.spice
.include held_code.spice

vtest charge_source 0 pwl(0 0 1u 0 1.005u -0.1)

.control
save v(xchain.s) v(charge_source) i(vtest)

* the test capacitor follows the corner, so a first step finds the volts for one electron
tran 1n 1.3u 0 2n
meas tran charge integ i(vtest) from=0.99u to=1.2u
let volts_per_electron = 0.1 / abs(charge / 1.602176634e-19)
set per_electron = $&volts_per_electron

set appendwrite
foreach count 1 2 3 4 5 6 7 8
  let volts = -4500 * $count * $per_electron
  alter @vtest[pwl] = [ 0 0 1u 0 1.005u $&volts ]
  tran 1n 4u 0 2n
  write linearity.raw v(xchain.s) v(charge_source) i(vtest)
end
.endc

.end
