`timescale 1ns / 1ps

// noise at s from two white gaussian sources entering at x, through the chain's own multiplier and
// shaper: a series source, differentiated as the csa's voltage noise reaches x through cf, and a
// parallel source, flat as the leakage's shot noise. SERIES and PARALLEL are in A per step and are
// set from a noise-only run at the same step; noise is s less vbl
module noise_model #(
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
  localparam real MODULUS = 2147483647.0;
  localparam real TWO_PI = 6.283185307179586;

  // park and miller's minimal standard generator in real arithmetic, which Icarus runs faster than
  // $dist_normal, $random or 64-bit vectors. Both draws of a step are written out in place, which Icarus
  // also runs faster than a function call
  real state = SEED, product, radius, angle;

  initial if (SEED < 1 || SEED >= MODULUS) $fatal(1, "noise seed %0d out of 1 to 2^31 - 2", SEED);

  real vbl = VBL, series = 0.0, series_last = 0.0, i_x = 0.0;
  real m, s;

  multiplier_model #(.CF2(CF2), .R2(R2), .RISE(RISE), .STEP(STEP)) multiplier (.i_x, .vbl, .m);
  shaper_model #(.K(K), .TAU(TAU), .W0(W0), .Q(Q), .STEP(STEP)) shaper (.m, .vbl, .s);

  // one box-muller pair a step, one half for each source
  always #(STEP * 1e9) begin
    product = state * 48271.0;
    state = product - MODULUS * $floor(product / MODULUS);
    radius = $sqrt(-2.0 * $ln(state / MODULUS));
    product = state * 48271.0;
    state = product - MODULUS * $floor(product / MODULUS);
    angle = TWO_PI / MODULUS * state;
    series_last = series;
    series = radius * $cos(angle);
    i_x <= SERIES * (series - series_last) + PARALLEL * radius * $sin(angle);
  end

  assign noise = s - vbl;

endmodule
