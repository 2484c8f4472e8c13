# The bypass bench: the on-resistance of the VREF and VBL filters' bypass switches over mismatch. While cal
# is high each switch must hold its filtered reference to the string, and a switch that mismatch leaves
# nearly off lets the filter's 2 MOhm set the settling instead. bench/bypass.sp runs the bias with cal high;
# this script adds copies of each switch as spice/bias.spice draws it, each copy its own instance and so
# its own mismatch draw, between its node's level and 1 mV above it, with the gate at the supply. The
# resistance is 1 mV over the copy's current at the operating point, which must have the bias running.

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

set copies 500

# the switch lines of the bias schematic: name, drain, gate, source, body, model and sizes
proc switch_line {name} {
    global root
    set channel [open [file join $root spice bias.spice] r]
    set text [read $channel]
    close $channel
    foreach line [split $text "\n"] {
        set device [lindex [split $line ";"] 0]
        if {[lindex $device 0] eq $name} {
            if {[llength $device] < 7} {
                error "spice/bias.spice: $name has no model and sizes"
            }
            return [lrange $device 5 end]
        }
    }
    error "spice/bias.spice: no device $name"
}

set extra "\n* copies of the bypass switches, written by tcl/bench/bypass.tcl\n"
set meters {}
foreach {switch node} {XSFB vbl XSFR vref} {
    set device [switch_line $switch]
    for {set copy 0} {$copy < $copies} {incr copy} {
        append extra "x${node}_copy$copy ${node}_drain vdd ${node}_copy$copy 0 $device\n"
        append extra "v${node}_meter$copy ${node}_copy$copy ${node}_source 0\n"
        lappend meters "i(v${node}_meter$copy)"
    }
}
append extra ".control\nset num_threads=1\nsave v(vdd) v(bias_ok) v(vbl) v(vref) $meters\nop\nwrite bypass.raw\n.endc\n"

cd $run
simulate bypass {bias} 1 {} $extra

set plot [lindex [measure::read_raw [file join $run bypass.raw]] 0]
set columns [dict get $plot columns]
set level [dict create]
foreach name {vdd bias_ok vbl vref} {
    if {![dict exists $columns v($name)]} {
        error "bypass.raw has no v($name)"
    }
    dict set level $name [lindex [dict get $columns v($name)] 0]
}
if {[dict get $level bias_ok] < 0.5 * [dict get $level vdd]} {
    error "the bias is not running at the operating point: bias_ok at [dict get $level bias_ok] V, vbl at [dict get $level vbl] V"
}
figure vbl_v [dict get $level vbl]
figure vref_v [dict get $level vref]
set largest 0
foreach node {vbl vref} {
    set resistances {}
    for {set copy 0} {$copy < $copies} {incr copy} {
        set name "i(v${node}_meter$copy)"
        if {![dict exists $columns $name]} {
            error "bypass.raw has no $name"
        }
        set current [lindex [dict get $columns $name] 0]
        if {$current == 0} {
            error "bypass.raw: $name carries no current"
        }
        lappend resistances [expr {1e-3 / abs($current)}]
    }
    set resistances [lsort -real $resistances]
    figure ${node}_bypass_median_kohm [expr {[lindex $resistances [expr {$copies / 2}]] / 1e3}]
    figure ${node}_bypass_kohm [expr {[lindex $resistances end] / 1e3}]
    set largest [expr {max($largest, [lindex $resistances end])}]
}
figure bypass_kohm [expr {$largest / 1e3}]
