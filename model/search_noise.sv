`timescale 1ns / 1ps

// noise at s from two white gaussian sources entering at x, through the chain's own multiplier and
// shaper: a series source, differentiated as the csa's voltage noise reaches x through cf, and a
// parallel source, flat as the leakage's shot noise. SERIES and PARALLEL are in A per step and are
// set from a noise-only run; noise is s less vbl
module search_noise_model #(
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
    parameter real STEP = 1e-9
) (
    output real noise
);

  localparam real VBL = 0.70;

  // $dist_normal returns integers, so it draws in millionths
  localparam integer SCALE = 1000000;

  integer series_seed = SEED, parallel_seed = SEED + 7919;
  real vbl = VBL, series = 0.0, series_last = 0.0, i_x = 0.0;
  real m, s;

  multiplier_model #(.CF2(CF2), .R2(R2), .RISE(RISE), .STEP(STEP)) multiplier (.i_x, .vbl, .m);
  shaper_model #(.K(K), .TAU(TAU), .W0(W0), .Q(Q), .STEP(STEP)) shaper (.m, .vbl, .s);

  always #(STEP * 1e9) begin
    series_last = series;
    series = $dist_normal(series_seed, 0, SCALE) / real'(SCALE);
    i_x <= SERIES * (series - series_last) + PARALLEL * $dist_normal(parallel_seed, 0, SCALE) / real'(SCALE);
  end

  assign noise = s - vbl;

endmodule
