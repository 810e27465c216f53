Tokbiq: design review table
===========================

One row for each finding of the plan's design review (D1-D15), each case of a second review of
the plan (R1-R4), each finding of the review of the first circuit (R5-R19) and of the review of the
changes after it (C1-C5), with the test or run that shows it and its result. Each figure names its
run and says whether it comes from the schematic or the extraction of the drawn core; "signoff run"
means ``signoff run signoff/tokbiq.toml`` (CI). The cases R1-R4 are told in a few lines each after
the table; the design failures met on the way are in doc/failures.md.

.. list-table::
   :header-rows: 1
   :widths: 5 30 35 30

   * - id
     - finding, in short
     - test or run
     - result
   * - D1
     - the published network oscillates with a real OTRA
     - loop bench (benches/loop/run.py: Tian return ratio at each OTRA output in the closed filter, codes 0, centring, 31, every corner); cal bench ring_lp/bp/hp_mv (peak-to-peak with the core held at code 16 during the search, after the supply ramp)
     - worst phase margin 50.1 deg (tt), 53.4 (ss_cold), 51.7 (ss_hot), 48.2 (ff_cold); gain margin 18.1-21.7 dB (signoff run). After the supply ramp the outputs decay as a Q = 2 filter does (ring_*_mv, from 2 us after bias_ok to done: 96-314 mV peak-to-peak, the tail of the power-up step; settle_*_mv over the last 1 us before done, which also holds what the search's switching couples in: 6.6 / 6.0 / 6.0 mV on lp / bp / hp at tt, 3.9-34.0 mV at the other corners and samples, signoff run; at OTRA1's and OTRA2's own outputs, unfiltered by the pins' networks, 4.9 / 5.1 mV at tt, 4.1-33.3 mV at every corner and sample): a decaying response, no sustained ring. Four attempts and the fix: doc/failures.md 3-7
   * - D2
     - virtual grounds need a reference; PSRR
     - every bench prints o<i>_p/n/o_mv against vmid; psrr bench
     - at the operating point (ac, psrr, thd, noise, loop, cal run 2) inputs within 6.4 mV of vmid and outputs within 7.4 mV at every corner; at the end of the cal transient the outputs are 16-33 mV off (the decaying response); the mismatch samples' run 2 up to 9.6 mV (inputs) and 93 mV (OTRA1's output, sample 1); psrr 41.5-46.8 dB at every corner (37.5-37.7 dB before BP was taken through its follower; the input cell was resized for it, doc/failures.md 17)
   * - D3
     - the AC after the calibration transient must not be a dead circuit's
     - cal bench run 2: the same analog top with DC supplies, the code forced through the same 16 kit buffers and the level shifters; prints the code and the core MSB switch gate (gate_k4_v_run1/run2); tests/test_two_codes.py forces codes 15 and 16
     - tt: the settled code and the MSB switch gate agree between the runs; two-code test: f0(15)/f0(16) = 1.9% (one LSB), the right way
   * - D4
     - kappa must be measured, not taken from the plan
     - ac bench (centring code by AC search) and cal bench f0_mid_khz
     - kappa about 0.82 of the RC corner at tt (cells/core.spice header); cal at tt 458.2 kHz (+0.7%) at code 15, the ac bench's centring code; at ss_hot code 6 (446.5 kHz, -1.9%) for a centring code of 5 (456.4 kHz): the 0.5% of D4 is not reached (signoff/pending cal_centring)
   * - D5
     - MOS resistance in the capacitor branches moves Q
     - ac bench: rs_mos_pct (switch and OTRA input in the C2 branch, % of Rs), q at the centring code and q_c0, q_c31
     - tt: 0.5% of Rs; Q 2.015-2.109 at every corner's centring code, 1.97-2.12 at codes 0 and 31
   * - D6
     - threshold kicked by rail edges; unfiltered vmid
     - replica: vth from the filtered vmid, decoupled by an always-on array equal to C_rep at code 31; cal_ripple bench puts ripple edges on the measured decision instant (both edges) and on the run switch's opening
     - code shift 0 LSB at tt, ss_hot, ff_cold; 1 LSB at ss_cold (ripple at the window's end); done in 59 cycles. make ripple-phases is not run here (signoff/pending)
   * - D7
     - calibration could start before vdda
     - bias_ok from iref, vdda (about 2.5 V) and the filtered vmid; cal bench raises vddd first and gives start at the earliest legal time; logic bench case (tests/rtl)
     - tt: start at 1.2 us is held until bias_ok (about 3 us); Icarus bench: start before bias_ok runs once. At ss_cold a first run released rst_n while vddd was still rising and the down-shifter passed a false bias_ok (doc/failures.md 16): the bench now releases rst_n once vddd is up. Both rail orders (make target): not built yet (signoff/pending)
   * - D8
     - the live filter followed the search; restarts undefined
     - rtl/tokbiq_cal.sv: core code 16 until done, loaded in one step; start edge-triggered, ignored while busy; rst_n to idle. tests/rtl/tb_tokbiq_cal.sv; loop bench at codes 0 and 31
     - Icarus: failures 0, reset_unknowns 0, done 59 cycles after the accepted start; planted decision swap caught (606 failures). rst_n reloads code 16 rather than keeping the last loaded code (a register with no reset would be unknown after power-up)
   * - D9
     - window through different shifters
     - rst and run through identical shifters and identical switch drivers in the replica; cal bench window_ns
     - tt: 999.99 ns (8 T = 1000 ns)
   * - D10
     - trim range off-centre
     - cal bench code at every corner (signoff run)
     - codes 6 (ss_hot), 7 (ss_cold), 15 (tt), 29 (ff_cold); untrimmed 367-561 kHz; range_err never set. ff_cold is 2 LSB from the top, not 4.4
   * - D11
     - f0 error budget
     - f0_cal at every corner, f0_cal_mismatch (8 samples)
     - every corner within +-4% (446.5-458.2 kHz, also within the +-2% stretch); 8 samples 446.2-463.3 kHz, also within +-2% (signoff run)
   * - D12
     - verification time
     - cal bench prints tran_s (wall time of one calibration transient)
     - tt: 154.3 s and 162.3 s in the clean CI runs at 1e9f96e and c9074c1 with the other runs sharing the cores (120.8-237.5 s in earlier ones); 280 s and 340 s at ss_cold in those runs, over the 4 minutes; the transient's largest step (1 ns) is what the co-simulation needs (doc/failures.md 15); open in signoff/pending (cal_time)
   * - D13
     - stability budget only at tt
     - loop bench at every corner
     - phase margin 48.2-53.4 deg over the four corners, all above 45 deg (signoff run)
   * - D14
     - noise budget
     - noise bench, .noise estimate
     - 337-439 uVrms against the 80 uVrms stretch row (the input cells' 100 uA sinks dominate); stretch, open
   * - D15
     - the same mismatch sample in both cal runs
     - cal bench prints drawn_rsh_run1/run2 (sheet-resistance draw of one replica resistor)
     - a first run drew different samples (the AC deck had fewer buffers, so the draw order moved); both decks now hold the same 16 buffers: all 8 samples print the same draw in both runs (signoff run)
   * - R1
     - the band-limited differentiators leave LP and BP with little upper stopband
     - ac bench bp_rej_db, lp_rej_db at 10 f0; project rows bp_rej (>= 20 dB), lp_rej (>= 30 dB)
     - the case held: 16.8-18.3 dB (BP) and 21.8-23.1 dB (LP) over the corners at the OTRA outputs. Fixed: bp is a follower (cells/outbuf.spice) from the Rs-C1 junction; lp a follower after a two-section RC ladder on OTRA1's output, whose poles stand for LP's zeros: 26.0-27.3 dB (BP), 41.0-46.0 dB (LP) at every corner (signoff run; doc/failures.md 20, 22). vdda -> LP at 455 kHz -33.7 to -35.3 dB (psrr bench, reported)
   * - R2
     - a start edge before bias_ok may be lost
     - rtl/tokbiq_cal.sv remembers it; tests/rtl bench case; cal bench gives start before bias_ok
     - the case held for the plan; handled: start at 1.2 us runs once bias_ok rises
   * - R3
     - the ripple bench can miss the decision instant
     - cal_ripple measures the decision instant and the run switch's opening in the quiet run at each corner and centres ripple edges (rising and falling) on them
     - the case held for the plan; fixed: code shift 0 LSB at three corners, 1 LSB at ss_cold
   * - R4
     - bias_ok allowed calibration before vmid settled
     - bias_ok also needs the replica's filtered vmid above about 1.3 V (1.19-1.36 V over corners, benches/blocks/bias_op.sp); cal_late_vmid bench and project row late_vmid_code_shift
     - the case held for the plan; fixed: with vmid 2 us late, bias_ok waits until about 7 us; code within 1 LSB of the normal run at tt

Tokbiq: cases of the second review of the plan
----------------------------------------------
Four cases came from a second reading of the plan and the specification, with nothing simulated.
Each held for the plan as written. Below, each in brief: what goes wrong, what the project changed,
and the run that shows it now. Their rows in the project's review table are R1-R4
(the table above); figures are from the schematic, from ``signoff run signoff/tokbiq.toml`` (CI)
unless another run is named.

R1. LP and BP had almost no upper stopband
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Each band-limit resistor Rs puts a zero near 3 f0 into its differentiator's output, one in BP and
two in LP, so above 3 f0 the filter turns into a resistive network and the OTRA outputs stay nearly
flat. The ac bench at the OTRA outputs showed it: BP 16.8-18.3 dB below its peak and LP 21.8-23.1 dB
below its DC gain at 10 f0, over the corners, where a Q = 2 biquad gives about 26 and 40 dB.

Fix: BP is taken at the Rs-C1 junction, where its zero cancels, through a follower
(cells/outbuf.spice). LP is taken from OTRA1's output through a two-section RC ladder whose poles
near 3 f0 stand for its two zeros, into a second follower. The ac bench prints both rejections at
10 f0, gated by the project rows bp_rej (at least 20 dB) and lp_rej (at least 30 dB):
26.0-27.3 dB (BP) and 41.0-46.0 dB (LP) at every corner. The supply reaches the LP pin at -33.7 to
-35.3 dB at 455 kHz (psrr bench, reported; a first LP follower that made its pole from its own
bandwidth let it through at -15 dB, doc/failures.md 22).

R2. A start edge before bias_ok could be lost
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A host that raises start as soon as it releases reset can do so before bias_ok; if the SAR only
accepts the edge while bias_ok is high, power-up calibration never runs and the core stays at code
16. Fix: rtl/tokbiq_cal.sv remembers a start edge seen while bias_ok is low and runs once bias_ok
rises. The search's own Icarus bench (tests/rtl/tb_tokbiq_cal.sv, in make test) has the case, and
the cal bench itself raises start at 1.2 us, before bias_ok (about 3 us at tt), and calibrates.

R3. The ripple bench could miss the comparator's decision instant
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ripple and clock both at 8 MHz, the ripple's phase is fixed for a whole run, and a fixed phase
can keep every ripple edge away from the instant the comparator decides. Fix: cal_ripple first runs
quietly at its corner, measures the decision instant and the opening of the replica's run switch,
and then places ripple edges, rising and falling, on each. The specification's row cal_code_shift
(at most 1 LSB) gives 0 LSB at tt, ss_hot and ff_cold and 1 LSB at ss_cold.

R4. bias_ok allowed calibration before vmid had settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Charge and threshold scale with vmid, the comparator's offset does not: a calibration run on a vmid
still rising would keep a wrong code. Fix: the bias block takes the replica's filtered vmid and
bias_ok needs it above about 1.3 V (1.19-1.36 V over the corners, benches/blocks/bias_op.sp). The
cal_late_vmid bench brings vmid up 2 us late and gates the code's shift from the normal run (project
row late_vmid_code_shift, at most 1 LSB): bias_ok waits for vmid, and the code is 1 LSB from the
normal run at tt. The bench runs at tt only; the other corners are not run (each would add two
calibration transients).
