#!/usr/bin/env python3
"""The cal bench's mismatch draws as a table for doc/records.md (`make cal-draws`).

Usage: tools/draws.py SPEC_CAL_FOLDER FIRST LAST

SPEC_CAL_FOLDER is the cal bench's folder of a `signoff sim ... cal --corner tt --samples N` run
(OUT/spec/cal), which holds one folder a draw, tt_sample_<seed>. For each seed from FIRST to LAST
the table gives what the bench printed in its command.log: the code, the band-pass centre, Q, the
cycles to done, the five decisions' margins (vrep - vth at each strobe), the smallest of them in
magnitude, and run 1's processor time; or, for a draw whose run failed or printed no figure, the
reason (the log's BENCH ERROR line, or the figure missing). Prints the table; exits 1 when any draw
failed or is missing, 2 on bad arguments, so that the record shows every failure and the target
says it.
"""
import os
import re
import sys

FIGURES = ("code", "f0_khz", "q", "done_cycles", "strobe_dv1_mv", "strobe_dv2_mv", "strobe_dv3_mv",
           "strobe_dv4_mv", "strobe_dv5_mv", "tran_cpu_s")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_draw(folder):
    """(figures, None) for a draw whose command.log holds every figure of FIGURES, else (None, reason).
    A figure whose value is not a number counts as missing."""
    log = os.path.join(folder, "command.log")
    if not os.path.isfile(log):
        return None, "no command.log (the draw did not run)"
    with open(log, errors="replace") as fh:
        text = fh.read()
    err = re.search(r"^BENCH ERROR: (.*)$", text, re.M)
    if err:
        return None, err.group(1).strip()[:160]
    got = {}
    for name in FIGURES:
        vals = re.findall(rf"^{name} = (\S+)\s*$", text, re.M)
        if not vals or not re.fullmatch(NUM, vals[-1]):
            return None, f"figure {name} missing or not a number"
        got[name] = float(vals[-1])
    return got, None


def row(seed, figs, why):
    if figs is None:
        return f"| {seed} | failed: {why} |" + " |" * 7
    dv = [figs[f"strobe_dv{k}_mv"] for k in range(1, 6)]
    least = min(dv, key=abs)
    return (f"| {seed} | {int(figs['code'])} | {figs['f0_khz']:.3f} | {figs['q']:.4f} | "
            f"{int(figs['done_cycles'])} | " + " / ".join(f"{v:.2f}" for v in dv) +
            f" | {least:.2f} | {figs['tran_cpu_s']:.1f} |")


HEAD = ("| seed | code | f0 kHz | Q | cycles to done | strobe margins 1-5, mV | least margin, mV | "
        "run 1 processor s |\n|---|---|---|---|---|---|---|---|")


def table(spec_cal, first, last):
    """(markdown lines, number of failed draws) for seeds FIRST..LAST."""
    lines, failed = [HEAD], 0
    for seed in range(first, last + 1):
        figs, why = read_draw(os.path.join(spec_cal, f"tt_sample_{seed}"))
        failed += figs is None
        lines.append(row(seed, figs, why))
    return lines, failed


def main(argv):
    if len(argv) != 4 or not argv[2].isdigit() or not argv[3].isdigit() or int(argv[2]) > int(argv[3]):
        print(__doc__.split("\n\n")[1], file=sys.stderr)
        return 2
    if not os.path.isdir(argv[1]):
        print(f"draws: no folder {argv[1]}", file=sys.stderr)
        return 2
    lines, failed = table(argv[1], int(argv[2]), int(argv[3]))
    print("\n".join(lines))
    print(f"draws: {int(argv[3]) - int(argv[2]) + 1 - failed} ran, {failed} failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
