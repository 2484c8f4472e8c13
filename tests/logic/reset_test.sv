`timescale 1ns / 1ps

module reset_test;

  localparam real PERIOD = 100.0;
  localparam real RELEASE = 1037.0;
  localparam int RUN_CLOCKS = 400;

  logic clk = 1'b0, rst_n = 1'b1, cal_en = 1'b1, hit = 1'b0, elapsed, running = 1'b0, released = 1'b0;
  logic [4:0] trim;
  logic [1:0] peaking;
  logic cal, hold, done, timing;
  int unknowns = 0;

  calibration logic_under_test (.*);

  // start_registers and REGISTER_BITS, written from the RTL's flops by tcl/bench/logic.tcl
  `include "registers.svh"

  always #(PERIOD / 2) if (running) clk = !clk;

  // inputs: hit from a pseudo-random sequence off the clock grid, elapsed 28 clocks after timing,
  // cal_en low and high again once the first search is done
  logic [7:0] pattern = 8'hb5;
  always #(PERIOD * 1.7) begin
    pattern = {pattern[6:0], pattern[7] ^ pattern[5] ^ pattern[4] ^ pattern[3]};
    hit = pattern[0];
  end

  logic charged;
  assign #(28.3 * PERIOD) charged = timing;
  assign elapsed = timing && charged;

  function automatic int unknown_bits(input logic [10:0] outputs);
    int total = 0;
    foreach (outputs[position]) if ($isunknown(outputs[position])) total++;
    return total;
  endfunction

  // each sample is also printed, for the runs to be compared
  task automatic sample;
    unknowns += unknown_bits({trim, peaking, cal, hold, done, timing});
    $display("outputs %b", {trim, peaking, cal, hold, done, timing});
  endtask

  always @(negedge clk) if (released) sample;

  initial begin
    string level;
    logic start;

    if (!$value$plusargs("start=%s", level)) begin
      $display("reset_test: give +start=0, +start=1 or +start=x");
      $finish;
    end
    if (level == "0") start = 1'b0;
    else if (level == "1") start = 1'b1;
    else start = 1'bx;

    // every register at the start level, then reset with the clock running, as bias_ok holds it
    start_registers(start);
    #(PERIOD / 10) rst_n = 1'b0;
    #(PERIOD / 2) running = 1'b1;
    #(RELEASE - PERIOD * 0.6) rst_n = 1'b1;
    released = 1'b1;
    sample;

    repeat (200) @(posedge clk);
    #(PERIOD / 3) cal_en = 1'b0;
    repeat (20) @(posedge clk);
    #(PERIOD / 3) cal_en = 1'b1;
    repeat (RUN_CLOCKS - 220) @(posedge clk);

    $display("start %s: %0d register bits, %0d unknown output bits, done %b, trim %b", level, `REGISTER_BITS, unknowns, done,
             trim);
    $display("registers = %0d", `REGISTER_BITS);
    $display("unknowns = %0d", unknowns);
    $finish;
  end

endmodule
