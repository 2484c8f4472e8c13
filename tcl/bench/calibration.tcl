# The calibration bench runs two decks, because Icarus in d_cosim serves one analysis a process:
# the noise deck for the search spread, and the transient of the whole channel.

source [file join [file dirname [file normalize [info script]]] simulate.tcl]

set blocks {bias csa scfet_array multiplier shaper discriminator trim_dac}

cd $run
simulate noise $blocks
simulate calibration $blocks
source [file join $root tcl post calibration.tcl]
