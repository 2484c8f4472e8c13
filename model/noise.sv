`timescale 1ns / 1ps

// noise at s: white gaussian samples from a fixed seed, one a step, through the chain's own high-pass
// (the multiplier's decay) and a copy of the shaper, times SCALE. Its step may be longer than the
// channel's, since the shaper leaves nothing near its sampling rate
module noise_model #(
    parameter integer SEED = 1,
    parameter real SCALE = 1.0,
    parameter real DECAY = 181e-9,
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real STEP = 4e-9
) (
    output real noise
);

  localparam real REST = 0.70;
  localparam real MODULUS = 2147483647.0;
  localparam real TWO_PI = 6.283185307179586;

  // park and miller's minimal standard generator in real arithmetic, which Icarus runs far faster than
  // $random or 64-bit vectors
  real state = SEED, product;

  function real uniform();
    product = state * 48271.0;
    state = product - MODULUS * $floor(product / MODULUS);
    uniform = state / MODULUS;
  endfunction

  initial if (SEED < 1 || SEED >= MODULUS) $fatal(1, "noise seed %0d out of 1 to 2^31 - 2", SEED);

  // box-muller gives a pair, used one after the other
  real white, spare, radius, angle, slow = 0.0, drive = REST, shaped;
  real follow = 1.0 - $exp(-STEP / DECAY);
  logic paired = 1'b0;

  shaper_model #(.K(K), .TAU(TAU), .W0(W0), .Q(Q), .STEP(STEP)) shaper (.m(drive), .vbl(REST), .s(shaped));

  always #(STEP * 1e9) begin
    if (paired) white = spare;
    else begin
      radius = $sqrt(-2.0 * $ln(uniform()));
      angle = TWO_PI * uniform();
      white = radius * $cos(angle);
      spare = radius * $sin(angle);
    end
    paired = !paired;
    slow = slow + (white - slow) * follow;
    drive <= REST + white - slow;
  end

  assign noise = SCALE * (shaped - REST);

endmodule
