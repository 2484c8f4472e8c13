* noise_breakdown: output noise power at s by device, from .noise with the detector and 50 pA of leakage

.param leak=50p
.include chain_fixture.spice
.include held_code.spice

* shot noise of the leakage, from a diode carrying the same current
ishot 0 shot {leak}
dshot shot 0 shot_noise
cshot shot in 1u
.model shot_noise d is=1e-15 n=1 cjo=0 rs=0

vtest charge_source 0 0 ac 1

.control
noise v(xchain.s) vtest dec 20 10 1g 1
setplot noise2
write noise_breakdown.raw all
.endc

.end
