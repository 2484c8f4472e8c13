`timescale 1ns / 1ps

// leakage that appears after calibration: a power-up calibration at 0 pA, the flip point, an 18,000 e-
// charge for the gain, then LEAKAGE at the input and the flip point again once the baseline has settled.
// Each flip point is the vth at which hit flips, less vbl, as the mean of a ramp up and a ramp down
module drift_tb #(
    parameter real CF = 100e-15,
    parameter real A_REST = 0.85,
    parameter real CF2 = 157e-15,
    parameter real R2 = 1.24e6,
    parameter real RISE = 10e-9,
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real OFFSET = 0.0,
    parameter real LSB = 1.225e-3,
    parameter real HALF = 0.5,
    parameter real DELAY = 90e-9,
    parameter real LEAKAGE = 50e-12,
    parameter real ELECTRONS = 18000.0,
    parameter real SPAN = 4e-3,
    parameter real RATE = 1e3,
    parameter real SETTLE = 100e-6,
    parameter integer CLOCK_LIMIT = 400,
    parameter real STEP = 1e-9
);

  localparam real VBL = 0.70;
  localparam real PERIOD = 100e-9;
  localparam real ELECTRON = 1.602176634e-19;

  real i_in = 0.0, vth = VBL - SPAN, noise = 0.0;
  real s;
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1;
  logic hit, done;
  logic [4:0] trim;

  channel_model #(
      .VBL(VBL), .CF(CF), .A_REST(A_REST), .CF2(CF2), .R2(R2), .RISE(RISE), .K(K), .TAU(TAU), .W0(W0), .Q(Q),
      .OFFSET(OFFSET), .LSB(LSB), .HALF(HALF), .DELAY(DELAY), .STEP(STEP)
  ) channel (.i_in, .vth, .noise, .clk, .rst_n, .cal_en, .s, .hit, .done, .trim);

  always #(PERIOD * 1e9 / 2) clk = ~clk;

  // vth up through the flip point and back; the mean of the two crossings cancels the delay of hit
  task automatic flip_point(output real flip);
    real rising, falling;
    rising = 0.0;
    falling = 0.0;
    vth = VBL - SPAN;
    #(4 * DELAY * 1e9);
    if (hit) begin
      $display("hit is high with vth %.1f mV under vbl", SPAN * 1e3);
      $fatal(1);
    end
    while (vth < VBL + SPAN && !hit) begin
      #(STEP * 1e9) vth = vth + RATE * STEP;
    end
    rising = vth - VBL;
    while (vth < VBL + SPAN) begin
      #(STEP * 1e9) vth = vth + RATE * STEP;
    end
    #(4 * DELAY * 1e9);
    while (vth > VBL - SPAN && hit) begin
      #(STEP * 1e9) vth = vth - RATE * STEP;
    end
    falling = vth - VBL;
    if (rising >= SPAN || falling <= -SPAN) begin
      $display("no flip within %.1f mV of vbl", SPAN * 1e3);
      $fatal(1);
    end
    vth = VBL - SPAN;
    flip = 0.5 * (rising + falling);
  endtask

  integer clocks;
  real flip_zero, flip_leakage, baseline, lowest, early, late;

  initial begin
    #(1e-6 * 1e9) rst_n = 1'b1;
    for (clocks = 0; clocks < CLOCK_LIMIT && !done; clocks++) @(negedge clk);
    if (!done) begin
      $display("no done within %0d clocks", CLOCK_LIMIT);
      $fatal(1);
    end
    #(10e-6 * 1e9);
    flip_point(flip_zero);

    // the charge over one step, at 0 pA
    #(10e-6 * 1e9);
    baseline = s;
    lowest = s;
    i_in = ELECTRONS * ELECTRON / STEP;
    #(STEP * 1e9) i_in = 0.0;
    repeat ($rtoi(3e-6 / STEP)) begin
      #(STEP * 1e9);
      if (s < lowest) lowest = s;
    end
    #(20e-6 * 1e9);

    i_in = LEAKAGE;
    #(SETTLE * 1e9 / 2) early = s;
    #(SETTLE * 1e9 / 2) late = s;
    flip_point(flip_leakage);

    $display("trim = %0d", trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]));
    $display("gain_v_per_e = %.6e", (baseline - lowest) / ELECTRONS);
    $display("baseline_zero_v = %.9f", baseline);
    $display("baseline_half_settle_v = %.9f", early);
    $display("baseline_leakage_v = %.9f", late);
    $display("flip_zero_v = %.9f", flip_zero);
    $display("flip_leakage_v = %.9f", flip_leakage);
    $display("leakage_a = %.6e", LEAKAGE);
    $finish;
  end

endmodule
