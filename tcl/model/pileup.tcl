# Measurements of a photon train from the model: the runs that model/train_tb.sv writes, photons counted
# by their own hit, and the width of a line.

namespace eval pileup {}

# a run file: its header values, its photons as {arrival electrons line amplitude} and the rising edges
# of hit, all in order; every line must be read, and the closing line must count both
proc pileup::read_run {path} {
    if {![file readable $path]} {
        error "no run file $path"
    }
    set channel [open $path r]
    set lines [split [string trimright [read $channel] "\n"] "\n"]
    close $channel

    set header [dict create]
    set photons {}
    set edges {}
    set closed 0
    set number {[-+]?[0-9]*\.?[0-9]+([eE][-+]?[0-9]+)?}
    foreach line $lines {
        if {$closed} {
            error "$path: a line after the end: '$line'"
        }
        set words [regexp -all -inline {\S+} $line]
        set numeric [expr {[llength $words] > 1}]
        foreach word [lrange $words 1 end] {
            if {![regexp "^$number\$" $word]} {
                set numeric 0
            }
        }
        if {!$numeric} {
            error "$path: unread line '$line'"
        }
        switch -- [lindex $words 0] {
            photon {
                if {[llength $words] != 5 || [lindex $words 3] ni {0 1}} {
                    error "$path: unread line '$line'"
                }
                lappend photons [lrange $words 1 end]
            }
            edge {
                if {[llength $words] != 2} {
                    error "$path: unread line '$line'"
                }
                if {[llength $edges] && [lindex $words 1] < [lindex $edges end]} {
                    error "$path: edges out of order at '$line'"
                }
                lappend edges [lindex $words 1]
            }
            end {
                if {[llength $words] != 3 || [lindex $words 1] != [llength $photons]
                        || [lindex $words 2] != [llength $edges]} {
                    error "$path: the end line '$line' does not match\
                        [llength $photons] photons and [llength $edges] edges"
                }
                set closed 1
            }
            default {
                if {[llength $words] != 2 || [dict exists $header [lindex $words 0]]} {
                    error "$path: unread line '$line'"
                }
                dict set header [lindex $words 0] [lindex $words 1]
            }
        }
    }
    if {!$closed} {
        error "$path: no end line, the run was cut short"
    }
    for {set index 1} {$index < [llength $photons]} {incr index} {
        if {[lindex $photons $index 0] <= [lindex $photons $index-1 0]} {
            error "$path: photon $index arrives before the one ahead of it"
        }
    }
    return [dict create header $header photons $photons edges $edges]
}

# a header value that must be there
proc pileup::value {run name} {
    if {![dict exists $run header $name]} {
        error "the run has no $name"
    }
    dict get $run header $name
}

# one flag a photon: 1 when a rising edge of hit falls in its own window, from its arrival to the next
# photon's arrival or window seconds after its own, whichever comes first. Windows never overlap, so no
# edge counts for two photons; two photons that make one hit leave one of them uncounted
proc pileup::counted {arrivals edges window} {
    if {$window <= 0} {
        error "the window must be positive"
    }
    set flags {}
    set next 0
    set count [llength $edges]
    foreach arrival $arrivals following [lrange $arrivals 1 end] {
        set close [expr {$arrival + $window}]
        if {$following ne "" && $following < $close} {
            set close $following
        }
        while {$next < $count && [lindex $edges $next] < $arrival} {
            incr next
        }
        lappend flags [expr {$next < $count && [lindex $edges $next] < $close}]
    }
    return $flags
}

# full width at half maximum of the values' averaged shifted histogram: histograms of width bin at shifts
# evenly spaced over one bin, averaged, which is a histogram of bin / shifts smoothed by a triangle of
# half-width bin. From its highest point out to the first point on each side under half of it,
# interpolated between the centres. With one shift it is the plain histogram
proc pileup::fwhm {values bin {shifts 1}} {
    if {[llength $values] < 10} {
        error "fwhm needs ten or more values, got [llength $values]"
    }
    if {![string is double -strict $bin] || $bin <= 0} {
        error "the bin width must be positive"
    }
    if {![string is integer -strict $shifts] || $shifts < 1} {
        error "the shifts must be a whole number from 1"
    }
    foreach value $values {
        if {![string is double -strict $value]} {
            error "fwhm: '$value' is no number"
        }
    }
    set fine [expr {double($bin) / $shifts}]
    set low [expr {[tcl::mathfunc::min {*}$values] - $bin}]
    set bins [expr {int(([tcl::mathfunc::max {*}$values] + $bin - $low) / $fine) + 1}]
    set counts [lrepeat $bins 0]
    foreach value $values {
        set index [expr {int(($value - $low) / $fine)}]
        lset counts $index [expr {[lindex $counts $index] + 1}]
    }
    set density {}
    for {set index 0} {$index < $bins} {incr index} {
        set sum 0.0
        for {set offset [expr {1 - $shifts}]} {$offset < $shifts} {incr offset} {
            set at [expr {$index + $offset}]
            if {$at >= 0 && $at < $bins} {
                set sum [expr {$sum + (1.0 - abs($offset) / double($shifts)) * [lindex $counts $at]}]
            }
        }
        lappend density $sum
    }

    set peak 0
    for {set index 1} {$index < $bins} {incr index} {
        if {[lindex $density $index] > [lindex $density $peak]} {
            set peak $index
        }
    }
    set half [expr {0.5 * [lindex $density $peak]}]

    # a bin past the values at either end holds nothing, so each side has its crossing
    set edges {}
    foreach direction {-1 1} {
        set inside $peak
        while {1} {
            set outside [expr {$inside + $direction}]
            set level [expr {$outside < 0 || $outside >= $bins ? 0.0 : [lindex $density $outside]}]
            if {$level < $half} {
                break
            }
            set inside $outside
        }
        set fraction [expr {([lindex $density $inside] - $half) / ([lindex $density $inside] - $level)}]
        lappend edges [expr {$low + ($inside + 0.5 + $direction * $fraction) * $fine}]
    }
    return [expr {[lindex $edges 1] - [lindex $edges 0]}]
}

proc pileup::mean {values} {
    if {![llength $values]} {
        error "mean of no values"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

# as many values drawn from the list with replacement, by Tcl's rand, which the caller seeds
proc pileup::resample {values} {
    set count [llength $values]
    if {!$count} {
        error "resample of no values"
    }
    lmap value $values {lindex $values [expr {int(rand() * $count)}]}
}

proc pileup::deviation {values} {
    set mean [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    expr {sqrt($sum / [llength $values])}
}
