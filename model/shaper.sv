`timescale 1ns / 1ps

// one real pole and a complex pair with gain k, about the baseline:
//   tau dy1/dt = (m - vbl) - y1
//   d2y/dt2 + (w0 / q) dy/dt + w0^2 y = k w0^2 y1,  s = vbl + y
module shaper_model #(
    parameter real K = 2.2,
    parameter real TAU = 100e-9,
    parameter real W0 = 8e6,
    parameter real Q = 0.8,
    parameter real STEP = 1e-9
) (
    input  real m,
    input  real vbl,
    output real s
);

  real y1 = 0.0, y = 0.0, slope = 0.0;
  real y1_next, slope_next;

  initial s = 0.70;

  // exact step for the real pole, semi-implicit Euler for the pair
  always #(STEP * 1e9) begin
    y1_next = (m - vbl) + (y1 - (m - vbl)) * $exp(-STEP / TAU);
    slope_next = slope + STEP * (W0 * W0 * (K * y1 - y) - W0 / Q * slope);
    y = y + STEP * slope_next;
    slope = slope_next;
    y1 = y1_next;
    s <= vbl + y;
  end

endmodule
