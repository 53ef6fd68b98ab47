// Tobiq OTA model

`timescale 1ns/1ps

module tobiq_ota import tobiq_pkg::*; #(
  parameter real GAIN = 0.0,       // DC gain, V/V
  parameter real POLE_HZ = 0.0,    // dominant pole
  parameter real NOISE = 0.0,      // input noise density at f0, V/rtHz
  parameter real LOW = 0.0,        // output limits above VSS and below VDD
  parameter real HIGH = 0.0,
  parameter integer SEED = 1
) (
  input  logic tick,
  input  logic noisy,
  input  logic en,
  input  real  vdd,
  input  real  vss,
  input  real  inp,
  input  real  inn,
  output real  out
);

  real state, noise, top, bottom, middle, half, sample;
  localparam real SIGMA = step_sigma(NOISE);
  integer seed = SEED;
  logic started = 1'b0;

  initial begin
    if (GAIN <= 0.0 || POLE_HZ <= 0.0 || HIGH <= 0.0 || LOW <= 0.0)
      $fatal(1, "tobiq_ota %m: gain, pole and limits must come from block simulations");
    state = 0.0;
    noise = 0.0;
  end

  // Start at mid-supply, then follow one pole. Powered down, the output is
  // held at the non-inverting input, which is VMID in every use.
  always @(posedge tick) begin
    started <= 1'b1;
    if (!started) state <= 0.5 * (vdd + vss);
    else if (!en) state <= inp;
    else state <= state + STEP * 6.283185307179586 * POLE_HZ
                  * (GAIN * (inp - inn + noise) - (state - 0.5 * (vdd + vss)));
    if (noisy) sample = `unit_noise(seed);
    noise <= noisy ? SIGMA * sample : 0.0;
  end

  // Limit the output between its rails. The curve stays within 0.01% of a
  // straight line up to 30% of the way to a limit and bends sharply near it,
  // as a class-A output stage does.
  always @* begin
    top = vdd - HIGH;
    bottom = vss + LOW;
    middle = 0.5 * (top + bottom);
    half = 0.5 * (top - bottom);
    out = en ? middle + half * limit((state - middle) / half) : inp;
  end

  function automatic real limit(real x);
    return x / $pow(1.0 + $pow(x < 0.0 ? -x : x, 8.0), 0.125);
  endfunction

endmodule
