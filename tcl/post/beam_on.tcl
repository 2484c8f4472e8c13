source [file join [file dirname [info script]] common.tcl]

set plot [lindex [measure::read_raw [file join $run beam_on.raw]] 0]
set wave [waves $plot]

set pulse [charge_run $plot v(xchannel.xchain.s)]
set gain [expr {[dict get $pulse amplitude] / [dict get $pulse electrons]}]
set error [flip_mean $wave 520e-6 570e-6 620e-6]

figure trim_code [trim_code $wave 500e-6]
figure gain_uv_per_e [expr {$gain * 1e6}]
figure error_e [expr {abs($error) / $gain}]
