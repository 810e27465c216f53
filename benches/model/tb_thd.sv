`timescale 1ns/1ps
// tb_thd: the real-number model's LP output for a 50 kHz sine of +amp_mv peak at +code, corner
// +corner (model/params.svh), in its time form. After 100 us it prints 2 periods of lp at a 10 ns
// step as "s <t_s> <lp_v>" lines, for the THD record (tools/model_records.py thd: THD by
// benches/thd/thd.py, the thd bench's own measure).
module tb_thd;
  real vin = 0.0, vdda, lp, bp, hp, amp;
  logic [4:0] cc;
  logic cmp, bok;
  string corner;
  int code;
  real t;

  tokbiq_model m (.vin(vin), .vdda(vdda), .core_code(cc), .rep_code(5'd16), .rep_rst(1'b1),
                  .rep_run(1'b0), .cmp_clk(1'b0), .lp(lp), .bp(bp), .hp(hp), .cmp(cmp),
                  .bias_ok(bok));

  initial begin
    if (!$value$plusargs("corner=%s", corner)) $fatal(1, "tb_thd: no +corner");
    if (!$value$plusargs("code=%d", code)) $fatal(1, "tb_thd: no +code");
    if (!$value$plusargs("amp_mv=%f", amp)) $fatal(1, "tb_thd: no +amp_mv");
    m.load_corner(corner);
    vdda = m.vdda0;
    cc = code[4:0];
    m.dt_ns = 2.0;
    m.run_outputs = 1'b1;
    while ($realtime < 140000.0) begin
      #(2.0);
      t = $realtime * 1e-9;
      vin = amp * 1e-3 * $sin(2.0 * 3.14159265358979 * 50e3 * t);
      if ($realtime > 100000.0 && ($rtoi($realtime) % 10) == 0) $display("s %.9e %.9e", t, lp);
    end
    $finish;
  end
endmodule
