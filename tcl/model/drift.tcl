# tclsh tcl/model/drift.tcl model CORNER FOLDER: the model bench at the corner, then the channel model
# calibrated at 0 pA and measured again at 50 pA.
# tclsh tcl/model/drift.tcl transistor CORNER FOLDER: the tail bench, whose two runs hold the chain at
# 0 and 50 pA, and the shift of the baseline at s between them.
# Both print the drift of the threshold per pA of leakage, in e- over the gain at s

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] != 3 || [lindex $argv 0] ni {model transistor}} {
    puts stderr "usage: tclsh tcl/model/drift.tcl model|transistor CORNER FOLDER"
    exit 1
}
lassign $argv kind corner folder

# the tail bench raises the leakage of its second run to 50 pA (bench/tail.sp)
set leakage 50e-12

proc model_drift {} {
    global corner folder leakage
    set out [file normalize [file join $folder model_$corner]]
    file mkdir $out
    set parameters [model::corner_parameters $corner [file join $out model]]
    set log [model::icarus $out drift drift_tb {csa multiplier shaper discriminator rc_timer channel drift_tb} \
        [dict merge $parameters [dict create LEAKAGE $leakage]]]
    set gain [model::logged $log gain_v_per_e]
    set shift [expr {[model::logged $log flip_leakage_v] - [model::logged $log flip_zero_v]}]
    set baseline_shift [expr {[model::logged $log baseline_leakage_v] - [model::logged $log baseline_zero_v]}]
    set unsettled [expr {[model::logged $log baseline_leakage_v] - [model::logged $log baseline_half_settle_v]}]
    if {abs($unsettled) > 0.01 * abs($baseline_shift)} {
        error "the baseline still moves by [format %.3g $unsettled] V in the last half of its settling"
    }
    puts [format "drift_e_per_pa_%s = %.3f" $corner [expr {$shift / $gain / ($leakage * 1e12)}]]
    puts [format "model_trim_code_%s = %d" $corner [model::logged $log trim]]
    puts [format "model_gain_uv_per_e_%s = %.4f" $corner [expr {$gain * 1e6}]]
    puts [format "model_baseline_shift_mv_%s = %.4f" $corner [expr {$baseline_shift * 1e3}]]
    puts [format "model_flip_shift_mv_%s = %.4f" $corner [expr {$shift * 1e3}]]
}

proc transistor_drift {} {
    global corner folder leakage
    set out [file normalize [file join $folder transistor_$corner]]
    model::signoff_bench tail $corner $out
    set raw [glob -nocomplain [file join $out spec tail * tail.raw]]
    if {[llength $raw] != 1} {
        error "[llength $raw] tail.raw files under $out, not 1"
    }
    set plots [measure::read_raw [lindex $raw 0]]
    if {[llength $plots] != 2} {
        error "tail.raw holds [llength $plots] runs, not the runs at 0 and 50 pA"
    }
    lassign [model::tail_baselines $plots] gain baselines
    set shift [expr {[lindex $baselines 1] - [lindex $baselines 0]}]
    puts [format "transistor_drift_e_per_pa_%s = %.3f" $corner [expr {$shift / $gain / ($leakage * 1e12)}]]
    puts [format "transistor_gain_uv_per_e_%s = %.4f" $corner [expr {$gain * 1e6}]]
    puts [format "transistor_baseline_shift_mv_%s = %.4f" $corner [expr {$shift * 1e3}]]
}

if {[catch ${kind}_drift message]} {
    puts "$kind drift at $corner failed: $message"
    exit 1
}
