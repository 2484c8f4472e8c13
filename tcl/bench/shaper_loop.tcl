# The shaper loop bench: the loop gain of the shaper amplifier at the shaper code that the replica timer
# sets at this corner. The pulse deck runs the logic's start-up with the timer and prints that code; the
# AC deck then drives peaking1 and peaking0 at its bits.

source [file join [file dirname [file normalize [info script]]] simulate.tcl]
source [file join $root tcl model common.tcl]

set blocks {bias csa scfet_array multiplier shaper discriminator trim_dac rc_timer}

cd $run
set code [expr {round([model::logged [simulate pulse $blocks 1] shaper_code])}]
if {$code < 0 || $code > 3} {
    error "pulse.log: shaper code $code outside 0 to 3"
}

set log [simulate shaper_loop $blocks 1 [list peaking1_bit [expr {$code / 2}] peaking0_bit [expr {$code % 2}]]]

figure shaper_code $code
figure pm_deg [model::logged $log loop_pm_deg]
figure ugf_mhz [expr {[model::logged $log loop_ugf_hz] / 1e6}]
