# The calibration bench runs two decks, because Icarus in d_cosim serves one analysis a process:
# the noise deck for the search spread, and the transient of the whole channel.

source [file join [file dirname [file dirname [file normalize [info script]]]] post common.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "$name is not set: run this as a command bench"
    }
}

# a deck with the project's files read in, as ngspice would read them from the bench folder
proc deck_text {path {top 1}} {
    global root run blocks
    set channel [open $path r]
    set lines [split [read $channel] "\n"]
    close $channel
    if {$top} {
        set lines [lrange $lines 1 end]
    }
    set text ""
    foreach line $lines {
        set line [string map [list {$ROOT} $root] $line]
        if {[regexp -nocase {^\.include\s+"?([^"\s]+)"?} $line -> name]} {
            # the blocks come from the netlist that signoff gives
            if {[file tail [file dirname $name]] eq "spice"
                    && [file rootname [file tail $name]] in $blocks} {
                continue
            }
            append text [deck_text [file normalize [file join [file dirname $path] $name]] 0]
        } elseif {[string tolower [string trim $line]] ne ".end"} {
            append text $line\n
        }
    }
    return $text
}

# one deck through the corner's models and the cells; ngspice's log goes out for the errors to be read
proc simulate {name} {
    global root run env
    set text [deck_text [file join $root bench $name.sp]]

    # ngspice lowers the case of a path in sim_args, so the logic is linked into the run folder
    set logic [file join $root build rtl calibration.vvp]
    if {[string first $logic $text] >= 0} {
        file delete [file join $run logic.vvp]
        file link -symbolic [file join $run logic.vvp] $logic
        set text [string map [list $logic ./logic.vvp] $text]
    }

    set channel [open [file join $run $name.sp] w]
    puts $channel "* $name"
    puts $channel ".include \"$env(SIGNOFF_HEADER)\""
    puts $channel ".include \"$env(SIGNOFF_NETLIST)\""
    puts -nonewline $channel $text
    puts $channel ".end"
    close $channel

    set status [catch {exec -ignorestderr ngspice -b $name.sp 2>@1} log]
    puts $log
    if {$status} {
        error "ngspice failed on $name.sp"
    }
}

set blocks {bias csa scfet_array multiplier shaper discriminator trim_dac}

cd $run
simulate noise
simulate calibration
source [file join $root tcl post calibration.tcl]
