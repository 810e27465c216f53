`timescale 1ns/1ps
// tb_logic: self-checking logic bench of Tokbiq: the calibration search (rtl/tokbiq_cal.sv) around
// the real-number model of the analog top (model/tokbiq_model.sv), in Icarus (iverilog -g2012).
// benches/logic/run.py compiles and runs it with benches/logic/tb_reset.sv.
//
// Connections: the model's cmp and bias_ok drive the search's cmp and bias_ok; the search's
// rep_code, rep_rst, rep_run, cmp_clk and core_code drive the model. bias_ok is the model's own
// (vdda >= vdda_ok): the bench holds vdda at the corner's vdda0 for bias_ok high and at 0 V for
// low, and checks that bias_ok follows. vin is 0 and the model's outputs are not integrated
// (run_outputs 0): this bench reads codes and control lines, not waveforms.
// clk 125 ns. por_n, rst_n, start and vdda change 3 to 122 ns after a rising clk edge, at offsets
// from the bench's random stream: a 64-bit linear congruential generator (Knuth's MMIX constants)
// from the fixed seed SEED, Gaussian draws by Box-Muller. Nothing depends on the time of day.
//
// Parameter set of a run (task set_params), in this order:
//   1. load_corner(corner): the corner's set from model/params.svh, whatever its values;
//   2. the core: tau_u x (1 + 2% g) (3 sigma 6%) and c0 x (1 + 1% g) for the random draws, or
//      tau_u x s for the cases that put 455 kHz at a chosen code or past an end of the range;
//   3. the replica built to track that core as designed: f0(k) = the model's f0_bp(k); the pair
//      a, a + 1 with f0(a) >= 455 kHz > f0(a + 1), found by bisection (f0 falls with the code:
//      checked at all 32 codes of each corner's own set, a failure where it does not), or 0, 1 or
//      30, 31 when 455 kHz lies past an end; the centring point
//      c = a + (f0(a) - 455 kHz) / (f0(a) - f0(a + 1)), f0 taken linear between the two codes;
//      tx_u = 8 T 455 kHz (1/f0(a + 1) - 1/f0(a)) (t_x follows 8 T 455 kHz / f0 between the
//      pair) and d0 = 8 T / tx_u - (c + 0.5), so that t_x = 8 T exactly at c + 0.5 and the
//      search's truncation gives floor(c + 0.5), the code whose f0 is nearest 455 kHz;
//   4. the replica's draw: tx_u x (1 + (0.5%/3) g) (its time constant +-0.5% at 3 sigma), and the
//      comparator's offset: v_off = the corner's v_off + 1 mV g (+-3 mV at 3 sigma).
// The margins margin(k, 8 T) are taken at every code with the replica as built (m0, before step 4)
// and as drawn (m1).
//
// Result of a run (task check_result):
//   - the code equals the code that the model's own decisions give bit by bit (m1(trial) > v_off),
//     a check of the search alone;
//   - the code is the nearest code n = argmin |f0(k) - 455 kHz| (one of the pair a, a + 1), or a
//     neighbour n +- 1 by the margin rule: the code hi = max(code, n), whose decision separates
//     the two, has a designed margin |m0(hi)| <= |v_off| + |m1(hi) - m0(hi)| (the two codes'
//     margins straddle zero, by design, within the drawn offset plus the replica draw's
//     equivalent in volts at that code). Such a run is logged "neighbour within offset" and
//     counted; any other code fails;
//   - range_err = 1 exactly at codes 0 and 31.
// Every run (task await_run): done within 64 rising clk edges of the accepted start (the later of
// the start pin edge and bias_ok's rise), after busy rose and after five strobes; core_code held
// (16 after a power-up, the last loaded code otherwise) until done, then changed once, at the edge
// that raises done; done and range_err low while busy; busy low with done.
//
// Cases (a failing case stays in; every failed check is printed with its case and parameters):
//   sweep: at each corner (tt, ss_cold, ss_hot, ff_cold): N_DRAWS random draws (steps 2-4); every
//     code 0..31 centred in turn (tau_u x f0(k)/455 kHz x (1 + u), u uniform within +-0.8%, at
//     most about 0.4 code, with the step-4 draws); 455 kHz past each end by 3, 10 and 30% (tau_u x f0(0)/455 kHz x 1.03,
//     1.10, 1.30 and tau_u x f0(31)/455 kHz / the same: results 0 and 31); tau_u x 0.7 and x 1.3.
//     The runs take four start sequences in turn: a power-up (por_n, then bias_ok, then start); a
//     power-up with the start edge before bias_ok (review R2); a start after the previous run
//     (core_code holds the previous code until done); the same with a start pulse of 5 to 60 ns.
//   start edges before bias_ok (two of them): no search while bias_ok is low, one run once it rises
//     (review R2), then 100 quiet cycles;
//   start held high: one run, then 100 quiet cycles, and none after its release;
//   a start edge while busy, 5 and 30 cycles after busy rose: ignored (80 quiet cycles after done);
//     and in the cycle after the last decision (the confirm cycle) and in busy's last cycle (the
//     load cycle): ignored as well (the search ignores edges seen in the two cycles after busy
//     falls, the synchroniser's delay);
//   rst_n in mid-search (7 and 30 cycles after busy rose, and in the confirm cycle), after a completed
//     calibration: idle at once, core_code keeps the last loaded code (not 16), no done in 80
//     cycles after the release, then a start calibrates;
//   por_n in mid-search: idle at once, core_code 16, no done in 80 cycles, then a start calibrates;
//   start pulses shorter than a clock period, with no clk edge inside: 60 ns (after the rising
//     edge, after the falling edge) and 20 ns (in each half): a search, done within 64 cycles of
//     the pin edge;
//   bias_ok falling during a search (for 6 cycles and an offset), after a completed calibration:
//     in bit 4's charge, in bit 2's charge, in bit 0's charge, in bit 0's hold and in bit 0's
//     strobe cycle (before the last decision edge). Expected: no done and core_code unchanged
//     while bias_ok is low and until a complete search with bias_ok high, range_err low, busy low
//     from the fourth rising edge after the fall; once bias_ok is back a new search (busy rising
//     after it) completes within 64 cycles on the right code. And in the cycle after the last
//     decision edge (the confirm cycle): every decision was made with bias_ok high, so the result
//     is loaded as decided (done, the right code) and no new search follows;
//   rst_n after a completed calibration (code 9, and code 0 with range_err) keeps the code
//     (review C5); por_n then returns it to 16.
//
// Prints a line for each completed run (its code, cycles to done, range_err and parameters), then
// `cases = N`, `runs = N`, `neighbours = N` (neighbour acceptances), runs_on_code_0 and
// runs_on_code_31, done_cycles_min and done_cycles_max, and last `failures = N`, the count of
// failed checks. A watchdog on simulated time (WATCHDOG_NS)
// ends a hung bench as a failure.

module tb_logic;

  localparam real TCLK        = 125.0;                // ns, 8 MHz
  localparam real TWIN        = 8.0 * TCLK * 1.0e-9;  // s, the charge window (8 T)
  localparam real F_TARGET    = 455.0e3;              // Hz
  localparam int  MAX_DONE    = 64;                   // rising clk edges from the accepted start
  localparam int  LOST_AFTER  = MAX_DONE + 16;        // a run with no done by then is lost
  localparam int  N_DRAWS     = 40;                   // random draws a corner
  localparam longint unsigned SEED = 64'd455_2025_0001;
  localparam real WATCHDOG_NS = 5.0e7;                // 50 ms simulated

  // ---- the search and the model
  logic       clk = 1'b0, por_n = 1'b1, rst_n = 1'b1, start = 1'b0;
  real        vdda = 0.0, vin = 0.0;
  real        lp, bp, hp;
  wire        cmp, bias_ok;
  wire [4:0]  core_code, rep_code;
  wire        rep_rst, rep_run, cmp_clk, busy, done, range_err;

  tokbiq_cal u_cal (
      .clk(clk), .por_n(por_n), .rst_n(rst_n), .start(start), .bias_ok(bias_ok), .cmp(cmp),
      .core_code(core_code), .rep_code(rep_code), .rep_rst(rep_rst), .rep_run(rep_run),
      .cmp_clk(cmp_clk), .busy(busy), .done(done), .range_err(range_err)
  );

  tokbiq_model u_model (
      .vin(vin), .vdda(vdda), .core_code(core_code), .rep_code(rep_code), .rep_rst(rep_rst),
      .rep_run(rep_run), .cmp_clk(cmp_clk), .lp(lp), .bp(bp), .hp(hp), .cmp(cmp), .bias_ok(bias_ok)
  );

  always #(TCLK / 2) clk = ~clk;

  // ---- bookkeeping
  int    failures = 0, cases = 0, runs = 0, neighbours = 0, ends_0 = 0, ends_31 = 0;
  int    done_min = 1000, done_max = 0;
  bit    reported = 1'b0;
  string cs = "start-up";  // the case running
  string ps = "";          // its parameters

  task automatic fail(input string what);
    failures++;
    $display("FAIL [%s] at %0.1f ns: %s | %s", cs, $realtime, what, ps);
  endtask

  task automatic report();
    if (!reported) begin
      reported = 1'b1;
      $display("cases = %0d", cases);
      $display("runs = %0d", runs);
      $display("neighbours = %0d", neighbours);
      $display("runs_on_code_0 = %0d", ends_0);
      $display("runs_on_code_31 = %0d", ends_31);
      $display("done_cycles_min = %0d", done_min);
      $display("done_cycles_max = %0d", done_max);
      $display("failures = %0d", failures);
    end
  endtask

  function automatic real abs_r(input real x);
    return (x < 0.0) ? -x : x;
  endfunction

  // ---- random stream: 64-bit LCG, fixed seed
  longint unsigned lcg = SEED;

  function automatic real urand();  // uniform in (0, 1)
    lcg = lcg * 64'd6364136223846793005 + 64'd1442695040888963407;
    return (real'(lcg >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real gauss();
    real u1, u2;
    u1 = urand();
    u2 = urand();
    return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
  endfunction

  function automatic real aoff();  // an asynchronous offset after a rising clk edge, ns
    return 3.0 + 119.0 * urand();
  endfunction

  // ---- events seen on the pins
  realtime t_bias_rise = 0.0, t_done_rise = 0.0, t_core_change = 0.0;
  int      core_changes = 0, strobes = 0;

  always @(posedge bias_ok) t_bias_rise = $realtime;
  always @(posedge done) t_done_rise = $realtime;
  always @(posedge cmp_clk) strobes++;
  always @(core_code) begin
    core_changes++;
    t_core_change = $realtime;
  end

  // start pin release, apart from the process that raised it
  real  start_width = 0.0;
  event ev_start_release;
  always @(ev_start_release) begin
    #(start_width);
    start = 1'b0;
  end

  // ---- parameter set of a run
  string corner = "";
  real   f0[32];     // the model's band-pass centre at each code, Hz
  real   f0nom[32];  // the same at the corner's own parameters
  real   m0[32];     // margin(code, 8 T), replica as built, V
  real   m1[32];     // the same with the replica's draw, V
  int    nearest;    // the code nearest 455 kHz
  int    pred;       // the search's result from the model's own decisions
  real   centre;     // the centring point c (code)

  function automatic string corner_name(input int i);
    case (i)
      0: return "tt";
      1: return "ss_cold";
      2: return "ss_hot";
      default: return "ff_cold";
    endcase
  endfunction

  // the model's f0 at code k of the run's parameters, each code computed once a run (f0_bp takes
  // about 10 ms of Icarus time)
  bit f0_known[32];

  function automatic real f0_at(input int k);
    if (!f0_known[k]) begin
      f0[k]       = u_model.f0_bp(k);
      f0_known[k] = 1'b1;
    end
    return f0[k];
  endfunction

  // steps 1-4 of the header: corner, core scaling, tracking replica, replica and offset draws.
  // The pair a, a + 1 is found by bisection on f0, which falls with the code (checked at all 32
  // codes of each corner's own parameters, task nominal_f0; the draws scale tau_u and c0 only);
  // the nearest code is one of the pair.
  task automatic set_params(input string cn, input real ts, input real c0s, input real rs,
                            input real vd);
    int  a, lo, hi, mid;
    real txu, d0;
    corner = cn;
    u_model.load_corner(cn);
    u_model.tau_u = u_model.tau_u * ts;
    u_model.c0    = u_model.c0 * c0s;
    for (int k = 0; k < 32; k++) f0_known[k] = 1'b0;
    // lo: the highest code with f0 >= 455 kHz (-1: none)
    if (f0_at(0) < F_TARGET) lo = -1;
    else if (f0_at(31) >= F_TARGET) lo = 31;
    else begin
      lo = 0;
      hi = 31;  // f0(lo) >= 455 kHz > f0(hi)
      while (hi - lo > 1) begin
        mid = (lo + hi) / 2;
        if (f0_at(mid) >= F_TARGET) lo = mid;
        else hi = mid;
      end
    end
    a = (lo < 0) ? 0 : ((lo > 30) ? 30 : lo);
    nearest = (abs_r(f0_at(a + 1) - F_TARGET) < abs_r(f0_at(a) - F_TARGET)) ? a + 1 : a;
    centre = a + (f0[a] - F_TARGET) / (f0[a] - f0[a + 1]);
    txu = TWIN * F_TARGET * (1.0 / f0[a + 1] - 1.0 / f0[a]);
    d0  = TWIN / txu - (centre + 0.5);
    u_model.tx_u = txu;
    u_model.d0   = d0;
    for (int k = 0; k < 32; k++) m0[k] = u_model.margin(k, TWIN);
    u_model.tx_u  = txu * rs;
    u_model.v_off = u_model.v_off + vd;
    for (int k = 0; k < 32; k++) m1[k] = u_model.margin(k, TWIN);
    pred = 0;
    for (int b = 4; b >= 0; b--)
      if (m1[pred | (1 << b)] > u_model.v_off) pred = pred | (1 << b);
    ps = $sformatf({"corner %s, tau_u x%.4f, c0 x%.4f, replica x%.5f, v_off %+.3f mV; ",
                    "nearest code %0d (%.2f kHz), centring point %.3f, model decisions give %0d"},
                   cn, ts, c0s, rs, u_model.v_off * 1.0e3, nearest, f0[nearest] / 1.0e3, centre,
                   pred);
    // a supply that is up follows the corner's nominal
    if (vdda > 0.0) vdda = u_model.vdda0;
  endtask

  // tau_u scale that puts 455 kHz on code k of the corner's own parameters
  function automatic real centre_scale(input int k);
    return f0nom[k] / F_TARGET;
  endfunction

  // f0 at all 32 codes of the corner's own parameters; the search (and set_params's bisection)
  // assumes f0 falls with the code: a model where it does not is a failure
  task automatic nominal_f0(input string cn);
    set_params(cn, 1.0, 1.0, 1.0, 0.0);
    for (int k = 0; k < 32; k++) f0nom[k] = f0_at(k);
    for (int k = 0; k < 31; k++)
      if (!(f0nom[k + 1] < f0nom[k]))
        fail($sformatf("model: f0 does not fall from code %0d (%.2f kHz) to %0d (%.2f kHz)",
                       k, f0nom[k] / 1.0e3, k + 1, f0nom[k + 1] / 1.0e3));
  endtask

  // ---- pins
  task automatic bias_up();
    vdda = u_model.vdda0;
    #0.01;
    if (bias_ok !== 1'b1)
      fail($sformatf("model: bias_ok %b at vdda0 = %.3f V (vdda_ok %.3f V)", bias_ok, vdda,
                     u_model.vdda_ok));
  endtask

  task automatic bias_down();
    vdda = 0.0;
    #0.01;
    if (bias_ok !== 1'b0) fail($sformatf("model: bias_ok %b at vdda = 0 V", bias_ok));
  endtask

  task automatic check_rest(input logic [4:0] exp_core, input string when);
    if (core_code !== exp_core || busy !== 1'b0 || done !== 1'b0 || range_err !== 1'b0 ||
        rep_rst !== 1'b1 || rep_run !== 1'b0 || cmp_clk !== 1'b0)
      fail($sformatf({"%s: core_code %0d (expected %0d), busy %b, done %b, range_err %b, ",
                      "rep_rst %b, rep_run %b, cmp_clk %b"}, when, core_code, exp_core, busy,
                     done, range_err, rep_rst, rep_run, cmp_clk));
  endtask

  // power-up: vdda at 0 V (bias_ok low), por_n low for 3 cycles, released; outputs at rest
  task automatic power_up();
    if (vdda > 0.0) begin
      @(posedge clk);
      #(aoff());
      bias_down();
    end
    @(posedge clk);
    #(aoff());
    start = 1'b0;
    rst_n = 1'b1;
    por_n = 1'b0;
    #1;
    check_rest(5'd16, "por_n low");
    repeat (3) @(posedge clk);
    #(aoff());
    por_n = 1'b1;
    repeat (2) @(posedge clk);
    #1;
    check_rest(5'd16, "after por_n");
  endtask

  // start pin high at off ns after the next rising clk edge, for width ns (< 0: left high)
  task automatic start_pulse(input real off, input real width, output realtime t_edge);
    @(posedge clk);
    #(off);
    start  = 1'b1;
    t_edge = $realtime;
    if (width >= 0.0) begin
      start_width = width;
      ->ev_start_release;
    end
  endtask

  // no search for `cycles` rising edges: busy low, done and core_code as given, replica at rest
  task automatic expect_quiet(input int cycles, input logic exp_done, input logic [4:0] exp_core,
                              input string what);
    bit bad;
    bad = 1'b0;
    repeat (cycles) begin
      @(posedge clk);
      #1;
      if (!bad && (busy !== 1'b0 || done !== exp_done || core_code !== exp_core ||
                   rep_rst !== 1'b1 || rep_run !== 1'b0 || cmp_clk !== 1'b0)) begin
        bad = 1'b1;
        fail($sformatf({"%s: busy %b, done %b (expected %b), core_code %0d (expected %0d), ",
                        "rep_rst %b, rep_run %b, cmp_clk %b"}, what, busy, done, exp_done,
                       core_code, exp_core, rep_rst, rep_run, cmp_clk));
      end
    end
  endtask

  // One search from the accepted start at t_ev (called at t_ev): busy rises, five strobes, done
  // rises within MAX_DONE rising edges of t_ev; core_code holds `held` until done and changes once,
  // at the edge that raises done. r_code: the code loaded (-1: no done), r_cycles: edges to done.
  int r_code, r_cycles;

  task automatic await_run(input realtime t_ev, input logic [4:0] held);
    int  n, changes0, strobes0;
    bit  seen_busy, bad_core, bad_flags;
    n         = 0;
    seen_busy = 1'b0;
    bad_core  = 1'b0;
    bad_flags = 1'b0;
    changes0  = core_changes;
    strobes0  = strobes;
    r_code    = -1;
    r_cycles  = -1;
    runs++;
    while (r_code < 0) begin
      @(posedge clk);
      n++;
      #1;
      if (!seen_busy && busy === 1'b1) begin
        seen_busy = 1'b1;
        strobes0  = strobes;
      end
      if (seen_busy && done === 1'b1) begin
        r_code   = core_code;
        r_cycles = n;
      end else begin
        if (!bad_core && core_code !== held) begin
          bad_core = 1'b1;
          fail($sformatf("core_code %0d before done (held %0d)", core_code, held));
        end
        if (!bad_flags && seen_busy && (busy !== 1'b1 || done !== 1'b0 || range_err !== 1'b0)) begin
          bad_flags = 1'b1;
          fail($sformatf("during the search: busy %b, done %b, range_err %b", busy, done,
                         range_err));
        end
        if (n >= LOST_AFTER) begin
          fail($sformatf("no done within %0d cycles of the accepted start (busy seen: %0d)",
                         LOST_AFTER, seen_busy));
          return;
        end
      end
    end
    if (r_cycles < done_min) done_min = r_cycles;
    if (r_cycles > done_max) done_max = r_cycles;
    if (r_cycles > MAX_DONE)
      fail($sformatf("done %0d cycles after the accepted start (limit %0d)", r_cycles, MAX_DONE));
    if (busy !== 1'b0) fail("busy high with done");
    if (strobes - strobes0 != 5)
      fail($sformatf("%0d strobes between busy and done (5 bits)", strobes - strobes0));
    if (rep_code !== core_code)
      fail($sformatf("core_code %0d, rep_code %0d at done", core_code, rep_code));
    if (r_code != held) begin
      if (core_changes - changes0 != 1 || t_core_change != t_done_rise)
        fail($sformatf({"core_code changed %0d times during the run, last at %0.1f ns, ",
                        "done at %0.1f ns"}, core_changes - changes0, t_core_change, t_done_rise));
    end else if (core_changes != changes0) begin
      fail($sformatf("core_code changed %0d times during a run ending on the held code",
                     core_changes - changes0));
    end
  endtask

  // the code of a completed run against the model (header: result of a run)
  task automatic check_result(input int code);
    int  hi;
    real tol;
    if (code < 0) begin
      fail("no code: the run did not complete");
      return;
    end
    $display("run [%s]: code %0d, done after %0d cycles, range_err %b | %s", cs, code, r_cycles,
             range_err, ps);
    if (code == 0) ends_0++;
    if (code == 31) ends_31++;
    if (code != pred) fail($sformatf("code %0d, the model's decisions give %0d", code, pred));
    if (code == nearest + 1 || code == nearest - 1) begin
      hi  = (code > nearest) ? code : nearest;
      tol = abs_r(u_model.v_off) + abs_r(m1[hi] - m0[hi]);
      if (abs_r(m0[hi]) <= tol) begin
        neighbours++;
        $display({"note [%s]: code %0d, neighbour within offset of code %0d: designed margin at ",
                  "code %0d %.3f mV, |v_off| + replica draw %.3f mV | %s"},
                 cs, code, nearest, hi, m0[hi] * 1.0e3, tol * 1.0e3, ps);
      end else begin
        fail($sformatf({"code %0d, nearest %0d: designed margin at code %0d %.3f mV beyond ",
                        "|v_off| + replica draw %.3f mV"}, code, nearest, hi, m0[hi] * 1.0e3,
                       tol * 1.0e3));
      end
    end else if (code != nearest) begin
      fail($sformatf("code %0d, nearest 455 kHz is code %0d", code, nearest));
    end
    if (range_err !== ((code == 0) || (code == 31)))
      fail($sformatf("range_err %b at code %0d", range_err, code));
  endtask

  // ---- one run of the sweep, in one of four start sequences
  task automatic sweep_run(input int style);
    realtime    t_s;
    logic [4:0] held;
    cases++;
    if (style < 2 || busy !== 1'b0 || bias_ok !== 1'b1 || por_n !== 1'b1 || rst_n !== 1'b1) begin
      power_up();
      held = 5'd16;
      if (style == 1) begin
        // start edge before bias_ok (review R2): remembered, the run starts once bias_ok rises
        start_pulse(aoff(), 20.0 + 400.0 * urand(), t_s);
        repeat (3 + $rtoi(12.0 * urand())) begin
          @(posedge clk);
          #1;
          if (busy !== 1'b0) fail("search began while bias_ok was low");
        end
        @(posedge clk);
        #(aoff());
        bias_up();
        await_run(t_bias_rise, held);
      end else begin
        @(posedge clk);
        #(aoff());
        bias_up();
        repeat (2 + $rtoi(6.0 * urand())) @(posedge clk);
        start_pulse(aoff(), 20.0 + 400.0 * urand(), t_s);
        await_run(t_s, held);
      end
    end else begin
      held = core_code;
      repeat (3 + $rtoi(6.0 * urand())) @(posedge clk);
      if (style == 3) start_pulse(aoff(), 5.0 + 55.0 * urand(), t_s);
      else            start_pulse(aoff(), 20.0 + 400.0 * urand(), t_s);
      await_run(t_s, held);
    end
    check_result(r_code);
  endtask

  // ---- a power-up and a completed calibration at tt with tau_u x scale (no draws); its code in
  //      r_code (-1: none)
  task automatic calibrate_at(input real scale);
    realtime t_s;
    set_params("tt", scale, 1.0, 1.0, 0.0);
    power_up();
    @(posedge clk);
    #(aoff());
    bias_up();
    repeat (3) @(posedge clk);
    start_pulse(aoff(), 200.0, t_s);
    await_run(t_s, 5'd16);
    check_result(r_code);
  endtask

  // waits, after the start pin edge of a run, for a point in its search:
  //   0: bit 4's charge (3 edges after busy rose)   1: bit 2's charge   2: bit 0's charge
  //   3: bit 0's hold   4: bit 0's strobe cycle   5: the cycle after the last decision edge (the
//   confirm cycle)   6: 7 edges after busy rose
  //   7: 30 edges after busy rose   8: 5 edges after busy rose   9: busy's last cycle (the load
//   cycle, the one after the confirm cycle)
  // then an asynchronous offset into that cycle
  task automatic wait_point(input int point);
    @(posedge busy);
    case (point)
      0: repeat (3) @(posedge clk);
      1: begin repeat (2) @(negedge cmp_clk); repeat (4) @(posedge clk); end
      2: begin repeat (4) @(negedge cmp_clk); repeat (4) @(posedge clk); end
      3: repeat (5) @(negedge rep_run);
      4: repeat (5) @(posedge cmp_clk);
      5: repeat (5) @(negedge cmp_clk);
      9: begin repeat (5) @(negedge cmp_clk); @(posedge clk); end
      6: repeat (7) @(posedge clk);
      7: repeat (30) @(posedge clk);
      default: repeat (5) @(posedge clk);
    endcase
    #(3.0 + 80.0 * urand());
  endtask

  function automatic string point_name(input int point);
    case (point)
      0: return "in bit 4's charge";
      1: return "in bit 2's charge";
      2: return "in bit 0's charge";
      3: return "in bit 0's hold";
      4: return "in bit 0's strobe cycle";
      5: return "after the last decision (the confirm cycle)";
      9: return "in busy's last cycle (the load cycle)";
      6: return "7 cycles after busy rose";
      7: return "30 cycles after busy rose";
      default: return "5 cycles after busy rose";
    endcase
  endfunction

  // ---- the cases
  task automatic case_start_before_bias();
    realtime t_s;
    cs = "start edges before bias_ok (review R2)";
    cases++;
    set_params("tt", 1.0, 1.0, 1.0, 0.0);
    power_up();
    repeat (2) @(posedge clk);
    start_pulse(aoff(), 100.0, t_s);
    repeat (7) @(posedge clk);
    start_pulse(aoff(), 300.0, t_s);  // a second edge while waiting: still one run
    expect_quiet(40, 1'b0, 5'd16, "bias_ok low");
    @(posedge clk);
    #(aoff());
    bias_up();
    await_run(t_bias_rise, 5'd16);
    check_result(r_code);
    expect_quiet(100, 1'b1, r_code[4:0], "one run only");
  endtask

  task automatic case_start_held();
    realtime t_s;
    cs = "start held high";
    cases++;
    set_params("tt", centre_scale(21), 1.0, 1.0, 0.0);
    power_up();
    @(posedge clk);
    #(aoff());
    bias_up();
    repeat (3) @(posedge clk);
    start_pulse(aoff(), -1.0, t_s);
    await_run(t_s, 5'd16);
    check_result(r_code);
    expect_quiet(100, 1'b1, r_code[4:0], "start held high");
    @(posedge clk);
    #(aoff());
    start = 1'b0;
    expect_quiet(10, 1'b1, r_code[4:0], "start released");
  endtask

  task automatic case_start_busy(input int point);
    realtime t_s;
    cs = {"start edge while busy, ", point_name(point)};
    cases++;
    set_params("tt", centre_scale(10), 1.0, 1.0, 0.0);
    power_up();
    @(posedge clk);
    #(aoff());
    bias_up();
    repeat (3) @(posedge clk);
    start_pulse(aoff(), 200.0, t_s);
    fork
      await_run(t_s, 5'd16);
      begin
        wait_point(point);
        start = 1'b1;
        #(100.0);
        start = 1'b0;
      end
    join
    check_result(r_code);
    expect_quiet(80, 1'b1, r_code[4:0], "after a start edge while busy");
  endtask

  task automatic case_rst_mid(input int point);
    realtime    t_s;
    logic [4:0] kept;
    cs = {"rst_n in mid-search, ", point_name(point)};
    cases++;
    calibrate_at(centre_scale(9));
    kept = core_code;
    if (kept === 5'd16) fail("precondition: the first calibration ended on code 16");
    set_params("tt", centre_scale(22), 1.0, 1.0, 0.0);
    repeat (3) @(posedge clk);
    start_pulse(aoff(), 200.0, t_s);
    wait_point(point);
    rst_n = 1'b0;
    #1;
    check_rest(kept, "rst_n low, at once");
    repeat (3) @(posedge clk);
    #1;
    check_rest(kept, "rst_n held low");
    @(posedge clk);
    #(aoff());
    rst_n = 1'b1;
    expect_quiet(80, 1'b0, kept, "after rst_n in mid-search");
    start_pulse(aoff(), 200.0, t_s);
    await_run(t_s, kept);
    check_result(r_code);
  endtask

  task automatic case_por_mid();
    realtime t_s;
    cs = "por_n in mid-search";
    cases++;
    calibrate_at(centre_scale(9));
    set_params("tt", centre_scale(22), 1.0, 1.0, 0.0);
    repeat (3) @(posedge clk);
    start_pulse(aoff(), 200.0, t_s);
    wait_point(7);
    por_n = 1'b0;
    #1;
    check_rest(5'd16, "por_n low, at once");
    repeat (3) @(posedge clk);
    #1;
    check_rest(5'd16, "por_n held low");
    @(posedge clk);
    #(aoff());
    por_n = 1'b1;
    expect_quiet(80, 1'b0, 5'd16, "after por_n in mid-search");
    start_pulse(aoff(), 200.0, t_s);
    await_run(t_s, 5'd16);
    check_result(r_code);
  endtask

  // a start pulse of width ns, off ns after a rising clk edge, with no clk edge inside
  task automatic case_short_start(input real off, input real width);
    realtime    t_s;
    logic [4:0] held;
    cs = $sformatf("start pulse of %0.0f ns, %0.1f ns after a rising clk edge", width, off);
    cases++;
    set_params("tt", centre_scale(5 + cases % 20), 1.0, 1.0, 0.0);
    if (busy !== 1'b0 || bias_ok !== 1'b1) begin
      power_up();
      @(posedge clk);
      #(aoff());
      bias_up();
    end
    held = core_code;
    repeat (3) @(posedge clk);
    start_pulse(off, width, t_s);
    await_run(t_s, held);
    check_result(r_code);
  endtask

  task automatic case_bias_drop(input int point);
    realtime    t_s;
    logic [4:0] held;
    bit         bad_done, bad_core, bad_busy;
    int         low_cycles;
    cs = {"bias_ok falling ", point_name(point)};
    cases++;
    calibrate_at(centre_scale(9));
    held = core_code;
    set_params("tt", centre_scale(22), 1.0, 1.0, 0.0);
    repeat (3) @(posedge clk);
    start_pulse(aoff(), 200.0, t_s);
    wait_point(point);
    bias_down();
    if (point == 5) begin
      // the fall came after the last decision edge: all five decisions were made with bias_ok
      // high, and the result is loaded as decided (rtl/tokbiq_cal.sv); no new search follows
      for (int i = 1; i <= 3 && done !== 1'b1; i++) begin
        @(posedge clk);
        #1;
      end
      if (done !== 1'b1) fail("a fall after the last decision: the result was not loaded");
      r_code = core_code;
      check_result(r_code);
      @(posedge clk);
      #(aoff());
      bias_up();
      expect_quiet(80, 1'b1, r_code[4:0], "no new search after a fall past the last decision");
      return;
    end
    bad_done   = 1'b0;
    bad_core   = 1'b0;
    bad_busy   = 1'b0;
    low_cycles = 6;
    for (int i = 1; i <= low_cycles; i++) begin
      @(posedge clk);
      #1;
      if (!bad_done && (done !== 1'b0 || range_err !== 1'b0)) begin
        bad_done = 1'b1;
        fail($sformatf("done %b, range_err %b %0d edges after bias_ok fell", done, range_err, i));
      end
      if (!bad_core && core_code !== held) begin
        bad_core = 1'b1;
        fail($sformatf("core_code %0d (held %0d) %0d edges after bias_ok fell", core_code, held,
                       i));
      end
      if (!bad_busy && i >= 4 && busy !== 1'b0) begin
        bad_busy = 1'b1;
        fail($sformatf("busy still high %0d edges after bias_ok fell", i));
      end
    end
    @(posedge clk);
    #(aoff());
    bias_up();
    await_run(t_bias_rise, held);
    check_result(r_code);
  endtask

  // rst_n after a completed calibration keeps the code (review C5); por_n returns it to 16
  task automatic case_c5(input real scale, input string what);
    logic [4:0] kept;
    cs = {"rst_n after a calibration (review C5), ", what};
    cases++;
    calibrate_at(scale);
    kept = core_code;
    if (kept === 5'd16) fail("precondition: the calibration ended on code 16");
    repeat (5) @(posedge clk);
    #(aoff());
    rst_n = 1'b0;
    #1;
    check_rest(kept, "rst_n low, at once");
    repeat (3) @(posedge clk);
    #(aoff());
    rst_n = 1'b1;
    expect_quiet(20, 1'b0, kept, "after rst_n");
    cs = {"por_n after a calibration, ", what};
    cases++;
    #(aoff());
    por_n = 1'b0;
    #1;
    check_rest(5'd16, "por_n low, at once");
    repeat (3) @(posedge clk);
    #(aoff());
    por_n = 1'b1;
    expect_quiet(20, 1'b0, 5'd16, "after por_n");
  endtask

  // ---- the sequence
  initial begin
    int  style;
    real s;
    #1;
    style = 0;
    for (int ci = 0; ci < 4; ci++) begin
      string cn;
      cn = corner_name(ci);
      nominal_f0(cn);
      cs = $sformatf("sweep %s: random draws", cn);
      for (int d = 0; d < N_DRAWS; d++) begin
        set_params(cn, 1.0 + 0.02 * gauss(), 1.0 + 0.01 * gauss(), 1.0 + (0.005 / 3.0) * gauss(),
                   1.0e-3 * gauss());
        sweep_run(style % 4);
        style++;
      end
      cs = $sformatf("sweep %s: 455 kHz centred on each code", cn);
      for (int k = 0; k < 32; k++) begin
        // one code is about 2% of f0: +-0.8% moves the centre by up to about +-0.4 code
        s = centre_scale(k) * (1.0 + 0.016 * (urand() - 0.5));
        set_params(cn, s, 1.0, 1.0 + (0.005 / 3.0) * gauss(), 1.0e-3 * gauss());
        sweep_run(style % 4);
        style++;
      end
      cs = $sformatf("sweep %s: 455 kHz past an end of the range", cn);
      for (int e = 0; e < 3; e++) begin
        real past;
        past = (e == 0) ? 1.03 : ((e == 1) ? 1.10 : 1.30);
        set_params(cn, centre_scale(0) * past, 1.0, 1.0 + (0.005 / 3.0) * gauss(),
                   1.0e-3 * gauss());
        sweep_run(style % 4);
        style++;
        set_params(cn, centre_scale(31) / past, 1.0, 1.0 + (0.005 / 3.0) * gauss(),
                   1.0e-3 * gauss());
        sweep_run(style % 4);
        style++;
      end
      cs = $sformatf("sweep %s: tau_u x0.7 and x1.3", cn);
      set_params(cn, 0.7, 1.0, 1.0 + (0.005 / 3.0) * gauss(), 1.0e-3 * gauss());
      sweep_run(style % 4);
      style++;
      set_params(cn, 1.3, 1.0, 1.0 + (0.005 / 3.0) * gauss(), 1.0e-3 * gauss());
      sweep_run(style % 4);
      style++;
    end

    nominal_f0("tt");
    case_start_before_bias();
    case_start_held();
    case_start_busy(8);
    case_start_busy(7);
    case_start_busy(5);
    case_start_busy(9);
    case_rst_mid(6);
    case_rst_mid(7);
    case_rst_mid(5);
    case_por_mid();
    case_short_start(1.0, 60.0);
    case_short_start(63.5, 60.0);
    case_short_start(20.0, 20.0);
    case_short_start(90.0, 20.0);
    for (int p = 0; p <= 5; p++) case_bias_drop(p);
    case_c5(centre_scale(9), "code 9");
    case_c5(centre_scale(0) * 1.10, "code 0, range_err");

    report();
    $finish;
  end

  // watchdog: a hung bench is a failure
  initial begin
    #(WATCHDOG_NS);
    fail($sformatf("watchdog: the bench ran past %0.0f ns of simulated time", WATCHDOG_NS));
    report();
    $finish;
  end

endmodule
