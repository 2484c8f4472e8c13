`timescale 1ns / 1ps

// charge amplifier with its scfet feedback and the eight copies into x:
//   cf da/dt = i_in - i_scfet(a),  i_scfet(a) = i_rest exp((a - a_rest) / (n vt))
//   i_x = copies (cf da/dt + i_scfet(a))
module csa_model #(
    parameter real CF = 100e-15,
    parameter real COPIES = 8.0,
    parameter real I_REST = 50e-12,
    parameter real A_REST = 0.85,
    parameter real SLOPE = 0.034,
    parameter real STEP = 1e-9
) (
    input  real i_in,
    output real a,
    output real i_x
);

  real i_scfet, da;

  initial a = A_REST;

  always #(STEP * 1e9) begin
    i_scfet = I_REST * $exp((a - A_REST) / SLOPE);
    da = (i_in - i_scfet) * STEP / CF;
    i_x <= COPIES * (CF * da / STEP + i_scfet);
    a <= a + da;
  end

endmodule
