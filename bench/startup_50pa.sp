* startup_50pa: calibration from a supply ramp with 50 pA of leakage, its flip point and test charges

.param leak=50p
.include startup_sequence.spice

.end
