#!/usr/bin/env python3
"""cal_ripple: calibration with 100 mV of 1 ns-edge, 8 MHz ripple on vdda, against the quiet rail.

Command bench (decks in benches/lib/caltb.py). The quiet run comes first: it gives the quiet code
and the two instants the ripple must hit, measured at this corner: the comparator's decision (its
strobe rising at the comparator, after the shifter) and the run switch's opening (the end of the
charge window). Ripple and clock are both 8 MHz, so each rippled run puts the same ripple edge on
the same instant of every bit. The rippled runs (RUNS):
  rise_at_strobe   a rising ripple edge centred on the decision instant
  fall_at_strobe   a falling ripple edge centred on it
  rise_at_runoff   a rising ripple edge centred on the run switch's opening
  late_start       as rise_at_strobe, with the start pin raised 1 us after the quiet run's bias_ok
                   rose (bias_ok settled): its cycles count from the start edge
  fall_late        as fall_at_strobe, with the late start
The sign-off runs two of them (CI_RUNS): the falling edge on the decision instant (with the late
start) and the rising edge on the run switch's opening, the only runs that moved a code in the
recorded sweep at 263daab (`make ripple-phases`, doc/records.md; ff_cold, one LSB each); the sweep
at 2143008 moved no code in any run at any corner, so it ranks none. TOKBIQ_RIPPLE_RUNS=all in the
environment runs all five (the make target). Then an AC run (the same analog netlist, DC supplies,
code forced through the same buffers) at the rippled code that lies furthest from the quiet one.
The rippled runs go at once, on Sparse 1.3 (caltb.TRAN_SOLVER_RIPPLE: on KLU a rippled run took
about 20 minutes of processor time at tt against 163 s on Sparse, doc/failures.md 54-55); the quiet
run and the AC on KLU (caltb.TRAN_SOLVER, caltb.AC_SOLVER). Figures: done_cycles (worst of the
rippled runs, from the later of the start edge and bias_ok's first rise after reset), code_shift_lsb
(worst |rippled - quiet| code), code_quiet, code_<run> and done_cycles_<run> for each run,
strobe_phase_ns, runoff_phase_ns, f0_ripple_khz, ripple_runs (how many rippled runs), each OTRA's
levels in the quiet run.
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


# the rippled runs: (ripple edge, at which instant, late start)
RUNS = {"rise_at_strobe": ("rise", "strobe", False), "fall_at_strobe": ("fall", "strobe", False),
        "rise_at_runoff": ("rise", "runoff", False), "late_start": ("rise", "strobe", True),
        "fall_late": ("fall", "strobe", True)}
# the sign-off's two: at 263daab (doc/records.md, make ripple-phases) only fall_at_strobe and
# rise_at_runoff moved the code (ff_cold, one LSB each); the late start rides on the first
CI_RUNS = ("fall_late", "rise_at_runoff")


def chosen_runs(env_value):
    """The rippled runs to make: CI_RUNS when the setting is unset or empty, every run of RUNS for
    "all"; anything else is an error."""
    if not env_value:
        return list(CI_RUNS)
    if env_value == "all":
        return list(RUNS)
    raise sr.BenchError(f"TOKBIQ_RIPPLE_RUNS={env_value!r}: unset for the sign-off's runs, or 'all'")


def ripple_phase(run, strobe_ns, runoff_ns):
    """The phase (ns after the clock edge) at which RUN's ripple edge is centred: a rising edge on the
    instant, or a falling one there (half a period after the rising edge)."""
    edge, at, _ = RUNS[run]
    ph = strobe_ns if at == "strobe" else runoff_ns
    return ph if edge == "rise" else ph - 62.5


def main():
    runs = chosen_runs(os.environ.get("TOKBIQ_RIPPLE_RUNS", ""))
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    so = os.path.join(sr.root(), "build", "cosim", "tokbiq_cal.so")
    quiet = caltb.parse_transient(sr.run(caltb.transient_deck(header, netlist, so, tstop=TSTOP),
                                         "quiet", folder))
    ps, pr = quiet["strobe_phase_ns"], quiet["runoff_phase_ns"]
    t_late = quiet["bias_ok_us"] * 1e-6 + LATE_START_AFTER_BIAS_OK
    decks = {}
    for n in runs:
        ph = ripple_phase(n, ps, pr)
        if RUNS[n][2]:
            decks[n] = caltb.transient_deck(header, netlist, so, ripple=ph, t_start=t_late,
                                            tstop=t_late + TSTOP - caltb.T_START,
                                            solver=caltb.TRAN_SOLVER_RIPPLE)
        else:
            decks[n] = caltb.transient_deck(header, netlist, so, tstop=TSTOP, ripple=ph,
                                            solver=caltb.TRAN_SOLVER_RIPPLE)
    with concurrent.futures.ThreadPoolExecutor(max_workers=len(runs)) as pool:
        # one folder a run: each ngspice reads its own .spiceinit
        futs = {n: pool.submit(sr.run, decks[n], n, os.path.join(folder, n)) for n in runs}
        res = {n: caltb.parse_transient(f.result()) for n, f in futs.items()}
    codes = {n: r["code"] for n, r in res.items()}
    shift, worst = worst_shift(quiet["code"], codes)
    ac = caltb.ac_deck(header, netlist, [codes[worst]], float(sr.env("SIGNOFF_VDDD")))
    (ac,), _ = caltb.parse_ac(sr.run(ac, "ripple_ac", os.path.join(folder, "ac")), 1)
    print(f"ripple_runs = {len(runs)}")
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
