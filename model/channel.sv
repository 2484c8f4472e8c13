`timescale 1ns / 1ps

// the channel: the analog chain of the model around the calibration logic itself
module channel_model #(
    parameter real VBL = 0.70,
    parameter real CF = 100e-15,
    parameter real IB = 30e-12,
    parameter real A_REST = 0.85,
    parameter real CF2 = 157e-15,
    parameter real R2 = 1.24e6,
    parameter real RISE = 10e-9,
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real OFFSET = 0.0,
    parameter real LSB = 1.225e-3,
    parameter real HALF = 0.5,
    parameter real DELAY = 90e-9,
    parameter real RC = 2.0e-6,
    parameter real STEP = 1e-9
) (
    input  real        i_in,
    input  real        vth,
    input  real        noise,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       cal_en,
    output real        s,
    output logic       hit,
    output logic       done,
    output logic [4:0] trim
);

  real vbl = VBL;
  real a, i_x, m;
  logic cal, hold, timing, elapsed;
  logic [1:0] peaking;

  csa_model #(.CF(CF), .IB(IB), .A_REST(A_REST), .STEP(STEP)) csa (.i_in, .hold, .a, .i_x);
  multiplier_model #(.CF2(CF2), .R2(R2), .RISE(RISE), .STEP(STEP)) multiplier (.i_x, .vbl, .m);
  shaper_model #(.K(K), .TAU(TAU), .W0(W0), .Q(Q), .STEP(STEP)) shaper (.m, .vbl, .s);
  discriminator_model #(.OFFSET(OFFSET), .LSB(LSB), .HALF(HALF), .DELAY(DELAY)) discriminator (
      .s, .vbl, .vth, .cal, .trim, .noise, .hit
  );
  rc_timer_model #(.RC(RC), .STEP(STEP)) timer (.timing, .elapsed);
  calibration sequencer (.clk, .rst_n, .cal_en, .hit, .elapsed, .trim, .cal, .hold, .done, .peaking, .timing);

endmodule
