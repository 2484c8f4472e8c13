source [file join [file dirname [info script]] common.tcl]

# integrated output noise power of each device, summed by block; the reference filters apart
set plots [measure::read_raw [file join $run noise_breakdown.raw]]
set columns [dict get [lindex $plots 0] columns]
set total [expr {pow([lindex [dict get $columns v(onoise_total)] 0], 2)}]

# a device's own total, not its parts: a name whose parent is not a name itself
set names [dict keys $columns]
set groups [dict create]
foreach name $names {
    if {![regexp {^v\(onoise_total[._](.+)\)$} $name -> device]} {
        continue
    }
    if {[regexp {^(.+)[._][^._]+$} $name -> parent] && $parent ne "v(onoise_total" && "$parent)" in $names} {
        continue
    }
    if {[regexp {xbias\.xrfr|xbias\.xcfr} $device]} {
        set group vref_filter
    } elseif {[regexp {xbias\.xrfb|xbias\.xcfb} $device]} {
        set group vbl_filter
    } elseif {[regexp {xchain\.x([a-z_]+)} $device -> block]} {
        set group $block
    } else {
        set group detector
    }
    if {![dict exists $groups $group]} {
        dict set groups $group 0.0
    }
    dict set groups $group [expr {[dict get $groups $group] + pow([lindex [dict get $columns $name] 0], 2)}]
}
set sum 0.0
foreach group [lsort [dict keys $groups]] {
    figure ${group}_pct [expr {100.0 * [dict get $groups $group] / $total}]
    set sum [expr {$sum + [dict get $groups $group]}]
}
figure references_pct [expr {100.0 * ([dict get $groups vref_filter] + [dict get $groups vbl_filter]) / $total}]
figure accounted_pct [expr {100.0 * $sum / $total}]
