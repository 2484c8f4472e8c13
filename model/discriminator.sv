`timescale 1ns / 1ps

module discriminator_model #(
    parameter real OFFSET = -0.14e-3,  // tt, flip at code 0 with cal low, DC sweep of discriminator and trim_dac on 1 uA bias (2026-12-21, ac54ec5)
    parameter real LSB = 1.225e-3,     // tt, flips at codes +4 and -4 in the same sweep, either level of cal
    parameter real HALF = 0.5,         // trim_dac's half unit, two units in series; 0.495 in the same sweep
    parameter real DELAY = 77e-9       // tt, hit rising after s steps from 5 mV over the flip point to 5 mV under, same bias
) (
    input  real        s,      // V
    input  real        vbl,    // V
    input  real        vth,    // V
    input  logic       cal,
    input  logic [4:0] trim,   // sign, then magnitude
    input  real        noise,  // V, added to s
    output logic       hit
);

  // the sign bit lowers the flip point, and the half unit works against the sign while cal is high
  real threshold, shift, flip;

  assign threshold = cal ? vbl : vth;
  assign shift = (trim[4] ? -LSB : LSB) * (trim[3:0] - (cal ? HALF : 0.0));
  assign flip = threshold + OFFSET + shift;

  always @(s, noise, flip) hit <= #(DELAY * 1e9) s + noise < flip;

endmodule
