# tclsh tcl/model/threshold.tcl CORNER FOLDER: the model and noise benches at the corner, the search noise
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
# the corners' own temperatures, at which the noise bench runs here in place of its 0 and 70 C
set temperatures [dict create tt 27 ss_cold 0 ff_hot 70]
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
set lags {300e-9 600e-9}
set bounds {150 80}

proc run {} {
    global corner folder untrimmed_sigma_e temperatures samples seed noise_seed step lags bounds
    set out [file normalize [file join $folder $corner]]
    file mkdir $out

    # the model's parameters, and the gain and noise at s at the corner's own temperature
    set parameters [model::corner_parameters $corner [file join $out model]]
    set temperature [dict get $temperatures $corner]
    set noise_out [file join $out noise]
    set noise [model::bench_figures [model::signoff_bench noise $corner $noise_out --at temp=$temperature] noise $corner]
    set gain [expr {[model::figure $noise gain_uv_per_e] * 1e-6}]
    set raw [glob -nocomplain [file join $noise_out spec noise * noise.raw]]
    if {[llength $raw] != 1} {
        error "[llength $raw] noise.raw files under $noise_out, not 1"
    }
    set target [model::noise_target [lindex $raw 0] $lags]
    set noise_uv [model::figure $noise noise_uv]
    if {abs([dict get $target rms] * 1e6 - $noise_uv) > 1e-3 * $noise_uv} {
        error "noise.raw gives [dict get $target rms] V rms, the bench $noise_uv uV"
    }
    lassign [dict get $target correlations] first_target second_target

    # each noise source alone at unit scale, then the mix with the target's rms and correlation at 300 ns
    set filter [dict filter $parameters key CF2 R2 RISE K TAU W0 Q]
    dict set filter STEP $step
    dict set filter FIRST_LAG [lindex $lags 0]
    dict set filter SECOND_LAG [lindex $lags 1]
    set sources {}
    foreach name {SERIES PARALLEL} source_seed {11 13} {
        set log [model::icarus $out noise_[string tolower $name] noise_tb {multiplier shaper search_noise noise_tb} \
            [dict merge $filter [dict create $name 1e-9 SEED $source_seed]]]
        lappend sources [list [expr {[model::logged $log rms_v] / 1e-9}] [model::logged $log first_correlation]]
    }
    lassign [model::noise_mix [dict get $target rms] $first_target {*}$sources] series parallel
    set log [model::icarus $out noise_check noise_tb {multiplier shaper search_noise noise_tb} \
        [dict merge $filter [dict create SERIES $series PARALLEL $parallel SEED $noise_seed]]]
    set noise_rms [model::logged $log rms_v]
    set first_model [model::logged $log first_correlation]
    set second_model [model::logged $log second_correlation]
    if {abs($noise_rms / [dict get $target rms] - 1) > 0.03 || abs($first_model - $first_target) > 0.03} {
        error "the search noise misses its target: [format %.1f [expr {$noise_rms * 1e6}]] uV rms and\
            [format %.3f $first_model] at 300 ns, against [format %.1f [expr {[dict get $target rms] * 1e6}]] uV\
            and [format %.3f $first_target]"
    }

    # the samples
    set sigma [expr {[dict get $untrimmed_sigma_e $corner] * $gain}]
    set bench [dict merge $parameters [dict create SIGMA $sigma SERIES $series PARALLEL $parallel \
        SAMPLES $samples SEED $seed NOISE_SEED $noise_seed STEP $step]]
    set log [model::icarus $out threshold threshold_tb {csa multiplier shaper discriminator rc_timer channel search_noise threshold_tb} $bench]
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
    dict set figures noise_temperature_c $temperature
    dict set figures noise_uv [format %.1f $noise_uv]
    dict set figures model_noise_uv [format %.1f [expr {$noise_rms * 1e6}]]
    dict set figures noise_correlation_300ns [format %.3f $first_target]
    dict set figures model_noise_correlation_300ns [format %.3f $first_model]
    dict set figures noise_correlation_600ns [format %.3f $second_target]
    dict set figures model_noise_correlation_600ns [format %.3f $second_model]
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
