* startup: calibration from a supply ramp with no leakage, its flip point and test charges

.param leak=0
.include startup_sequence.spice

.end
