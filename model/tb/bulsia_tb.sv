`timescale 1ns/1ps

module bulsia_tb #(parameter PARAMS = "tests/cases/model/known.params");

  // values of tests/cases/model/known.params
  localparam real GAIN = 10.0;
  localparam real OFFSET = 1e-3;
  localparam real POLE = 1e6;
  localparam real CM = 1e-3;
  localparam real IDD = 100e-6;
  localparam real IDD_OFF = 20e-9;
  localparam real OUT_MIN = 0.05;
  localparam real OUT_MAX = 1.1;

  localparam real PI = 3.14159265358979323846;
  localparam real TAU_NS = 1e9 / (2.0 * PI * POLE);
  localparam real SETTLE_NS = 4000.0;

  real vdd, vss, inp, inn, vref, out, idd;
  reg en;

  bulsia #(.PARAMS(PARAMS)) dut (
    .vdd(vdd), .vss(vss), .en(en), .inp(inp), .inn(inn), .vref(vref), .out(out), .idd(idd)
  );

  integer checks = 0;
  integer failures = 0;
  integer unknowns = 0;
  bit unknown_allowed = 0;

  function automatic real magnitude(input real value);
    magnitude = value < 0.0 ? -value : value;
  endfunction

  task automatic check(input string label, input real measured, input real expected, input real tolerance);
    checks++;
    if (measured == measured && magnitude(measured - expected) <= tolerance) begin
      $display("pass  %-34s %12.6g  (expected %.6g +- %.3g)", label, measured, expected, tolerance);
    end else begin
      failures++;
      $display("FAIL  %-34s %12.6g  (expected %.6g +- %.3g)", label, measured, expected, tolerance);
    end
  endtask

  task automatic check_unknown(input string label, input real measured);
    checks++;
    if (measured != measured) begin
      $display("pass  %-34s %12.6g  (expected nan)", label, measured);
    end else begin
      failures++;
      $display("FAIL  %-34s %12.6g  (expected nan)", label, measured);
    end
  endtask

  task automatic apply(input real differential, input real common);
    inp = common + differential / 2.0;
    inn = common - differential / 2.0;
  endtask

  task automatic settle(output real value);
    #(SETTLE_NS);
    value = out;
  endtask

  // unknown outputs with known inputs
  always begin
    #1;
    if (!unknown_allowed && (out != out || idd != idd)) begin
      unknowns++;
      if (unknowns <= 5) $display("FAIL  unknown output at %0.1f ns: out %g, idd %g", $realtime, out, idd);
    end
  end

  real out_high, out_low, out_zero, out_moved, gain, offset, cm, start;
  real previous, level_10, level_63, level_90, time_10, time_63, time_90;

  // stimulus and samples fall half a nanosecond after the model steps
  initial begin
    vdd = 1.2;
    vss = 0.0;
    vref = 0.3;
    en = 1'b1;
    apply(0.0, 0.3);
    #0.5;

    $display("bulsia_tb with %s", PARAMS);
    check("out at start, V", out, 0.3 + GAIN * OFFSET, 1e-6);
    check("supply current enabled, A", idd, IDD, 0.01 * IDD);

    // gain and offset
    apply(10e-3, 0.3);
    settle(out_high);
    apply(-10e-3, 0.3);
    settle(out_low);
    gain = (out_high - out_low) / 20e-3;
    check("dc gain from +-10 mV, V/V", gain, GAIN, 0.01 * GAIN);

    apply(0.0, 0.3);
    settle(out_zero);
    offset = (out_zero - vref) / gain;
    check("input offset, V", offset, OFFSET, 0.05 * OFFSET);

    // common mode and reference
    apply(0.0, 0.45);
    settle(out_moved);
    cm = (out_moved - out_zero) / (gain * 0.15);
    check("common-mode coefficient, V/V", cm, CM, 0.05 * CM);
    $display("      cmrr %.2f dB", 20.0 * $log10(1.0 / magnitude(cm)));

    vref = 0.35;
    apply(0.0, 0.35);
    settle(out_moved);
    check("out shift for vref +50 mV, V", out_moved - out_zero, 50e-3, 0.5e-3);
    vref = 0.3;
    apply(0.0, 0.3);
    settle(out_zero);

    // pole from a 10 mV step
    level_10 = out_zero + 0.1 * GAIN * 10e-3;
    level_63 = out_zero + (1.0 - $exp(-1.0)) * GAIN * 10e-3;
    level_90 = out_zero + 0.9 * GAIN * 10e-3;
    time_10 = -1.0;
    time_63 = -1.0;
    time_90 = -1.0;
    start = $realtime;
    apply(10e-3, 0.3);
    previous = out;
    repeat (int'(10.0 * TAU_NS)) begin
      #1;
      if (time_10 < 0.0 && out >= level_10) time_10 = $realtime - 1.0 + (level_10 - previous) / (out - previous);
      if (time_63 < 0.0 && out >= level_63) time_63 = $realtime - 1.0 + (level_63 - previous) / (out - previous);
      if (time_90 < 0.0 && out >= level_90) time_90 = $realtime - 1.0 + (level_90 - previous) / (out - previous);
      previous = out;
    end
    check("pole from the 63 % time, Hz", 1e9 / (2.0 * PI * (time_63 - start)), POLE, 0.05 * POLE);
    check("10-90 % rise, ns", time_90 - time_10, $ln(9.0) * TAU_NS, 0.05 * $ln(9.0) * TAU_NS);

    // clipping at the range and at the supplies
    apply(0.2, 0.3);
    settle(out_moved);
    check("out clipped high, V", out_moved, OUT_MAX, 1e-6);
    vdd = 1.0;
    settle(out_moved);
    check("out clipped at vdd 1.0 V, V", out_moved, 1.0, 1e-6);
    vdd = 1.2;
    apply(-0.2, 0.3);
    settle(out_moved);
    check("out clipped low, V", out_moved, OUT_MIN, 1e-6);
    vss = 0.1;
    settle(out_moved);
    check("out clipped at vss 0.1 V, V", out_moved, 0.1, 1e-6);
    vss = 0.0;

    // power-down and back
    apply(10e-3, 0.3);
    settle(out_high);
    en = 1'b0;
    settle(out_moved);
    check("out with en low, V", out_moved, 0.3, 1e-6);
    check("supply current with en low, A", idd, IDD_OFF, 0.01 * IDD_OFF);
    vref = 0.35;
    settle(out_moved);
    check("out with en low, vref 0.35 V, V", out_moved, 0.35, 1e-6);
    vref = 0.3;
    settle(out_moved);
    en = 1'b1;
    settle(out_moved);
    check("out with en high again, V", out_moved, out_high, 1e-6);
    check("supply current with en high, A", idd, IDD, 0.01 * IDD);

    // unknown enable
    unknown_allowed = 1;
    en = 1'bx;
    #2;
    check_unknown("out with en x", out);
    check_unknown("supply current with en x", idd);
    en = 1'bz;
    #2;
    check_unknown("out with en z", out);
    check_unknown("supply current with en z", idd);
    en = 1'b1;
    #2;
    check("out right after en x, V", out, 0.3 + GAIN * (10e-3 + OFFSET), 1e-6);
    unknown_allowed = 0;

    #2;
    $display("bulsia_tb: %0d checks, %0d failed, %0d unknown outputs", checks, failures, unknowns);
    if (failures > 0 || unknowns > 0) $fatal(1, "bulsia_tb: the model failed");
    $display("bulsia_tb: pass");
    $finish(0);
  end

endmodule
