# Tokbiq: self-calibrating 455 kHz universal biquad (IHP SG13G2)

Datasheet for the engineer who integrates the IP. Every figure names its source (the drawn core's
**extraction** inside the schematic analog top, the **schematic**, or the real-number **model**) and
the run that made it. Runs named here:

- **CI 5db9e36**: the clean CI run (`.ci/run` on a clean clone, empty HOME, 8 cores) at commit
  5db9e36: `signoff run` on signoff/tokbiq.toml and signoff/core.toml, both SIGNOFF PASS. Its values
  are the sign-off's own (spec/values.csv of each configuration); the results table of section 6 is
  generated from them by tools/datasheet_tables.py, the other figures are read from its run
  folders' logs (build/signoff/tokbiq/spec/BENCH/CORNER/command.log).
- **records**: the make targets outside CI, recorded in doc/records.md with their commits
  (`make model-map`, `make model-thd`, `make model-cal-draws`, `make cal-draws`, `make
  ripple-phases`, `make rail-orders`).

Corners (the specification's, locked): tt 3.3 V 27 C, vddd 1.2 V; ss_cold 3.0 V -40 C, 1.08 V;
ss_hot 3.0 V 85 C, 1.08 V; ff_cold 3.6 V -40 C, 1.32 V. Figures over corners are given in that
order, or as min / typ (tt) / max.

## 1. What it is

Three operational transresistance amplifiers (OTRAs) in the differentiator-based signal-flow-graph
biquad of "A class of differentiator-based multifunction biquad filters using OTRAs" (Pandey et
al., Advances in Electrical and Electronic Engineering, 2020; topology of Fig. 8(a)) give
simultaneous low-pass, band-pass and high-pass outputs at Q = 2 about a centre of 455 kHz, on
sg13_hv devices from a 3.0-3.6 V analog rail. The filter's two differentiator capacitors and the
summer's slow-down capacitor are 5-bit binary trim arrays on one code. At power-up a
successive-approximation search (rtl/tokbiq_cal.sv, on the 1.08-1.32 V logic rail, 8 MHz) trims a
replica RC against eight clock periods and loads the result into the arrays in one step, so that
the band-pass centre lands within +-4% of 455 kHz at every corner.

| | |
|---|---|
| outputs | LP, BP (inverting), HP (inverting), about vmid |
| centre after calibration | 455 kHz +-4% at the temperature of the last calibration (specification); see sections 5 and 6 |
| Q (band-pass) | 2 (1.8-2.2 specified) |
| supplies | vdda 3.0-3.6 V, vddd 1.08-1.32 V, one ground vss |
| analog power | 4.55 mW at tt, 1380 uA from 3.3 V (schematic, CI 5db9e36; at most 6.6 mW specified) |
| trim | 5 bits, C(code) = (38 + code) units: 1.3-2.3% of f0 a code (model map, records) |
| calibration | 60 clock cycles (7.5 us at 8 MHz) from the later of the start edge and bias_ok |
| logic | 237 standard cells (36 flops) of sg13g2_stdcell, 3603 um2 of cells (the flow bench's placement, CI 5db9e36) |
| drawn core | 280,850 um2 (the filter core; the rest of the analog top is not drawn) |

## 2. Block diagram

```
                      vdda 3.0-3.6 V                                 vddd 1.08-1.32 V
   in ──►┌──────────────────── core (drawn) ─────────────────────────────────┐
         │ OTRA1 (sum) ─► LP ─┬─ Rs ─ C2[k] ─► OTRA2 ─► BP                   │
         │   ▲  R3, Cx[k]     └─ RC ladder (2 poles near 3 f0) ─► outbuf ────├──► lp
         │   │  (OTRA1's Miller) BP ─► Rs ─┬─ C1[k] ─► OTRA3 ─► HP ──────────├──► hp
         │   │  R5 ◄── BP, R2              └─ (js1) ─► outbuf ───────────────├──► bp
         │   └──────── R4 ◄── HP, R1                                         │
         └──────────────▲───────────────▲────────────────────────────────────┘
                        │ k, kb (vdda)  │ ib1-3, vcasn, vcasp
             coderetime ┤ (one retiming point)
   iref ─► bias ────────┼───────────────┘      ┌──────────────────────────┐
            │ bias_ok ──┼──► lvldown ─────────►│ tokbiq_cal (SAR, 8 MHz)  │◄─ clk por_n rst_n start
   vmid ─► replica ─────┼─ vmidf ─► bias       │                          │──► busy done range_err
            refbuf ─► vref ─► R_rep, C_rep[r]  │                          │──► core_code[4:0]
                      └─► vth = 12/19 vref     │ core_code, rep_code,     │
            vrep, vth ─► comparator ─ cmp_out ►│ rep_rst, rep_run, cmp_clk│
                        ▲ lvlshift x13 ◄────────│                          │
                                                └──────────────────────────┘
```

Logic reaches the analog side only through level shifters (lvlshift, 13) and comes back only
through down-shifters (the comparator's own output and lvldown for bias_ok). A vddd-presence
detector holds every shifter in a defined state while vddd is down.

## 3. Pins

| pin | rail | direction | level | meaning |
|---|---|---|---|---|
| in | vdda | analog in | about vmid, 200 mV peak for the THD row | filter input, referred to vmid |
| lp | vdda | analog out | about vmid | low-pass output (through a follower) |
| bp | vdda | analog out | about vmid | band-pass output, inverting (through a follower) |
| hp | vdda | analog out | about vmid | high-pass output, inverting (OTRA3's output) |
| vmid | vdda | analog in | 1.5 V at every supply, quiet (every figure here is taken at 1.5 V) | mid-rail reference of the OTRAs' virtual grounds and of the replica |
| iref | vdda | current in | 10 uA into the pin | bias reference current |
| vdda | - | supply | 3.0-3.6 V | analog supply |
| vddd | - | supply | 1.08-1.32 V | logic supply |
| vss | - | ground | 0 V | the one ground |
| clk | vddd | in | CMOS | 8 MHz calibration clock (125 ns; the charge window is 8 periods) |
| por_n | vddd | in, asserted asynchronously | active low | power-on reset: search to idle, core code 16; release from a clk-domain register (below) |
| rst_n | vddd | in, asserted asynchronously | active low | reset: search to idle, the last loaded core code kept; release as por_n |
| start | vddd | in, asynchronous | rising edge | requests a calibration; any pulse width the toggle flop takes |
| busy | vddd | out | CMOS | a search is running |
| done | vddd | out | CMOS | the last search completed and its code is loaded |
| range_err | vddd | out | CMOS | the loaded code is 0 or 31 (455 kHz may lie past the range) |
| core_code[4:0] | vddd | out | CMOS | the loaded trim code (status) |

Internal nets between the logic and the analog top (not pins of the IP): rep_code[4:0], rep_rst,
rep_run, cmp_clk (logic to analog, shifted up), cmp_out and bias_ok (analog to logic, shifted down).

Timing of the logic pins as the flow bench assumes them (benches/flow/tokbiq_cal.sdc; 8 MHz, slow
and fast sg13g2_stdcell corners with a 5% derate): por_n and rst_n are released from the host's own
clk-domain register within 25 ns of the clk edge (their release is timed for recovery and removal
at every clk-domain flop); busy, done and range_err are read by the host on its clk, 25 ns left to
it; clk and start are driven by a sg13g2_buf_4, the other inputs by a sg13g2_buf_1. start is
asynchronous to clk (a clock group of its own).

## 4. Pin load assumed

Every figure here is taken with each of lp, bp and hp loaded by the next IF stage: 10 kohm to the
mid-rail reference and 2 pF (benches/lib/coretb.py and caltb.py, PIN_LOAD). The input is driven
from 50 ohm referred to vmid. The output logic pins of the flow bench drive 22 fF each (a level
shifter's input, benches/flow/tokbiq_cal.sdc).

## 5. Calibration: sequence and timing

1. **Power-up.** Either rail may come first. Hold por_n (and rst_n) low until vddd is up; the
   benches release them 0.1 us after vddd reaches its level. por_n low sets core code 16 and the
   search to idle; with vddd down the level shifters are held by the vddd-presence detector, so
   nothing draws through-current from vdda.
2. **bias_ok.** The analog side says it is up (iref present, vdda up, the filtered vmid above about
   1.3 V: 1.185-1.345 V over the corners, and vdda above 2.375-2.672 V; tools/simblock
   benches/blocks/bias_op.sp, schematic, doc/crossings.md at b69dbb5) on bias_ok, an internal net
   that the search synchronises with two flops. In the cal bench (vddd ramped over 0-1 us, vdda,
   vmid and iref over 1-3 us) it rose at 2.94 / 3.07 / 3.13 / 2.77 us at tt / ss_cold / ss_hot /
   ff_cold (extraction core, CI 5db9e36).
3. **start.** A rising edge requests a calibration. It is caught by a flop clocked by the pin itself,
   so a pulse shorter than a clock period is not lost (review R20: 20 ns and 60 ns pulses are cases
   of the logic bench). An edge before bias_ok is remembered and the search begins once bias_ok is
   high (review R2). An edge while busy, or in the two cycles after busy falls, is ignored; a start
   held high is one edge. Two rising edges with no rising clk edge between them toggle the flop
   there and back before it is sampled and count as none (read from the RTL; the logic bench has no
   case of it): drive start from a flop, one rising edge a request.
4. **Search.** Five bits, MSB first, 11 cycles each: reset (replica shorted), 8 cycles of charge
   (the window, 8 T = 1 us), hold, strobe and decide. busy is high throughout; core_code holds its
   previous value (16 after power-up). done rises on the 60th rising clk edge after the start pin's
   edge (2 synchroniser + 1 accept + 55 search + 1 confirm + 1 load): 60 cycles from the later of
   start and bias_ok in every cal run at every corner and mismatch sample (done at 10.40 / 10.52 /
   10.52 / 10.15 us from power-up, extraction core) and in the rippled runs (schematic core), CI
   5db9e36; at most 60 over the logic bench's 351 runs (RTL and model); at most 64 specified.
5. **bias_ok falling during a search** (before the last decision) aborts it: no load, done low,
   busy low within four cycles, and the search restarts from the MSB once bias_ok is back (review
   R21). A fall after the last decision leaves a result decided with the analog side up; it is
   loaded.
6. **Load and settling.** At done the core takes the whole code in one step through one retiming
   point in the vdda domain. The outputs kick and settle (cal bench run 3, extraction core, CI
   5db9e36; at tt / ss_cold / ss_hot / ff_cold): largest kick at hp 1017 / 251 / 251 / 1303 mV, at lp
   118 / 37 / 37 / 102 mV, at bp 135 / 43 / 41 / 117 mV; settled to within 5 mV after 4.2-4.7 /
   2.9-3.4 / 2.6-3.2 / 4.1-4.6 us (the three outputs). Treat the outputs as valid about 5 us after
   done. These figures have no limit in the specification; the kick stands open on signoff/pending
   (code_load_kick).
7. **range_err** is high when the loaded code is 0 or 31: the centre may then lie outside +-4%.
8. **rst_n** at any time returns the search to idle and keeps the last loaded code (review C5);
   only por_n sets code 16. A new start recalibrates. The loaded code is held until the next
   calibration, so the centre then moves with temperature: at a held code it falls about 4% from
   -40 to 85 C (codes 0 and 31, ss_cold against ss_hot, section 6). The +-4% holds at the
   temperature of the last calibration. A code found at -40 C and held to 85 C leaves the +-4%
   window at the fast corner (code 27 held at 85 C: 435.4 kHz at 3.0 V, 436.0 kHz at 3.6 V; the ac
   bench's deck at code 27 from ff_cold re-run at 85 C, extraction core, a single run at 20a11d7
   outside the sign-off), so the host issues a new start after a large change of temperature.

The calibration transient at tt (extraction core, the cal bench's run 1 deck re-run by
tools/plots.py at ac3828e). The core code drawn there is the logic's output pins; at done their
bits change about 10 ps apart (16 to 29 to 13 in the saved points), which the retiming point takes
in on one edge:

![calibration transient](plot_cal.png)

## 6. Results

Each row of the sign-off (the specification's locked rows, then the project's own), generated from
the values of CI 5db9e36 by tools/datasheet_tables.py (`make datasheet-tables`): min / typ (tt) / max
over the corners and samples the row was run at, its limit, its source and whether the values meet
it. The source column says extraction where the bench simulates the drawn core's extraction inside
the schematic analog top; the sign-off's own table in the CI log says "on the schematic" for those
rows too, because the analog top's other blocks stay schematics.

<!-- BEGIN tools/datasheet_tables.py: generated, do not edit by hand -->
GENERATED by tools/datasheet_tables.py (`make datasheet-tables`); do not edit by hand.

Values of the clean CI run at 5db9e36 (CI 5db9e36): build/signoff/tokbiq/spec/values.csv (written 2026-12-26 20:41 UTC) and build/signoff/core/spec/values.csv (written 2026-12-26 20:08 UTC). Rows and limits: signoff/tokbiq.toml, signoff/core.toml and the files they include; open rows: signoff/pending. Tree at commit 5db9e36+changes when generated.

**Sign-off results**

min, typ and max are the least value, the value at tt and the greatest value over every corner and sample that the values file holds for the row (the parameter says which). Source: extraction where the row's bench simulates the drawn core's extraction (the analog top's other blocks stay schematics), schematic where it simulates schematics only, model for the rows that judge the real-number model, and the RTL for the logic bench and the flow. Status compares the values shown with the limit shown; the sign-off's own verdict is in its log.

| parameter | min | typ (tt) | max | unit | limit | source | status |
|---|---|---|---|---|---|---|---|
| Band-pass centre frequency after calibration, typical corner (main function) (tokbiq:f0_cal_tt; tt) | 451.021 | 451.021 | 451.021 | kHz | 436.8 to 473.2 | extraction | met |
| Band-pass centre frequency after calibration, every corner (tokbiq:f0_cal; 4 corners) | 451.021 | 451.021 | 459.225 | kHz | 436.8 to 473.2 | extraction | met |
| Band-pass centre frequency after calibration, fixed-seed mismatch samples (tokbiq:f0_cal_mismatch; 8 samples at tt) | 448.94 | - | 454.31 | kHz | 436.8 to 473.2 | extraction | met |
| Band-pass centre frequency after calibration within +-2% (stretch) (tokbiq:f0_cal_2pct; 4 corners) | 451.021 | 451.021 | 459.225 | kHz | 445.9 to 464.1 | extraction | met (stretch) |
| Band-pass centre frequency at the middle trim code, before calibration (reported spread) (tokbiq:f0_untrimmed; 4 corners) | 353.321 | 432.413 | 538.968 | kHz | none (reported) | extraction | reported |
| Clock cycles from calibration start to done, with supply ripple (tokbiq:cal_done_cycles; 4 corners) | 60.0 | 60.0 | 60.0 | cycles | <= 64 | schematic | met |
| Settled code with supply ripple against the quiet-rail code (tokbiq:cal_code_shift; 4 corners) | 0.0 | 0.0 | 0.0 | LSB | <= 1 | schematic | met |
| 50 mV 455 kHz supply tone at the band-pass output, below in-band gain (tokbiq:psrr_bp; 4 corners) | 31.5235 | 33.5003 | 35.1024 | dB | >= 30 | extraction | met |
| Band-pass Q (tokbiq:q_bp; 4 corners) | 1.9047 | 1.9847 | 2.0672 | - | 1.8 to 2.2 | extraction | met |
| Low-pass THD, 200 mV peak 50 kHz input (tokbiq:thd_lp; 4 corners) | 0.03044 | 0.03832 | 0.04212 | % | <= 1 | schematic | met |
| Analog supply power (tokbiq:power; tt) | 4.5536 | 4.5536 | 4.5536 | mW | <= 6.6 | schematic | met |
| Phase margin of each OTRA inside the closed filter (worst) (tokbiq:otra_pm; 4 corners) | 58.911 | 60.792 | 63.866 | deg | >= 45 | schematic | met |
| Gain margin of each OTRA inside the closed filter (worst) (tokbiq:otra_gm; 4 corners) | 16.412 | 17.668 | 18.756 | dB | >= 10 | schematic | met |
| Band-pass output noise 100 kHz to 1 MHz, estimate from .noise (stretch) (tokbiq:noise_bp; 4 corners) | 354.719 | 412.55 | 458.285 | uVrms | <= 80 | schematic | unmet (stretch) |
| Model band-pass centre frequency against the transistors (tokbiq:model_f0; 4 corners) | 0.8011 | 0.8796 | 0.9741 | % | <= 2 | model | met |
| Failures of the self-checking logic bench around the model (tokbiq:logic_bench; tt) | 0.0 | 0.0 | 0.0 | - | <= 0 | RTL and model (Icarus) | met |
| Unknown outputs after reset in Icarus (tokbiq:logic_reset; tt) | 0.0 | 0.0 | 0.0 | - | <= 0 | RTL and model (Icarus) | met |
| Routing violations after the stock OpenROAD flow (tokbiq:flow_violations; tt) | 0.0 | 0.0 | 0.0 | - | <= 0 | RTL through the OpenROAD flow | met |
| Worst setup slack, slow corner, 5% derate (tokbiq:flow_setup_slow; tt) | 61.0575 | 61.0575 | 61.0575 | ns | >= 0 | RTL through the OpenROAD flow | met |
| Worst hold slack, slow corner, 5% derate (tokbiq:flow_hold_slow; tt) | 0.3799 | 0.3799 | 0.3799 | ns | >= 0 | RTL through the OpenROAD flow | met |
| Worst setup slack, fast corner, 5% derate (tokbiq:flow_setup_fast; tt) | 61.6068 | 61.6068 | 61.6068 | ns | >= 0 | RTL through the OpenROAD flow | met |
| Worst hold slack, fast corner, 5% derate (tokbiq:flow_hold_fast; tt) | 0.1271 | 0.1271 | 0.1271 | ns | >= 0 | RTL through the OpenROAD flow | met |
| Settled code with vmid rising 2 us after vdda, against vmid rising with vdda (project row) (tokbiq:late_vmid_code_shift; tt) | 0.0 | 0.0 | 0.0 | LSB | <= 1 | schematic | met |
| Band-pass output at 10 f0 below its peak (project row) (tokbiq:bp_rej; 4 corners) | 27.8961 | 28.8198 | 29.223 | dB | >= 20 | extraction | met |
| Low-pass output at 10 f0 below its DC gain (project row) (tokbiq:lp_rej; 4 corners) | 39.7744 | 42.9413 | 45.0025 | dB | >= 30 | extraction | met |
| Phase margin of the OTRA's own loop at OTRA3's load in the filter, code 0 (project row; short deck for the planted Miller-capacitor fault) (tokbiq:otra_loop_pm; 4 corners) | 86.70594 | 88.34654 | 91.34856 | deg | >= 45 | schematic | met |
| Worst bit weight of the replica's code map against 2^b, from the model's fit (project row) (tokbiq:model_rep_bit_weight; 4 corners) | 0.01 | 0.011 | 0.013 | LSB | <= 0.5 | model | met |
| Band-pass Q of the drawn core alone (extracted), at the code whose centre is nearest 455 kHz (core:q_core; 4 corners) | 1.9057 | 1.9855 | 2.0676 | - | 1.8 to 2.2 | extraction | met |
<!-- END tools/datasheet_tables.py -->

Further figures of the same run (read from its logs), at tt / ss_cold / ss_hot / ff_cold:

| figure | value | source |
|---|---|---|
| centring code (the ac bench) and the search's code | 13 / 4 / 3 / 27, equal | extraction |
| band-pass centre at codes 0 and 31 | 592.7 / 506.0 / 484.9 / 737.7 kHz and 347.1 / 294.9 / 283.3 / 433.3 kHz | extraction |
| band-pass Q at codes 0 and 31 | 1.910 / 1.989 / 1.882 / 1.938 and 2.046 / 2.148 / 2.017 / 2.077 | extraction |
| band-pass gain at the centre | 3.94 / 4.18 / 3.44 / 4.43 dB | extraction |
| supply gain vdda -> LP / HP at 455 kHz | -27.5 / -27.0 / -28.1 / -29.1 dB and -28.7 / -27.2 / -29.1 / -30.2 dB | extraction |
| charge window | 999.99 / 1000.28 / 1000.28 / 999.99 ns (8 T = 1000 ns) | extraction core |
| threshold vth/vref at the five strobes against its rest value | within 0.038% at every corner and sample | extraction core |
| output followers' / reference buffer's phase margin | 57.9 / 64.1 / 61.9 / 53.7 deg; 83.8 / 91.3 / 88.4 / 73.8 deg | schematic |
| one calibration transient's processor time (run 1 of the cal bench) | 304.2 / 302.5 / 287.4 / 310.4 s; samples 277-305 s (over the design review's budget of 4 minutes of one core on this machine: signoff/pending ci_time) | extraction core |

Open items (signoff/pending, each with its best figure; a stretch row is printed and gates
nothing): the band-pass noise stretch row (412.6 / 419.2 / 458.3 / 354.7 uVrms against 80 uVrms),
the architecture's budgets for Q over every code (1.882-2.148 against 1.9-2.1), spare codes at the
range's ends (3 below at ss_hot, 4 above at ff_cold, against 4 each), kappa over the crossings,
the switch resistance, the kick at the code load, the node shunts in the benches' decks, the
crossings' rerun, the sixteen extra mismatch draws of the cal bench, and CI's time on this
machine (50 minutes against an aim of 30; a calibration transient 277-310 s of one core against the
review's 4 minutes). signoff/pending gives each in full.

## 7. Curves

The three responses at codes 0, the centring code and 31, tt (extraction, the ac bench's deck
re-run by tools/plots.py at ac3828e):

![responses](plot_responses.png)

Band-pass centre against code at each corner (model, model/params.svh as committed at ac3828e;
the transistors' points from the model bench's runs at ac3828e, extraction; tools/plots.py):

![f0 against code](plot_f0_code.png)

Each OTRA's return ratio in the closed filter, tt, centring code (schematic core, the loop bench's
own output files, tools/plots.py at ac3828e):

![loop gain](plot_loop.png)

The drawn core (layout/core.tcl, `make core-png`):

![drawn core](core_layout.png)

## 8. The model

model/tokbiq_model.sv is a real-number SystemVerilog model of the analog top that reads like its
equations: the core's own network with x = s tau(code),
D(x) = (1 + x/3)^2 (1 + gamma x) - rho x (1 + x/3) + x^2, LP = g_lp (1 + x/3)^2 / D through the LP
ladder's two poles, BP = -g_bp x / D, HP = -g_hp x^2 / D; tau(code) = tau_u (c0 + code) (the array's
(38 + code) units against R, with the measured kappa folded in); the LP path's static curve; each
output's gain from vdda; the replica's crossing time t_x(code) = tx_u (d0 + code) against the 8 T
window and the comparator's offset, which the search sees. One parameter set a corner
(model/params.svh), fitted by the model bench from block runs at that corner (the core alone on
its extraction at codes 0, 4, 8, 16 and 31, a DC sweep of its input, its supply gain; the replica's
transient at seven codes). At code 13, which the fit does not use, the model's band-pass centre
lies 0.88 / 0.80 / 0.80 / 0.97% above the extraction's (455.1 against 451.1, 387.6 against 384.5,
372.0 against 369.0, 567.1 against 561.6 kHz; CI 5db9e36, model bench; at most 2% specified).

Limits of the model: its code map is straight in the code while the transistors' 1/f0 bends
(doc/failures.md 74); its LP distortion is the core's static curve alone, which gives
0.003-0.005% at 200 mV (records) against the transistors' 0.030-0.042% (thd bench, schematic core,
CI 5db9e36), so the model's THD record is a lower bound; BP and HP are linear; the supply gain is
flat in frequency.

Records on the model (doc/records.md, commit ac3828e; source: the model):

- the code-to-f0 map at every corner: monotonic at every corner, 1.33-2.29% of f0 a code; the code
  nearest 455 kHz 13 / 5 / 3 / 27 (455.1 / 451.1 / 450.9 / 456.8 kHz). The extraction centres on
  code 4 at ss_cold, where codes 4 and 5 lie either side of 455 kHz at nearly equal distances;
- LP THD at 50 kHz against amplitude: 0.0008-0.0012% at 50 mV to 0.0086-0.0129% at 500 mV peak
  (a lower bound, above);
- calibration over 400 draws (100 a corner; process N(0, 3%) on both time constants, the replica
  against the core N(0, 0.5%/3), the comparator's offset N(0, 1 mV)) with the calibration logic:
  all 400 within +-4% of 455 kHz, 360 (90.0%) within +-2%; the worst 1.57 / 2.28 / 2.75 / 2.41%;
  5 on an end code with range_err (3 on code 0 at ss_hot, 2 on code 31 at ff_cold), every one still
  within +-4%; none without done.
