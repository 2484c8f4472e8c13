package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root tcl figures.tcl]
set folder [file join $root build tests figures]
file mkdir $folder

proc histogram {record} {
    global script folder
    exec tclsh $script histogram --input $record --png [file join $folder histogram.png] --data $folder --run test 2>@1
}

test figures-missing-record {the histogram fails plainly without the model's record} -body {
    histogram [file join $folder absent.txt]
} -returnCodes error -match glob -result {histogram: *absent.txt is missing*}

test figures-garbled-sample {a sample line without its error fails} -setup {
    set record [file join $folder garbled.txt]
    set channel [open $record w]
    puts $channel "# written by make tcltest on [clock format [clock seconds] -format %Y-%m-%d -gmt 1]: a garbled sample line"
    puts $channel "sample tt 0 12.5"
    puts $channel "sample tt 1"
    close $channel
} -body {
    histogram $record
} -returnCodes error -match glob -result {*'sample tt 1' is not 'sample CORNER INDEX ERROR_E'*}

test figures-no-header {a record without its first line fails} -setup {
    set record [file join $folder headless.txt]
    set channel [open $record w]
    puts $channel "sample tt 0 12.5"
    close $channel
} -body {
    histogram $record
} -returnCodes error -match glob -result {*does not start with '# written by make TARGET on DATE'*}

cleanupTests
