`timescale 1ns / 1ps

// charge amplifier with its scfet feedback and the eight copies into x. The scfet carries the input
// current and the bias's ib, and hold ties a to its rest level:
//   cf da/dt = i_in + ib - i_scfet(a),  i_scfet(a) = ib exp((a - a_rest) / (n vt))
//   i_x = copies (cf da/dt + i_scfet(a))
module csa_model #(
    parameter real CF = 100e-15,
    parameter real COPIES = 8.0,
    parameter real IB = 30e-12,
    parameter real A_REST = 0.85,
    parameter real SLOPE = 0.034,
    parameter real STEP = 1e-9
) (
    input  real  i_in,
    input  logic hold,
    output real  a,
    output real  i_x
);

  real i_scfet, da;

  initial a = A_REST;

  always #(STEP * 1e9) begin
    i_scfet = IB * $exp((a - A_REST) / SLOPE);
    da = hold ? A_REST - a : (i_in + IB - i_scfet) * STEP / CF;
    i_x <= COPIES * (CF * da / STEP + i_scfet);
    a <= a + da;
  end

endmodule
