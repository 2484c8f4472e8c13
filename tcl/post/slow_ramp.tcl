source [file join [file dirname [info script]] common.tcl]

set plot [lindex [measure::read_raw [file join $run slow_ramp.raw]] 0]
set wave [waves $plot]
set times [dict get $wave time]

set supply [expr {[lindex [dict get $wave ninety] end] / 0.9}]
set ramp_end [expr {2e-6 + ($supply - 1.2) / 1600.0}]
set ninety [measure::crossing $times [dict get $wave vdd] [expr {0.9 * $supply}] 0 $ramp_end rising]
set done [measure::crossing $times [dict get $wave done] [expr {0.5 * $supply}] 0 [expr {$ramp_end + 20e-6}] rising]

set pulse [charge_run $plot v(xchannel.xchain.s)]
set gain [expr {[dict get $pulse amplitude] / [dict get $pulse electrons]}]
set error [flip_mean $wave [expr {$ramp_end + 500e-6}] [expr {$ramp_end + 520e-6}] [expr {$ramp_end + 540e-6}]]

figure done_us [expr {($done - $ninety) * 1e6}]
figure done_supply_v [measure::value_at $times [dict get $wave vdd] $done]
figure trim_code [trim_code $wave [expr {$ramp_end + 490e-6}]]
figure gain_uv_per_e [expr {$gain * 1e6}]
figure error_e [expr {abs($error) / $gain}]
