# tclsh tcl/model/threshold.tcl CORNER FOLDER: the model and noise benches at the corner, the noise model
# fitted to the .noise of the chain, then 1,000 calibrations of the channel model

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tcl/model/threshold.tcl CORNER FOLDER"
    exit 1
}
lassign $argv corner folder

# sigma of the untrimmed threshold over the calibration bench's 20 samples, .ci/run of 2026-12-20 on
# commit 6109ced (README, Results), in e- over the gain of the noise deck with code 1 held
set untrimmed_sigma_e [dict create tt 376 ss_cold 439 ff_hot 326]
if {![dict exists $untrimmed_sigma_e $corner]} {
    puts stderr "no untrimmed sigma for corner '$corner'"
    exit 1
}

set samples 1000
set seed 20261220
set noise_seed 4243
# 5 ns steps, where the model bench takes 0.5 ns: the 18,000 e- peak at tt comes 0.26% lower, and the
# 1,000 samples of a corner take about a minute of CPU in place of five
set step 5e-9
set noise_duration 4e-3
set bounds {150 80}

proc run {} {
    global corner folder untrimmed_sigma_e samples seed noise_seed step noise_duration bounds
    set out [file normalize [file join $folder $corner]]
    file mkdir $out

    # the model's parameters, and the gain and noise at s at the corner's own temperature
    set parameters [model::corner_parameters $corner [file join $out model]]
    set noise [model::corner_noise $corner [file join $out noise]]
    set gain [dict get $noise gain]
    set fit [model::fitted_noise $out $parameters $noise $step $noise_seed $noise_duration]

    # the samples
    set sigma [expr {[dict get $untrimmed_sigma_e $corner] * $gain}]
    set bench [dict merge $parameters [dict create SIGMA $sigma SERIES [dict get $fit series] PARALLEL [dict get $fit parallel] \
        SAMPLES $samples SEED $seed NOISE_SEED $noise_seed STEP $step]]
    set log [model::icarus $out threshold threshold_tb {csa multiplier shaper discriminator rc_timer channel noise threshold_tb} $bench]
    set lines [model::sample_lines $log]
    set errors [lmap line $lines {expr {[dict get $line error] / $gain}}]
    set codes [lmap line $lines {dict get $line code}]
    set offsets [lmap line $lines {expr {[dict get $line offset] / $gain}}]
    set result [model::statistics $errors $bounds]
    set offset_spread [model::statistics $offsets {}]

    set figures [dict create \
        error_worst_e [format %.1f [dict get $result worst]] \
        error_sigma_e [format %.1f [dict get $result rms]] \
        error_mean_e [format %.1f [dict get $result mean]]]
    foreach bound $bounds {
        dict set figures over_${bound}_pct [format %.1f [dict get $result over_$bound]]
    }
    dict set figures gain_uv_per_e [format %.4f [expr {$gain * 1e6}]]
    dict set figures noise_temperature_c [dict get $noise temperature]
    dict set figures noise_uv [format %.1f [dict get $noise noise_uv]]
    dict set figures model_noise_uv [format %.1f [expr {[dict get $fit statistics rms] * 1e6}]]
    foreach lag {300 600} {
        dict set figures noise_correlation_${lag}ns [format %.3f [dict get $noise correlations $lag]]
        dict set figures model_noise_correlation_${lag}ns [format %.3f [dict get $fit statistics correlations $lag]]
    }
    dict set figures model_noise_series_pct [format %.1f [dict get $fit series_pct]]
    dict set figures untrimmed_sigma_e [dict get $untrimmed_sigma_e $corner]
    dict set figures drawn_untrimmed_rms_e [format %.1f [dict get $offset_spread rms]]
    dict set figures trim_code_min [tcl::mathfunc::min {*}$codes]
    dict set figures trim_code_max [tcl::mathfunc::max {*}$codes]
    dict set figures samples [llength $errors]
    dict for {name value} $figures {
        puts "${name}_$corner = $value"
    }
    set index 0
    foreach error $errors {
        puts [format "sample %s %d %.1f" $corner $index $error]
        incr index
    }
}

if {[catch run message]} {
    puts "model threshold at $corner failed: $message"
    exit 1
}
