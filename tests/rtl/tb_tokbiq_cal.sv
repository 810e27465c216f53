`timescale 1ns/1ps
// tb_tokbiq_cal: self-checking Icarus bench of the calibration SAR (iverilog -g2012).
//
// Comparator model: a latched comparator, output low while cmp_clk is low (reset), valid TCMP
// after cmp_clk rises with cmp = (rep_code <= target): 1 when the trial leaves the replica's time
// constant too short. A SAR that samples at the wrong time reads the reset level, not the decision.
// The search then ends on code = target, with range_err at 0 and 31.
//
// Cases: targets 0, 31, 1, 30, 16, then 5, 27, 5 (unequal targets in both orders); start held high
// through and after a run (one run only); a new start edge while busy (ignored); rst_n alone in
// mid-trial (idle at once, core_code kept at the last loaded code, not 16, no done afterwards; review
// C5); start edges while bias_ok is low (remembered, one run once bias_ok rises). Resets: por_n at
// power-up (rst_n high), rst_n alone in the mid-trial case. Every run is checked cycle by cycle
// against the 11-cycle bit pattern, with core_code held through the search and loaded in one step
// when done rises, and its clk cycles from the start pin edge to done counted (<= 64).
//
// Prints `failures = N` and `reset_unknowns = N` (X/Z output bits seen after por_n is asserted with
// every input known, before the first start), then $finish.

module tb_tokbiq_cal;

  localparam real TCLK = 125.0;  // 8 MHz
  localparam real TCMP = 30.0;   // comparator decision delay after cmp_clk rises
  localparam real TIN  = 40.0;   // inputs change this long after a rising clk edge (asynchronous)
  localparam int  MAX_DONE_CYCLES = 64;

  logic       clk = 1'b0;
  logic       por_n, rst_n, start, bias_ok, cmp;
  logic [4:0] core_code, rep_code;
  logic       rep_rst, rep_run, cmp_clk, busy, done, range_err;

  int failures       = 0;
  int reset_unknowns = 0;
  int target         = 0;
  bit reset_window   = 1'b0;  // counting unknown outputs
  int core_events    = 0;     // changes of core_code (one per load)

  wire [15:0] outs = {range_err, done, busy, cmp_clk, rep_run, rep_rst, rep_code, core_code};

  tokbiq_cal dut (
      .clk(clk), .por_n(por_n), .rst_n(rst_n), .start(start), .bias_ok(bias_ok), .cmp(cmp),
      .core_code(core_code), .rep_code(rep_code), .rep_rst(rep_rst), .rep_run(rep_run),
      .cmp_clk(cmp_clk), .busy(busy), .done(done), .range_err(range_err)
  );

  always #(TCLK / 2) clk = ~clk;

  // latched comparator
  always @(cmp_clk) begin
    if (cmp_clk === 1'b1) cmp <= #(TCMP) (rep_code <= target[4:0]);
    else                  cmp <= #(2.0) 1'b0;
  end

  always @(core_code) core_events++;

  // unknown outputs after reset, at both clock edges
  always @(clk) begin
    if (reset_window) begin
      #1;
      for (int i = 0; i < 16; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) reset_unknowns++;
    end
  end

  task automatic check(input bit ok, input string what);
    if (!ok) begin
      failures++;
      $display("FAIL at %t: %s", $realtime, what);
    end
  endtask

  task automatic check_idle_reset(input string when, input logic [4:0] exp_core);
    check(core_code === exp_core && rep_code === 5'd16 && rep_rst === 1'b1 && rep_run === 1'b0 &&
          cmp_clk === 1'b0 && busy === 1'b0 && done === 1'b0 && range_err === 1'b0,
          $sformatf("%s: outputs not at their reset values (%b)", when, outs));
  endtask

  // start pin high TIN after the next rising edge, for `cycles` periods (0: left high)
  task automatic pulse_start(input int cycles);
    @(posedge clk);
    #(TIN);
    start = 1'b1;
    reset_window = 1'b0;
    if (cycles > 0) begin
      repeat (cycles) @(posedge clk);
      #(TIN);
      start = 1'b0;
    end
  endtask

  // Follows one calibration from the edge at which pulse_start raises start (call both in one
  // fork). n_done: rising clk edges from the start pin edge to the one that raises done.
  task automatic watch_run(input int tgt, input int max_wait, output int n_done);
    int         n, n_go, k, b, ph;
    logic [4:0] core_before, trial, hi;
    int         events_before;
    bit         exp_err;
    core_before   = core_code;
    events_before = core_events;
    exp_err       = (tgt == 0) || (tgt == 31);
    target        = tgt;
    n             = 0;
    n_go          = -1;
    n_done        = -1;
    @(posedge clk);  // the edge before the start pin edge
    while (n_done < 0 && n < max_wait + 60) begin
      @(posedge clk);
      n++;
      #1;
      if (n_go < 0) begin
        if (busy === 1'b1) n_go = n;
        else begin
          check(core_code === core_before, "core_code moved before the search began");
          check(rep_rst === 1'b1 && rep_run === 1'b0 && cmp_clk === 1'b0, "replica not idle");
          if (n > max_wait) begin
            check(1'b0, $sformatf("no search within %0d cycles of start", max_wait));
            n_done = n;
          end
        end
      end
      if (n_go >= 0) begin
        k = n - n_go;  // 0: reset cycle of bit 4
        if (k < 55) begin
          b     = 4 - k / 11;
          ph    = k % 11;
          hi    = 5'(tgt) & ~((5'd2 << b) - 5'd1);
          trial = hi | (5'd1 << b);
          check(rep_code === trial, $sformatf("bit %0d cycle %0d: rep_code %0d, trial %0d", b, ph, rep_code, trial));
          check(rep_rst === (ph == 0), $sformatf("bit %0d cycle %0d: rep_rst %b", b, ph, rep_rst));
          check(rep_run === (ph <= 8), $sformatf("bit %0d cycle %0d: rep_run %b", b, ph, rep_run));
          check(cmp_clk === (ph == 10), $sformatf("bit %0d cycle %0d: cmp_clk %b", b, ph, cmp_clk));
          check(busy === 1'b1 && done === 1'b0 && range_err === 1'b0, "busy/done/range_err during search");
          check(core_code === core_before, $sformatf("core_code %0d changed during the search", core_code));
        end else if (k == 55 || k == 56) begin
          // confirm and load cycles
          check(rep_code === 5'(tgt), $sformatf("cycle %0d after the search: rep_code %0d, target %0d",
                                                k - 54, rep_code, tgt));
          check(rep_rst === 1'b1 && rep_run === 1'b0 && cmp_clk === 1'b0, "confirm/load cycle: replica not idle");
          check(busy === 1'b1 && done === 1'b0, "confirm/load cycle: busy/done");
          check(core_code === core_before, "core_code loaded before done");
        end else begin
          n_done = n;
          check(done === 1'b1 && busy === 1'b0, "done not raised two cycles after the last decision");
          check(core_code === 5'(tgt), $sformatf("code %0d, target %0d", core_code, tgt));
          check(range_err === exp_err, $sformatf("range_err %b for code %0d", range_err, tgt));
          check(rep_rst === 1'b1 && rep_run === 1'b0 && cmp_clk === 1'b0, "idle: replica not idle");
        end
      end
    end
    check(core_events - events_before == ((5'(tgt) != core_before) ? 1 : 0),
          $sformatf("core_code changed %0d times in one run", core_events - events_before));
    $display("run target = %0d code = %0d range_err = %b done_cycles = %0d accept_cycles = %0d",
             tgt, core_code, range_err, n_done, n_go);
  endtask

  // idle for `cycles`: no new search, done held
  task automatic expect_quiet(input int cycles, input logic exp_done, input string what);
    repeat (cycles) begin
      @(posedge clk);
      #1;
      check(busy === 1'b0 && done === exp_done && rep_rst === 1'b1 && rep_run === 1'b0,
            $sformatf("%s: busy %b done %b", what, busy, done));
    end
  endtask

  task automatic normal_run(input int tgt);
    int nd;
    fork
      pulse_start(4);
      watch_run(tgt, 4, nd);
    join
    check(nd > 0 && nd <= MAX_DONE_CYCLES, $sformatf("done after %0d cycles (limit %0d)", nd, MAX_DONE_CYCLES));
    expect_quiet(6, 1'b1, "after run");
  endtask

  int nd;

  initial begin
    $timeformat(-9, 1, " ns", 12);
    // ---- reset with every input known
    start   = 1'b0;
    bias_ok = 1'b0;
    cmp     = 1'b0;
    rst_n   = 1'b1;
    por_n   = 1'b0;
    reset_window = 1'b1;
    #1;
    check_idle_reset("por_n asserted", 5'd16);
    repeat (4) @(posedge clk);
    #(TIN);
    por_n = 1'b1;
    repeat (3) @(posedge clk);
    #(TIN);
    bias_ok = 1'b1;
    repeat (4) @(posedge clk);
    #1;
    check_idle_reset("idle after reset", 5'd16);

    // ---- targets at the ends and the middle, then unequal targets in both orders
    normal_run(0);
    normal_run(31);
    normal_run(1);
    normal_run(30);
    normal_run(16);
    normal_run(5);
    normal_run(27);
    normal_run(5);

    // ---- start held high: one run only, done held while start stays high
    fork
      pulse_start(0);
      watch_run(21, 4, nd);
    join
    check(nd > 0 && nd <= MAX_DONE_CYCLES, "held start: done cycles");
    expect_quiet(100, 1'b1, "start held high");
    #(TIN);
    start = 1'b0;
    expect_quiet(6, 1'b1, "start released");

    // ---- a start edge while busy is ignored (not remembered)
    fork
      pulse_start(4);
      watch_run(10, 4, nd);
      begin
        repeat (25) @(posedge clk);
        #(TIN);
        start = 1'b1;
        repeat (3) @(posedge clk);
        #(TIN);
        start = 1'b0;
      end
    join
    check(nd > 0 && nd <= MAX_DONE_CYCLES, "start while busy: done cycles");
    expect_quiet(20, 1'b1, "after a start edge while busy");

    // ---- rst_n alone in mid-trial: idle at once, core_code kept at the last loaded code (10), no
    //      done
    check(core_code === 5'd10, "core_code before the reset test");
    target = 22;
    fork
      pulse_start(4);
      begin
        repeat (31) @(posedge clk);
        #(TIN);
        check(busy === 1'b1, "reset test: search not running");
        rst_n = 1'b0;
        #1;
        check_idle_reset("rst_n in mid-trial", 5'd10);
      end
    join
    repeat (3) @(posedge clk);
    #1;
    check_idle_reset("held in reset", 5'd10);
    #(TIN);
    rst_n = 1'b1;
    repeat (80) begin
      @(posedge clk);
      #1;
      check(busy === 1'b0 && done === 1'b0 && core_code === 5'd10 && cmp_clk === 1'b0,
            "after mid-trial reset: no search, no done, core_code kept at 10");
    end
    normal_run(13);

    // ---- start edges while bias_ok is low: remembered, one run once bias_ok rises
    @(posedge clk);
    #(TIN);
    bias_ok = 1'b0;
    repeat (4) @(posedge clk);
    target = 9;
    pulse_start(3);
    repeat (5) @(posedge clk);
    pulse_start(3);  // a second edge while waiting: still one run
    begin
      int w;
      for (w = 0; w < 40; w++) begin
        @(posedge clk);
        #1;
        check(busy === 1'b0 && done === 1'b1 && core_code === 5'd13, "bias_ok low: search began");
      end
    end
    fork
      begin
        @(posedge clk);
        #(TIN);
        bias_ok = 1'b1;
      end
      watch_run(9, 5, nd);  // counts from the bias_ok edge: 2 synchroniser + 1 accept
    join
    check(nd > 0 && nd <= MAX_DONE_CYCLES, "bias_ok late: done cycles");
    expect_quiet(80, 1'b1, "one run only after bias_ok");

    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  // watchdog: a hung search is a failure
  initial begin
    #(2.0e6);
    failures++;
    $display("FAIL: watchdog");
    $display("failures = %0d", failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
