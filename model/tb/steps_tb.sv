`timescale 1ns/1ps

module steps_tb #(parameter PARAMS = "bulsia.params");

  real vdd, vss, inp, inn, vref, out, idd;
  reg en;

  bulsia #(.PARAMS(PARAMS)) dut (
    .vdd(vdd), .vss(vss), .en(en), .inp(inp), .inn(inn), .vref(vref), .out(out), .idd(idd)
  );

  // differential half of the function bench, times in ns
  function automatic real half(input real time_ns);
    if (time_ns < 1000.0) half = 0.0;
    else if (time_ns < 1100.0) half = -7.5e-3 * (time_ns - 1000.0) / 100.0;
    else if (time_ns < 20000.0) half = -7.5e-3;
    else if (time_ns < 20100.0) half = -7.5e-3 + 15e-3 * (time_ns - 20000.0) / 100.0;
    else half = 7.5e-3;
  endfunction

  real low_sum, high_sum, out_low, out_high;
  integer low_count, high_count;

  // inputs and samples fall between model steps, half a nanosecond after them
  initial begin
    vdd = 1.2;
    vss = 0.0;
    vref = 0.3;
    en = 1'b1;
    inp = 0.3;
    inn = 0.3;
    low_sum = 0.0;
    high_sum = 0.0;
    low_count = 0;
    high_count = 0;

    #0.5;
    while ($realtime < 40000.0) begin
      inp = 0.3 + half($realtime);
      inn = 0.3 - half($realtime);
      if (out != out) $fatal(1, "steps_tb: out is unknown at %0.1f ns", $realtime);
      if ($realtime >= 15000.0 && $realtime < 20000.0) begin
        low_sum += out;
        low_count++;
      end
      if ($realtime >= 35000.0) begin
        high_sum += out;
        high_count++;
      end
      #1;
    end

    out_low = low_sum / low_count;
    out_high = high_sum / high_count;
    $display("gain_vv = %.6f", (out_high - out_low) / 0.03);
    $display("out_low_v = %.6f", out_low);
    $display("out_high_v = %.6f", out_high);
    $finish(0);
  end

endmodule
