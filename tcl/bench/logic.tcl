# The calibration logic in Icarus: the self-checking bench around the discriminator model, and the
# reset test from every register at 0, at 1 and unknown. Everything is built from source in SIGNOFF_DIR.

set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $here logic_parse.tcl]

if {![info exists env(SIGNOFF_DIR)]} {
    error "SIGNOFF_DIR is not set: run this as a command bench or through make logic-bench"
}
set run [file normalize $env(SIGNOFF_DIR)]
file mkdir $run

foreach tool {iverilog vvp yosys} {
    if {[auto_execok $tool] eq ""} {
        error "$tool is not on PATH"
    }
}

set rtl [file join $root rtl calibration.sv]
foreach path [list $rtl [file join $root model discriminator.sv] [file join $root tests logic logic_bench.sv] \
        [file join $root tests logic reset_test.sv]] {
    if {![file exists $path]} {
        error "$path is missing"
    }
}

# a tool's output, or an error with it when the tool fails; vvp goes on after some of its own errors
proc run_tool {args} {
    set tool [file tail [lindex $args 0]]
    if {[catch {exec -ignorestderr {*}$args 2>@1} output] || [regexp -nocase {\merror\M} $output]} {
        puts $output
        error "$tool failed"
    }
    return $output
}

cd $run

# bench
run_tool iverilog -g2012 -Wall -s logic_bench -o logic_bench.vvp \
    [file join $root tests logic logic_bench.sv] [file join $root model discriminator.sv] $rtl
set output [run_tool vvp -n logic_bench.vvp]
puts $output
set failures [figure $output bench_failures]
figure $output cases

# registers, as Yosys finds them in the RTL
run_tool yosys -q -p "read_slang $rtl; hierarchy -top calibration; proc; flatten; write_json calibration.json"
set channel [open calibration.json r]
set bits [register_bits [read $channel] calibration]
close $channel
if {![llength $bits]} {
    error "Yosys found no register in $rtl"
}
set channel [open registers.svh w]
puts -nonewline $channel [register_include $bits logic_under_test rtl/calibration.sv]
close $channel

# reset test
run_tool iverilog -g2012 -Wall -s reset_test -I $run -o reset_test.vvp [file join $root tests logic reset_test.sv] $rtl
set unknowns 0
set runs {}
foreach start {0 1 x} {
    set output [run_tool vvp -n reset_test.vvp +start=$start]
    if {[figure $output registers] != [llength $bits]} {
        error "the reset test started [figure $output registers] register bits of [llength $bits]"
    }
    incr unknowns [figure $output unknowns]
    lappend runs [output_samples $output]
    foreach line [split $output \n] {
        if {[string match "start *" $line]} {
            puts $line
        }
    }
}

# Verilog's if takes an unknown condition as false, so a register left out of the reset can keep
# every output known in the run from x. An output that follows the start level counts as unknown too.
set differences [sample_differences $runs]
puts "outputs that differ with the start level: $differences sampled bits"

puts "reset_unknowns = [expr {$unknowns + $differences}]"
