# The model bench: block decks at the corner give the model its parameters, the model runs an 18,000 e-
# charge, and the chain on transistors runs the same charge for its peak.

source [file join [file dirname [file normalize [info script]]] simulate.tcl]
source [file join $root tcl model common.tcl]

set blocks {bias csa scfet_array multiplier shaper discriminator trim_dac rc_timer}
set electron 1.602176634e-19
set copies 8

cd $run
simulate model_front $blocks 1
simulate model_shaper $blocks 1
simulate model_discriminator $blocks 1

# csa and multiplier from the first charge: the step at a, and m's decay and area. A lag keeps the
# area of the ideal step, so the step is the area over the decay time, and the lag is what the area misses
set plots [measure::read_raw model_front.raw]
if {[llength $plots] != 2} {
    error "model_front.raw holds [llength $plots] runs, not 2"
}
lassign $plots small large
set parameter [charge_run $small]
set times [dict get $parameter times]
set edge [dict get $parameter edge]
set electrons [dict get $parameter electrons]
set charge [expr {$electrons * $electron}]

set a [dict get $small columns v(xchain.a)]
set a_rest [measure::value_at $times $a [expr {$edge - 20e-9}]]
set cf [expr {$charge / ([measure::value_at $times $a [expr {$edge + 200e-9}]] - $a_rest)}]

set m [dict get $small columns v(xchain.m)]
set m_rest [measure::value_at $times $m [expr {$edge - 20e-9}]]
lassign [measure::decay $times $m $m_rest [expr {$edge + 200e-9}] [expr {$edge + 800e-9}] $edge] tail decay
set area [expr {$m_rest * 1.5e-6 - [measure::integral $times $m $edge [expr {$edge + 1.5e-6}]]}]
set cf2 [expr {$copies * $charge * $decay / $area}]
set r2 [expr {$decay / $cf2}]
set rise [expr {$decay - $area / $tail}]
if {$rise <= 0} {
    error "m rises faster than its decay allows: area [format %.4g $area] V s, tail [format %.4g $tail] V"
}

# shaper from its response at m, over the band of the pulse
set frequencies {}
set reals {}
set imaginaries {}
set channel [open model_shaper.dat r]
foreach line [split [read $channel] "\n"] {
    if {[string trim $line] eq ""} {
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] != 3 || ![string is double -strict [lindex $words 0]]
            || ![string is double -strict [lindex $words 1]] || ![string is double -strict [lindex $words 2]]} {
        error "model_shaper.dat: unread line '$line'"
    }
    lassign $words frequency real imaginary
    lappend frequencies $frequency
    lappend reals $real
    lappend imaginaries $imaginary
}
close $channel
lassign [measure::all_pole_fit $frequencies $reals $imaginaries 1e4 5e6] gain b1 b2 b3
lassign [measure::third_order $b1 $b2 $b3] tau w0 q

# discriminator: each flip is the mean of s - vbl where hit falls on the ramp up and rises on the ramp down
set plot [lindex [measure::read_raw model_discriminator.raw] 0]
set times [dict get $plot columns time]
set hit [dict get $plot columns v(hit)]
set half_supply [expr {0.5 * [measure::value_at $times [dict get $plot columns v(vdd)] 1e-6]}]
proc above_vbl {plot time} {
    set times [dict get $plot columns time]
    expr {[measure::value_at $times [dict get $plot columns v(s)] $time]
          - [measure::value_at $times [dict get $plot columns v(vbl)] $time]}
}
foreach segment {zero up down cal} start {0 7e-6 14e-6 21e-6} {
    set falling [measure::crossing $times $hit $half_supply [expr {$start + 0.5e-6}] [expr {$start + 4e-6}] falling]
    set rising [measure::crossing $times $hit $half_supply [expr {$start + 4e-6}] [expr {$start + 7e-6}] rising]
    set flip($segment) [expr {0.5 * ([above_vbl $plot $falling] + [above_vbl $plot $rising])}]
}
set offset [expr {$flip(zero) * 1e3}]
set lsb [expr {($flip(up) - $flip(down)) / 16.0 * 1e3}]
set half [expr {($flip(zero) - $flip(cal)) * 1e3 / $lsb}]
set delay [expr {([measure::crossing $times $hit $half_supply 30e-6 32e-6 rising] - 30.0005e-6) * 1e9}]
set release [expr {([measure::crossing $times $hit $half_supply 32e-6 34e-6 falling] - 32.0005e-6) * 1e9}]

# the parameters, for the model here and for the make targets that run the model at this corner
set parameters [dict create CF $cf A_REST $a_rest CF2 $cf2 R2 $r2 RISE $rise K $gain TAU $tau W0 $w0 Q $q \
    OFFSET [expr {$offset * 1e-3}] LSB [expr {$lsb * 1e-3}] HALF $half DELAY [expr {$delay * 1e-9}]]
set channel [open model_parameters.txt w]
dict for {name value} $parameters {
    puts $channel "$name = $value"
}
close $channel

# the 18,000 e- charge on transistors and in the model
set pulse [charge_run $large]
set model_parameters [dict create ELECTRONS [dict get $pulse electrons]]
foreach name {CF CF2 R2 RISE K TAU W0 Q} {
    dict set model_parameters $name [dict get $parameters $name]
}
set model_log [model::icarus $run pulse pulse_tb {csa multiplier shaper pulse_tb} $model_parameters]
set model_amplitude [expr {[model::logged $model_log amplitude_mv] * 1e-3}]
set model_peaking [model::logged $model_log peaking_ns]

set transistor_amplitude [dict get $pulse amplitude]
set difference [expr {100.0 * ($model_amplitude - $transistor_amplitude) / $transistor_amplitude}]

figure electrons [dict get $pulse electrons]
figure transistor_mv [expr {$transistor_amplitude * 1e3}]
figure model_mv [expr {$model_amplitude * 1e3}]
figure model_minus_transistor_pct $difference
figure peak_error_pct [expr {abs($difference)}]
figure transistor_peaking_ns [expr {([dict get $pulse time] - [dict get $pulse edge]) * 1e9}]
figure model_peaking_ns $model_peaking

figure cf_ff [expr {$cf * 1e15}]
figure a_rest_v $a_rest
figure cf2_ff [expr {$cf2 * 1e15}]
figure r2_mohm [expr {$r2 * 1e-6}]
figure decay_ns [expr {$decay * 1e9}]
figure rise_ns [expr {$rise * 1e9}]
figure shaper_gain $gain
figure shaper_tau_ns [expr {$tau * 1e9}]
figure shaper_f0_mhz [expr {$w0 / (2 * acos(-1)) * 1e-6}]
figure shaper_q $q
figure offset_mv $offset
figure lsb_mv $lsb
figure half_lsb $half
figure delay_ns $delay
figure release_ns $release
