// Tobiq resistor model

`timescale 1ns/1ps

module tobiq_resistor import tobiq_pkg::*; #(
  parameter real R = 0.0,
  parameter real KELVIN = 0.0,
  parameter integer SEED = 1
) (
  input  logic tick,
  input  logic noisy,
  input  real  a,
  input  real  b,
  output real  i        // from a to b
);

  real noise, sample;
  localparam real SIGMA = step_sigma($sqrt(4.0 * BOLTZMANN * KELVIN / R));
  integer seed = SEED;

  initial begin
    if (R <= 0.0 || KELVIN <= 0.0)
      $fatal(1, "tobiq_resistor %m: R and temperature must come from block simulations");
    noise = 0.0;
  end

  // thermal noise current, 4kT/R
  always @(posedge tick) begin
    if (noisy) sample = `unit_noise(seed);
    noise <= noisy ? SIGMA * sample : 0.0;
  end

  always @* i = (a - b) / R + noise;

endmodule
