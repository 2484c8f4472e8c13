package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl bench logic_parse.tcl]

set cases [file join $root tests cases]

proc case_text {name} {
    set channel [open [file join $::cases $name] r]
    set text [read $channel]
    close $channel
    return $text
}

# figures of a simulation's output

test logic-figure {a figure printed once is read} -body {
    list [figure [case_text logic_bench_output.txt] bench_failures] [figure [case_text logic_bench_output.txt] cases]
} -result {2 344}

test logic-figure-twice {a figure printed twice fails} -body {
    figure [case_text logic_bench_twice.txt] bench_failures
} -returnCodes error -result {bench_failures printed 2 times}

test logic-figure-missing {a run cut short before its figure fails} -body {
    figure [case_text logic_bench_cut.txt] bench_failures
} -returnCodes error -result {bench_failures printed 0 times}

test logic-figure-unknown {a figure that is not a count fails} -body {
    figure [case_text logic_bench_unknown.txt] bench_failures
} -returnCodes error -result {bench_failures is not a count: x}

# registers from Yosys's netlist

test logic-registers {every flop and latch bit, with its index and width} -body {
    register_bits [case_text logic_registers.json] counter
} -result {{count 0 2} {count 1 2} {field 4 2} {field 5 2} {flag 0 1} {machine.state 0 1}}

test logic-registers-none {a module without registers gives an empty list} -body {
    register_bits [case_text logic_registers.json] adder
} -result {}

test logic-registers-module {a module that is not in the netlist fails} -body {
    register_bits [case_text logic_registers.json] calibration
} -returnCodes error -result {no module calibration in the netlist}

test logic-registers-aliased {a register bit under two names fails} -body {
    register_bits [case_text logic_registers.json] aliased
} -returnCodes error -result {a bit of register $driver$q has several names: q, q_copy}

test logic-registers-unnamed {a register bit without a public name fails} -body {
    register_bits [case_text logic_registers.json] unnamed
} -returnCodes error -result {a bit of register $driver$q has no name}

test logic-registers-hierarchy {an instance left in the netlist fails} -body {
    register_bits [case_text logic_registers.json] hierarchical
} -returnCodes error -match glob -result {cell inner is an instance of counter*}

test logic-registers-memory {a memory fails} -body {
    register_bits [case_text logic_registers.json] stored
} -returnCodes error -match glob -result {stored holds memories*}

test logic-include {one line for each bit, scalars without an index} -body {
    set text [register_include [register_bits [case_text logic_registers.json] counter] dut rtl/counter.sv]
    lrange [split $text \n] 1 end
} -result [list "`define REGISTER_BITS 6" "" "task automatic start_registers(input logic level);" \
    "  dut.count\[0\] = level;" "  dut.count\[1\] = level;" "  dut.field\[4\] = level;" "  dut.field\[5\] = level;" \
    "  dut.flag = level;" "  dut.machine.state = level;" "endtask" ""]

test logic-include-name {a name that Verilog cannot reach fails} -body {
    register_include {{{weird name} 0 1}} dut rtl/counter.sv
} -returnCodes error -result {register weird name is not a plain identifier}

# output samples of the reset runs

test logic-samples {output samples are read in order, x and z kept} -body {
    output_samples [case_text logic_reset_x.txt]
} -result {x0000001100 00000001100 00000011000}

test logic-differences {a bit that differs between runs counts once a run} -body {
    set zero [output_samples [case_text logic_reset_0.txt]]
    set unknown [output_samples [case_text logic_reset_x.txt]]
    list [sample_differences [list $zero $zero]] [sample_differences [list $zero $unknown]] \
        [sample_differences [list $zero $unknown $unknown]]
} -result {0 2 4}

test logic-differences-length {runs of different lengths fail} -body {
    sample_differences [list [output_samples [case_text logic_reset_0.txt]] [output_samples [case_text logic_reset_short.txt]]]
} -returnCodes error -result {the runs hold 3 and 2 samples}

test logic-differences-empty {runs without samples fail} -body {
    sample_differences [list {} {}]
} -returnCodes error -result {no output samples}

cleanupTests
