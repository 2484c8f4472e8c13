`timescale 1ns / 1ps

// the noise model alone: its rms and its correlation at three lags, over DURATION after SETTLE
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
    parameter real STEP = 5e-9,
    parameter real SETTLE = 20e-6,
    parameter real DURATION = 4e-3,
    parameter real SHORT_LAG = 100e-9,
    parameter real LAG = 300e-9,
    parameter real LONG_LAG = 600e-9
);

  localparam integer SHORT = $rtoi(SHORT_LAG / STEP + 0.5);
  localparam integer MIDDLE = $rtoi(LAG / STEP + 0.5);
  localparam integer LONG = $rtoi(LONG_LAG / STEP + 0.5);
  localparam integer LENGTH = $rtoi(DURATION / STEP + 0.5) - LONG;

  real noise;

  noise_model #(
      .CF2(CF2), .R2(R2), .RISE(RISE), .K(K), .TAU(TAU), .W0(W0), .Q(Q),
      .SERIES(SERIES), .PARALLEL(PARALLEL), .SEED(SEED), .STEP(STEP)
  ) generator (.noise);

  // the last LONG samples, the oldest at index
  real history[0:LONG-1];
  real sum = 0.0, power = 0.0, short_product = 0.0, product = 0.0, long_product = 0.0, mean, variance;
  integer index = 0, short_index = LONG - SHORT, middle_index = LONG - MIDDLE;

  function automatic bit whole(input real lag, input integer steps);
    return steps >= 1 && lag - steps * STEP <= 1e-3 * STEP && steps * STEP - lag <= 1e-3 * STEP;
  endfunction

  function automatic real correlation(input real lagged);
    return (lagged / LENGTH - mean * mean) / variance;
  endfunction

  // sampled half a step after the model's updates
  initial begin
    if (!whole(SHORT_LAG, SHORT) || !whole(LAG, MIDDLE) || !whole(LONG_LAG, LONG) || SHORT >= MIDDLE
        || MIDDLE >= LONG)
      $fatal(1, "lags of %.3g, %.3g and %.3g s are no rising whole numbers of %.3g s steps", SHORT_LAG, LAG,
             LONG_LAG, STEP);
    if (LENGTH < LONG) $fatal(1, "a duration of %.3g s is too short", DURATION);

    #(SETTLE * 1e9 + STEP * 0.5e9);
    repeat (LONG) begin
      history[index] = noise;
      index++;
      #(STEP * 1e9);
    end
    index = 0;
    repeat (LENGTH) begin
      short_product += noise * history[short_index];
      product += noise * history[middle_index];
      long_product += noise * history[index];
      history[index] = noise;
      index = index == LONG - 1 ? 0 : index + 1;
      short_index = short_index == LONG - 1 ? 0 : short_index + 1;
      middle_index = middle_index == LONG - 1 ? 0 : middle_index + 1;
      sum += noise;
      power += noise * noise;
      #(STEP * 1e9);
    end

    mean = sum / LENGTH;
    variance = power / LENGTH - mean * mean;
    $display("rms_v = %.9e", $sqrt(variance));
    $display("mean_v = %.9e", mean);
    $display("correlation_%0dns = %.6f", $rtoi(SHORT * STEP * 1e9 + 0.5), correlation(short_product));
    $display("correlation_%0dns = %.6f", $rtoi(MIDDLE * STEP * 1e9 + 0.5), correlation(product));
    $display("correlation_%0dns = %.6f", $rtoi(LONG * STEP * 1e9 + 0.5), correlation(long_product));
    $display("samples = %0d", LENGTH);
    $finish;
  end

endmodule
