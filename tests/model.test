package require tcltest
namespace import ::tcltest::*

source [file join [file dirname [file dirname [file normalize [info script]]]] tcl model common.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# statistics of the sample errors

test model-statistics-known {worst, rms, mean and shares of a known set} -body {
    set result [model::statistics {100 -200 50 -50} {150 80}]
    list [dict get $result worst] [near [dict get $result rms] [expr {sqrt(55000 / 4.0)}] 1e-9] \
        [dict get $result mean] [dict get $result over_150] [dict get $result over_80]
} -result {-200 1 -25.0 25.0 50.0}

test model-statistics-forward {the largest magnitude is the worst, with its sign} -body {
    dict get [model::statistics {10 -30 29.5 3} {}] worst
} -result -30

test model-statistics-reverse {the same in the other order} -body {
    dict get [model::statistics {3 29.5 -30 10} {}] worst
} -result -30

test model-statistics-positive {a positive worst in both orders} -body {
    list [dict get [model::statistics {-80 81 5} {}] worst] [dict get [model::statistics {5 81 -80} {}] worst]
} -result {81 81}

test model-statistics-bound {a value at the bound is not over it} -body {
    dict get [model::statistics {150 -150.5 0 10} 150] over_150
} -result 25.0

test model-statistics-garbled {a value that is no number fails} -body {
    model::statistics {12.5 1.2.3 4} 150
} -returnCodes error -match glob -result {*'1.2.3' is not a number*}

test model-statistics-empty {no values fail} -body {
    model::statistics {} 150
} -returnCodes error -result {no values}

# sample lines of a threshold run

set run_log "sample 0 offset_v 1.0e-03 trim -1 clocks 147 error_v -2.0e-04
sample 1 offset_v -4.0e-03 trim 3 clocks 147 error_v 5.5e-04
samples 2
threshold_tb.sv:82: \$finish called at 307900000 (1ps)"

test model-samples-read {every sample line is read, in order} -body {
    lmap sample [model::sample_lines $run_log] {list [dict get $sample code] [dict get $sample error]}
} -result {{-1 -2.0e-04} {3 5.5e-04}}

test model-samples-short {a run that ends before its count fails} -body {
    model::sample_lines [string map {"samples 2" "samples 3"} $run_log]
} -returnCodes error -match glob -result {*gives 3 samples and prints 2*}

test model-samples-unfinished {a run without its closing count fails} -body {
    model::sample_lines [string map {"samples 2" ""} $run_log]
} -returnCodes error -match glob -result {*did not end*}

test model-samples-garbled {a garbled sample line fails} -body {
    model::sample_lines [string map {"error_v 5.5e-04" "error_v x"} $run_log]
} -returnCodes error -match glob -result {unread sample line*}

test model-samples-order {a sample out of order fails} -body {
    model::sample_lines [string map {"sample 1 " "sample 2 "} $run_log]
} -returnCodes error -match glob -result {sample 2 where 1 was due}

# the mix of the two noise sources

test model-noise-mix-known {a mix half and half by power has the mean correlation} -body {
    lassign [model::noise_mix 2.0 0.0 {1.0 -0.4} {4.0 0.4}] series parallel
    list [near $series [expr {2.0 * sqrt(0.5)}] 1e-12] [near $parallel [expr {0.5 * sqrt(0.5)}] 1e-12]
} -result {1 1}

test model-noise-mix-end {a target at one source's correlation takes that source alone} -body {
    model::noise_mix 3.0 -0.4 {1.5 -0.4} {2.0 0.3}
} -result {2.0 0.0}

test model-noise-mix-outside {a correlation outside the sources' fails} -body {
    model::noise_mix 1.0 0.5 {1.0 -0.4} {1.0 0.4}
} -returnCodes error -match glob -result {*outside*}

test model-noise-mix-garbled {a missing rms fails} -body {
    model::noise_mix 1.0 0.0 {{} -0.4} {1.0 0.4}
} -returnCodes error -match glob -result {*not a number*}

# fitting the noise model

# a stand-in for the noise runs: the sources are independent, the series one at 2 mV rms and -0.4 at 300 ns
# for 1 nA a step, the parallel one at 1 mV and +0.4; it records each call in ::noise_calls
proc linear_run {cross name series parallel} {
    lappend ::noise_calls $name
    set series_power [expr {($series / 1e-9 * 2e-3) ** 2}]
    set parallel_power [expr {($parallel / 1e-9 * 1e-3) ** 2}]
    set power [expr {$series_power + $parallel_power}]
    set lagged [expr {-0.4 * $series_power + 0.4 * $parallel_power}]
    if {$series > 0 && $parallel > 0} {
        set power [expr {$power * (1.0 + $cross)}]
    }
    dict create rms [expr {sqrt($power)}] correlations [dict create 100 0.9 300 [expr {$lagged / $power}] 600 0.1]
}

set noise_goal [dict create rms 2e-3 correlations [dict create 100 0.5 300 0.0 600 -0.1]]

test model-fit-known {a target at the mean correlation takes half its power from each source} -body {
    set noise_calls {}
    set fit [model::fit_noise $noise_goal {linear_run 0.0}]
    list $noise_calls [near [dict get $fit series] [expr {sqrt(0.5) * 1e-9}] 1e-21] \
        [near [dict get $fit parallel] [expr {sqrt(2.0) * 1e-9}] 1e-21] [near [dict get $fit series_pct] 50.0 1e-9] \
        [near [dict get $fit statistics rms] 2e-3 1e-15] [near [dict get $fit statistics correlations 300] 0.0 1e-12]
} -result {{series parallel mix} 1 1 1 1 1}

test model-fit-series {a target at the series source's correlation takes it alone} -body {
    set fit [model::fit_noise [dict create rms 1e-3 correlations {300 -0.4}] {linear_run 0.0}]
    list [near [dict get $fit series] 0.5e-9 1e-21] [dict get $fit parallel] [dict get $fit series_pct]
} -result {1 0.0 100.0}

test model-fit-missed {a mix whose run misses the rms by more than 3% fails} -body {
    model::fit_noise $noise_goal {linear_run 0.07}
} -returnCodes error -match glob -result {the noise model misses its target: 2068.8 uV rms and 0.000 at 300 ns, against 2000.0 uV and 0.000}

test model-fit-close {a mix within 3% of the rms passes} -body {
    near [dict get [model::fit_noise $noise_goal {linear_run 0.05}] statistics rms] [expr {2e-3 * sqrt(1.05)}] 1e-15
} -result 1

test model-fit-outside {a target beyond both sources' correlations fails} -body {
    model::fit_noise [dict create rms 1e-3 correlations {300 0.6}] {linear_run 0.0}
} -returnCodes error -match glob -result {*lies outside*}

set noise_log "rms_v = 1.481877e-03
mean_v = 1.047788e-06
correlation_100ns = 0.457911
correlation_300ns = -0.217645
correlation_600ns = -0.022798
samples = 799880
noise_tb.sv:84: \$finish called at 4020002500 (1ps)"

test model-noise-statistics {the rms and each lag's correlation of a noise run} -body {
    model::noise_statistics $noise_log
} -result {rms 1.481877e-03 correlations {100 0.457911 300 -0.217645 600 -0.022798}}

test model-noise-statistics-missing {a run without the correlation at 600 ns fails} -body {
    model::noise_statistics [string map {"correlation_600ns = -0.022798" ""} $noise_log]
} -returnCodes error -result {the log has no number for correlation_600ns}

# white noise of 1 uV/rtHz up to 1 MHz: 1 mV rms, and a correlation of sin(2 pi B t) / (2 pi B t)
proc white_raw {name} {
    set text "Title: white noise up to 1 MHz\nPlotname: Noise Spectral Density Curves\nFlags: real\n"
    append text "No. Variables: 2\nNo. Points: 1001\nVariables:\n\t0\tfrequency\tfrequency\n"
    append text "\t1\tonoise_spectrum\tvoltage\nValues:\n"
    for {set point 0} {$point <= 1000} {incr point} {
        append text [format " %d\t%.15e\n\t%.15e\n" $point [expr {$point * 1e3}] 1e-6]
    }
    makeFile $text $name
}

test model-noise-target {rms and correlations of a white band} -body {
    set target [model::noise_target [white_raw white.raw]]
    set answers {}
    foreach lag {100 300 600} {
        set x [expr {2 * acos(-1) * 1e6 * $lag * 1e-9}]
        lappend answers [near [dict get $target correlations $lag] [expr {sin($x) / $x}] 1e-3]
    }
    list [near [dict get $target rms] 1e-3 1e-9] {*}$answers
} -result {1 1 1 1}

test model-corner-temperature {each corner's temperature from the specification} -body {
    lmap corner {tt ss_cold ff_hot} {model::corner_temperature $corner}
} -result {27 0 70}

test model-corner-unknown {a corner the specification lacks fails} -body {
    model::corner_temperature nokit_cold
} -returnCodes error -match glob -result {no corner nokit_cold in *}

# baselines of the tail runs

# a run at a baseline with a 10 mV pulse after a charge of 1,000 e- at 1 us
proc tail_plot {baseline {drop {}}} {
    set times {}
    set s {}
    set source {}
    set current {}
    for {set i 0} {$i <= 400} {incr i} {
        set t [expr {$i * 5e-9}]
        lappend times $t
        set x [expr {($t - 1e-6) / 300e-9}]
        lappend s [expr {$x <= 0 ? $baseline : $baseline - 0.01 * pow($x, 3) * exp(3.0 * (1.0 - $x))}]
        lappend source [expr {$t < 1e-6 ? 0.0 : -0.1}]
        lappend current [expr {$t > 0.999e-6 && $t < 1.001e-6 ? -1000 * 1.602176634e-19 / 5e-9 : 0.0}]
    }
    set columns [dict create time $times v(xchain.s) $s v(charge_source) $source i(vtest) $current]
    if {$drop ne ""} {
        dict unset columns $drop
    }
    dict create name "Transient Analysis" columns $columns
}

test model-tail-known {the baselines of both runs, and the gain from the first} -body {
    lassign [model::tail_baselines [list [tail_plot 0.6995] [tail_plot 0.6984]]] gain baselines
    list [near $gain 10e-6 0.2e-6] [near [lindex $baselines 0] 0.6995 1e-9] [near [lindex $baselines 1] 0.6984 1e-9]
} -result {1 1 1}

test model-tail-one-run {a single run fails} -body {
    model::tail_baselines [list [tail_plot 0.6995]]
} -returnCodes error -match glob -result {1 runs*}

test model-tail-missing {a run without s fails} -body {
    model::tail_baselines [list [tail_plot 0.6995] [tail_plot 0.6984 v(xchain.s)]]
} -returnCodes error -result {a run has no v(xchain.s)}

# the output of the benches and the model

test model-bench-figures {a result line of signoff is read} -body {
    model::bench_figures "noise tt temp=27.0: gain_uv_per_e=9.6967, noise_uv=1486.2, enc_e=153.26\nrow enc, met" noise tt
} -result {gain_uv_per_e 9.6967 noise_uv 1486.2 enc_e 153.26}

test model-bench-figures-missing {no result line fails} -body {
    model::bench_figures "row enc, met" noise tt
} -returnCodes error -match glob -result {0 result lines*}

test model-bench-figures-garbled {a garbled figure fails} -body {
    model::bench_figures "noise tt: gain_uv_per_e=9.6967, noise_uv 1486.2" noise tt
} -returnCodes error -match glob -result {*unread figure 'noise_uv 1486.2'}

set parameters [makeFile "CF = 1.1e-13\nA_REST = 0.84\nCF2 = 1.47e-13\nR2 = 1.2e6\nRISE = 3.9e-8\nK = 2.2\nTAU = 7.3e-8\nW0 = 1.2e7\nQ = 0.88\nOFFSET = -1.5e-5\nLSB = 1.2e-3\nHALF = 0.5\nDELAY = 9.2e-8\n" model_parameters.txt]

test model-parameters-read {every parameter is read} -body {
    dict get [model::read_parameters $parameters] LSB
} -result 1.2e-3

test model-parameters-missing {a parameter file without Q fails} -body {
    set path [makeFile [string map {"Q = 0.88\n" ""} [viewFile $parameters]] model_parameters_short.txt]
    model::read_parameters $path
} -returnCodes error -match glob -result {*has no Q}

test model-parameters-garbled {a value that is no number fails} -body {
    set path [makeFile [string map {"K = 2.2" "K = two"} [viewFile $parameters]] model_parameters_garbled.txt]
    model::read_parameters $path
} -returnCodes error -match glob -result {*unread line 'K = two'}

# records

set corner_tt "error_worst_e_tt = -150.0\nerror_sigma_e_tt = 80.0\nerror_mean_e_tt = -2.0\nover_150_pct_tt = 0.0\nover_80_pct_tt = 50.0\ngain_uv_per_e_tt = 9.7\nsamples_tt = 2\nsample tt 0 -150.0\nsample tt 1 10.0\ncpu_user_s_tt = 250.1\n"

test model-threshold-record {figures of each corner, the count, then the samples} -body {
    model::threshold_record [dict create tt $corner_tt ff_hot [string map {tt ff_hot} $corner_tt]]
} -result "error_worst_e_tt = -150.0
error_sigma_e_tt = 80.0
error_mean_e_tt = -2.0
over_150_pct_tt = 0.0
over_80_pct_tt = 50.0
gain_uv_per_e_tt = 9.7
cpu_user_s_tt = 250.1
error_worst_e_ff_hot = -150.0
error_sigma_e_ff_hot = 80.0
error_mean_e_ff_hot = -2.0
over_150_pct_ff_hot = 0.0
over_80_pct_ff_hot = 50.0
gain_uv_per_e_ff_hot = 9.7
cpu_user_s_ff_hot = 250.1
samples = 2
sample tt 0 -150.0
sample tt 1 10.0
sample ff_hot 0 -150.0
sample ff_hot 1 10.0"

test model-threshold-record-failed {a corner that failed fails the record with its message} -body {
    model::threshold_record [dict create tt $corner_tt ss_cold "model threshold at ss_cold failed: no done"]
} -returnCodes error -result {ss_cold: model threshold at ss_cold failed: no done}

test model-threshold-record-counts {corners with different counts fail} -body {
    set short [string map {"samples_tt = 2" "samples_tt = 1" "sample tt 1 10.0\n" ""} $corner_tt]
    model::threshold_record [dict create tt $corner_tt ff_hot [string map {tt ff_hot} $short]]
} -returnCodes error -result {ff_hot has 1 samples, another corner 2}

test model-drift-record {the drifts and the model's difference from the transistors} -body {
    model::drift_record [dict create tt "drift_e_per_pa_tt = -2.300\nmodel_gain_uv_per_e_tt = 9.6\n" \
        ss_cold "drift_e_per_pa_ss_cold = -2.500\n"] "transistor_drift_e_per_pa_tt = -2.000\n" tt
} -result "drift_e_per_pa_tt = -2.300
model_gain_uv_per_e_tt = 9.6
drift_e_per_pa_ss_cold = -2.500
transistor_drift_e_per_pa_tt = -2.000
model_minus_transistor_pct_tt = 15.0"

test model-drift-record-missing {a transistor run without its drift fails} -body {
    model::drift_record [dict create tt "drift_e_per_pa_tt = -2.300\n"] "transistor_gain_uv_per_e_tt = 9.7\n" tt
} -returnCodes error -result {tt gives no transistor_drift_e_per_pa_tt}

cleanupTests
