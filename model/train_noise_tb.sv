`timescale 1ns / 1ps

// the noise model alone: its rms and its correlation at two lags, for scaling it to the noise of .noise
module train_noise_tb #(
    parameter integer SEED = 1,
    parameter real DECAY = 181e-9,
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real DURATION = 5e-3,
    parameter real SETTLE = 5e-6,
    parameter real SHORT_LAG = 100e-9,
    parameter real LONG_LAG = 300e-9,
    parameter real STEP = 4e-9
);

  localparam integer SHORT = int'(SHORT_LAG / STEP);
  localparam integer LONG = int'(LONG_LAG / STEP);

  real noise;

  noise_model #(.SEED(SEED), .DECAY(DECAY), .K(K), .TAU(TAU), .W0(W0), .Q(Q), .STEP(STEP)) source (.noise);

  // the last LONG samples, oldest at index
  real history[0:LONG-1];
  real power = 0.0, sum = 0.0, short_product = 0.0, long_product = 0.0, mean, variance;
  integer samples = 0, index = 0, short_index = LONG - SHORT;

  // samples between the model's steps
  initial begin
    #(SETTLE * 1e9 + STEP * 0.5e9);
    repeat (LONG) begin
      history[index] = noise;
      index++;
      #(STEP * 1e9);
    end
    index = 0;
    repeat (int'((DURATION - SETTLE) / STEP) - LONG) begin
      short_product += noise * history[short_index];
      long_product += noise * history[index];
      history[index] = noise;
      index = index == LONG - 1 ? 0 : index + 1;
      short_index = short_index == LONG - 1 ? 0 : short_index + 1;
      power += noise * noise;
      sum += noise;
      samples++;
      #(STEP * 1e9);
    end
    mean = sum / samples;
    variance = power / samples - mean * mean;
    $display("rms = %.9e", $sqrt(variance));
    $display("mean = %.9e", mean);
    $display("correlation_short = %.6f", (short_product / samples - mean * mean) / variance);
    $display("correlation_long = %.6f", (long_product / samples - mean * mean) / variance);
    $display("samples = %0d", samples);
    $finish;
  end

endmodule
