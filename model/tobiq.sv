// Tobiq bandpass biquad model

`timescale 1ns/1ps

module tobiq import tobiq_pkg::*; #(
  parameter real R1 = 0.0,
  parameter real RQ = 0.0,
  parameter real R2 = 0.0,
  parameter real R4 = 0.0,
  parameter real R3 = 0.0,
  parameter real C3 = 0.0,
  parameter real C0 = 0.0,
  parameter real CU = 0.0,
  parameter real RPF = 0.0,
  parameter real CPF = 0.0,
  parameter real OTA_GAIN = 0.0,
  parameter real OTA_POLE_HZ = 0.0,
  parameter real OTA_NOISE = 0.0,
  parameter real OTA_LOW = 0.0,
  parameter real OTA_HIGH = 0.0,
  parameter real KELVIN = 0.0,
  parameter real CLOAD = 5.0e-12,
  parameter real WAKE_NS = 250.0e3  // the wake-up row's limit
) (
  input  real        VDD,
  input  real        VSS,
  input  real        VMID,
  input  real        IN,
  output real        OUT,
  input  logic [3:0] TA,
  input  logic [3:0] TB,
  input  logic       EN,
  output logic       OUT_VALID
);

  localparam real VDD_MIN = 1.62;

  logic tick = 1'b0;
  logic noisy;
  real vg1, vg2, bp, lp, inv;
  real i_r1, i_rq, i_r4, i_r2;
  realtime enabled_at = 0;

  // solver step
  always #(STEP_NS / 2.0) tick = ~tick;

  initial noisy = $test$plusargs("tobiq_noise");

  // Time the wake-up from EN's rising edge.
  always @(posedge EN) enabled_at = $realtime;

  // OUT is valid with the supply in range, EN high and the wake-up time passed.
  always @(posedge tick)
    OUT_VALID <= (VDD - VSS) >= VDD_MIN && EN === 1'b1 && $realtime - enabled_at >= WAKE_NS;

  // A1, lossy integrator
  tobiq_resistor #(.R(R1), .KELVIN(KELVIN), .SEED(11)) r1 (.tick, .noisy, .a(IN), .b(vg1), .i(i_r1));
  tobiq_resistor #(.R(RQ), .KELVIN(KELVIN), .SEED(12)) rq (.tick, .noisy, .a(bp), .b(vg1), .i(i_rq));
  tobiq_resistor #(.R(R4), .KELVIN(KELVIN), .SEED(13)) r4 (.tick, .noisy, .a(inv), .b(vg1), .i(i_r4));
  tobiq_integrator #(.C0(C0), .CU(CU), .OTA_GAIN(OTA_GAIN), .OTA_POLE_HZ(OTA_POLE_HZ),
                     .OTA_NOISE(OTA_NOISE), .OTA_LOW(OTA_LOW), .OTA_HIGH(OTA_HIGH), .SEED(21))
    a1 (.tick, .noisy, .en(EN), .vdd(VDD), .vss(VSS), .vmid(VMID), .code(TA),
        .iin(i_r1 + i_rq + i_r4), .vg(vg1), .out(bp));

  // A2, integrator
  tobiq_resistor #(.R(R2), .KELVIN(KELVIN), .SEED(14)) r2 (.tick, .noisy, .a(bp), .b(vg2), .i(i_r2));
  tobiq_integrator #(.C0(C0), .CU(CU), .OTA_GAIN(OTA_GAIN), .OTA_POLE_HZ(OTA_POLE_HZ),
                     .OTA_NOISE(OTA_NOISE), .OTA_LOW(OTA_LOW), .OTA_HIGH(OTA_HIGH), .SEED(22))
    a2 (.tick, .noisy, .en(EN), .vdd(VDD), .vss(VSS), .vmid(VMID), .code(TB),
        .iin(i_r2), .vg(vg2), .out(lp));

  // A3, unity inverter
  tobiq_inverter #(.R3(R3), .C3(C3), .KELVIN(KELVIN), .OTA_GAIN(OTA_GAIN), .OTA_POLE_HZ(OTA_POLE_HZ),
                   .OTA_NOISE(OTA_NOISE), .OTA_LOW(OTA_LOW), .OTA_HIGH(OTA_HIGH), .SEED(23))
    a3 (.tick, .noisy, .en(EN), .vdd(VDD), .vss(VSS), .vmid(VMID), .in(lp), .out(inv));

  // post-filter into the load
  tobiq_postfilter #(.RPF(RPF), .CPF(CPF), .CLOAD(CLOAD), .KELVIN(KELVIN), .SEED(31))
    pf (.tick, .noisy, .in(bp), .out(OUT));

endmodule
