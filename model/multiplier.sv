`timescale 1ns / 1ps

// charge amplifier on cf2 with r2 across it; m falls from vbl by the charge into x, and follows
// after the settling of the csa and multiplier loops, lumped in one time constant:
//   cf2 dm0/dt = -i_x - (m0 - vbl) / r2
//   rise dm/dt = m0 - m
module multiplier_model #(
    parameter real CF2 = 157e-15,
    parameter real R2 = 1.24e6,
    parameter real RISE = 10e-9,
    parameter real STEP = 1e-9
) (
    input  real i_x,
    input  real vbl,
    output real m
);

  real m0, decay;

  initial #0 begin
    m0 = vbl;
    m = vbl;
  end

  always #(STEP * 1e9) begin
    decay = $exp(-STEP / (R2 * CF2));
    m0 = vbl + (m0 - vbl) * decay - i_x * R2 * (1.0 - decay);
    m <= m + (m0 - m) * (1.0 - $exp(-STEP / RISE));
  end

endmodule
