`timescale 1ns / 1ps

// statistics of the search noise: rms, and correlation at two lags, over a fixed count of steps
module noise_tb #(
    parameter real CF2 = 157e-15,
    parameter real R2 = 1.24e6,
    parameter real RISE = 10e-9,
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real SERIES = 0.0,
    parameter real PARALLEL = 0.0,
    parameter integer SEED = 1,
    parameter integer SETTLE = 4000,
    parameter integer LENGTH = 800000,
    parameter real FIRST_LAG = 300e-9,
    parameter real SECOND_LAG = 600e-9,
    parameter real STEP = 5e-9
);

  localparam integer FIRST = $rtoi(FIRST_LAG / STEP + 0.5);
  localparam integer SECOND = $rtoi(SECOND_LAG / STEP + 0.5);

  real noise;

  search_noise_model #(
      .CF2(CF2), .R2(R2), .RISE(RISE), .K(K), .TAU(TAU), .W0(W0), .Q(Q),
      .SERIES(SERIES), .PARALLEL(PARALLEL), .SEED(SEED), .STEP(STEP)
  ) generator (.noise);

  real history[0:SECOND];
  real sum = 0.0, power = 0.0, first = 0.0, second = 0.0;
  real mean, variance;
  integer index, head = 0;

  // sampled half a step after the models' updates
  initial begin
    for (index = 0; index <= SECOND; index++) history[index] = 0.0;
    #(STEP * 1e9 * SETTLE + STEP * 1e9 / 2);
    for (index = 0; index < LENGTH; index++) begin
      history[head] = noise;
      sum += noise;
      power += noise * noise;
      if (index >= SECOND) begin
        first += noise * history[(head + SECOND + 1 - FIRST) % (SECOND + 1)];
        second += noise * history[(head + 1) % (SECOND + 1)];
      end
      head = (head + 1) % (SECOND + 1);
      #(STEP * 1e9);
    end
    mean = sum / LENGTH;
    variance = power / LENGTH - mean * mean;
    $display("rms_v = %.6e", $sqrt(variance));
    $display("mean_v = %.6e", mean);
    $display("first_lag_ns = %.1f", FIRST * STEP * 1e9);
    $display("first_correlation = %.6f", (first / (LENGTH - SECOND) - mean * mean) / variance);
    $display("second_lag_ns = %.1f", SECOND * STEP * 1e9);
    $display("second_correlation = %.6f", (second / (LENGTH - SECOND) - mean * mean) / variance);
    $finish;
  end

endmodule
