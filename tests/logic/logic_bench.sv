`timescale 1ns / 1ps

// one channel's logic around its discriminator, s at the baseline, with events counted in clock edges
module bench_channel #(
    parameter real OFFSET = 0.0,         // LSB
    parameter real DRIFT = 0.0,          // LSB, added to the offset while drifted is high
    parameter int  ELAPSED_CLOCKS = -1,  // from timing to elapsed; negative: never
    parameter real PERIOD = 100.0        // ns
) (
    input logic clk,
    input logic rst_n,
    input logic cal_en,
    input logic drifted,
    input int   edges
);

  localparam real LSB = 1.225e-3;
  localparam real BASELINE = 0.70;

  logic [4:0] trim;
  logic [1:0] peaking;
  logic cal, hold, done, timing, elapsed, hit, hit_steady, hit_moved;

  calibration logic_under_test (.*);

  discriminator_model #(.OFFSET(OFFSET * LSB), .LSB(LSB)) steady (
      .s(BASELINE), .vbl(BASELINE), .vth(BASELINE - 30e-3), .cal, .trim, .noise(0.0), .hit(hit_steady)
  );

  discriminator_model #(.OFFSET((OFFSET + DRIFT) * LSB), .LSB(LSB)) moved (
      .s(BASELINE), .vbl(BASELINE), .vth(BASELINE - 30e-3), .cal, .trim, .noise(0.0), .hit(hit_moved)
  );

  assign hit = drifted ? hit_moved : hit_steady;

  // replica timer: elapsed crosses between clock edges once timing has been high long enough, and falls with it
  logic charged;
  assign #((ELAPSED_CLOCKS + 0.3) * PERIOD) charged = timing;
  assign elapsed = ELAPSED_CLOCKS >= 0 && timing && charged;

  // final flip point against s, without the half unit
  real residual;
  assign residual = (drifted ? OFFSET + DRIFT : OFFSET) + (trim[4] ? -1.0 : 1.0) * trim[3:0];

  // edges of the outputs
  int done_rise = -1, done_fall = -1, hold_fall = -1, hold_rises = 0, timing_rise = -1, timing_fall = -1;
  realtime done_time = -1.0;
  logic hold_at_release;
  always @(posedge done) begin
    done_rise = edges;
    done_time = $realtime;
  end
  always @(negedge done) if (rst_n) done_fall = edges;
  always @(negedge hold) if (rst_n) hold_fall = edges;
  always @(posedge hold) if (rst_n) hold_rises++;
  always @(posedge timing) if (rst_n && timing_rise < 0) timing_rise = edges;
  always @(negedge timing) if (rst_n && timing_fall < 0) timing_fall = edges;
  always @(posedge rst_n) hold_at_release = hold;

  // mid-cycle samples: cal is the complement of done, the code stays 0 while timing is high
  int cal_errors = 0, early_codes = 0;
  always @(negedge clk)
    if (rst_n) begin
      if (cal !== !done) cal_errors++;
      if (timing && peaking !== 2'd0) early_codes++;
    end

endmodule

module logic_bench;

  localparam real PERIOD = 100.0;
  localparam real RELEASE = 2037.0;
  localparam real BUDGET = 18000.0;  // 20 us from the supply less the 2 us of bias_ok
  localparam real TOLERANCE = 1e-6;  // LSB

  // expected edges of the sequence, counted from the release of rst_n
  localparam int SYNC_CLOCKS = 2;
  localparam int HOLD_CLOCKS = 48;
  localparam int WAIT_CLOCKS = 32;
  localparam int BIT_CLOCKS = 13;  // 4 settling, 2 synchronising, 3 votes 3 clocks apart
  localparam int SEARCH_CLOCKS = 5 * BIT_CLOCKS;
  localparam int HOLD_END = SYNC_CLOCKS + HOLD_CLOCKS;
  localparam int QUIET_DONE = HOLD_END + WAIT_CLOCKS;
  localparam int SEARCH_DONE = QUIET_DONE + SEARCH_CLOCKS;
  localparam int TIMER_LAG = 3;  // elapsed's two synchronising clocks and the one that reads it

  logic clk = 1'b0, rst_n = 1'b0, enable = 1'b1, drifted = 1'b0;
  int edges = 0, failures = 0, cases = 0;

  always #(PERIOD / 2) clk = !clk;
  always @(posedge clk) if (rst_n) edges = edges + 1;
  initial #(RELEASE) rst_n = 1'b1;

  task automatic check(input bit ok, input string what);
    cases++;
    if (!ok) begin
      failures++;
      $display("failed: %s", what);
    end
  endtask

  task automatic until_edge(input int edge_count);
    wait (edges >= edge_count);
    #(PERIOD / 4);
  endtask

  function automatic int shaper_code(input int count);
    if (count < 28) return 0;
    if (count < 33) return 1;
    if (count < 44) return 2;
    return 3;
  endfunction

  function automatic real magnitude(input real value);
    return value < 0.0 ? -value : value;
  endfunction

  // power-up with cal_en low
  bench_channel #(.ELAPSED_CLOCKS(31 - TIMER_LAG)) quiet (.clk, .rst_n, .cal_en(1'b0), .drifted(1'b0), .edges);

  initial begin
    until_edge(SEARCH_DONE + 10);
    check(quiet.hold_at_release === 1'b1, "quiet: hold low in reset");
    check(quiet.hold_fall == HOLD_END, $sformatf("quiet: hold fell at clock %0d, not %0d", quiet.hold_fall, HOLD_END));
    check(quiet.hold_rises == 0, "quiet: hold rose again");
    check(quiet.done_rise == QUIET_DONE, $sformatf("quiet: done rose at clock %0d, not %0d", quiet.done_rise, QUIET_DONE));
    check(quiet.done_time - RELEASE < BUDGET, $sformatf("quiet: done %.0f ns after release", quiet.done_time - RELEASE));
    check(quiet.trim === 5'b00000, $sformatf("quiet: trim %b, not zero", quiet.trim));
    check(quiet.cal_errors == 0, $sformatf("quiet: cal not the complement of done %0d times", quiet.cal_errors));
    check(quiet.peaking === 2'd1, $sformatf("quiet: shaper code %0d at count 31", quiet.peaking));
  end

  // power-up with cal_en high, then a search from a rising cal_en after the offset has moved
  localparam int ENABLE_FALL = SEARCH_DONE + 20;
  localparam int DRIFT_EDGE = SEARCH_DONE + 30;
  localparam int ENABLE_RISE = SEARCH_DONE + 50;

  bench_channel #(.OFFSET(2.7), .DRIFT(-9.0), .ELAPSED_CLOCKS(31 - TIMER_LAG)) searched (
      .clk, .rst_n, .cal_en(enable), .drifted, .edges
  );

  initial begin
    logic [1:0] first_code;
    int rise_edge;

    until_edge(SEARCH_DONE + 10);
    check(searched.hold_at_release === 1'b1, "searched: hold low in reset");
    check(searched.hold_fall == HOLD_END, $sformatf("searched: hold fell at clock %0d, not %0d", searched.hold_fall, HOLD_END));
    check(searched.done_rise == SEARCH_DONE,
          $sformatf("searched: done rose at clock %0d, not %0d", searched.done_rise, SEARCH_DONE));
    check(searched.done_time - RELEASE < BUDGET,
          $sformatf("searched: done %.0f ns after release", searched.done_time - RELEASE));
    check(magnitude(searched.residual) <= 0.5 + TOLERANCE,
          $sformatf("searched: residual %.3f LSB at offset 2.7 LSB, trim %b", searched.residual, searched.trim));
    first_code = searched.peaking;

    until_edge(ENABLE_FALL);
    #(PERIOD / 3) enable = 1'b0;
    until_edge(DRIFT_EDGE);
    drifted = 1'b1;
    until_edge(ENABLE_RISE);
    #(PERIOD / 3) enable = 1'b1;
    rise_edge = edges;

    until_edge(rise_edge + 3 + WAIT_CLOCKS + SEARCH_CLOCKS + 10);
    check(searched.done_fall > rise_edge && searched.done_fall <= rise_edge + 3,
          $sformatf("searched: done fell %0d clocks after cal_en rose", searched.done_fall - rise_edge));
    check(searched.done_rise == searched.done_fall + WAIT_CLOCKS + SEARCH_CLOCKS,
          $sformatf("searched: done rose %0d clocks after it fell, not %0d", searched.done_rise - searched.done_fall,
                    WAIT_CLOCKS + SEARCH_CLOCKS));
    check(magnitude(searched.residual) <= 0.5 + TOLERANCE,
          $sformatf("searched: residual %.3f LSB at offset -6.3 LSB, trim %b", searched.residual, searched.trim));
    check(searched.hold_rises == 0, "searched: hold rose in the second search");
    check(searched.cal_errors == 0, $sformatf("searched: cal not the complement of done %0d times", searched.cal_errors));
    check(searched.peaking === first_code, "searched: shaper code changed by the search");
  end

  // a cal_en pulse shorter than the wait after a calibration: no search, and the code stays
  localparam int PULSE_RISE = SEARCH_DONE + 20;
  logic pulse_enable = 1'b1;

  bench_channel #(.OFFSET(5.3)) pulsed (.clk, .rst_n, .cal_en(pulse_enable), .drifted(1'b0), .edges);

  initial begin
    logic [4:0] found;

    until_edge(SEARCH_DONE + 5);
    found = pulsed.trim;
    #(PERIOD / 3) pulse_enable = 1'b0;
    until_edge(PULSE_RISE);
    #(PERIOD / 3) pulse_enable = 1'b1;
    until_edge(PULSE_RISE + 10);
    #(PERIOD / 3) pulse_enable = 1'b0;

    until_edge(PULSE_RISE + 3 + WAIT_CLOCKS + 10);
    check(pulsed.done_fall > PULSE_RISE && pulsed.done_fall <= PULSE_RISE + 3,
          $sformatf("pulsed: done fell %0d clocks after cal_en rose", pulsed.done_fall - PULSE_RISE));
    check(pulsed.done === 1'b1, "pulsed: done low after a short cal_en pulse");
    check(pulsed.trim === found, $sformatf("pulsed: trim %b after a short cal_en pulse, %b before", pulsed.trim, found));
    check(magnitude(pulsed.residual) <= 0.5 + TOLERANCE,
          $sformatf("pulsed: residual %.3f LSB at offset 5.3 LSB, trim %b", pulsed.residual, pulsed.trim));
  end

  // offsets across the trim range
  for (genvar step = 0; step <= 124; step++) begin : sweep
    localparam real OFFSET = -15.5 + 0.25 * step;
    bench_channel #(.OFFSET(OFFSET)) channel (.clk, .rst_n, .cal_en(1'b1), .drifted(1'b0), .edges);

    initial begin
      until_edge(SEARCH_DONE + 10);
      check(channel.done_rise == SEARCH_DONE,
            $sformatf("offset %.2f LSB: done rose at clock %0d, not %0d", OFFSET, channel.done_rise, SEARCH_DONE));
      check(magnitude(channel.residual) <= 0.5 + TOLERANCE,
            $sformatf("offset %.2f LSB: residual %.3f LSB, trim %b", OFFSET, channel.residual, channel.trim));
    end
  end

  // shaper code from the replica's count, about each threshold
  for (genvar count = 24; count <= 47; count++) begin : timer
    bench_channel #(.ELAPSED_CLOCKS(count - TIMER_LAG)) channel (.clk, .rst_n, .cal_en(1'b0), .drifted(1'b0), .edges);

    initial begin
      until_edge(QUIET_DONE + 10);
      check(channel.timing_fall - channel.timing_rise == count,
            $sformatf("count %0d: timing high for %0d clocks", count, channel.timing_fall - channel.timing_rise));
      check(channel.peaking === shaper_code(count),
            $sformatf("count %0d: shaper code %0d, not %0d", count, channel.peaking, shaper_code(count)));
      check(channel.early_codes == 0, $sformatf("count %0d: code set before the count ended", count));
    end
  end

  bench_channel stuck (.clk, .rst_n, .cal_en(1'b0), .drifted(1'b0), .edges);

  initial begin
    until_edge(QUIET_DONE + 10);
    check(stuck.peaking === 2'd1, $sformatf("no elapsed: shaper code %0d, not 1", stuck.peaking));
    check(stuck.timing_fall == HOLD_END, $sformatf("no elapsed: timing fell at clock %0d, not %0d", stuck.timing_fall, HOLD_END));
    check(stuck.timing === 1'b0, "no elapsed: timing high after the hold");
  end

  initial begin
    until_edge(ENABLE_RISE + 3 + WAIT_CLOCKS + SEARCH_CLOCKS + 20);
    $display("cases = %0d", cases);
    $display("bench_failures = %0d", failures);
    $finish;
  end

endmodule
