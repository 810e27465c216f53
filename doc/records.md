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
conducts through. See doc/failures.md 34; the shifters take their right states as vddd rises
(c4 at 3.3 V, xb 0.16 V by 2.5 us) and the calibration is not affected.
