`timescale 1ns/1ps
// tokbiq_cal: power-up trim of the Tokbiq biquad.
//
// A 5-bit successive-approximation search sets the code of a replica (an rppd resistor charging a
// copy of the capacitor array from the filtered vmid) so that its RC time constant matches a fixed
// window of 8 clock periods; the filter core takes the result in one step at the end.
//
// Per bit, MSB first, 11 cycles of clk (125 ns at 8 MHz):
//   cycle 0       reset   rep_code = trial (decided bits, this bit set, lower bits 0),
//                         rep_rst = 1 (replica shorted), rep_run = 1
//   cycles 1..8   charge  rep_rst = 0, rep_run = 1: the window opens when rep_rst falls, 8 T long
//   cycle 9       hold    rep_run = 0: R_rep cut, vrep frozen
//   cycle 10      strobe  cmp_clk = 1: the comparator decides vrep against vth = alpha vmid
//   the rising clk edge that ends cycle 10 samples cmp: 1 keeps the bit (the time constant is too
//   short, more capacitance), 0 clears it.
// After bit 0 a confirm cycle and a load cycle: at the load edge core_code = result, done = 1,
// busy = 0, range_err at 0 or 31.
//
// start: a rising edge of the pin toggles a flop clocked by the pin itself, so a pulse of any
// width the flop takes (well under one clock period) is caught (review R20: a 60 ns pulse between
// clk edges was lost when the pin was sampled by clk). The toggle and bias_ok pass 2-flop
// synchronisers; a change of the synchronised toggle is one start edge. An edge while idle sets a
// pending request; it is held while bias_ok is low and the search begins on the first cycle where
// the request and the synchronised bias_ok are both high. Edges while busy are ignored: the
// synchroniser shows an edge one to two cycles after the pin, so edges seen in the two cycles after
// busy falls are ignored too (an edge within about one clock of busy's fall may go either way).
// A start held high is one edge, one run. Two rising edges of the pin with no rising clk edge
// between them toggle the flop there and back before it is sampled, and count as none; two with a
// clk edge between them are two edges, and the second adds nothing while the first is pending or
// busy.
// From the start pin edge, done rises on the 60th rising clk edge (2 synchroniser + 1 accept +
// 55 search + 1 confirm + 1 load).
//
// bias_ok falling during a search aborts it: the result is not loaded, done stays low, busy falls,
// the replica returns to reset, and the request is kept, so the search starts again from the MSB
// once bias_ok is back (review R21). The search lasts until the last decision edge (the end of bit
// 0's strobe cycle); the synchronised level seen in any search cycle, the confirm cycle and the
// load cycle shows bias_ok up to that edge (the synchroniser's two cycles of delay are why the
// confirm cycle is there), so a fall at any time before the last decision is never loaded. A fall
// after the last decision leaves a result decided with the analog side up, and it is loaded.
//
// cmp comes from an asynchronous latched comparator that settled during cycle 10; it is sampled
// directly, by the one rep_code flop of the bit being decided (its 125 ns is the settling time).
// Every output is a flop. Two asynchronous active-low resets:
//   por_n  power-on reset from the host: everything to idle and core_code = 16 (a core code held
//          in a register with no reset would be unknown after power-up);
//   rst_n  returns to idle (busy, done, range_err low, replica in reset, request dropped) and
//          keeps core_code at the last loaded code (review C5: reloading 16 left the filter
//          untrimmed, up to +24.9% at ff_cold, until the next calibration).

module tokbiq_cal (
    input  logic       clk,
    input  logic       por_n,      // asynchronous, active low: power-on, core_code = 16
    input  logic       rst_n,      // asynchronous, active low: to idle, core_code kept
    input  logic       start,      // asynchronous, rising edge requests a calibration
    input  logic       bias_ok,    // asynchronous, analog side up (down-shifted)
    input  logic       cmp,        // latched comparator: 1 = replica time constant too short
    output logic [4:0] core_code,  // filter core trim, loaded once per run
    output logic [4:0] rep_code,   // replica trim, follows the search
    output logic       rep_rst,    // replica reset switch (1 = capacitor shorted)
    output logic       rep_run,    // replica series switch (1 = R_rep connected)
    output logic       cmp_clk,    // comparator strobe
    output logic       busy,
    output logic       done,
    output logic       range_err   // result at the end of the range (0 or 31)
);

  localparam logic [4:0] CODE_MID   = 5'd16;  // centre code: core before the first trim
  localparam logic [3:0] PH_RESET   = 4'd0;
  localparam logic [3:0] PH_CHARGE8 = 4'd8;   // last charge cycle
  localparam logic [3:0] PH_HOLD    = 4'd9;
  localparam logic [3:0] PH_STROBE  = 4'd10;

  localparam logic [1:0] S_IDLE   = 2'd0;
  localparam logic [1:0] S_SEARCH = 2'd1;
  localparam logic [1:0] S_LOAD   = 2'd2;
  localparam logic [1:0] S_CONFIRM = 2'd3;  // bias_ok at the last decision edge reaches bias_s2

  // both resets together; core_code alone listens to por_n only
  logic rst_any_n;
  assign rst_any_n = rst_n & por_n;

  // ---- start pin: toggle on its own rising edge (R20)
  logic start_t;

  always_ff @(posedge start or negedge rst_any_n) begin
    if (!rst_any_n) start_t <= 1'b0;
    else            start_t <= ~start_t;
  end

  // ---- synchronisers (two flops each) and the edge detector of the toggle
  logic start_s1, start_s2, start_q;
  logic bias_s1, bias_s2;

  always_ff @(posedge clk or negedge rst_any_n) begin
    if (!rst_any_n) begin
      start_s1 <= 1'b0;
      start_s2 <= 1'b0;
      start_q  <= 1'b0;
      bias_s1  <= 1'b0;
      bias_s2  <= 1'b0;
    end else begin
      start_s1 <= start_t;
      start_s2 <= start_s1;
      start_q  <= start_s2;
      bias_s1  <= bias_ok;
      bias_s2  <= bias_s1;
    end
  end

  // ---- search
  logic [1:0] state;
  logic [3:0] phase;    // cycle within the bit, 0..10
  logic [2:0] bit_i;    // bit being decided, 4..0
  logic       pending;  // start accepted, waiting for bias_ok
  logic [1:0] blank;    // cycles after a load in which a start edge is one that came while busy

  logic start_edge, request;
  assign start_edge = start_s2 ^ start_q;
  assign request    = pending | (start_edge & (state == S_IDLE) & (blank == 2'd0));

  // core trim: set at power-on only, loaded once at the end of a search with bias_ok high
  always_ff @(posedge clk or negedge por_n) begin
    if (!por_n)                                 core_code <= CODE_MID;
    else if (state == S_LOAD && bias_s2) core_code <= rep_code;
  end

  always_ff @(posedge clk or negedge rst_any_n) begin
    if (!rst_any_n) begin
      state     <= S_IDLE;
      phase     <= PH_RESET;
      bit_i     <= 3'd0;
      pending   <= 1'b0;
      blank     <= 2'd0;
      rep_code  <= CODE_MID;
      rep_rst   <= 1'b1;
      rep_run   <= 1'b0;
      cmp_clk   <= 1'b0;
      busy      <= 1'b0;
      done      <= 1'b0;
      range_err <= 1'b0;
    end else begin
      case (state)
        S_IDLE: begin
          if (blank != 2'd0) blank <= blank - 2'd1;
          if (request && bias_s2) begin
            // accepted: first trial 10000, replica reset with the run switch on
            state     <= S_SEARCH;
            phase     <= PH_RESET;
            bit_i     <= 3'd4;
            pending   <= 1'b0;
            rep_code  <= 5'b10000;
            rep_rst   <= 1'b1;
            rep_run   <= 1'b1;
            busy      <= 1'b1;
            done      <= 1'b0;
            range_err <= 1'b0;
          end else begin
            pending <= request;
          end
        end

        S_SEARCH: if (!bias_s2) begin
          // analog side lost mid-search: abort, keep the request for when bias_ok is back (R21)
          state   <= S_IDLE;
          pending <= 1'b1;
          phase   <= PH_RESET;
          rep_rst <= 1'b1;
          rep_run <= 1'b0;
          cmp_clk <= 1'b0;
          busy    <= 1'b0;
        end else begin
          phase <= phase + 4'd1;
          case (phase)
            PH_RESET:   rep_rst <= 1'b0;  // next cycle is charge 1: the window opens
            PH_CHARGE8: rep_run <= 1'b0;  // next cycle is hold: vrep frozen
            PH_HOLD:    cmp_clk <= 1'b1;  // next cycle is strobe
            PH_STROBE: begin
              // decision edge: cmp sampled here, into this bit's flop only
              cmp_clk         <= 1'b0;
              rep_code[bit_i] <= cmp;
              phase           <= PH_RESET;
              rep_rst         <= 1'b1;
              if (bit_i == 3'd0) begin
                state <= S_CONFIRM;       // replica stays reset, run switch off
              end else begin
                bit_i                  <= bit_i - 3'd1;
                rep_code[bit_i - 3'd1] <= 1'b1;  // next trial
                rep_run                <= 1'b1;
              end
            end
            default: ;
          endcase
        end

        S_CONFIRM: begin
          // bias_s2 here is bias_ok one edge before the last decision edge
          if (!bias_s2) begin
            state   <= S_IDLE;
            pending <= 1'b1;
            busy    <= 1'b0;
          end else begin
            state   <= S_LOAD;
          end
        end

        S_LOAD: begin
          // the core takes the whole result in one step (core_code's own block), unless bias_ok
          // fell: then no load, and the request stands (R21)
          state     <= S_IDLE;
          busy      <= 1'b0;
          if (bias_s2) begin
            // bias_s2 here is bias_ok at the last decision edge
            blank     <= 2'd2;
            done      <= 1'b1;
            range_err <= (rep_code == 5'd0) || (rep_code == 5'd31);
          end else begin
            pending   <= 1'b1;
          end
        end

        default: state <= S_IDLE;
      endcase
    end
  end

endmodule
