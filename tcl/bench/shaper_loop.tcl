# The shaper loop bench: the loop gain of the shaper amplifier at the shaper code that the replica timer
# sets at this corner. The pulse deck runs the logic's start-up with the timer and prints that code; the
# AC deck then drives peaking1 and peaking0 at its bits.

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

set blocks {bias csa scfet_array multiplier shaper discriminator trim_dac rc_timer}

cd $run
set log [simulate pulse $blocks 1]
if {![regexp -line {^shaper_code = ([0-9.eE+-]+)$} $log -> code]} {
    error "pulse.log: no shaper_code line"
}
set code [expr {round($code)}]
if {$code < 0 || $code > 3} {
    error "pulse.log: shaper code $code outside 0 to 3"
}

set log [simulate shaper_loop $blocks 1 [list peaking1_bit [expr {$code / 2}] peaking0_bit [expr {$code % 2}]]]
foreach name {loop_pm_deg loop_ugf_hz} {
    if {![regexp -line "^$name = (\[0-9.eE+-\]+)\$" $log -> value($name)]} {
        error "shaper_loop.log: no $name line"
    }
}

figure shaper_code $code
figure pm_deg $value(loop_pm_deg)
figure ugf_mhz [expr {$value(loop_ugf_hz) / 1e6}]
