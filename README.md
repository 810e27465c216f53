# Tokbiq

Tokbiq is a self-calibrating 455 kHz universal biquad for the IF strip of a narrowband receiver on
IHP SG13G2: simultaneous low-pass, band-pass and high-pass outputs at Q = 2 from three operational
transresistance amplifiers (OTRAs), sg13_hv devices on a 3.0-3.6 V analog rail. At power-up a
successive-approximation search (SystemVerilog, on the 1.08-1.32 V logic rail) trims a replica RC
against eight clock periods and loads the result into the filter's capacitor arrays, so that the
band-pass centre lands within +-4% of 455 kHz. This is the first cut: every block in transistors,
working at the typical corner, measured honestly everywhere else; nothing is drawn yet.

## Block diagram

```
                      vdda 3.0-3.6 V                                 vddd 1.08-1.32 V
   in ──►┌──────────────────────────── core ────────────────────────────────┐
         │ OTRA1 (sum) ─► LP ─┬─ Rs ─ C2[k] ─► OTRA2 ─► BP                  │
         │   ▲  R3, Cx[k]     └─ RC ladder (2 poles near 3 f0) ─► outbuf ───├──► lp
         │   │  (OTRA1's Miller) BP ─► Rs ─┬─ C1[k] ─► OTRA3 ─► HP ─────────├──► hp
         │   │  R5 ◄── BP, R2              └─ (js1) ─► outbuf ──────────────├──► bp
         │   └──────── R4 ◄── HP, R1                                        │
         └──────────────▲───────────────▲───────────────────────────────────┘
                        │ k[4:0] (vdda)  │ ib1-3, vcasn, vcasp
   iref ─► bias ────────┼────────────────┘     ┌──────────────────────────┐
            │ bias_ok ──┼──► lvldown ─────────►│ tokbiq_cal (SAR, 8 MHz)  │◄─ clk rst_n start
   vmid ─► replica ─────┼─ vmidf ─► bias       │  rtl/tokbiq_cal.sv       │──► busy done range_err
            R_rep, C_rep[r], vth = 12/19 vmidf │                          │
            vrep, vth ─► comparator ─ cmp_out ►│ core_code, rep_code,     │
                        ▲ lvlshift ×13 ◄────────│ rep_rst, rep_run, cmp_clk│
                                                └──────────────────────────┘
```

Cells (one hand-written SPICE subcircuit a file, sizes with their reasons): cells/otra.spice,
outbuf.spice, bias.spice, carray.spice, replica.spice, comparator.spice, lvlshift.spice,
lvldown.spice (leaf blocks), core.spice (three OTRAs, the resistors, the C1, C2 and Cx arrays, the
two output followers) and tokbiq.spice (the analog top). The bp pin is a follower from the Rs-C1
junction, where the band-limit's zero near 3 f0 cancels; the lp pin a follower after an RC ladder on
OTRA1's output, whose two poles near 3 f0 stand for LP's two zeros (doc/failures.md 20, 22); hp is
OTRA3's output. The search is rtl/tokbiq_cal.sv; benches co-simulate it in ngspice's d_cosim through
Verilator (rtl/tokbiq_cal_wrap.sv, mk/cosim.mk), behind the kit's transistor buffers on vddd.

## Results (schematic)

