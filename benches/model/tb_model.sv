`timescale 1ns/1ps
// tb_model: runs the real-number model (model/tokbiq_model.sv) on one parameter set and prints its
// figures for the model bench (benches/model/run.py), one per line:
//   model_f0_hz_<code> = ...   the band-pass centre, f0 = sqrt(f1 f2), at each code 0..31
//   model_q_<code> = ...       its Q
//   tran_bp_pk_v = ...         the band-pass output's peak in time (0.1 V at the check code's centre,
//                              after 40 us) against
//   freq_bp_pk_v = ...         the same from the frequency response: the two forms of the equations
//   cross_code = ...           the first code whose replica margin at the end of an 8 T window
//                              (125 ns clock) is negative, from the model's own margin function;
//                              -1 when none is
//   tau_u_loaded = ...         the loaded set's tau_u (the bench checks it is its own fit)
// +corner=NAME picks the set (params.svh from the include path), +check=CODE the time run's code.

module tb_model;
  real vin = 0.0, vdda, lp, bp, hp;
  logic [4:0] cc, rc = 5'd16;
  logic rr = 1'b1, run = 1'b0, ck = 1'b0;
  logic cmp, bok;
  string corner;
  int check, code, xcode;
  real f0, pk, t;

  tokbiq_model m (.vin(vin), .vdda(vdda), .core_code(cc), .rep_code(rc), .rep_rst(rr),
                  .rep_run(run), .cmp_clk(ck), .lp(lp), .bp(bp), .hp(hp), .cmp(cmp), .bias_ok(bok));

  initial begin
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "tb_model: no +corner");
    if (!$value$plusargs("check=%d", check)) $fatal(1, "tb_model: no +check");
    m.load_corner(corner);
    vdda = m.vdda0;
    cc = check[4:0];
    #1;
    $display("tau_u_loaded = %.9e", m.tau_u);
    for (code = 0; code < 32; code++) begin
      $display("model_f0_hz_%0d = %.6e", code, m.f0_bp(code));
      $display("model_q_%0d = %.6f", code, m.q_bp(code));
    end
    xcode = -1;
    for (code = 0; code < 32; code++)
      if (xcode < 0 && m.margin(code, 1.0e-6) < 0.0) xcode = code;
    $display("cross_code = %0d", xcode);
    // time form: a 0.1 V sine at the check code's centre, its peak after the start-up has died out
    f0 = m.f0_bp(check);
    m.run_outputs = 1'b1;
    pk = 0.0;
    while ($realtime < 60000.0) begin
      #(1.0);
      t = $realtime * 1e-9;
      vin = 0.1 * $sin(2.0 * 3.14159265358979 * f0 * t);
      if ($realtime > 40000.0 && (bp > pk || -bp > pk)) pk = (bp > 0.0) ? bp : -bp;
    end
    $display("tran_bp_pk_v = %.6f", pk);
    $display("freq_bp_pk_v = %.6f", 0.1 * m.bp_mag(f0, check));
    $finish;
  end
endmodule
