// Tobiq inverter model

`timescale 1ns/1ps

module tobiq_inverter import tobiq_pkg::*; #(
  parameter real R3 = 0.0,         // each arm
  parameter real C3 = 0.0,         // across each arm
  parameter real KELVIN = 0.0,
  parameter real OTA_GAIN = 0.0,
  parameter real OTA_POLE_HZ = 0.0,
  parameter real OTA_NOISE = 0.0,
  parameter real OTA_LOW = 0.0,
  parameter real OTA_HIGH = 0.0,
  parameter integer SEED = 1
) (
  input  logic tick,
  input  logic noisy,
  input  logic en,
  input  real  vdd,
  input  real  vss,
  input  real  vmid,
  input  real  in,
  output real  out
);

  real vg, deviation, noise, sample;
  localparam real SIGMA = step_sigma($sqrt(2.0 * 4.0 * BOLTZMANN * KELVIN / R3));
  integer seed = SEED;

  initial begin
    if (R3 <= 0.0 || C3 <= 0.0 || KELVIN <= 0.0)
      $fatal(1, "tobiq_inverter %m: R3 and C3 must come from block simulations");
    deviation = 0.0;
    noise = 0.0;
  end

  // Matched arms hold VG at the midpoint of IN and OUT at every frequency.
  // Only the two resistors' noise, across both arms in parallel, moves it.
  always @(posedge tick) begin
    if (noisy) sample = `unit_noise(seed);
    noise <= noisy ? SIGMA * sample : 0.0;
    deviation <= en ? deviation + STEP * (noise - 2.0 * deviation / R3) / (2.0 * C3) : 0.0;
  end

  always @* vg = 0.5 * (in + out) + deviation;

  tobiq_ota #(.GAIN(OTA_GAIN), .POLE_HZ(OTA_POLE_HZ), .NOISE(OTA_NOISE),
              .LOW(OTA_LOW), .HIGH(OTA_HIGH), .SEED(SEED + 1))
    ota (.tick, .noisy, .en, .vdd, .vss, .inp(vmid), .inn(vg), .out);

endmodule
