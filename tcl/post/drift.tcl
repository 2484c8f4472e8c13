source [file join [file dirname [info script]] common.tcl]

set plot [lindex [measure::read_raw [file join $run drift.raw]] 0]
set wave [waves $plot]
set times [dict get $wave time]

set pulse [charge_run $plot v(xchannel.xchain.s)]
set gain [expr {[dict get $pulse amplitude] / [dict get $pulse electrons]}]

# the first ramps must start after done
set done [measure::crossing $times [dict get $wave done] [measure::value_at $times [dict get $wave half] 20e-6] 0 24e-6 rising]

# each flip point is the mean of a rising and a falling ramp, which cancels the comparator's delay
set early [flip_mean $wave 24e-6 44e-6 64e-6]
set late [flip_mean $wave 524e-6 544e-6 564e-6]

figure done_us [expr {$done * 1e6}]
figure gain_uv_per_e [expr {$gain * 1e6}]
figure early_e [expr {$early / $gain}]
figure late_e [expr {$late / $gain}]
figure drift_e [expr {($late - $early) / $gain}]
