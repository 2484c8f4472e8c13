# The stock OpenROAD flow on the calibration logic, run in the bench's folder. The flow's finish
# step reports one worst slack over both corners, so corners.tcl adds each corner's own in the
# same session, on the same parasitics, SDC and derate; the figures are the worst of the two.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root flow reports.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set: run this as a command bench"
}
set run $env(SIGNOFF_DIR)

# the flow prints lines that look like figures, so its output goes to a log of its own
set log [file join $run flow.log]
if {[catch {exec tclsh [file join $root flow run.tcl] $run > $log 2>@1}]} {
    set channel [open $log r]
    set lines [split [string trimright [read $channel]] "\n"]
    close $channel
    puts stderr [join [lrange $lines end-30 end] "\n"]
    error "the flow failed, see $log"
}

set design [file join sky130hd calibration base]
set figures [flow_reports::figures [file join $run reports $design] [file join $run logs $design] \
    [file join $run results $design]]
dict for {name value} $figures {
    puts "$name = $value"
}
