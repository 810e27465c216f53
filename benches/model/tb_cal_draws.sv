`timescale 1ns/1ps
// tb_cal_draws: calibration over many draws, on the real-number model (model/tokbiq_model.sv) with
// the calibration logic (rtl/tokbiq_cal.sv), in Icarus. A record, too long for CI on transistors
// (make model-cal-draws; results in doc/records.md with the commit that made them).
//
// Each draw takes one corner's parameter set (model/params.svh, the four corners in turn) and
//   global     tau_u of the core and tx_u of the replica both scaled by (1 + g), g ~ N(0, SIG_G):
//              the process between and about the corners (R and C of both are the same layers)
//   mismatch   tx_u alone scaled by (1 + m), m ~ N(0, SIG_RC): the replica against the core
//              (the architecture's budget: +-0.5% at 3 sigma)
//   offset     the comparator's v_off ~ N(0, SIG_OFF) (3 mV at 3 sigma)
// then powers up (por_n), starts a calibration and reads the loaded code at done; its centre is the
// model's f0_bp at that code. Printed: per corner and in all, the share within +-4% and +-2% of
// 455 kHz, the worst error, the codes' range, range_err and runs that never finished.
// +draws=N (default 400), +seed=S (default 1): a fixed generator (64-bit LCG), so a run repeats.

module tb_cal_draws;
  localparam real TCLK = 125.0;
  localparam real F_TARGET = 455e3;
  localparam real SIG_G = 0.03;
  localparam real SIG_RC = 0.005 / 3.0;
  localparam real SIG_OFF = 0.001;

  logic clk = 1'b0, por_n = 1'b1, rst_n = 1'b1, start = 1'b0;  // resets fall at #1: an edge
  logic cmp, bias_ok;
  logic [4:0] core_code, rep_code;
  logic rep_rst, rep_run, cmp_clk, busy, done, range_err;
  real vin = 0.0, vdda = 0.0, lp, bp, hp;

  tokbiq_cal dut (.clk(clk), .por_n(por_n), .rst_n(rst_n), .start(start), .bias_ok(bias_ok),
                  .cmp(cmp), .core_code(core_code), .rep_code(rep_code), .rep_rst(rep_rst),
                  .rep_run(rep_run), .cmp_clk(cmp_clk), .busy(busy), .done(done),
                  .range_err(range_err));
  tokbiq_model m (.vin(vin), .vdda(vdda), .core_code(core_code), .rep_code(rep_code),
                  .rep_rst(rep_rst), .rep_run(rep_run), .cmp_clk(cmp_clk), .lp(lp), .bp(bp),
                  .hp(hp), .cmp(cmp), .bias_ok(bias_ok));

  always #(TCLK / 2) clk = ~clk;

  longint unsigned state;
  function automatic real u01();
    state = state * 64'd6364136223846793005 + 64'd1442695040888963407;
    return ((state >> 11) + 0.5) / 9007199254740992.0;  // (0, 1)
  endfunction
  function automatic real gauss();
    return $sqrt(-2.0 * $ln(u01())) * $cos(2.0 * 3.14159265358979 * u01());
  endfunction

  string corners[4] = '{"tt", "ss_cold", "ss_hot", "ff_cold"};
  int n_draws, seed, d, c, cyc, code_lo[4], code_hi[4], n[4], in4[4], in2[4], rerr[4], hung[4];
  real err, worst[4], tau0, tx0, g, mm;

  initial begin
    if (!$value$plusargs("draws=%d", n_draws)) n_draws = 400;
    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    state = seed;
    for (c = 0; c < 4; c++) begin
      n[c] = 0; in4[c] = 0; in2[c] = 0; rerr[c] = 0; hung[c] = 0; worst[c] = 0.0;
      code_lo[c] = 31; code_hi[c] = 0;
    end
    for (d = 0; d < n_draws; d++) begin
      c = d % 4;
      m.load_corner(corners[c]);
      g  = SIG_G * gauss();
      mm = SIG_RC * gauss();
      m.tau_u = m.tau_u * (1.0 + g);
      m.tx_u  = m.tx_u * (1.0 + g) * (1.0 + mm);
      m.v_off = SIG_OFF * gauss();
      // power-up: both resets low (falling edges, which an asynchronous reset in simulation needs),
      // supply up, release, one start edge
      #1;
      por_n = 1'b0; rst_n = 1'b0; start = 1'b0; vdda = 0.0;
      #(3 * TCLK);
      vdda = m.vdda0;
      #(2 * TCLK + 17.0);
      por_n = 1'b1; rst_n = 1'b1;
      #(2 * TCLK);
      start = 1'b1;
      #(3 * TCLK);
      start = 1'b0;
      cyc = 0;
      while (!done && cyc < 200) begin @(posedge clk); cyc++; end
      n[c]++;
      if (!done) begin
        hung[c]++;
        $display("draw %0d %s: no done after 200 cycles", d, corners[c]);
      end else begin
        err = 100.0 * (m.f0_bp(core_code) / F_TARGET - 1.0);
        if (err < 4.0 && err > -4.0) in4[c]++;
        if (err < 2.0 && err > -2.0) in2[c]++;
        if ((err < 0 ? -err : err) > worst[c]) worst[c] = (err < 0 ? -err : err);
        if (core_code < code_lo[c]) code_lo[c] = core_code;
        if (core_code > code_hi[c]) code_hi[c] = core_code;
        if (range_err) rerr[c]++;
        $display("draw %0d %s g %+.4f m %+.5f off %+.3f mV code %0d f0 %.2f kHz err %+.3f %% range_err %0d",
                 d, corners[c], g, mm, 1e3 * m.v_off, core_code, m.f0_bp(core_code) / 1e3, err,
                 range_err);
      end
    end
    for (c = 0; c < 4; c++)
      $display("corner %s draws %0d within4 %0d within2 %0d worst_pct %.3f codes %0d-%0d range_err %0d no_done %0d",
               corners[c], n[c], in4[c], in2[c], worst[c], code_lo[c], code_hi[c], rerr[c], hung[c]);
    $display("all draws %0d within4 %0d within2 %0d no_done %0d", n_draws,
             in4[0] + in4[1] + in4[2] + in4[3], in2[0] + in2[1] + in2[2] + in2[3],
             hung[0] + hung[1] + hung[2] + hung[3]);
    $finish;
  end
endmodule
