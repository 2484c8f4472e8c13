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

# the largest distance of a filtered reference from its string node within a window
proc lag {wave filtered raw from to} {
    set times [dict get $wave time]
    set largest 0
    foreach t $times f [dict get $wave $filtered] r [dict get $wave $raw] {
        if {$t >= $from && $t <= $to && abs($f - $r) > abs($largest)} {
            set largest [expr {$f - $r}]
        }
    }
    return $largest
}

# while each of the five decisions votes, over the 0.7 us in which the synchroniser samples hit, 4 to 10
# clocks into the decision's 13 (the decisions end at done, 13 clocks apart):
# - s against vbl, its mean less its rest between done and the ramps;
# - the filtered references against the string, the largest distance of vbl from vbl_raw and of vref
#   from vref_raw, which a bypass left nearly off by mismatch leaves to the filters. The bypass's drop
#   under the discriminator's current is in it.
dict set wave offset [lmap s [dict get $wave xchannel.xchain.s] vbl [dict get $wave vbl] {expr {$s - $vbl}}]
set rest [average $wave offset [expr {$done + 1e-6}] 25e-6]
set settling 0
set lags [dict create vbl 0 vref 0]
for {set decision 0} {$decision < 5} {incr decision} {
    set from [expr {$done - 6.5e-6 + 1.3e-6 * $decision + 0.35e-6}]
    set to [expr {$from + 0.7e-6}]
    set mean [expr {[average $wave offset $from $to] - $rest}]
    if {abs($mean) > abs($settling)} {
        set settling $mean
    }
    foreach {name filtered raw} {vbl vbl xchannel.xchain.xbias.vbl_raw vref xchannel.xchain.vref xchannel.xchain.xbias.vref_raw} {
        set found [lag $wave $filtered $raw $from $to]
        if {abs($found) > abs([dict get $lags $name])} {
            dict set lags $name $found
        }
    }
}

# each flip point is the mean of a rising and a falling ramp, which cancels the comparator's delay
set early [flip_mean $wave 25e-6 31e-6 37e-6]
set late [flip_mean $wave 524e-6 530e-6 536e-6]

figure trim_code [trim_code $wave 30e-6]
figure search_settling_e [expr {$settling / $gain}]
figure vbl_lag_mv [expr {[dict get $lags vbl] * 1e3}]
figure vref_lag_mv [expr {[dict get $lags vref] * 1e3}]
figure gain_uv_per_e [expr {$gain * 1e6}]
figure done_error_e [expr {$early / $gain}]
figure settled_error_e [expr {$late / $gain}]
figure drift_e [expr {($late - $early) / $gain}]
