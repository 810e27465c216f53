# Records of long runs outside CI

Runs that CI does not make (make targets whose results gate nothing), as they printed, with the
command, corner, commit and source of every figure. Failures are recorded as well as passes.

## Rail orders

Review D7: the calibration must start on a live analog side whichever rail comes first. The cal
bench's run 1 in each order (benches/lib/caltb.py, `rails`; TOKBIQ_RAIL_ORDER for the bench):

- vddd_first (the default of every bench): vddd 0 to 1 us, then vdda, vmid and iref 1 to 3 us;
  rst_n released at 1.1 us, start at 1.2 us (held by the logic until bias_ok).
- vdda_first: vdda, vmid and iref 0 to 2 us, then vddd 2 to 3 us; rst_n released at 3.1 us, once
  vddd is up, start at 3.2 us; run 1 ends at 12 us (11.5 us in the other order), at reltol 1e-4.

Command: `make rail-orders RAILS_OUT=/tmp/runs/rails` (each order is `signoff sim signoff/tokbiq.toml
cal --corner tt --samples 0`), commit dd358f2, corner tt, no mismatch. Source: the extraction of the
drawn core (Magic, build/layout/core.gds from `make layout`) for the core, the schematic for every
other block. f0 and Q come from the bench's run 2 (AC at the settled code, DC supplies).

| order | code | f0 kHz | Q | cycles to done (from start or bias_ok, the later) | start to done, cycles | bias_ok us | done us | run 1 s | signoff sim wall s |
|---|---|---|---|---|---|---|---|---|---|
| vdda before vddd | 13 | 451.287 | 1.9810 | 59 | 59 | 2.514 | 10.521 | 332.5 | 516 |
| vddd before vdda | 13 | 451.287 | 1.9810 | 59 | 73 | 2.921 | 10.272 | 248.8 | 417 |

Both orders settle on the same code through the same decisions: strobe margins (vrep - vth, mV)
-19.84 / 52.88 / 15.17 / -2.38 / 6.43 with vdda first against -21.45 / 52.89 / 15.34 / -2.41 / 6.42
with vddd first; window_ns 999.99 in both, range_err 0 in both. Untrimmed (code 16) 432.66 kHz,
Q 1.986. The rows f0_cal_tt, f0_cal and f0_cal_2pct were met in both (445.9-464.1 kHz for the
last). With vdda first bias_ok is already high as the logic leaves reset (bok_rstn 1.2 V), and the
search starts at the start edge; with vddd first it waits 14 cycles for bias_ok.

The first `make rail-orders` (commit 4d25d9d) failed: the vdda-first run stopped on "timestep too
small" (trouble with node vmid) at 0.63 us, with vdda about 1.0 V and vddd at 0, under the bench's
reltol 3e-4; the vddd-first run of the same target gave the figures above. Scratch runs of that deck
(to 1.5 us): with the largest step at 1 ns it passed that point, and at the header's reltol 1e-4 it
ran to the end (code 13, the figures above). A simulator step-control failure, not the circuit's:
the vdda-first run now uses reltol 1e-4 (caltb.TRAN_RELTOL_VDDA_FIRST), the vddd-first deck is
unchanged.

