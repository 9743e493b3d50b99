module chopclk (
`ifdef USE_POWER_PINS
  inout  wire vdd,
  inout  wire vss,
`endif
  input  wire clk,
  input  wire chop,
  input  wire en,
  input  wire alive,
  output wire p1,
  output wire p2,
  output wire m1,
  output wire m2,
  output wire m1n,
  output wire m2n,
  output wire run
);

  wire active = chop & en & alive;

  // chop synchroniser
  // its clock runs only while it waits, because a flop clocked at clk costs about 0.45 ua.
  // when chop rises with clk high, the opening gate itself clocks the first flop, so the
  // phases then start one clk period sooner.
  reg chop_seen, armed;
  wire waiting = active & ~armed;
  wire sync_clock;
  (* keep *) sg13g2_and2_1 sync_gate (.X(sync_clock), .A(clk), .B(waiting));

  always @(posedge sync_clock or negedge active)
    if (!active) chop_seen <= 1'b0;
    else chop_seen <= 1'b1;

  always @(posedge sync_clock or negedge active)
    if (!active) armed <= 1'b0;
    else armed <= chop_seen;

  // ripple divider by 16
  // counts falling clk edges, so the gate opens while clk is high and never slices a pulse
  reg count0, count1, count2, phase;
  wire count_clock;
  (* keep *) sg13g2_nor2b_1 count_gate (.Y(count_clock), .A(clk), .B_N(armed));

  always @(posedge count_clock or negedge armed)
    if (!armed) count0 <= 1'b0;
    else count0 <= ~count0;

  always @(negedge count0 or negedge armed)
    if (!armed) count1 <= 1'b0;
    else count1 <= ~count1;

  always @(negedge count1 or negedge armed)
    if (!armed) count2 <= 1'b0;
    else count2 <= ~count2;

  always @(negedge count2 or negedge armed)
    if (!armed) phase <= 1'b0;
    else phase <= ~phase;

  // run after two whole chop periods
  reg settled, running;

  always @(negedge phase or negedge active)
    if (!active) settled <= 1'b0;
    else settled <= 1'b1;

  always @(negedge phase or negedge active)
    if (!active) running <= 1'b0;
    else running <= settled;

  assign run = running;

  // phase edges
  wire select = phase & active;

  break_before_make input_pair (
    .select(select),
    .first(p1),
    .second(p2)
  );

  make_before_break demodulator_pair (
    .select(select),
    .first(m1),
    .second(m2),
    .first_n(m1n),
    .second_n(m2n)
  );

endmodule
