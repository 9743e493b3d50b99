`timescale 1ns/1ps

module chopclk_tb;

  parameter SDF = "tests/logic/chopclk.sdf";

  localparam real HALF = 31.25;
  localparam real PERIOD = 2.0 * HALF;
  localparam real SETTLE = 2.0;
  localparam real EDGE_LIMIT = 1.0;
  localparam real EDGE_FLOOR = 0.1;

  // clock monitor model
  // alive follows en low only after EN_DELAY, so that en must act on its own
  localparam real STOP_TIME = 2000.0;
  localparam real EN_DELAY = 50.0;
  localparam real ALIVE_DELAY = 1.0;

  localparam int KNOWN = 0, STATIC = 1, SYNC = 2, RATIO = 3, RUN_RISE = 4, CHOP_FALL = 5,
                 EN_FALL = 6, ALIVE_FALL = 7, GAP_ORDER = 8, GAP_SIZE = 9, OVERLAP_ORDER = 10,
                 OVERLAP_SIZE = 11, COMPLEMENT = 12, LOW_OVERLAP = 13, STOPPED = 14, RESTART = 15,
                 CHECKS = 16;

  localparam int P1 = 0, P2 = 1, RUN = 2, ALIVE = 3;

  reg clk = 1'b0, clk_run = 1'b1, chop = 1'b1, en = 1'b1, alive = 1'b1;
  wire p1, p2, m1, m2, m1n, m2n, run;

  chopclk dut (
    .clk(clk), .chop(chop), .en(en), .alive(alive),
    .p1(p1), .p2(p2), .m1(m1), .m2(m2), .m1n(m1n), .m2n(m2n), .run(run)
  );

  initial $sdf_annotate(SDF, dut);

  // bookkeeping
  integer passed [0:CHECKS-1];
  integer failed [0:CHECKS-1];
  reg watching = 1'b0;

  function automatic string check_name(input int check);
    case (check)
      KNOWN: return "known";
      STATIC: return "static";
      SYNC: return "sync";
      RATIO: return "ratio";
      RUN_RISE: return "run_rise";
      CHOP_FALL: return "chop_fall";
      EN_FALL: return "en_fall";
      ALIVE_FALL: return "alive_fall";
      GAP_ORDER: return "gap_order";
      GAP_SIZE: return "gap_size";
      OVERLAP_ORDER: return "overlap_order";
      OVERLAP_SIZE: return "overlap_size";
      COMPLEMENT: return "complement";
      LOW_OVERLAP: return "low_overlap";
      STOPPED: return "stopped";
      RESTART: return "restart";
      default: return "unnamed";
    endcase
  endfunction

  task automatic record(input int check, input bit ok, input string detail);
    if (ok) begin
      passed[check] = passed[check] + 1;
    end else begin
      failed[check] = failed[check] + 1;
      if (failed[check] <= 5)
        $display("chopclk_tb: FAIL %s at %0.3f ns: %s", check_name(check), $realtime, detail);
    end
  endtask

  function automatic string outputs();
    return $sformatf("p1=%b p2=%b m1=%b m2=%b m1n=%b m2n=%b run=%b", p1, p2, m1, m2, m1n, m2n, run);
  endfunction

  function automatic bit all_known();
    return (^{p1, p2, m1, m2, m1n, m2n, run}) !== 1'bx;
  endfunction

  task automatic check_known();
    record(KNOWN, all_known(), outputs());
  endtask

  function automatic bit is_static();
    return p1 === 1'b1 && p2 === 1'b0 && m1 === 1'b1 && m2 === 1'b0 &&
           m1n === 1'b0 && m2n === 1'b1 && run === 1'b0;
  endfunction

  task automatic check_static(input int check);
    record(check, is_static(), outputs());
    check_known();
  endtask

  // clk and its edges
  integer rises = 0;
  real last_fall = 0.0;

  initial forever begin
    #(HALF);
    if (clk_run) clk = ~clk;
  end

  always @(posedge clk) rises = rises + 1;
  always @(negedge clk) last_fall = $realtime;

  // clock monitor model
  real last_edge = 0.0;

  always @(clk) begin
    last_edge = $realtime;
    if (en && !alive) alive <= #(ALIVE_DELAY) 1'b1;
  end

  always @(negedge en) alive <= #(EN_DELAY) 1'b0;

  initial forever begin
    #5.0;
    if (alive && $realtime - last_edge > STOP_TIME) alive = 1'b0;
  end

  // unknown outputs from the first reset on
  always @(p1, p2, m1, m2, m1n, m2n, run)
    if (watching && !all_known()) record(KNOWN, 1'b0, outputs());

  // p gap: both p low for a while before either rises
  reg p1_was = 1'bx, p2_was = 1'bx;
  real p_low_since = -1.0;

  always @(p1, p2) begin
    if (watching) begin
      if (p1 === 1'b1 && p2 === 1'b1) record(GAP_ORDER, 1'b0, "p1 and p2 both high");
      if ((p1 === 1'b1 && p1_was !== 1'b1) || (p2 === 1'b1 && p2_was !== 1'b1)) begin
        record(GAP_ORDER, p_low_since >= 0.0 && $realtime - p_low_since >= EDGE_FLOOR,
               $sformatf("a p rose %0.3f ns after both were low", $realtime - p_low_since));
        record(GAP_SIZE, p_low_since >= 0.0 && $realtime - p_low_since < EDGE_LIMIT,
               $sformatf("a p rose %0.3f ns after both were low", $realtime - p_low_since));
      end
    end
    if (p1 !== 1'b0 || p2 !== 1'b0) p_low_since = -1.0;
    else if (p1_was !== 1'b0 || p2_was !== 1'b0) p_low_since = $realtime;
    p1_was = p1;
    p2_was = p2;
  end

  // m overlap: both m high for a while before either falls
  reg m1_was = 1'bx, m2_was = 1'bx;
  real m_high_since = -1.0;

  always @(m1, m2) begin
    if (watching) begin
      if (m1 === 1'b0 && m2 === 1'b0) record(OVERLAP_ORDER, 1'b0, "m1 and m2 both low");
      if ((m1 === 1'b0 && m1_was !== 1'b0) || (m2 === 1'b0 && m2_was !== 1'b0)) begin
        record(OVERLAP_ORDER, m_high_since >= 0.0 && $realtime - m_high_since >= EDGE_FLOOR,
               $sformatf("an m fell %0.3f ns after both were high", $realtime - m_high_since));
        record(OVERLAP_SIZE, m_high_since >= 0.0 && $realtime - m_high_since < EDGE_LIMIT,
               $sformatf("an m fell %0.3f ns after both were high", $realtime - m_high_since));
      end
    end
    if (m1 !== 1'b1 || m2 !== 1'b1) m_high_since = -1.0;
    else if (m1_was !== 1'b1 || m2_was !== 1'b1) m_high_since = $realtime;
    m1_was = m1;
    m2_was = m2;
  end

  // complements: both low for a while before either rises, never both high
  reg m1n_was = 1'bx, m2n_was = 1'bx;
  real n_low_since = -1.0;

  always @(m1n, m2n) begin
    if (watching) begin
      if (m1n === 1'b1 && m2n === 1'b1) record(LOW_OVERLAP, 1'b0, "m1n and m2n both high");
      if ((m1n === 1'b1 && m1n_was !== 1'b1) || (m2n === 1'b1 && m2n_was !== 1'b1))
        record(LOW_OVERLAP, n_low_since >= 0.0 && $realtime - n_low_since >= EDGE_FLOOR,
               $sformatf("an m complement rose %0.3f ns after both were low", $realtime - n_low_since));
    end
    if (m1n !== 1'b0 || m2n !== 1'b0) n_low_since = -1.0;
    else if (m1n_was !== 1'b0 || m2n_was !== 1'b0) n_low_since = $realtime;
    m1n_was = m1n;
    m2n_was = m2n;
  end

  // settled complements, half a period after each edge
  always @(posedge clk) if (watching) begin
    record(COMPLEMENT, m1n === ~m1 && m2n === ~m2, outputs());
    check_known();
  end

  // waits, limited in time
  task automatic await(input int which, input bit level, input real limit, output bit seen);
    seen = 1'b0;
    fork : waiting
      begin
        case (which)
          P1: do @(p1); while (p1 !== level);
          P2: do @(p2); while (p2 !== level);
          RUN: do @(run); while (run !== level);
          ALIVE: do @(alive); while (alive !== level);
        endcase
        seen = 1'b1;
      end
      #(limit);
    join_any
    disable waiting;
  endtask

  // the first p1 fall and the run rise, counted in clk rises from start
  // a start with clk high opens the synchroniser gate at once, so it gains a period
  task automatic check_start(input int check, input integer start, input bit early);
    bit seen;
    await(P1, 1'b0, 12 * PERIOD, seen);
    record(check, seen && rises - start == 9 - early && clk === 1'b0 && $realtime - last_fall < SETTLE,
           $sformatf("p1 fell after %0d clk rises, %0.3f ns after a clk fall", rises - start,
                     $realtime - last_fall));
    await(RUN, 1'b1, 26 * PERIOD, seen);
    record(check == SYNC ? RUN_RISE : check,
           seen && rises - start == 33 - early && clk === 1'b0 && $realtime - last_fall < SETTLE,
           $sformatf("run rose after %0d clk rises, %0.3f ns after a clk fall", rises - start,
                     $realtime - last_fall));
    check_known();
  endtask

  task automatic start_chop(input real offset, output integer start, output bit early);
    @(posedge clk);
    #(offset);
    chop = 1'b1;
    start = rises;
    early = clk;
  endtask

  task automatic check_ratio();
    bit seen;
    real fall, previous, rise;
    await(P1, 1'b0, 20 * PERIOD, seen);
    previous = $realtime;
    repeat (3) begin
      await(P1, 1'b1, 10 * PERIOD, seen);
      rise = $realtime;
      record(RATIO, seen && rise - previous > 8 * PERIOD - SETTLE && rise - previous < 8 * PERIOD + SETTLE,
             $sformatf("p1 low for %0.3f clk periods", (rise - previous) / PERIOD));
      await(P1, 1'b0, 10 * PERIOD, seen);
      fall = $realtime;
      record(RATIO, seen && fall - previous > 16 * PERIOD - 0.01 && fall - previous < 16 * PERIOD + 0.01,
             $sformatf("chop period of %0.3f clk periods", (fall - previous) / PERIOD));
      previous = fall;
    end
    check_known();
  endtask

  task automatic expect_after(input int check);
    #(SETTLE);
    check_static(check);
  endtask

  task automatic check_stopped(input bit level);
    bit seen;
    reg [6:0] held;
    if (clk !== level) wait (clk === level);
    clk_run = 1'b0;
    #(SETTLE);
    held = {p1, p2, m1, m2, m1n, m2n, run};
    #500.0;
    record(STOPPED, (p1 ^ p2) === 1'b1 && (m1 | m2) === 1'b1 && m1n === ~m1 && m2n === ~m2 &&
           run === 1'b1 && {p1, p2, m1, m2, m1n, m2n, run} === held,
           $sformatf("clk stopped %s: %s", level ? "high" : "low", outputs()));
    check_known();
    await(ALIVE, 1'b0, STOP_TIME + 100.0, seen);
    record(ALIVE_FALL, seen, "alive never fell");
    expect_after(ALIVE_FALL);
    #200.0;
    clk_run = 1'b1;
    await(ALIVE, 1'b1, 2 * PERIOD, seen);
    record(RESTART, seen, "alive never rose");
  endtask

  integer start;
  bit seen, early;

  initial begin
    for (int i = 0; i < CHECKS; i++) begin
      passed[i] = 0;
      failed[i] = 0;
    end

    // reset by en
    #20.0;
    en = 1'b0;
    chop = 1'b0;
    #(SETTLE);
    watching = 1'b1;
    check_static(STATIC);
    #300.0;
    check_static(STATIC);
    en = 1'b1;
    await(ALIVE, 1'b1, 2 * PERIOD, seen);
    record(STATIC, seen, "alive never rose");
    #300.0;
    check_static(STATIC);

    // chop rising just after a clk rise, falling once running
    start_chop(3.0, start, early);
    check_start(SYNC, start, early);
    check_ratio();
    #5.0;
    chop = 1'b0;
    expect_after(CHOP_FALL);
    #400.0;

    // chop rising with clk high, falling in the p2 phase
    start_chop(20.0, start, early);
    check_start(SYNC, start, early);
    await(P2, 1'b1, 20 * PERIOD, seen);
    #200.0;
    chop = 1'b0;
    expect_after(CHOP_FALL);
    #400.0;

    // chop rising with clk low, falling in the middle of the p1 to p2 edge
    start_chop(40.0, start, early);
    await(P1, 1'b0, 12 * PERIOD, seen);
    record(SYNC, seen && rises - start == 9 - early, $sformatf("p1 fell after %0d clk rises", rises - start));
    chop = 1'b0;
    expect_after(CHOP_FALL);
    #400.0;

    // chop rising just before a clk rise, falling in the middle of the p2 to p1 edge
    start_chop(60.0, start, early);
    await(P1, 1'b0, 12 * PERIOD, seen);
    record(SYNC, seen && rises - start == 9 - early, $sformatf("p1 fell after %0d clk rises", rises - start));
    await(P2, 1'b0, 10 * PERIOD, seen);
    chop = 1'b0;
    expect_after(CHOP_FALL);
    #400.0;

    // chop pulse inside the synchroniser
    start_chop(40.0, start, early);
    #(PERIOD + 10.0);
    chop = 1'b0;
    expect_after(CHOP_FALL);
    #(40 * PERIOD);
    check_static(CHOP_FALL);

    // en falling in each phase
    start_chop(10.0, start, early);
    check_start(SYNC, start, early);
    await(P2, 1'b1, 20 * PERIOD, seen);
    #100.0;
    en = 1'b0;
    expect_after(EN_FALL);
    chop = 1'b0;
    #400.0;
    en = 1'b1;
    await(ALIVE, 1'b1, 2 * PERIOD, seen);
    #200.0;
    start_chop(30.0, start, early);
    check_start(SYNC, start, early);
    #300.0;
    en = 1'b0;
    expect_after(EN_FALL);
    chop = 1'b0;
    #400.0;
    en = 1'b1;
    await(ALIVE, 1'b1, 2 * PERIOD, seen);
    #200.0;

    // clk stopping high in the p2 phase, then restarting
    start_chop(15.0, start, early);
    check_start(SYNC, start, early);
    await(P2, 1'b1, 20 * PERIOD, seen);
    #150.0;
    check_stopped(1'b1);
    check_start(RESTART, rises, clk);

    // clk stopping low right after a p1 to p2 edge, then restarting
    await(P1, 1'b0, 20 * PERIOD, seen);
    check_stopped(1'b0);
    check_start(RESTART, rises, clk);

    // back to the static mode
    chop = 1'b0;
    expect_after(CHOP_FALL);
    en = 1'b0;
    expect_after(EN_FALL);
    #100.0;

    finish_checks();
  end

  task automatic finish_checks();
    bit ok;
    ok = 1'b1;
    for (int i = 0; i < CHECKS; i++) begin
      $display("chopclk_tb: %s %0d passed, %0d failed", check_name(i), passed[i], failed[i]);
      if (failed[i] != 0 || passed[i] == 0) ok = 1'b0;
    end
    if (ok) begin
      $display("chopclk_tb: PASS");
      $finish;
    end else begin
      $display("chopclk_tb: FAIL");
      $fatal(1, "chopclk_tb: checks failed");
    end
  endtask

  initial begin
    #100000.0;
    $display("chopclk_tb: FAIL time-out");
    $fatal(1, "chopclk_tb: time-out");
  end

endmodule
