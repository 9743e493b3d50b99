`timescale 1ns/1ps

module transfer_tb #(
  parameter PARAMS = "bulsia.params",
  parameter RECORD = "transfer",
  parameter real STEP_NS = 10.0
);

  localparam real PI = 3.14159265358979323846;

  real vdd, vss, inp, inn, vref, out, idd;
  reg en;

  bulsia #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (
    .vdd(vdd), .vss(vss), .en(en), .inp(inp), .inn(inn), .vref(vref), .out(out), .idd(idd)
  );

  real common [0:1];
  real settle_ns, vd;
  integer handle, side, point;
  string path;

  // inputs and samples fall half a step after the model steps
  initial begin
    vdd = 1.2;
    vss = 0.0;
    vref = 0.3;
    en = 1'b1;
    inp = 0.3;
    inn = 0.3;
    common[0] = 0.30;
    common[1] = 0.45;
    #(STEP_NS / 2.0);

    // 25 time constants of the pole read by the model, in whole steps
    settle_ns = STEP_NS * $ceil(25.0 * 1e9 / (2.0 * PI * dut.pole_hz) / STEP_NS);

    for (side = 0; side < 2; side++) begin
      path = $sformatf("%s_vcm%.2f.txt", RECORD, common[side]);
      handle = $fopen(path, "w");
      if (handle == 0) $fatal(1, "transfer_tb: cannot write %s", path);
      $fdisplay(handle, "vd_v out_v");
      for (point = -40; point <= 40; point++) begin
        vd = point * 0.5e-3;
        inp = common[side] + vd / 2.0;
        inn = common[side] - vd / 2.0;
        #(settle_ns);
        if (out != out) $fatal(1, "transfer_tb: out is unknown at vd = %g", vd);
        $fdisplay(handle, "%.6f %.9f", vd, out);
      end
      $fclose(handle);
      $display("transfer_tb: %s, settled %0.0f ns a point", path, settle_ns);
    end
    $finish(0);
  end

endmodule
