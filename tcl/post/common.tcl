set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
lappend auto_path [file join $root tcl]
package require measure

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set: run this as a bench's post step"
}
set run $env(SIGNOFF_DIR)

proc figure {name value} {
    puts [format "%s = %.6g" $name $value]
}

# a test charge: the integral of its source's current over the edge, in electrons
proc electrons {times current edge} {
    expr {abs([measure::integral $times $current [expr {$edge - 10e-9}] [expr {$edge + 200e-9}]]) / 1.602176634e-19}
}

# one test-charge run: the charge and the pulse it gives, taken within 2 us of its edge
proc charge_run {plot {output v(xchain.s)}} {
    set times [dict get $plot columns time]
    set s [dict get $plot columns $output]
    set edge [measure::edge $times [dict get $plot columns v(charge_source)]]
    set baseline [measure::value_at $times $s [expr {$edge - 20e-9}]]
    set near_times {}
    set near_s {}
    foreach t $times v $s {
        if {$t >= $edge && $t <= $edge + 2e-6} {
            lappend near_times $t
            lappend near_s $v
        }
    }
    lassign [measure::peak $near_times $near_s $baseline negative] time amplitude
    set charge [electrons $times [dict get $plot columns i(vtest)] $edge]
    return [dict create electrons $charge amplitude $amplitude time $time edge $edge baseline $baseline times $times s $s]
}

# the waves of a plot by name, without the v() around them
proc waves {plot} {
    set found [dict create time [dict get $plot columns time]]
    dict for {name values} [dict get $plot columns] {
        if {[regexp {^v\((.*)\)$} $name -> bare]} {
            dict set found $bare $values
        }
    }
    return $found
}

# threshold against vbl where hit flips within a window
proc flip {waves from to direction} {
    set times [dict get $waves time]
    set level [measure::value_at $times [dict get $waves half] $from]
    set time [measure::crossing $times [dict get $waves hit] $level $from $to $direction]
    expr {[measure::value_at $times [dict get $waves vth] $time] - [measure::value_at $times [dict get $waves vbl] $time]}
}

# flip of a ramp up and of the ramp down after it; their mean cancels the comparator's delay
proc flip_mean {waves from middle to} {
    expr {0.5 * ([flip $waves $from $middle rising] + [flip $waves $middle $to falling])}
}

proc average {waves name from to} {
    expr {[measure::integral [dict get $waves time] [dict get $waves $name] $from $to] / ($to - $from)}
}

# trim code at a time, negative when the sign bit lowers the flip point
proc trim_code {waves time} {
    set times [dict get $waves time]
    set half [measure::value_at $times [dict get $waves half] $time]
    set magnitude 0
    foreach bit {trim3 trim2 trim1 trim0} weight {8 4 2 1} {
        if {[measure::value_at $times [dict get $waves $bit] $time] > $half} {
            incr magnitude $weight
        }
    }
    expr {[measure::value_at $times [dict get $waves trim4] $time] > $half ? -$magnitude : $magnitude}
}
