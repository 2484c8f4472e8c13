# Decks of a command bench: the bench's deck with the project's files read in, the corner's models and
# the cells from signoff, run by ngspice in the bench's run folder.

source [file join [file dirname [file dirname [file normalize [info script]]]] post common.tcl]

foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)]} {
        error "$name is not set: run this as a command bench"
    }
}

# a deck with the project's files read in, as ngspice would read them from the bench folder;
# the blocks come from the netlist that signoff gives
proc deck_text {path blocks {top 1}} {
    global root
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
            if {[file tail [file dirname $name]] eq "spice"
                    && [file rootname [file tail $name]] in $blocks} {
                continue
            }
            append text [deck_text [file normalize [file join [file dirname $path] $name]] $blocks 0]
        } elseif {[string tolower [string trim $line]] ne ".end"} {
            append text $line\n
        }
    }
    return $text
}

# one deck of bench/ through the corner's models and the cells. ngspice's log goes out for the errors to be
# read, or with quiet only when the run fails, so that its measures are not taken for the bench's figures.
# params, names and values, are written as .param lines before the deck, and extra, netlist or control
# lines, after it
proc simulate {name blocks {quiet 0} {params {}} {extra {}}} {
    global root run env
    set text [deck_text [file join $root bench $name.sp] $blocks]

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
    foreach {parameter value} $params {
        puts $channel ".param $parameter=$value"
    }
    puts -nonewline $channel $text
    puts -nonewline $channel $extra
    puts $channel ".end"
    close $channel

    set status [catch {exec -ignorestderr ngspice -b $name.sp 2>@1} log]
    set channel [open [file join $run $name.log] w]
    puts $channel $log
    close $channel
    if {!$quiet || $status} {
        puts $log
    }
    if {$status} {
        error "ngspice failed on $name.sp"
    }
    return $log
}
