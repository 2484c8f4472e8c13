`timescale 1ns / 1ps

// one test charge through the analog chain of the model: prints the peak amplitude at s and its time
module pulse_tb #(
    parameter real ELECTRONS = 18000.0,
    parameter real VBL = 0.70,
    parameter real CF = 100e-15,
    parameter real CF2 = 157e-15,
    parameter real R2 = 1.24e6,
    parameter real RISE = 10e-9,
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real STEP = 0.5e-9
);

  localparam real ELECTRON = 1.602176634e-19;
  localparam real EDGE = 5e-9;
  localparam real START = 1e-6;

  real i_in = 0.0, vbl = VBL;
  real a, i_x, m, s;

  csa_model #(.CF(CF), .STEP(STEP)) csa (.i_in(i_in), .hold(1'b0), .a(a), .i_x(i_x));
  multiplier_model #(.CF2(CF2), .R2(R2), .RISE(RISE), .STEP(STEP)) multiplier (.i_x(i_x), .vbl(vbl), .m(m));
  shaper_model #(.K(K), .TAU(TAU), .W0(W0), .Q(Q), .STEP(STEP)) shaper (.m(m), .vbl(vbl), .s(s));

  real baseline, lowest, lowest_time;

  // the charge arrives over a 5 ns edge, as the transistor benches inject it
  initial begin
    #(START * 1e9) i_in = ELECTRONS * ELECTRON / EDGE;
    #(EDGE * 1e9) i_in = 0.0;
  end

  initial begin
    #(START * 1e9 - 1) baseline = s;
    lowest = s;
    lowest_time = START;
    repeat (int'(3e-6 / STEP)) begin
      #(STEP * 1e9);
      if (s < lowest) begin
        lowest = s;
        lowest_time = $realtime * 1e-9;
      end
    end
    $display("amplitude_mv = %.6f", (baseline - lowest) * 1e3);
    $display("peaking_ns = %.3f", (lowest_time - START) * 1e9);
    $finish;
  end

endmodule
