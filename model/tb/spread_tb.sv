`timescale 1ns/1ps

module spread_tb #(parameter PARAMS = "bulsia.params");

  localparam real PI = 3.14159265358979323846;

  real vdd, vss, inp, inn, vref, out, idd;
  reg en;

  bulsia #(.PARAMS(PARAMS)) dut (
    .vdd(vdd), .vss(vss), .en(en), .inp(inp), .inn(inn), .vref(vref), .out(out), .idd(idd)
  );

  real settle_ns, out_zero, out_step, out_moved, gain;

  task automatic apply(input real differential, input real common);
    inp = common + differential / 2.0;
    inn = common - differential / 2.0;
  endtask

  task automatic settle(output real value);
    #(settle_ns);
    if (out != out) $fatal(1, "spread_tb: out is unknown at %0.1f ns", $realtime);
    value = out;
  endtask

  // zero input, a +15 mV step for the gain, then zero input at vicm 0.45 V; inputs and samples fall half a step after the model steps
  initial begin
    vdd = 1.2;
    vss = 0.0;
    vref = 0.3;
    en = 1'b1;
    apply(0.0, 0.3);
    #0.5;

    // 50 time constants of the pole read by the model, in whole steps
    settle_ns = $ceil(50.0 * 1e9 / (2.0 * PI * dut.pole_hz));

    settle(out_zero);
    apply(15e-3, 0.3);
    settle(out_step);
    gain = (out_step - out_zero) / 15e-3;

    apply(0.0, 0.45);
    settle(out_moved);

    $display("gain_vv = %.9e", gain);
    $display("offset_v = %.9e", (out_zero - vref) / gain);
    $display("shift_v = %.9e", (out_moved - out_zero) / gain);
    $finish(0);
  end

endmodule
