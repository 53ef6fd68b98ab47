// Tobiq integrator model

`timescale 1ns/1ps

module tobiq_integrator import tobiq_pkg::*; #(
  parameter real C0 = 0.0,         // fixed capacitance
  parameter real CU = 0.0,         // bank unit
  parameter real OTA_GAIN = 0.0,
  parameter real OTA_POLE_HZ = 0.0,
  parameter real OTA_NOISE = 0.0,
  parameter real OTA_LOW = 0.0,
  parameter real OTA_HIGH = 0.0,
  parameter integer SEED = 1
) (
  input  logic       tick,
  input  logic       noisy,
  input  logic       en,
  input  real        vdd,
  input  real        vss,
  input  real        vmid,
  input  logic [3:0] code,
  input  real        iin,          // resistor currents into VG
  output real        vg,
  output real        out
);

  real capacitance, across;

  initial begin
    if (C0 <= 0.0 || CU <= 0.0)
      $fatal(1, "tobiq_integrator %m: C0 and Cu must come from block simulations");
    across = 0.0;
  end

  // C(code) = C0 + code Cu
  always @* capacitance = C0 + code * CU;

  // Charge the bank, from VG to OUT, with every current that reaches VG.
  // Powered down, the loop is released at rest.
  always @(posedge tick) across <= en ? across + STEP * iin / capacitance : 0.0;

  always @* vg = out + across;

  tobiq_ota #(.GAIN(OTA_GAIN), .POLE_HZ(OTA_POLE_HZ), .NOISE(OTA_NOISE),
              .LOW(OTA_LOW), .HIGH(OTA_HIGH), .SEED(SEED))
    ota (.tick, .noisy, .en, .vdd, .vss, .inp(vmid), .inn(vg), .out);

endmodule
