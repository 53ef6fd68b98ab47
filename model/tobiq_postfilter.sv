// Tobiq post-filter model

`timescale 1ns/1ps

module tobiq_postfilter import tobiq_pkg::*; #(
  parameter real RPF = 0.0,
  parameter real CPF = 0.0,
  parameter real CLOAD = 0.0,      // the ADC's sampling capacitor
  parameter real KELVIN = 0.0,
  parameter integer SEED = 1
) (
  input  logic tick,
  input  logic noisy,
  input  real  in,
  output real  out
);

  real noise, sample;
  localparam real SIGMA = step_sigma($sqrt(4.0 * BOLTZMANN * KELVIN / RPF));
  integer seed = SEED;
  logic started = 1'b0;

  initial begin
    if (RPF <= 0.0 || CPF <= 0.0 || KELVIN <= 0.0)
      $fatal(1, "tobiq_postfilter %m: Rpf and Cpf must come from block simulations");
    noise = 0.0;
  end

  // Start at the input's level, then charge Cpf and the load through Rpf.
  always @(posedge tick) begin
    started <= 1'b1;
    if (noisy) sample = `unit_noise(seed);
    noise <= noisy ? SIGMA * sample : 0.0;
    out <= !started ? in : out + STEP * ((in - out) / RPF + noise) / (CPF + CLOAD);
  end

endmodule
