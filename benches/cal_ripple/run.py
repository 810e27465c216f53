#!/usr/bin/env python3
"""cal_ripple: calibration with 100 mV of 1 ns-edge, 8 MHz ripple on vdda, against the quiet rail.

Command bench (decks in benches/lib/caltb.py). The quiet run comes first: it gives the quiet code
and the two instants the ripple must hit, measured at this corner: the comparator's decision (its
strobe rising at the comparator, after the shifter) and the run switch's opening (the end of the
charge window). Ripple and clock are both 8 MHz, so each rippled run puts the same ripple edge on
the same instant of every bit. Four rippled runs:
  rise_at_strobe   a rising ripple edge centred on the decision instant
  fall_at_strobe   a falling ripple edge centred on it
  rise_at_runoff   a rising ripple edge centred on the run switch's opening
  late_start       as rise_at_strobe, with the start pin raised 1 us after the quiet run's bias_ok
                   rose (bias_ok settled): its cycles count from the start edge
Then an AC run (the same analog netlist, DC supplies, code forced through the same buffers) at the
rippled code that lies furthest from the quiet one.
The four rippled runs go at once, so that on free cores the bench's longest stretch is one rippled run
(on shared cores they take the same processor time either way), on Sparse first, then KLU
(caltb.TRAN_SOLVERS_RIPPLE: on KLU a rippled run took about 20 minutes of processor time at tt
against 163 s on Sparse, doc/failures.md 54-55); the quiet run and the AC on KLU first, then Sparse
(caltb.transient_variants, caltb.dc_variants). Figures: done_cycles (worst of the rippled runs, from the later of the start
edge and bias_ok's first rise after reset), code_shift_lsb (worst
|rippled - quiet| code), code_quiet, code_<run>, strobe_phase_ns, runoff_phase_ns, f0_ripple_khz,
each OTRA's levels in the quiet run.
"""
import concurrent.futures
import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "lib"))
import spicerun as sr  # noqa: E402
import caltb  # noqa: E402


# the rippled runs end 11.3 us after the earliest start (done at about 10.4 us at tt, 58-59 cycles
# after bias_ok); the late start 1 us after bias_ok's first rise in the quiet run
TSTOP = 12.5e-6
LATE_START_AFTER_BIAS_OK = 1e-6


def worst_shift(quiet, rippled):
    """Largest |code - quiet| over the rippled runs (a dict name -> code), and that run's name."""
    if not rippled:
        raise sr.BenchError("no rippled run")
    name = max(sorted(rippled), key=lambda n: abs(rippled[n] - quiet))
    return abs(rippled[name] - quiet), name


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    so = os.path.join(sr.root(), "build", "cosim", "tokbiq_cal.so")
    quiet = caltb.parse_transient(sr.run_either(caltb.transient_variants(header, netlist, so, tstop=TSTOP),
                                                "quiet", folder)[0])
    ps, pr = quiet["strobe_phase_ns"], quiet["runoff_phase_ns"]
    runs = {"rise_at_strobe": ps, "fall_at_strobe": ps - 62.5, "rise_at_runoff": pr, "late_start": ps}
    t_late = quiet["bias_ok_us"] * 1e-6 + LATE_START_AFTER_BIAS_OK
    order = caltb.TRAN_SOLVERS_RIPPLE
    decks = {n: caltb.transient_variants(header, netlist, so, tstop=TSTOP, ripple=ph, solvers=order)
             for n, ph in runs.items()}
    decks["late_start"] = caltb.transient_variants(header, netlist, so, ripple=ps, t_start=t_late,
                                                   tstop=t_late + TSTOP - caltb.T_START, solvers=order)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        # one folder a run: each ngspice reads its own .spiceinit
        futs = {n: pool.submit(sr.run_either, decks[n], n, os.path.join(folder, n)) for n in runs}
        res = {n: caltb.parse_transient(f.result()[0]) for n, f in futs.items()}
    codes = {n: r["code"] for n, r in res.items()}
    shift, worst = worst_shift(quiet["code"], codes)
    ac_variants = caltb.dc_variants(caltb.ac_deck, header, netlist, [codes[worst]], float(sr.env("SIGNOFF_VDDD")))
    (ac,), _ = caltb.parse_ac(sr.run_either(ac_variants, "ripple_ac", os.path.join(folder, "ac"))[0], 1)
    print(f"code_quiet = {quiet['code']}")
    for n in runs:
        print(f"code_{n} = {codes[n]}")
        print(f"done_cycles_{n} = {res[n]['done_cycles']}")
    # instants after the clock edge that precedes them (both runs of 8 MHz: the same in every cycle)
    print(f"strobe_phase_ns = {ps % 125.0:.3f}")
    print(f"runoff_phase_ns = {pr % 125.0:.3f}")
    print(f"done_cycles = {max(r['done_cycles'] for r in res.values())}")
    print(f"code_shift_lsb = {shift}")
    print(f"f0_ripple_khz = {ac['f0'] / 1e3:.3f}")
    for i in (1, 2, 3):
        for t in ("p", "n", "o"):
            print(f"o{i}_{t}_mv = {quiet[f'o{i}_{t}_mv']:.3f}")


if __name__ == "__main__":
    sr.main_guard(main)
