source [file join [file dirname [info script]] common.tcl]

set plot [lindex [measure::read_raw [file join $run startup.raw]] 0]
set wave [waves $plot]
set times [dict get $wave time]

# gain from the last charge, with the shaper code that the timer set
set pulse [charge_run $plot v(xchannel.xchain.s)]
set gain [expr {[dict get $pulse amplitude] / [dict get $pulse electrons]}]

# the first ramps must start after done
set half [measure::value_at $times [dict get $wave half] 20e-6]
set done [measure::crossing $times [dict get $wave done] $half 0 25e-6 rising]

# s against vbl while each of the five decisions votes: its mean over the 0.7 us in which the synchroniser
# samples hit, 4 to 10 clocks into the decision's 13, less its rest between done and the ramps. The
# decisions end at done, 13 clocks apart.
dict set wave offset [lmap s [dict get $wave xchannel.xchain.s] vbl [dict get $wave vbl] {expr {$s - $vbl}}]
set rest [average $wave offset [expr {$done + 1e-6}] 25e-6]
set settling 0
for {set decision 0} {$decision < 5} {incr decision} {
    set start [expr {$done - 6.5e-6 + 1.3e-6 * $decision}]
    set mean [expr {[average $wave offset [expr {$start + 0.35e-6}] [expr {$start + 1.05e-6}]] - $rest}]
    if {abs($mean) > abs($settling)} {
        set settling $mean
    }
}

# each flip point is the mean of a rising and a falling ramp, which cancels the comparator's delay
set early [flip_mean $wave 25e-6 31e-6 37e-6]
set late [flip_mean $wave 524e-6 530e-6 536e-6]

figure trim_code [trim_code $wave 30e-6]
figure search_settling_e [expr {$settling / $gain}]
figure gain_uv_per_e [expr {$gain * 1e6}]
figure done_error_e [expr {$early / $gain}]
figure settled_error_e [expr {$late / $gain}]
figure drift_e [expr {($late - $early) / $gain}]
