# tclsh tcl/model/record.tcl threshold FOLDER CORNER...: the body of doc/runs/model_threshold.txt from each
# corner's FOLDER/CORNER.log.
# tclsh tcl/model/record.tcl drift FOLDER CORNER...: the body of doc/runs/model_drift.txt from
# FOLDER/model_CORNER.log and the transistors' FOLDER/transistor_tt.log.
# A failed run's output is printed and the script fails.

source [file join [file dirname [file normalize [info script]]] common.tcl]

if {[llength $argv] < 3 || [lindex $argv 0] ni {threshold drift}} {
    puts stderr "usage: tclsh tcl/model/record.tcl threshold|drift FOLDER CORNER..."
    exit 1
}
set corners [lassign $argv kind folder]

proc read_log {path} {
    if {![file readable $path]} {
        error "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

set status [catch {
    set failures {}
    if {$kind eq "threshold"} {
        set outputs [dict create]
        foreach corner $corners {
            dict set outputs $corner [read_log [file join $folder $corner.log]]
        }
        set body [model::threshold_record $outputs]
    } else {
        set outputs [dict create]
        foreach corner $corners {
            dict set outputs $corner [read_log [file join $folder model_$corner.log]]
        }
        set body [model::drift_record $outputs [read_log [file join $folder transistor_tt.log]] tt]
    }
} message]

if {$status} {
    puts "record not made: $message"
    foreach path [lsort [glob -nocomplain [file join $folder *.log]]] {
        set lines [split [string trim [read_log $path]] "\n"]
        set failed [lsearch -all -inline -regexp $lines {failed|exited|error}]
        if {[llength $failed]} {
            puts "[file tail $path]: [join $failed "\n[file tail $path]: "]"
        }
    }
    exit 1
}
puts $body
