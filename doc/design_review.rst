Tokbiq: design review table
===========================

One row for each finding of the plan's design review (D1-D15), each case of a second review of
the plan (R1-R4), each finding of the review of the first circuit (R5-R19), the two hazards of the
calibration logic found in review (R20, R21), of the review of the
changes after it (C1-C5), of the review of the drawn core (E1-E4) and of the review of the datasheet
(S1), with the test or run that
shows it and its result. Each figure names its
run and says whether it comes from the schematic or the extraction of the drawn core; "signoff run"
means ``signoff run signoff/tokbiq.toml`` in the clean CI run at commit 249fa79 (the core from its
extraction in the ac, cal and psrr benches, from its schematic in the others); that run ended in
SIGNOFF FAIL with the loop, thd and noise benches' search lost at tt (doc/failures.md 41), and their
tt figures come from ``signoff sim`` at commit c481e54, which measures a neighbour in place of a lost
code and gives those benches' own runs the search's 10 Gohm node shunt. The cases R1-R4 are told in a few lines each after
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
     - worst OTRA phase margin 53.1 / 55.6 / 55.5 / 50.3 deg (tt / ss_cold / ss_hot / ff_cold), gain margin 16.5 / 17.9 / 15.5 / 16.2 dB (signoff run, schematic core). After the supply ramp the outputs decay as a Q = 2 filter does: ring_*_mv (from 2 us after bias_ok to done) 67-201 mV peak-to-peak, the tail of the power-up step; settle_*_mv over the last 1 us before done, which also holds what the search's switching couples in, 1.4-16.1 mV on the pins and 1.8-14.6 mV at OTRA1's and OTRA2's own outputs at every corner and sample (signoff run, cal bench, extraction core): a decaying response, no sustained ring. Four attempts and the fix: doc/failures.md 3-7
   * - D2
     - virtual grounds need a reference; PSRR
     - every bench prints o<i>_p/n/o_mv against vmid; psrr bench
     - at the operating point of cal run 2 the OTRA inputs are within 9.3 mV of vmid at every corner and mismatch sample, the outputs within 2.9 mV at the corners and up to 125 mV in the mismatch samples (OTRA1's output, sample 3; signoff run, extraction core); psrr 31.0-34.4 dB at every corner on the extraction (the row asks 30 dB; 41.5-46.8 dB with the earlier flipped-follower OTRA, doc/failures.md 17 and 28)
   * - D3
     - the AC after the calibration transient must not be a dead circuit's
     - cal bench run 2: the same analog top with DC supplies, the code forced through the same 16 kit buffers and the level shifters; prints the code and the core MSB switch gate (gate_k4_v_run1/run2); tests/test_two_codes.py forces codes 15 and 16
     - tt: the settled code and the MSB switch gate agree between the runs; two-code test: f0(15)/f0(16) = 1.9% (one LSB), the right way
   * - D4
     - kappa must be measured, not taken from the plan
     - ac bench (centring code by AC search) and cal bench f0_mid_khz
     - kappa measured on the extraction: the ac bench's centring codes 13 / 4 / 3 / 27, and the replica's target set on them (cells/replica.spice, "Target"; doc/failures.md 34): the cal bench settles on those codes at every corner, 451.3-459.4 kHz (signoff run)
   * - D5
     - MOS resistance in the capacitor branches moves Q
     - ac bench: rs_mos_pct (switch and OTRA input in the C2 branch, % of Rs), q at the centring code and q_c0, q_c31
     - rs_mos_pct -0.45 to +0.17% of Rs over the corners (ac bench, extraction); Q 1.901-2.063 at the centring codes, 1.879-1.986 at code 0 and 2.013-2.145 at code 31 (signoff/pending q_budget against the architecture's 1.9-2.1)
   * - D6
     - threshold kicked by rail edges; unfiltered vmid
     - replica: vth from the filtered vmid, decoupled by an always-on array equal to C_rep at code 31; cal_ripple bench puts ripple edges on the measured decision instant (both edges) and on the run switch's opening
     - signoff sim signoff/tokbiq.toml cal_ripple at each corner (schematic, at 0b7b5c9): code shift 0 / 0 / 1 / 0 LSB at tt / ss_cold / ss_hot / ff_cold, done in 59 cycles in every run. make ripple-phases at 263daab (doc/records.md): 0 LSB at tt, ss_cold and ss_hot, 1 LSB at ff_cold
   * - D7
     - calibration could start before vdda
     - bias_ok from iref, vdda (about 2.5 V) and the filtered vmid; cal bench raises vddd first and gives start at the earliest legal time; logic bench case (tests/rtl)
     - tt: start at 1.2 us is held until bias_ok (2.92 us); Icarus bench: start before bias_ok runs once. At ss_cold a first run released rst_n while vddd was still rising and the down-shifter passed a false bias_ok (doc/failures.md 16): the bench releases rst_n once vddd is up. Both rail orders (make rail-orders, tt, extraction, doc/records.md): code 13, 451.3 kHz, 59 cycles in each order. With vdda up and vddd down the level shifters drew 4.8 mA from vdda (doc/failures.md 40); one detector (cells/vdddsense.spice) now holds the 13 shifters (y low, footers off) while vddd is down: vdda 1.476 mA against 4.855 mA before (scratch probe, tt, extraction core); shifter deck (benches/blocks/lvlshift.sp) at every corner and crossing 0.09-0.55 nA from vdda with vddd down, the detector 0.06-14.2 nA with vddd up; vdda-first cal at tt code 13, 451.286 kHz, 59 cycles (doc/failures.md 60-63, commit f8c1478)
   * - D8
     - the live filter followed the search; restarts undefined
     - rtl/tokbiq_cal.sv: core code 16 until done, loaded in one step; start edge-triggered, ignored while busy; rst_n to idle. tests/rtl/tb_tokbiq_cal.sv; loop bench at codes 0 and 31
     - Icarus: failures 0, reset_unknowns 0, done 59 cycles after the accepted start; planted decision swap caught (606 failures). The co-simulated logic starts from a random state (Verilator random reset mode 2, fixed seed 1, rtl/tokbiq_cal_cosim_init.cpp): make cosim-start (in make test) gives start words 0x79e5 and 0x1965 for seeds 1 and 2 and the reset word 0x0610 after the first clock edge (doc/failures.md 62). rst_n reloads code 16 rather than keeping the last loaded code (a register with no reset would be unknown after power-up)
   * - D9
     - window through different shifters
     - rst and run through identical shifters and identical switch drivers in the replica; cal bench window_ns
     - 999.99 / 1000.28 / 1000.28 / 999.99 ns at tt / ss_cold / ss_hot / ff_cold (8 T = 1000 ns; signoff run)
   * - D10
     - trim range off-centre
     - cal bench code at every corner (signoff run)
     - codes 13 / 4 / 3 / 27 at tt / ss_cold / ss_hot / ff_cold on the extraction; untrimmed 353.6-539.2 kHz; range_err never set. 3 codes spare below ss_hot and 4 above ff_cold, against the architecture's 4 at each end (signoff/pending spare_codes)
   * - D11
     - f0 error budget
     - f0_cal at every corner, f0_cal_mismatch (8 samples)
     - every corner within +-2% (451.3-459.4 kHz); 8 samples 448.7-453.7 kHz (signoff run, extraction core)
   * - D12
     - verification time
     - cal bench prints tran_s (wall time of one calibration transient)
     - cal run 1 on KLU (doc/failures.md 37-39); the bench prints its processor time, tran_cpu_s: 195.6 / 206.4 / 187.8 / 200.6 s at the four corners in the clean CI run at 30e5c13 (wall time 292-329 s with the sign-off's other runs on the 8 cores), within the 4 minutes; the samples 196-214 s, but three samples 371-399 s, where KLU stopped and Sparse ran the transient again
   * - D13
     - stability budget only at tt
     - loop bench at every corner
     - 60.8 / 63.9 / 62.5 / 58.9 deg over the four corners (tt, ss_hot, ff_cold in the clean CI run at 6496ffa, ss_cold from signoff sim at 51ce566; schematic core), above 45 deg and above the architecture's 55 deg at tt, with the Miller nulling resistor set per OTRA (doc/failures.md 71; 53.1 / 55.6 / 55.5 / 50.3 deg before)
   * - D14
     - noise budget
     - noise bench, .noise estimate
     - 413 / - / 459 / 355 uVrms at tt / ss_cold / ss_hot / ff_cold against the 80 uVrms stretch row (clean CI run at ffba0e1, schematic core; at ss_cold the .noise run lost its operating point at code 7, 420 uVrms in the clean CI run at 249fa79); stretch, open (signoff/pending noise_stretch)
   * - D15
     - the same mismatch sample in both cal runs
     - cal bench prints drawn_rsh_run1/run2 (sheet-resistance draw of one replica resistor)
     - both runs print the same draw of a replica resistor and of a core resistor (R5's first unit) at every corner and sample, and the bench fails where they differ (signoff run; review R18)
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
   * - R5
     - the threshold still settling during the search; R_rep loaded the vmid filter; bias_ok a level detector
     - cells/refbuf.spice: one stiff node vref (a flipped-follower buffer from vmidf) feeds R_rep and the threshold divider, whose ratio cancels the buffer's offset; the threshold on its own array at the replica's code behind a divider of about 10 kohm. Cal bench prints strobe_vth_ratio1-5 against rest_vth_ratio, strobe1_vth_err_pct and strobe_vth_err_max_pct; block deck benches/blocks/replica_tau.sp (strobe<k>_vth_over_vref, vth_err_after_step_pct) and benches/blocks/refbuf.sp (loop gain, output impedance, start-up)
     - vth/vref within 0.033% of its rest value at every strobe, corner and sample (first strobe -0.0054 / -0.0277 / -0.0329 / -0.0046% at tt / ss_cold / ss_hot / ff_cold), against 0.1% (signoff run, cal bench, extraction core); refbuf deck: vref within 0.1% by the end of the 1 us supply ramp, phase margin 86-106 deg at every corner and crossing (doc/crossings.md at 03d921e)
   * - R6
     - the replica array's off branches floated and the first window differed from later ones
     - cells/carray.spice: each off unit's plates shorted by an NMOS to top, on kb (no charge, no load); benches/blocks/replica_tau.sp prints first_window_shift_mv (window 1 after 6 us of reset against the mean of windows 2-4)
     - first_window_shift_mv 0.054 / -0.022 / 0.0005 / -0.0003 mV at tt / ss_cold / ss_hot / ff_cold, -0.23 mV at x_ss_bcs and within 0.04 mV at the other crossings (doc/crossings.md at fa4f41a, replica_tau, schematic), against 23-26 mV before the fix
   * - R7
     - the comparator saw unequal, code-dependent input loads while its deck loaded both alike
     - benches/blocks/comparator.sp loads both inputs as the top does: each on a replica array with the core's unit cell at the same code (0 and 31, two comparators on one clock), the threshold side behind the divider's 9.8 kohm, common mode 0.83 V; prints kick_diff, kick_cm at both codes. What it showed (1.19-2.17 mV after the decision: the latch's common-mode kick, decaying through unequal resistances) is fixed in cells/comparator.spice: a PMOS preamplifier (the same 200u x 1u pair on rppd loads, in saturation, cut once the latch decides) ahead of a StrongARM latch that starts about 2 ns later, equalisers in reset, and 80u/1u MOS capacitors on each input that keep vrep's load for the replica's target (doc/failures.md 36, 50-53). It was reverted once when cal_ripple timed out, and restored when that slowness was traced to KLU on the shifters' detector lines, not to the comparator (doc/failures.md 54-55)
     - tools/simblock benches/blocks/comparator.sp at tt / ss_cold / ss_hot / ff_cold (schematic, run on the restored cell over 03d921e's other cells): kick_diff 0.066 / 0.058 / 0.048 / 0.085 mV and 0.036 / 0.032 / 0.026 / 0.047 mV at code 31, against 0.5 mV (1.62 / 1.77 / 1.19 / 2.17 with the cell without preamplifier); decisions right and held; t_decide 10.3 / 10.2 / 15.2 / 6.9 ns; at the four crossings kick_diff 0.055-0.091 mV, every run passing (doc/crossings.md at fa4f41a). cal_ripple with it (signoff sim at 0b7b5c9, schematic): code shift 0 / 0 / 1 / 0 LSB and 59 cycles at every corner
   * - R8
     - replica unit capacitor not the core's; stale size comments
     - cells/replica.spice: both replica arrays take the core's parameter cn (14.4 pF: the core's unit cell, 13.58 um a side, 279 fF); comments on otra.spice, core.spice, replica.spice brought to the present sizes; benches/blocks/carray_cap.sp measures the core's and the replica's arrays on that cell
     - the replica's arrays are the core's unit cell (parameter cn); the search lands on the ac bench's centring code at every corner on the extraction (signoff run)
   * - R9
     - cascode mirrors with 24 mV of margin at ss_cold; block decks on an ideal vcasp
     - cells/bias.spice as a cascoded distribution, vcasn raised; benches/blocks/otra_casc.sp prints Vds - Vdsat of every cascode and cascoded device of the OTRA and the bias block, at rest and with o at vmid +- 0.5 V; otra_frozen, otra_casc and bias_op biased from the bias cell
     - at rest every cascode and cascoded device of the OTRA and the bias block keeps 116 mV or more at ss_cold (24 mV in the flipped-follower cell) and 51 mV or more at every sign-off corner (ss_hot, xiabc) (doc/crossings.md at 03d921e, otra_casc, schematic); with the output swung to vmid +- 0.5 V, at ss_hot xiabc leaves saturation by 19 mV (o at vmid - 0.5 V) while xmnmc and xsabc keep 14 mV (o at vmid + 0.5 V), and the cascodes on the output gates leave saturation at the crossing x_ff_hot, where the OTRA's R0 is 3.33 Mohm, above the architecture's 3 Mohm floor (benches/blocks/crossings.notes)
   * - R10
     - the code passed through 31 at done; hp kicked 0.45 V
     - cells/coderetime.spice: one retiming point in the vdda domain (latches transparent at rest, closed while any bit is on its way), drivers scaled to their loads; benches/blocks/coderetime.sp prints the skew at the switches; cal bench run 3 loads the settled code from code 16 and prints load_settle_<out>_us (to within 5 mV) and load_kick_<out>_mv for lp, bp, hp, o1, o2
     - skew at the switches 0.20 / 0.20 / 0.27 / 0.15 ns for 16 to 15 (coderetime deck, doc/crossings.md); no intermediate code passes. Cal bench run 3 (signoff run, extraction core): settled to 5 mV within 2.5-5.1 us of the load at every corner and sample; the largest kick is on hp, 0.93 / 0.27 / 0.26 / 1.07 V (16 to 13 / 4 / 3 / 27), lp 37-122 mV, bp 41-138 mV; it is a datasheet figure (architecture, "After the first circuit"), with no limit in the specification. Not bounded yet: the cause is the charge that Cx's newly switched units take through OTRA1's Miller loop (doc/failures.md 43, one attempt reverted; signoff/pending code_load_kick)
   * - R11
     - bias_ok undershot to -0.44 V at its rise
     - cells/lvldown.spice: pull-down cascoded under a vddd gate and 25 fF on the inner node; a weak pull-down on the input, gated by vddd; benches/blocks/lvldown.sp prints y_below_vss_mv and y_above_vddd_mv
     - the output stays within 20-43 mV below vss and 47-63 mV above vddd at its edges at every corner and crossing (doc/crossings.md, lvldown), against -0.44 V before
   * - R12
     - trim range off centre; search one code off the AC centring code
     - replica target (cells/replica.spice lrep) set on the drawn core's extraction; cal bench code against the ac bench's centring code at every corner; signoff/pending rows cal_centring and spare_codes
     - the replica's target set on the extraction (doc/failures.md 34): the search settles on the ac bench's centring code at every corner (13 / 4 / 3 / 27) and all 8 samples on code 13 (signoff run); 3 codes spare below ss_hot and 4 above ff_cold (signoff/pending spare_codes)
   * - R13
     - wire loads missing on the OTRA's high-impedance and bias nodes, the bias lines and the array wells
     - the core is drawn and extracted (layout/core.tcl, signoff/core.toml): its wiring, the OTRAs' internal nodes and the trim switches' wells come from the extraction, and the core's cells carry no estimate. Outside it, cells/tokbiq.spice puts 60 fF on each bias line (vcasn, vcasp, ib1-ib3) and 100 fF on each code line, and cells/replica.spice estimates its own wiring and its arrays' wells
     - the sign-off's ac, cal and psrr benches run on the extracted core (signoff/tokbiq.toml, the core listed with its layout); the other benches on the schematic core with the top's estimates
   * - R14
     - the pins had no next stage
     - every filter bench and the cal bench load lp, bp and hp with 10 kohm to mid-rail and 2 pF (benches/lib/coretb.py, caltb.py); stated in the README
     - every figure in the README's table is with that load
   * - R15
     - the code reached the core from ideal sources in ac, psrr, thd, noise and loop
     - benches/lib/coretb.py: the code through the kit's sg13g2 buffers on vddd and the level shifters and retiming cell, as in the cal bench's AC run; psrr run 3 shows the 50 mV, 455 kHz tone on vdda in a transient (bp_psrr_tran_db) beside the AC figure (bp_psrr_db)
     - bp_psrr_db and bp_psrr_tran_db agree to 0.02 dB at every corner: 32.8 / 31.0 / 33.0 / 34.4 dB (signoff run, extraction core); bp_psrr_track_db 6.8-7.5 dB with vmid following vdda/2, reported
   * - R16
     - the output followers' stability shown outside CI only
     - loop bench: each OTRA at codes 0, centring and 31, both followers with the pin load, and the replica's reference buffer (pm_follower_deg, gm_follower_db, pm_refbuf_deg, gm_refbuf_db) at every corner; the row otra_pm gates the OTRAs
     - followers with the pin load: 55.1 / 59.7 / 58.9 / 51.1 deg, gain margin 17.9 / 20.7 / 19.2 / 16.7 dB; reference buffer 75.3 / 82.0 / 83.2 / 66.2 deg, 30.0 / 31.5 / 31.7 / 28.3 dB; the OTRAs 53.1 / 55.6 / 55.5 / 50.3 deg (signoff run, schematic)
   * - R17
     - cycles counted from bias_ok's last rise before done
     - cal bench counts done_cycles from the later of the start edge and bias_ok's first rise after reset (caltb.parse_transient, tests/test_cal_measures.py); cal_ripple's quiet run raises start after bias_ok has settled
     - 59 cycles at every corner, sample and rippled run (signoff run), against 64
   * - R18
     - the same-draw check gated nothing and compared a replica device only
     - caltb.same_draw fails the bench when drawn_rsh or drawn_rsh_core (R_rep's first unit and R5's first unit in the core, found by their ends in the netlist) differ between the runs; tests in tests/test_cal_measures.py
     - both draws equal in both runs at every corner and sample (signoff run)
   * - R19
     - copies of the centring search and of the centre-and-Q measurement
     - one centring search (benches/lib/coretb.py, nearest code, used by ac, psrr, thd, noise, loop and the core's own ac bench) and one centre-and-Q measurement; tests/test_centring.py has unequal distances in both orders
     - make test (tests/test_centring.py: the nearest code with unequal distances in both orders, the search's codes, the interpolated code against a known answer and with the bounds swapped)
   * - R20
     - a start pulse shorter than one clock period is lost (a 60 ns pulse between clk edges left busy and done low and code 16 after 70 cycles)
     - rtl/tokbiq_cal.sv: the start pin toggles a flop clocked by the pin itself, and the toggle passes the 2-flop synchroniser; logic bench (benches/logic/tb_logic.sv) cases: 60 ns pulses after the rising and after the falling clk edge and 20 ns pulses in each half period, and pulses of 5 to 60 ns in the sweep's runs; a start edge while busy, in the confirm cycle and in busy's last cycle (ignored: edges seen in the two cycles after busy falls are ones that came while busy). In the co-simulation the toggle flop, clocked by the pin alone, kept its random start state under a reset held low from t = 0 and started a search with no start edge: the co-simulation's wrapper (rtl/tokbiq_cal_wrap.sv) lets the reset fall at the first clk edge; tests/test_cosim_start.py fails a library whose busy rises before the start pin's first edge (doc/failures.md 77)
     - logic.failures 0 over 344 cases and 351 runs, done within 60 cycles of the later of start and bias_ok in every run (logic bench, the clean CI run at 5db9e36). Without the two-cycle blanking (a scratch copy) the bench fails the two start-while-busy cases in the confirm and load cycles: the edge started a second calibration. make test (test_cosim_start: no search before the start edge, both seeds); cal_ripple's late-start run done 60 cycles after its start edge at every corner (5db9e36)
   * - R21
     - bias_ok falling during a search is ignored: the result still loads with done high and range_err low
     - rtl/tokbiq_cal.sv: bias_ok low (synchronised) in any search cycle aborts the search with no load, done low, the request kept; a confirm cycle after the last decision lets the synchroniser show bias_ok at the last decision edge before the load, so a fall in bit 0's hold or strobe cycle is caught (done at the 60th edge, was 59). Logic bench cases: bias_ok falling in bit 4's, bit 2's and bit 0's charge, bit 0's hold and strobe cycles (no load, a new search once bias_ok is back, on the right code), and in the cycle after the last decision (loaded as decided: every decision was made with bias_ok up); planted fault logic_abort_drops_request (the abort drops the request) must fail logic_bench
     - logic.failures 0 (logic bench, the clean CI run at 5db9e36). The first cut (no confirm cycle) loaded the result as good after a fall in bit 0's strobe cycle (the logic bench's case, 11 failures with the start-while-busy case of R20; doc/failures.md 72)
   * - C1
     - the repairs were aimed at the OTRA that the same order replaced, and the range centred before kappa was final
     - order of the work: the OTRA first against the frozen block deck (benches/blocks/otra_frozen.sp), three attempts (doc/failures.md 25-27), then the repairs on the cell kept, the replica's unit cell and target, the drawing, the range centring last on the extraction
     - both cells' block-deck figures at the four corners in doc/failures.md 27; the specified structure kept (current-differencing input of cross-coupled mirrors, Miller-compensated common-source stage, class-AB push-pull output)
   * - C2
     - the threshold cannot settle within the cycle count; a buffer driving R_rep alone adds its offset
     - as R5: one stiff node vref for R_rep and the divider; loop bench pm_refbuf_deg; refbuf block deck (output impedance, start-up)
     - as R5; loop bench: reference buffer 75.3 / 82.0 / 83.2 / 66.2 deg, gain margin 30.0 / 31.5 / 31.7 / 28.3 dB (signoff run, schematic)
   * - C3
     - off units tied to vss or AC ground would disable the replica's trim or load js2
     - off units' plates shorted by a switch from the branch node to top, on kb (cells/carray.spice); replica_tau first window; ac bench Q at codes 0 and 31
     - replica_tau first window as R6; ac bench Q at codes 0 and 31: 1.879-1.986 and 2.013-2.145 over the corners (signoff run, extraction)
   * - C4
     - a push-pull follower cannot swing at ss_cold; a second inverting stage makes Cx positive feedback
     - cells/otra.spice: the push-pull is the common-source stage, driven from z with class-AB control that tracks vdda; otra_frozen swing into 6 kohm at ss_cold; loop bench at every corner
     - output at +-0.5 V into 6 kohm within 3.5 mV at every sign-off corner (doc/failures.md 27); loop bench 53.1 / 55.6 / 55.5 / 50.3 deg (signoff run)
   * - C5
     - skew passes through 31 or 0; rst_n reloads code 16
     - as R10 for the skew and the settling after the load. rst_n keeps the last loaded code: rtl/tokbiq_cal.sv has a power-on reset por_n, the only one that sets core code 16; rst_n returns the search to idle and leaves the code. Logic bench cases: rst_n after a completed calibration (code 9, and code 0 with range_err) keeps the code, por_n then returns it to 16; rst_n in mid-search (7 and 30 cycles after busy rose, in the confirm cycle) keeps the last loaded code; the reset test (benches/logic/tb_reset.sv) with por_n and with rst_n alone after a calibration
     - as R10; logic.failures 0 and logic.reset_unknowns 0 (logic bench, the clean CI run at 5db9e36). The benches' one reset pin drives both resets (rtl/tokbiq_cal_wrap.sv): a power-up, not a reset after a calibration; the logic bench drives the two apart
   * - E1
     - in reset four comparator nodes (ltm, tm, tail, ltail) are held only by off devices: no operating point of the analog top at ss_cold without a node shunt
     - cells/comparator.spice: tm, tail, ltail reset to vss on clkb, ltm to vdda on clk, and the SR latch's stack nodes on vss (doc/failures.md 57); comparator deck and comparator_offset deck at the four corners, before and after; the operating point of the analog top with node shunts of 1 and 10 Tohm, every node compared (tt code 15), and from its solved point with none (ss_cold code 6); the sign-off's searches on one solver with no other try; the cal bench over sixteen more mismatch draws (``make cal-draws``, doc/records.md)
     - every figure of both comparator decks passes at every corner (kickback 0.052-0.088 mV against 0.5 mV; offset and hysteresis within one 0.125 mV step; decision 7.0-15.8 ns); no node moves by more than 6.7 mV without a shunt from the solved point: no node lacks a DC path. Open: from a start ngspice still needs a node shunt (1 Gohm in the operating-point decks, 1 Tohm in the rippled runs; signoff/pending node_shunt); of the sixteen more draws 13 calibrate on code 13 (448.2-454.2 kHz) and 3 stop on "timestep too small", two on the supply ramp at vmid as before the fix (doc/records.md; signoff/pending cal_draws)
   * - E2
     - band-pass noise is set by the OTRAs' current sources, not by the resistors
     - noise bench at every corner (the .noise estimate); each OTRA's share from the noise run of the core at tt, code 13 (the review's deck)
     - open, scheduled after the specification is complete: figures on signoff/pending noise_stretch (the stretch row asks 80 uVrms)
   * - E3
     - the code load kicks HP by about 1 V: each Cx unit that turns on takes charge from OTRA1's Miller node
     - cal bench run 3: kick and settling after the load at every corner
     - open, scheduled after the specification is complete: figures on signoff/pending code_load_kick
   * - E4
     - supply rejection stands 1.5 dB above its 30 dB at ss_cold: the trim switches' gate coupling sets it
     - psrr bench at every corner (extraction); loop bench; cal bench run 3
     - open, scheduled after the specification is complete: bp_psrr_db 33.5 / 31.5 / 33.9 / 35.1 dB at tt / ss_cold / ss_hot / ff_cold (README results table, the run named there)
   * - S1
     - datasheet: a held code's drift with temperature unsaid; vmid given as vdda / 2
     - doc/datasheet.md sections 1 and 5 (item 8), pin table
     - +-4% at the last calibration's temperature; vmid 1.5 V, as in every bench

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
