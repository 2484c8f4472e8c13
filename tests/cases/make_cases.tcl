# Writes the measurement test cases in this folder: tclsh tests/cases/make_cases.tcl

set folder [file dirname [file normalize [info script]]]

# semi-gaussian pulse of order 4 on a 0.70 V baseline: amplitude 0.38 V, peaking 315 ns after the edge at 1 us
proc pulse {time sign} {
    set x [expr {($time - 1e-6) / 315e-9}]
    if {$x <= 0} {
        return 0.70
    }
    return [expr {0.70 + $sign * 0.38 * pow($x, 4) * exp(4.0 * (1.0 - $x))}]
}

proc write_raw {path title sign} {
    set points 1001
    set channel [open $path w]
    puts $channel "Title: $title"
    puts $channel "Date: written by tests/cases/make_cases.tcl"
    puts $channel "Plotname: Transient Analysis"
    puts $channel "Flags: real"
    puts $channel "No. Variables: 2"
    puts $channel "No. Points: $points"
    puts $channel "Variables:"
    puts $channel "\t0\ttime\ttime"
    puts $channel "\t1\tv(s)\tvoltage"
    puts $channel "Values:"
    for {set point 0} {$point < $points} {incr point} {
        set time [expr {$point * 4e-9}]
        puts $channel [format " %d\t%.15e\n\t%.15e\n" $point $time [pulse $time $sign]]
    }
    close $channel
}

write_raw [file join $folder pulse.raw] "analytic pulse, -0.38 V peak 315 ns after 1 us" -1
write_raw [file join $folder pulse_inverted.raw] "analytic pulse inverted, +0.38 V peak 315 ns after 1 us" 1

# the same file cut in the middle of its values
set channel [open [file join $folder pulse.raw] r]
set text [read $channel]
close $channel
set channel [open [file join $folder truncated.raw] w]
puts -nonewline $channel [string range $text 0 [expr {[string length $text] / 2}]]
close $channel

# corner results, one order and the other
set results {{tt 120.5} {ss_cold 180.2} {ff_hot 95.0}}
foreach {name order} [list corners_forward.txt $results corners_reverse.txt [lreverse $results]] {
    set channel [open [file join $folder $name] w]
    puts $channel "# corner and value, written by tests/cases/make_cases.tcl"
    foreach pair $order {
        puts $channel $pair
    }
    close $channel
}

# datasheet generator: a configuration of four rows, values in both orders, a record and a template
set sheet [file join $folder datasheet]
file mkdir [file join $sheet signoff] [file join $sheet runs]

proc write_case {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

write_case [file join $sheet signoff channel.toml] {include = "signoff/channel.limits.toml"

[library]
cells = ["csa",
         "shaper"]   # a list over two lines

[[spec]]
name = "csa_stability"
figure = "csa_loop.pm_deg"
min = 60
unit = "deg"
about = "phase margin of the CSA loop # with a hash in the words"
}

write_case [file join $sheet signoff channel.limits.toml] {kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = 0

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 70

[[spec]]
name = "enc"
figure = "noise.enc_e"
max = 300
unit = "e- rms"
about = "equivalent noise charge"
at = {temp = [0, 70]}

[[spec]]
name = "peaking"
figure = "pulse.peaking_ns"
min = 240
max = 400
unit = "ns"
about = "peaking time"

[[spec]]
name = "power"
figure = "channel.supply_mw"
max = 0.45
unit = "mW"
about = "supply power"
corners = ["tt"]
reason = "the specification states supply power at typical only"
}

# enc picks the larger at each corner, peaking the one nearer either bound, csa_stability the smaller;
# ff_hot has no peaking and csa_stability no tt
set lines {
    {enc,tt temp=0,147.108,e- rms,schematic}
    {enc,tt temp=70,163.479,e- rms,schematic}
    {enc,ss_cold temp=0,150.5,e- rms,schematic}
    {enc,ss_cold temp=70,149.25,e- rms,schematic}
    {enc,ff_hot temp=0,151,e- rms,schematic}
    {enc,ff_hot temp=70,167.5,e- rms,schematic}
    {peaking,tt,321.4,ns,schematic}
    {peaking,ss_cold sample 1,390.5,ns,schematic}
    {peaking,ss_cold sample 2,249.0,ns,schematic}
    {power,tt,0.223,mW,schematic}
    {csa_stability,ss_cold,107.4,deg,schematic}
    {csa_stability,ff_hot,110.4,deg,schematic}
    {csa_stability,ff_hot,108.9,deg,schematic}
}
set header "row,where,value,unit,netlist\n"
write_case [file join $sheet values_forward.csv] "$header[join $lines \n]\n"
write_case [file join $sheet values_reverse.csv] "$header[join [lreverse $lines] \n]\n"
write_case [file join $sheet values_garbled.csv] "$header[join [lrange $lines 0 2] \n]\nenc,ss_cold temp=70,14x9.25,e- rms,schematic\n"
write_case [file join $sheet values_quote.csv] "${header}enc,\"tt, mean of 20 samples,150,e- rms,schematic\n"
write_case [file join $sheet values_unknown.csv] "${header}gain,tt,9.6,uV/e-,schematic\n"

write_case [file join $sheet runs model_train.txt] "# written by make cases on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]: a record for the datasheet generator's tests
pileup_loss_pct = 1.25
photons = 2000
a line that is no value
"

write_case [file join $sheet template.rst.in] {Channel
=======

From @run@.

@table:enc,peaking@

@table:power,csa_stability@

Pile-up loss @record:model_train:pileup_loss_pct@% of @record:model_train:photons@ photons (@written:model_train@).
}

write_case [file join $sheet template_missing.rst.in] {@table:enc,peaking,power,csa_stability@

Broadening @record:model_train:broadening_pct@%, threshold @record:model_threshold:error_worst_e_tt@ e-.
}

write_case [file join $sheet template_unplaced.rst.in] {@table:enc,peaking,power@
}
