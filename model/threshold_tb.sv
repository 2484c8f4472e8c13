`timescale 1ns / 1ps

// threshold error after calibration over SAMPLES draws of the untrimmed offset, with the search noise at
// the discriminator: each sample is a power-up with cal_en high, and its error is the vth at which hit
// flips with s at its baseline, less vbl. Prints one line a sample
module threshold_tb #(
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
    parameter real SIGMA = 3.6e-3,
    parameter real SERIES = 0.0,
    parameter real PARALLEL = 0.0,
    parameter integer SAMPLES = 1000,
    parameter integer SEED = 1,
    parameter integer NOISE_SEED = 2,
    parameter integer CLOCK_LIMIT = 400,
    parameter real STEP = 5e-9
);

  localparam real VBL = 0.70;
  localparam real PERIOD = 100e-9;
  localparam integer SCALE = 1000000;

  real i_in = 0.0, vth = VBL, offset = 0.0;
  real search_noise, noise, s;
  logic clk = 1'b0, rst_n = 1'b0, cal_en = 1'b1;
  logic hit, done;
  logic [4:0] trim;

  channel_model #(
      .VBL(VBL), .CF(CF), .A_REST(A_REST), .CF2(CF2), .R2(R2), .RISE(RISE), .K(K), .TAU(TAU), .W0(W0), .Q(Q),
      .OFFSET(OFFSET), .LSB(LSB), .HALF(HALF), .DELAY(DELAY), .STEP(STEP)
  ) channel (.i_in, .vth, .noise, .clk, .rst_n, .cal_en, .s, .hit, .done, .trim);

  noise_model #(
      .CF2(CF2), .R2(R2), .RISE(RISE), .K(K), .TAU(TAU), .W0(W0), .Q(Q),
      .SERIES(SERIES), .PARALLEL(PARALLEL), .SEED(NOISE_SEED), .STEP(STEP)
  ) generator (.noise(search_noise));

  // the sample's offset enters with the noise, which the discriminator adds to s exactly as it adds OFFSET
  // to its flip point, so one channel serves every sample
  assign noise = search_noise - offset;

  always #(PERIOD * 1e9 / 2) clk = ~clk;

  integer seed = SEED, sample, clocks, code;
  real flip;

  initial begin
    #(20 * PERIOD * 1e9);
    for (sample = 0; sample < SAMPLES; sample++) begin
      offset = SIGMA * $dist_normal(seed, 0, SCALE) / real'(SCALE);

      // power-up of the logic; the chain stays at rest
      @(negedge clk) rst_n = 1'b0;
      repeat (3) @(negedge clk);
      rst_n = 1'b1;
      for (clocks = 0; clocks < CLOCK_LIMIT && !done; clocks++) @(negedge clk);
      if (!done) begin
        $display("sample %0d: no done within %0d clocks", sample, CLOCK_LIMIT);
        $fatal(1);
      end

      // flip point with the final trim and cal low, against the noiseless baseline of s
      repeat (2) @(negedge clk);
      flip = channel.discriminator.flip + offset;
      code = trim[4] ? -int'(trim[3:0]) : int'(trim[3:0]);
      $display("sample %0d offset_v %.6e trim %0d clocks %0d error_v %.6e", sample, offset, code, clocks,
               s - flip);
    end
    $display("samples %0d", SAMPLES);
    $finish;
  end

endmodule