Found on the way (scratch probe of the vdda-first deck at reltol 1e-4, tt, same sources; not a
figure of the bench): while vdda is up and vddd is still 0, vdda draws 4.78 mA at 2.0 us against
1.47 mA once both rails are up (3.0-3.5 us). With vddd at 0 both inputs of every level shifter
(cells/lvlshift.spice, 13 in the top) are low, both pull-downs are off, and the latch leaves one
internal node floating (xb at 1.97 V in cc4's shifter) on the gate of an output inverter, which then
conducts through. See doc/failures.md 40; the shifters take their right states as vddd rises
(c4 at 3.3 V, xb 0.16 V by 2.5 us) and the calibration is not affected.

The rail-order figures above stand at the later commits of this branch: their decks were compared as
text and are unchanged by them (7bcc8c0 changes only decks whose netlist lacks the core, 263daab
only rippled runs).

With the level shifters held while vddd is down (cells/vdddsense.spice, footers and a hold in
cells/lvlshift.spice; doc/failures.md 60-63) and the co-simulated logic starting from a random state
(seed 1, mk/cosim.mk; doc/failures.md 62), each order run on its own, `signoff sim
signoff/tokbiq.toml cal --corner tt --samples 0` (TOKBIQ_RAIL_ORDER=vdda_first for the first),
extraction core, no mismatch:

| order | commit | code | f0 kHz | Q | cycles to done | start to done, cycles | bias_ok us | done us | run 1 s |
|---|---|---|---|---|---|---|---|---|---|
| vdda before vddd | f8c1478 | 13 | 451.286 | 1.9806 | 59 | 59 | 2.513 | 10.521 | 282.3 |
| vddd before vdda | a0a8a00 (comments only after f8c1478) | 13 | 451.286 | 1.9806 | 59 | 73 | 2.921 | 10.272 | 207.8 |

Strobe margins -19.07 / 53.47 / 15.86 / -1.73 / 7.09 mV with vdda first, -20.81 / 53.55 / 16.00 /
-1.75 / 7.08 mV with vddd first; window_ns 999.99 and range_err 0 in both. With vddd held at 0 until
5 us (scratch probe of the vdda-first deck, logic in reset, tt, extraction core), vdda's mean
current over 4-5 us is 1.476 mA, against 4.855 mA with the shifters of f783589 (doc/failures.md 63).

## Mismatch draws beyond the sign-off's eight

Review E1: the cal bench over sixteen more mismatch draws at tt. `make cal-draws BENCH_FLAGS="-j 3"`
(`signoff sim signoff/tokbiq.toml cal --corner tt --samples 24 --out build/cal-draws -j 3`, then
`tools/draws.py build/cal-draws/spec/cal 9 24`, which printed the table below), commit 2143008,
extracted core in the schematic analog top. The sim draws seeds 1 to 24; seeds 1-8 are the
sign-off's own (their rows in the clean CI run at 5bcae4b: code 13, 448.9-454.3 kHz), and in this
run they gave the same. The target ended in failure (exit 2): three of the sixteen draws failed.

| seed | code | f0 kHz | Q | cycles to done | strobe margins 1-5, mV | least margin, mV | run 1 processor s |
|---|---|---|---|---|---|---|---|
| 9 | 13 | 451.649 | 1.9974 | 59 | -22.02 / 52.00 / 14.60 / -3.05 / 5.73 | -3.05 | 194.2 |
| 10 | 13 | 450.057 | 1.9789 | 59 | -22.12 / 52.09 / 14.64 / -3.08 / 5.74 | -3.08 | 189.5 |
| 11 | failed: ngspice run cal_tran failed (exit 1): meas tran v4 find v(cc4) at=1.149000e-05 failed!; meas tran v3 find v(cc3) at=1.149000e-05 failed!; meas tran v2 find v(cc | | | | | | | |
| 12 | 13 | 450.765 | 1.9682 | 59 | -21.76 / 52.60 / 15.06 / -2.67 / 6.14 | -2.67 | 180.2 |
| 13 | 13 | 454.186 | 2.0121 | 59 | -21.81 / 52.58 / 15.03 / -2.73 / 6.12 | -2.73 | 190.6 |
| 14 | 13 | 451.492 | 1.9576 | 59 | -21.32 / 53.22 / 15.56 / -2.22 / 6.62 | -2.22 | 189.2 |
| 15 | 13 | 451.376 | 1.9465 | 59 | -21.25 / 52.69 / 15.35 / -2.31 / 6.47 | -2.31 | 197.9 |
| 16 | 13 | 448.251 | 1.9668 | 59 | -21.37 / 52.97 / 15.44 / -2.29 / 6.53 | -2.29 | 204.2 |
| 17 | 13 | 452.391 | 1.9702 | 59 | -21.53 / 52.47 / 15.09 / -2.59 / 6.20 | -2.59 | 208.5 |
| 18 | 13 | 450.642 | 1.9563 | 59 | -21.30 / 52.73 / 15.32 / -2.36 / 6.43 | -2.36 | 230.7 |
| 19 | 13 | 451.748 | 1.9874 | 59 | -21.30 / 52.78 / 15.37 / -2.31 / 6.48 | -2.31 | 237.0 |
| 20 | failed: ngspice run cal_tran failed (exit 1): meas tran t_done when v(done)=6.000000e-01 rise=1 from=1.200500e-06 failed!; meas tran t_bok when v(bok)=6.000000e-01 rise | | | | | | | |
| 21 | 13 | 449.583 | 1.9704 | 59 | -21.54 / 52.56 / 15.12 / -2.58 / 6.23 | -2.58 | 251.6 |
| 22 | 13 | 448.249 | 1.9739 | 59 | -21.60 / 52.92 / 15.29 / -2.51 / 6.34 | -2.51 | 256.7 |
| 23 | 13 | 448.658 | 1.9643 | 59 | -21.05 / 53.61 / 15.90 / -1.93 / 6.92 | -1.93 | 256.8 |
| 24 | failed: ngspice run cal_tran failed (exit 1): meas tran t_done when v(done)=6.000000e-01 rise=1 from=1.200500e-06 failed!; meas tran t_bok when v(bok)=6.000000e-01 rise | | | | | | | |

Thirteen draws calibrated on code 13, 448.2-454.2 kHz (within +-4% and +-2% of 455 kHz), Q
1.946-2.012, 59 cycles to done, the smallest decision margin 1.93 mV (the fourth strobe). Three
stopped on ngspice's "timestep too small" in run 1 (KLU, reltol 3e-4, no node shunt):
- seeds 20 and 24 on the supply ramp, at 1.447 and 1.575 us (vdda about 0.74 and 0.95 V), trouble
  with node vmid: the symptom that review E1 recorded for a draw outside the eight, which the
  comparator's reset has not removed for these draws;
- seed 11 at 10.276 us, 4 ns after done (10.272 us), trouble with node cclk, as the code loads into
  the core.
They stand on signoff/pending (cal_draws). Run 1's processor time 180-257 s (three draws at a
time beside make ripple-phases on the 8 cores). Scratch copies of the three failed run-1 decks at
reltol 1e-4 in place of 3e-4 (the same commit, three at a time on an otherwise idle machine) ran
through, each on code 13 with done at 10.27 us, in 297-305 s of wall time: over review D12's
4 minutes of one core, for which 3e-4 was chosen.

## Ripple phases

### At 2143008: the comparator with every node reset (doc/failures.md 57)

`make ripple-phases BENCH_FLAGS="-j 2"` (TOKBIQ_RIPPLE_RUNS=all: `signoff sim signoff/tokbiq.toml
cal_ripple --corner tt,ss_cold,ss_hot,ff_cold -j 2`), commit 2143008, no mismatch, exit 0. Source:
schematic of every block, the core included. A quiet run, then five runs with 100 mV of 1 ns-edge,
8 MHz ripple on vdda: a rising edge centred on the comparator's decision instant (rise_at_strobe), a
falling one there (fall_at_strobe), a rising one on the run switch's opening (rise_at_runoff),
rise_at_strobe with start 1 us after bias_ok (late_start), and fall_at_strobe with that late start
(fall_late); then AC at the rippled code furthest from the quiet one. The sign-off runs two of them,
fall_late and rise_at_runoff (benches/cal_ripple/run.py CI_RUNS), chosen on the sweep at 263daab
below, where fall_at_strobe and rise_at_runoff were the only runs that moved a code.

| corner | quiet code | rise_at_strobe | fall_at_strobe | rise_at_runoff | late_start | fall_late | done_cycles (each run) | code_shift_lsb | strobe / runoff phase ns | f0_ripple kHz | wall min |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 13 | 13 | 13 | 13 | 13 | 59 | 0 | 1.532 / 2.819 | 473.94 (code 13) | 11 |
| ss_cold | 4 | 4 | 4 | 4 | 4 | 4 | 59 | 0 | 1.562 / 4.042 | 483.20 (code 4) | 12 |
| ss_hot | 3 | 3 | 3 | 3 | 3 | 3 | 59 | 0 | 1.787 / 4.599 | 474.51 (code 3) | 9 |
| ff_cold | 27 | 27 | 27 | 27 | 27 | 27 | 59 | 0 | 1.279 / 2.035 | 470.25 (code 27) | 9 |

No rippled run moved the code at any corner (at 263daab two runs at ff_cold moved it by one LSB from
a quiet code of 26; here the quiet code at ff_cold is 27, the extraction's centring code as well).
With no shift anywhere, this sweep does not rank the phases; the sign-off keeps the two chosen on
the sweep below. f0_ripple_khz reads the schematic core, 3.3-6.2% above 455 kHz, as below. The
wall times are with the cal bench's 24 mismatch draws (make cal-draws, three at a time) on the
same 8 cores.

### At 263daab

Review D6 and the specification's ripple rows: cal_ripple at every corner (`make ripple-phases`, one
corner after another, `signoff sim signoff/tokbiq.toml cal_ripple --corner C`), commit 263daab, no
mismatch. Source: schematic of every block, the core included (cal_ripple lists only the leaf
blocks; its core comes from cells/core.spice). A quiet run, then four runs with 100 mV of 1 ns-edge,
8 MHz ripple on vdda: a rising edge centred on the comparator's decision instant (rise_at_strobe),
a falling one there (fall_at_strobe), a rising one on the run switch's opening (rise_at_runoff), and
rise_at_strobe with start 1 us after bias_ok (late_start); then AC at the rippled code furthest from
the quiet one (f0_ripple_khz). Rows as signoff printed them: cal_done_cycles (at most 64 cycles),
cal_code_shift (at most 1 LSB).

| corner | quiet code | rise_at_strobe | fall_at_strobe | rise_at_runoff | late_start | done_cycles | cal_done_cycles | code_shift_lsb | cal_code_shift | strobe / runoff phase ns | f0_ripple kHz | wall min |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13 | 13 | 13 | 13 | 13 | 59 | met | 0 | met | 1.475 / 2.737 | 473.91 (code 13) | 9.0 |
| ss_cold | 4 | 4 | 4 | 4 | 4 | 59 | met | 0 | met | 1.474 / 3.916 | 483.12 (code 4) | 9.1 |
| ss_hot | 3 | 3 | 3 | 3 | 3 | 59 | met | 0 | met | 1.664 / 4.423 | 474.48 (code 3) | 7.4 |
| ff_cold | 26 | 26 | 27 | 27 | 26 | 59 | met | 1 | met | 1.248 / 1.993 | 470.22 (code 27) | 8.3 |

Every rippled run took 59 cycles from the later of start and bias_ok to done. f0_ripple_khz has no
row; it reads 3.3-6.2% above 455 kHz because its AC runs the schematic core, which sits 2-3 codes
above the drawn core's extraction since the replica was matched to the extraction (commit 42d3a99:
the extraction's AC centring codes are tt 13, ss_cold 4, ss_hot 3, ff_cold 27, the codes these
searches settle on). Each OTRA's levels in the quiet run (mV against vmid, p / n / out): tt
0.38 / 1.76 / -18.95, 1.30 / 1.05 / 22.28, 1.24 / 0.98 / -11.18; ss_cold 0.92 / 1.18 / -6.24,
1.27 / 0.90 / 7.33, 1.24 / 0.88 / -3.52; ss_hot 1.25 / 1.53 / -2.11, 1.57 / 1.27 / 6.82,
1.54 / 1.25 / 0.15; ff_cold 1.13 / 0.73 / -22.50, 1.14 / 0.81 / 2.92, 1.14 / 0.78 / -15.55.

