`timescale 1ns / 1ps

// replica rc charged while timing is high; elapsed once it passes 3/4 of the supply:
//   ramp = vdd (1 - exp(-t / rc)),  elapsed when t > rc ln 4
module rc_timer_model #(
    parameter real RC = 2.0e-6,
    parameter real STEP = 1e-9
) (
    input  logic timing,
    output logic elapsed
);

  real charged = 0.0;

  initial elapsed = 1'b0;

  always #(STEP * 1e9) begin
    charged = timing ? charged + STEP : 0.0;
    elapsed <= charged > RC * $ln(4.0);
  end

endmodule
