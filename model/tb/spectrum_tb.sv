`timescale 1ns/1ps

module spectrum_tb #(
  parameter PARAMS = "bulsia.params",
  parameter RECORD = "spectrum.txt",
  parameter real STEP_NS = 10.0
);

  localparam real PI = 3.14159265358979323846;
  localparam real PERIOD_NS = 100e3;
  localparam real AMPLITUDE = 15e-3;
  localparam real SAMPLE_NS = 100.0;
  localparam integer SETTLE_PERIODS = 2;
  localparam integer PERIODS = 64;

  real vdd, vss, inp, inn, vref, out, idd;
  reg en;

  bulsia #(.PARAMS(PARAMS), .STEP_NS(STEP_NS)) dut (
    .vdd(vdd), .vss(vss), .en(en), .inp(inp), .inn(inn), .vref(vref), .out(out), .idd(idd)
  );

  real start, stop, next_sample, vd;
  integer handle, samples;

  // the input is sin(2 pi f t) from t = 0, so that records.py can take the sign of the gain from the time column
  initial begin
    vdd = 1.2;
    vss = 0.0;
    vref = 0.3;
    en = 1'b1;
    inp = 0.3;
    inn = 0.3;
    if (STEP_NS > SAMPLE_NS || SAMPLE_NS / STEP_NS != $floor(SAMPLE_NS / STEP_NS))
      $fatal(1, "spectrum_tb: STEP_NS = %g does not divide %g ns", STEP_NS, SAMPLE_NS);
    if (25.0 * 1e9 / (2.0 * PI * dut.pole_hz) > SETTLE_PERIODS * PERIOD_NS)
      $fatal(1, "spectrum_tb: pole_hz = %g is too low to settle in %0d periods", dut.pole_hz, SETTLE_PERIODS);

    handle = $fopen(RECORD, "w");
    if (handle == 0) $fatal(1, "spectrum_tb: cannot write %s", RECORD);
    $fdisplay(handle, "time_s out_v");

    // inputs move half a step after the model steps, samples are taken on the same grid
    start = SETTLE_PERIODS * PERIOD_NS + STEP_NS / 2.0;
    stop = start + PERIODS * PERIOD_NS;
    next_sample = start;
    samples = 0;
    #(STEP_NS / 2.0);
    while ($realtime < stop - STEP_NS / 4.0) begin
      vd = AMPLITUDE * $sin(2.0 * PI * $realtime / PERIOD_NS);
      inp = 0.3 + vd / 2.0;
      inn = 0.3 - vd / 2.0;
      if ($realtime > next_sample - STEP_NS / 4.0) begin
        if (out != out) $fatal(1, "spectrum_tb: out is unknown at %0.1f ns", $realtime);
        $fdisplay(handle, "%.12e %.9f", $realtime * 1e-9, out);
        samples++;
        next_sample = start + samples * SAMPLE_NS;
      end
      #(STEP_NS);
    end
    $fclose(handle);
    $display("spectrum_tb: %s, %0d samples over %0d periods, step %g ns", RECORD, samples, PERIODS, STEP_NS);
    $finish(0);
  end

endmodule
