source [file join [file dirname [info script]] common.tcl]

set plot [lindex [measure::read_raw [file join $run calibration.raw]] 0]
set wave [waves $plot]
set times [dict get $wave time]

# gain of the whole chain from the test charge of the noise deck, in the same sample
set noise_pulse [charge_run [lindex [measure::read_raw [file join $run pulse.raw]] 0]]
set gain [expr {[dict get $noise_pulse amplitude] / [dict get $noise_pulse electrons]}]

# the ramps must start after done
set half [measure::value_at $times [dict get $wave half] 10e-6]
set done [measure::crossing $times [dict get $wave done] $half 0 16e-6 rising]

# each flip is the mean of a rising and a falling ramp, which cancels the comparator's delay:
# untrimmed at code 0 after power-up, trimmed at the baseline, and trimmed with s held low less the shift of s
set untrimmed [flip_mean $wave 16e-6 36e-6 56e-6]
set baseline_error [flip_mean $wave 72e-6 92e-6 112e-6]
set shift [expr {[average $wave s 150e-6 170e-6] - [average $wave s 104e-6 112e-6]}]
set low_error [expr {[flip_mean $wave 122e-6 182e-6 242e-6] - $shift}]

set code [trim_code $wave 113e-6]

# the untrimmed flip by block, referred to s over the 40 us of the untrimmed ramps: the multiplier's
# offset at m and the vbls buffer's through the shaper's gain of 2.2, the shaper's own, and the
# discriminator's as the rest
set gain_shaper 2.2
foreach name {vbl vbls m s} {
    set level($name) [average $wave $name 16e-6 56e-6]
}
set multiplier_offset [expr {$gain_shaper * ($level(m) - $level(vbl))}]
set buffer_offset [expr {-($gain_shaper - 1) * ($level(vbls) - $level(vbl))}]
set shaper_offset [expr {$level(s) - $level(vbl) - $multiplier_offset - $buffer_offset}]
set discriminator_offset [expr {$untrimmed - ($level(s) - $level(vbl))}]

# done must be low while the search runs
set done_in_search [expr {[measure::value_at $times [dict get $wave done] 64e-6] > [measure::value_at $times [dict get $wave half] 64e-6]}]

# search spread: the shaper's noise from the noise deck, averaged over three votes 300 ns apart
set noise [measure::read_raw [file join $run noise.raw]]
set frequencies [measure::vector $noise frequency]
set densities [measure::vector $noise onoise_spectrum]
set noise_e [measure::enc $frequencies $densities $gain]
set first [measure::correlation $frequencies $densities 300e-9]
set second [measure::correlation $frequencies $densities 600e-9]
set spread [expr {$noise_e * sqrt((3 + 4 * $first + 2 * $second) / 9.0)}]

figure gain_uv_per_e [expr {$gain * 1e6}]
figure trim_code $code
figure done_in_search $done_in_search
figure untrimmed_e [expr {$untrimmed / $gain}]
figure baseline_error_e [expr {$baseline_error / $gain}]
figure low_error_e [expr {$low_error / $gain}]
figure low_shift_mv [expr {$shift * 1e3}]
figure offset_multiplier_e [expr {$multiplier_offset / $gain}]
figure offset_buffer_e [expr {$buffer_offset / $gain}]
figure offset_shaper_e [expr {$shaper_offset / $gain}]
figure offset_discriminator_e [expr {$discriminator_offset / $gain}]
if {$code != 0} {
    set lsb [expr {abs($untrimmed - $baseline_error) / abs($code)}]
    figure lsb_mv [expr {$lsb * 1e3}]
    figure range_e [expr {15.5 * $lsb / $gain}]
}
figure noise_e $noise_e
figure search_spread_e $spread
figure error_e [expr {max(abs($baseline_error), abs($low_error)) / $gain}]