Every figure below is from the schematic (no extraction yet), from the run named. "signoff run" is
`signoff run signoff/tokbiq.toml` as CI runs it, here on a clean clone of commit b5fdf73 (the runs
at 1e9f96e and c9074c1, before the followers' unused branch was removed, differed only in power, in
PSRR and the margins' last digits, and in wall times); "sim" is `signoff sim signoff/tokbiq.toml BENCH
--corner tt`; both leave their logs under build/signoff/. Rows the specification locks are in
signoff/tokbiq.limits.toml; what is not met is in signoff/pending with its best figure.

| figure | value | limit | run |
|---|---|---|---|
| BP centre after calibration, tt (f0_cal_tt) | 458.2 kHz (code 15) | 436.8-473.2 kHz | signoff run, cal bench at tt |
| BP centre after calibration, ss_cold / ss_hot / ff_cold | 451.4 / 446.5 / 456.2 kHz (codes 7, 6, 29) | 436.8-473.2 kHz | signoff run, cal bench |
| BP centre after calibration, 8 mismatch samples at tt | 446.2-463.3 kHz (codes 15 and 16) | 436.8-473.2 kHz | signoff run, cal bench |
| BP centre after calibration within +-2%, four corners (stretch) | 446.5-458.2 kHz | 445.9-464.1 kHz | signoff run, cal bench |
| BP centre at code 16, untrimmed, tt / ss_cold / ss_hot / ff_cold | 450.0 / 379.1 / 367.4 / 561.1 kHz | reported | signoff run, cal bench |
| cycles from the accepted start to done | 59 | 64 | signoff run, cal_ripple bench |
| code shift with 100 mV, 1 ns-edge 8 MHz ripple on the decision instant or the window's end | 0 LSB (tt, ss_hot, ff_cold), 1 LSB (ss_cold) | 1 LSB | signoff run, cal_ripple bench |
| code shift with vmid rising 2 us after vdda, tt (project row) | 1 LSB | 1 LSB | signoff run, cal_late_vmid bench |
| charge window, tt | 999.99 ns | 8 T +- 2 ns | signoff run, cal bench |
| outputs after the supply ramp: peak-to-peak from 2 us after bias_ok to done / over the last 1 us before done, every corner and sample | 96-314 mV / 3.9-34.0 mV; tt 145 / 165 / 119 mV and 6.6 / 6.0 / 6.0 mV on lp / bp / hp; at OTRA1's and OTRA2's own outputs, which the pins see filtered above 3 f0, 4.9 / 5.1 mV over the last 1 us at tt, 4.1-33.3 mV at every corner and sample (settle_o1_mv, settle_o2_mv) (a Q = 2 response decaying, no sustained ring) | reported | signoff run, cal bench ring_*_mv, settle_*_mv |
| band-pass Q at the centring code, every corner | 2.015-2.109 (1.97-2.12 at codes 0 and 31) | 1.8-2.2 | signoff run, ac bench |
| supply rejection of BP at 455 kHz, every corner | 41.5-46.8 dB | >= 30 dB | signoff run, psrr bench |
| supply gain vdda -> LP / HP at 455 kHz, every corner | -33.7 to -35.3 dB / -30.7 to -31.1 dB | reported | signoff run, psrr bench |
| LP THD, 200 mV 50 kHz, every corner | 0.039-0.040% | <= 1% | signoff run, thd bench |
| analog power, tt | 6.05 mW | <= 6.6 mW | signoff run, power bench |
| worst OTRA phase / gain margin in the closed filter, tt / ss_cold / ss_hot / ff_cold | 50.1 / 53.4 / 51.7 / 48.2 deg; 19.2 / 21.7 / 20.1 / 18.1 dB | >= 45 deg / >= 10 dB | signoff run, loop bench |
| BP noise 100 kHz-1 MHz (.noise estimate) | 337-439 uVrms | <= 80 (stretch) | signoff run, noise bench |
| BP / LP rejection at 10 f0, every corner (project rows) | 26.0-27.3 / 41.0-46.0 dB | >= 20 / >= 30 dB | signoff run, ac bench |
| time of one calibration transient, tt | 154.3 s and 162.3 s in two clean CI runs of this tree's circuit (commits 1e9f96e and c9074c1), with the sign-off's other runs sharing the cores (138-196 s at the tt samples, ss_hot and ff_cold; 280 s and 340 s at ss_cold) | <= 4 min | signoff run, cal bench tran_s |

Figures that miss stand in signoff/pending with their best values.

## Where the circuit departs from the architecture page

- lp and bp come through two followers (cells/outbuf.spice, 0.40 mW each at tt: 122 uA from 3.3 V in
  `tools/simblock benches/blocks/outbuf.sp tt`), not straight from OTRA1 and OTRA2: at the OTRA
  outputs the band-limits' zeros leave LP and BP nearly flat above 3 f0 (review R1). BP's follower
  is fed from the Rs-C1 junction, where its zero cancels; LP's from a two-section RC ladder on
  OTRA1's output, whose two poles near 3 f0 stand for LP's two zeros.
- otra has a fifth signal port, z (its Miller node): the summer's Cx array sits between LP and
  OTRA1's z instead of across R3 (doc/failures.md 4-7); Cx is 13.8 pF, not about 3 pF, and R5 is
  two units.
- bias has a port vmidf (the replica's filtered vmid) and bias_ok needs it above about 1.3 V
  (1.19-1.36 V over the corners, mtrip in `tools/simblock benches/blocks/bias_op.sp CORNER`; review
  R4); carray has a vdda port (its CMOS switches' wells).
- rst_n reloads core code 16 instead of keeping the last loaded code (doc/design_review.rst, D8).
- Each OTRA takes about 480 uA at tt, not 400 uA (474 uA in `tools/simblock
  benches/blocks/otra_op.sp tt`: 484 uA from vdda less the deck's own 10 uA bias), and the two
  followers 122 uA each (power 6.05 mW against the 6.6 mW row, power bench); the OTRA's output is
  class A, not push-pull.
- The comparator's down-shifted output is inside the comparator cell; lvldown serves bias_ok.

## Sign-off

The project needs `signoff` (the group's tested sign-off tool, `signoff help`) on the machine, with
ngspice 45 (OSDI), Icarus Verilog, Verilator, Yosys and the IHP SG13G2 kit under $PDK_ROOT. Only a
last line of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that all that fails is
on signoff/pending.

## On a fresh machine

    make cal      # the main job: calibrate at tt from power-up; prints code, f0, Q and cycles to done
    make test     # the project's tests: measurements, logic (Icarus), co-simulation, two-code AC

`.ci/run` installs what it uses, builds everything from source, runs `make test`, runs
`signoff run` on each configuration in signoff/ and prints signoff/pending.

## Layout of the repository

cells/ (circuits), benches/ (sign-off benches: plain decks and command benches; benches/blocks/ block
decks for tools/simblock), rtl/ (the search and its co-simulation wrapper), tests/ (the project's
tests; tests/cases/ inputs it wrote), signoff/ (configuration, locked limits copy, pending list),
doc/design_review.rst (the review table), doc/design_review.rst (the second review's cases), doc/failures.md
(design failures, cause and fix). There is no datasheet yet (signoff/pending, datasheet); the results
table above stands in for it.
