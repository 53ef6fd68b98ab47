// Tobiq model testbench

`timescale 1ns/1ps

module tobiq_tb;
  import tobiq_pkg::*;

  // block-simulated parameters of one corner
  `include "params.svh"

  localparam integer DECIMATE = 20;     // 500 ns per recorded sample
  localparam integer SETTLE = 40000;    // 1 ms of steps before recording

  real vdd, vss, vmid, vin, vout;
  logic [3:0] ta, tb;
  logic en, valid;

  string mode, path;
  integer samples, code_a, code_b, file, step, index;
  real amplitude, frequency, in_sum, out_sum, baseline, started_at, offset, held;
  logic valid_low;

  tobiq #(.R1(P_R1), .RQ(P_RQ), .R2(P_R2), .R4(P_R4), .R3(P_R3), .C3(P_C3),
          .C0(P_C0), .CU(P_CU), .RPF(P_RPF), .CPF(P_CPF),
          .OTA_GAIN(P_OTA_GAIN), .OTA_POLE_HZ(P_OTA_POLE_HZ), .OTA_NOISE(P_OTA_NOISE),
          .OTA_LOW(P_OTA_LOW), .OTA_HIGH(P_OTA_HIGH), .KELVIN(P_KELVIN))
    dut (.VDD(vdd), .VSS(vss), .VMID(vmid), .IN(vin), .OUT(vout), .TA(ta), .TB(tb), .EN(en),
        .OUT_VALID(valid));

  // Wait one solver step, sampling just after the model's update.
  task automatic next_step;
    @(posedge dut.tick);
    #1;
  endtask

  initial begin
    if (!$value$plusargs("mode=%s", mode)) $fatal(1, "tobiq_tb: give +mode=impulse, noise, tone, supply or enable");
    if (!$value$plusargs("out=%s", path)) path = "model.dat";
    if (!$value$plusargs("samples=%d", samples)) samples = 2000;
    if (!$value$plusargs("ta=%d", code_a)) $fatal(1, "tobiq_tb: give +ta");
    if (!$value$plusargs("tb=%d", code_b)) $fatal(1, "tobiq_tb: give +tb");
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 10e-3;
    if (!$value$plusargs("frequency=%f", frequency)) frequency = 20e3;
    ta = code_a;
    tb = code_b;
    en = 1'b1;
    vss = 0.0;
    vdd = P_VDD;
    vmid = 0.5 * vdd;
    vin = vmid;
    $display("model: %s at TA %0d, TB %0d, VDD %.3f V", mode, ta, tb, vdd);

    // ramp the supply and watch the flag
    if (mode == "supply") begin
      for (step = 0; step <= 20000; step++) begin
        vdd = P_VDD * step / 20000.0;
        vmid = 0.5 * vdd;
        vin = vmid;
        next_step();
        if (valid !== (vdd >= 1.62)) $fatal(1, "model: OUT_VALID is %b at VDD %.4f V", valid, vdd);
      end
      $display("model: OUT_VALID followed VDD over the ramp to %.3f V", vdd);
      $finish;
    end

    // Run a full-scale tone with 50 mV of offset, power down, and wake up.
    if (mode == "enable") begin
      offset = 50e-3;
      held = 0.0;
      valid_low = 1'b1;
      for (step = 0; step < 60000; step++) begin
        en = (step < 20000 || step >= 40000);
        vin = vmid + offset + amplitude * $sin(6.283185307179586 * frequency * $realtime * 1e-9);
        next_step();
        if (!en && valid !== 1'b0) valid_low = 1'b0;
        if (step >= 24000 && step < 40000 && (vout - vmid > held || vmid - vout > held))
          held = vout > vmid ? vout - vmid : vmid - vout;
      end
      $display("model: held = %.6e", held);
      $display("model: valid_low = %0d", valid_low);
      $display("model: valid_after_wake = %0d", valid);
      $finish;
    end

    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "model: cannot write %s", path);
    if (mode == "tone") vin = vmid;
    repeat (SETTLE) next_step();
    started_at = $realtime;

    // baseline over one recorded sample
    out_sum = 0.0;
    repeat (DECIMATE) begin
      next_step();
      out_sum += vout;
    end
    baseline = out_sum / DECIMATE;

    // record box-car averages of IN and OUT
    for (index = 0; index < samples; index++) begin
      in_sum = 0.0;
      out_sum = 0.0;
      for (step = 0; step < DECIMATE; step++) begin
        if (mode == "impulse")
          vin = vmid + ((index == 0) ? amplitude : 0.0);
        else if (mode == "tone")
          vin = vmid + amplitude * $sin(6.283185307179586 * frequency * ($realtime - started_at) * 1e-9);
        else
          vin = vmid;
        next_step();
        in_sum += vin - vmid;
        out_sum += vout - baseline;
      end
      $fdisplay(file, "%.9e %.9e %.9e", index * DECIMATE * STEP, in_sum / DECIMATE, out_sum / DECIMATE);
    end
    $fclose(file);
    $display("model: wrote %0d samples to %s", samples, path);
    $finish;
  end

endmodule
