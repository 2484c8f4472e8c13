* noise: equivalent noise charge of the chain, from .noise, with the detector and its leakage

.param leak=50p
.include chain_fixture.spice
.include held_code.spice

* shot noise of the leakage, from a diode carrying the same current
ishot 0 shot {leak}
dshot shot 0 shot_noise
cshot shot in 1u
.model shot_noise d is=1e-15 n=1 cjo=0 rs=0

* 18,000 e- for the gain
vtest charge_source 0 pwl(0 0 1u 0 1.005u -0.312) ac 1

.control
noise v(xchain.s) vtest dec 20 10 1g
setplot noise1
write noise.raw onoise_spectrum

save v(xchain.s) v(charge_source) i(vtest)
tran 1n 4u 0 2n
write pulse.raw v(xchain.s) v(charge_source) i(vtest)
.endc

.end
