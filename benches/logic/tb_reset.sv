`timescale 1ns/1ps
// tb_reset: reset test of the calibration search (rtl/tokbiq_cal.sv) with the model of the analog
// top (model/tokbiq_model.sv), in Icarus (iverilog -g2012); run by benches/logic/run.py.
//
// Every input known from time 0 (clk running, start 0, rst_n 1, vdda 0 V so bias_ok is 0, vin 0);
// por_n is high at time 0 and falls 37 ns after the first rising clk edge: the power-on reset.
// From that fall, each of the 16 output bits of tokbiq_cal and the model's cmp and bias_ok are
// sampled 1 ns after every clk edge, rising and falling, and once 1 ns after the reset's
// assertion: through por_n low (4 cycles) and 10 cycles after its release. Then bias_ok rises and
// a start runs a calibration to its end (done within 80 rising clk edges after the start pulse, or
// a failure); then rst_n alone is asserted, and the same sampling runs through rst_n low (4 cycles)
// and 10 cycles after its release.
// An output bit that is X or Z at a sample counts one in reset_unknowns.
//
// Without por_n the outputs stay X in Icarus: no flop has a value until a reset, core_code listens
// to por_n only, and the rest to rst_n and por_n together. u_nopor, a second copy with por_n and
// rst_n held high on the same other inputs, shows this: its unknown bits are printed as a note,
// which is information and no check.
//
// Prints `reset_samples = N` (samples taken), `reset_failures = N` (the calibration between the
// two resets did not complete, or a window did not take its samples) and `reset_unknowns = N`.

module tb_reset;

  localparam real TCLK = 125.0;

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

  // the same search with no reset ever (information only)
  wire [4:0] nc_core, nc_rep;
  wire       nc_rst, nc_run, nc_clk, nc_busy, nc_done, nc_err;

  tokbiq_cal u_nopor (
      .clk(clk), .por_n(1'b1), .rst_n(1'b1), .start(start), .bias_ok(bias_ok), .cmp(cmp),
      .core_code(nc_core), .rep_code(nc_rep), .rep_rst(nc_rst), .rep_run(nc_run),
      .cmp_clk(nc_clk), .busy(nc_busy), .done(nc_done), .range_err(nc_err)
  );

  always #(TCLK / 2) clk = ~clk;

  wire [17:0] outs = {bias_ok, cmp, range_err, done, busy, cmp_clk, rep_run, rep_rst, rep_code,
                      core_code};
  wire [15:0] nc_outs = {nc_err, nc_done, nc_busy, nc_clk, nc_run, nc_rst, nc_rep, nc_core};

  int reset_unknowns = 0, reset_failures = 0, samples = 0;
  bit sampling = 1'b0;

  task automatic sample(input string when);
    int n;
    n = 0;
    for (int i = 0; i < 18; i++) if (outs[i] !== 1'b0 && outs[i] !== 1'b1) n++;
    samples++;
    if (n > 0) begin
      reset_unknowns += n;
      $display("unknown outputs %s at %0.1f ns: %b", when, $realtime, outs);
    end
  endtask

  always @(clk) if (sampling) begin
    #1;
    sample(clk ? "after a rising clk edge" : "after a falling clk edge");
  end

  // the reset window: asserted at an offset after a rising edge, held 4 cycles, released, then
  // 10 cycles
  task automatic reset_window(input bit power_on);
    @(posedge clk);
    #(37.0);
    if (power_on) por_n = 1'b0;
    else          rst_n = 1'b0;
    sampling = 1'b1;
    #1;
    sample(power_on ? "after por_n fell" : "after rst_n fell");
    repeat (4) @(posedge clk);
    #(41.0);
    if (power_on) por_n = 1'b1;
    else          rst_n = 1'b1;
    repeat (10) @(posedge clk);
    #2;
    sampling = 1'b0;
  endtask

  initial begin
    int n, s0;
    // the model's tt set (the model loads none itself): vdda 0 V is then below its bias_ok level
    u_model.load_corner("tt");
    // ---- the power-on reset
    s0 = samples;
    reset_window(1'b1);
    if (samples - s0 != 1 + 2 * 14) begin
      reset_failures++;
      $display("FAIL: %0d samples through the power-on reset, expected %0d", samples - s0,
               1 + 2 * 14);
    end
    n = 0;
    for (int i = 0; i < 16; i++) if (nc_outs[i] !== 1'b0 && nc_outs[i] !== 1'b1) n++;
    $display("note: with por_n never asserted, %0d of 16 output bits are unknown %s", n,
             "(information, no check)");

    // ---- a calibration
    vdda = u_model.vdda0;
    repeat (3) @(posedge clk);
    #(29.0);
    start = 1'b1;
    #(200.0);
    start = 1'b0;
    n = 0;
    while (done !== 1'b1 && n < 80) begin
      @(posedge clk);
      n++;
    end
    #1;
    if (done !== 1'b1) begin
      reset_failures++;
      $display("FAIL: no done within 80 rising clk edges after the start pulse");
    end else begin
      $display("calibration: code %0d", core_code);
    end

    // ---- rst_n alone after the calibration
    s0 = samples;
    reset_window(1'b0);
    if (samples - s0 != 1 + 2 * 14) begin
      reset_failures++;
      $display("FAIL: %0d samples through rst_n, expected %0d", samples - s0, 1 + 2 * 14);
    end

    $display("reset_samples = %0d", samples);
    $display("reset_failures = %0d", reset_failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

  initial begin
    #(1.0e5);
    reset_failures++;
    $display("FAIL: watchdog at 100 us of simulated time");
    $display("reset_failures = %0d", reset_failures);
    $display("reset_unknowns = %0d", reset_unknowns);
    $finish;
  end

endmodule