Two earlier attempts failed at tt and stopped the target there (it stops at the first failing
corner):
- commit d8a15d1: every run stopped at once on "unknown subckt otra": since the core was drawn its
  schematic is a list of files, and the cal decks included only cells/core.spice when the block
  netlist lacks the core. Fixed in 7bcc8c0 (the missing cell files through sr.cell_files, as the
  filter benches do).
- commit 7bcc8c0: rise_at_strobe and late_start stopped on "timestep too small" (trouble with node
  vmid) at 10.28 and 11.28 us, at done, when the code loads into the core, under run 1's reltol
  3e-4 (chosen on quiet runs); the quiet run gave code 13. Scratch reruns of those two decks at
  reltol 1e-4 ran to the end on code 13 (212 and 248 s). Fixed in 263daab: rippled runs at 1e-4.

## The real-number model

Three records on the real-number model (model/tokbiq_model.sv with the four parameter sets of
model/params.svh, which `make model-params` fitted at caf52b4 from the model bench's block runs on
the drawn core's extraction, committed in ac3828e), in Icarus, each run at commit ac3828e with a
clean tree (a worktree of that commit). Source: the model.

### Code-to-f0 map (`make model-map`)

The model's band-pass centre at every code and corner (benches/model/tb_model.sv):

| code | tt (kHz) | ss_cold (kHz) | ss_hot (kHz) | ff_cold (kHz) |
|---|---|---|---|---|
| 0 | 588.4 | 502.6 | 481.7 | 731.7 |
| 1 | 575.4 | 491.4 | 471.0 | 715.7 |
| 2 | 563.0 | 480.7 | 460.7 | 700.3 |
| 3 | 551.1 | 470.4 | 450.9 | 685.7 |
| 4 | 539.7 | 460.5 | 441.6 | 671.6 |
| 5 | 528.8 | 451.1 | 432.6 | 658.1 |
| 6 | 518.3 | 442.0 | 423.9 | 645.2 |
| 7 | 508.2 | 433.3 | 415.6 | 632.7 |
| 8 | 498.5 | 425.0 | 407.6 | 620.7 |
| 9 | 489.2 | 416.9 | 400.0 | 609.2 |
| 10 | 480.2 | 409.2 | 392.6 | 598.1 |
| 11 | 471.5 | 401.7 | 385.5 | 587.4 |
| 12 | 463.2 | 394.6 | 378.6 | 577.0 |
| 13 | 455.1 | 387.6 | 372.0 | 567.1 |
| 14 | 447.3 | 380.9 | 365.6 | 557.4 |
| 15 | 439.8 | 374.5 | 359.4 | 548.1 |
| 16 | 432.6 | 368.2 | 353.5 | 539.1 |
| 17 | 425.5 | 362.2 | 347.7 | 530.4 |
| 18 | 418.7 | 356.3 | 342.1 | 522.0 |
| 19 | 412.1 | 350.7 | 336.7 | 513.8 |
| 20 | 405.8 | 345.2 | 331.5 | 505.9 |
| 21 | 399.6 | 339.9 | 326.4 | 498.3 |
| 22 | 393.6 | 334.8 | 321.5 | 490.8 |
| 23 | 387.8 | 329.8 | 316.7 | 483.6 |
| 24 | 382.1 | 324.9 | 312.1 | 476.6 |
| 25 | 376.6 | 320.2 | 307.6 | 469.8 |
| 26 | 371.3 | 315.7 | 303.2 | 463.2 |
| 27 | 366.1 | 311.2 | 298.9 | 456.8 |
| 28 | 361.1 | 306.9 | 294.8 | 450.5 |
| 29 | 356.2 | 302.7 | 290.8 | 444.4 |
| 30 | 351.4 | 298.6 | 286.9 | 438.5 |
| 31 | 346.8 | 294.7 | 283.1 | 432.8 |

Printed: tt nearest 455 kHz code 13 (455.12 kHz), ss_cold code 5 (451.10 kHz), ss_hot code 3
(450.93 kHz), ff_cold code 27 (456.77 kHz); the step between codes 1.33-2.29% of f0, monotonic at
every corner. The extraction's ac bench centres on codes 13 / 4 / 3 / 27 (clean CI runs since
5bcae4b): the model agrees except at ss_cold, where codes 4 and 5 lie on either side of 455 kHz at
nearly equal distances (the model: 460.5 and 451.1 kHz; the extraction's code 4: 459.2 kHz), so
that a 0.3% difference picks the other code.

### LP THD against input amplitude (`make model-thd`)

50 kHz sine at each corner's code nearest 455 kHz (the map above), THD by benches/thd/thd.py on two
periods after 100 us (benches/model/tb_thd.sv):

| amplitude (mV peak) | tt THD (%) | ss_cold THD (%) | ss_hot THD (%) | ff_cold THD (%) |
|---|---|---|---|---|
| 50 | 0.0012 | 0.0008 | 0.0012 | 0.0012 |
| 100 | 0.0025 | 0.0016 | 0.0024 | 0.0024 |
| 200 | 0.0050 | 0.0032 | 0.0049 | 0.0048 |
| 300 | 0.0076 | 0.0049 | 0.0074 | 0.0072 |
| 400 | 0.0102 | 0.0067 | 0.0100 | 0.0097 |
| 500 | 0.0129 | 0.0086 | 0.0128 | 0.0123 |

The model's LP distortion is the core's static curve alone (lp_k2, lp_k3 fitted on a DC sweep of
+-0.2 V at the input), so these figures are a lower bound: the thd bench on the transistors gives
0.030-0.042% at 200 mV (schematic core, CI 8706446) against the model's 0.003-0.005%. The
difference is what the static curve leaves out at 50 kHz; it was not analysed further. The record
shows the growth with amplitude (about linear in the amplitude, as a second-order term gives), not
the THD to expect.

### Calibration over mismatch and corner draws (`make model-cal-draws`, 400 draws)

benches/model/tb_cal_draws.sv with the calibration logic (rtl/tokbiq_cal.sv): 100 draws a corner,
each scaling the core's and the replica's time constants together by N(0, 3%) (the process about
the corner), the replica's alone by N(0, 0.5%/3) (the architecture's replica-against-core budget,
+-0.5% at 3 sigma) and the comparator's offset N(0, 1 mV); seed 1. Printed:

| corner | draws | within +-4% | within +-2% | worst error | codes | range_err | no done |
|---|---|---|---|---|---|---|---|
| tt | 100 | 100 | 100 | 1.573% | 9-16 | 0 | 0 |
| ss_cold | 100 | 100 | 97 | 2.284% | 1-7 | 0 | 0 |
| ss_hot | 100 | 100 | 72 | 2.751% | 0-7 | 3 | 0 |
| ff_cold | 100 | 100 | 91 | 2.405% | 22-31 | 2 | 0 |
| all | 400 | 400 (100.0%) | 360 (90.0%) | | | | 0 |

The five draws with range_err settled on code 0 (ss_hot) or 31 (ff_cold), the array's ends, and
their centres were within +-4% (as every draw's was). The draws at ss_hot miss +-2% most often because the
model's code step is widest at the low codes (2.3% a code near code 0), where ss_hot centres.
