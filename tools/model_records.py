#!/usr/bin/env python3
"""model_records: records too long for CI, on the real-number model (model/tokbiq_model.sv with the
parameter sets of model/params.svh), in Icarus. Each prints the commit it ran at, for doc/records.md.

  map      the code-to-f0 map at every corner: the model's band-pass centre at codes 0..31
           (benches/model/tb_model.sv), and the code nearest 455 kHz
  thd      LP THD against input amplitude (50 kHz, 50-500 mV peak) at each corner's code nearest
           455 kHz: the model's LP curve from the core's DC sweep (lp_k2, lp_k3) in its time form
           (benches/model/tb_thd.sv), THD by benches/thd/thd.py (the thd bench's measure)
  draws    calibration over mismatch and corner draws with the calibration logic
           (benches/model/tb_cal_draws.sv, +draws N): the share within +-4% and +-2% of 455 kHz
Usage: tools/model_records.py map|thd|draws [N]   (from the project's root; writes in build/records)
A failed compile or run, or a figure missing from its output, fails the record (exit 1).
"""
import math
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "thd"))
import thd  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
OUT = os.path.join(ROOT, "build", "records")
AMPS_MV = (50, 100, 200, 300, 400, 500)


def commit():
    h = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                       text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    return h + (" (uncommitted changes)" if dirty else "")


def build(tb):
    os.makedirs(OUT, exist_ok=True)
    out = os.path.join(OUT, os.path.basename(tb).replace(".sv", ".vvp"))
    srcs = [os.path.join(ROOT, "model", "tokbiq_model.sv"), os.path.join(ROOT, tb)]
    if "cal_draws" in tb:
        srcs.insert(1, os.path.join(ROOT, "rtl", "tokbiq_cal.sv"))
    subprocess.run(["iverilog", "-g2012", "-I", os.path.join(ROOT, "model"), "-o", out] + srcs,
                   check=True)
    return out


def vvp(prog, *args):
    res = subprocess.run(["vvp", "-n", prog] + list(args), capture_output=True, text=True,
                         timeout=3600)
    if res.returncode != 0 or re.search(r"error|fatal", res.stdout + res.stderr, re.I):
        sys.exit(f"model_records: vvp {' '.join(args)} failed: {(res.stdout + res.stderr)[-300:]}")
    return res.stdout


def model_map():
    prog = build("benches/model/tb_model.sv")
    table = {}
    for c in CORNERS:
        text = vvp(prog, f"+corner={c}", "+check=16")
        f = {int(k): float(v) for k, v in re.findall(r"^model_f0_hz_(\d+) = (\S+)$", text, re.M)}
        if sorted(f) != list(range(32)):
            sys.exit(f"model_records: corner {c}: codes {sorted(f)}")
        table[c] = f
    return table


def nearest(f):
    return min(f, key=lambda k: (abs(f[k] - 455e3), k))


def main():
    what = sys.argv[1] if len(sys.argv) > 1 else ""
    print(f"model_records {what}: commit {commit()}, model/params.svh")
    if what == "map":
        table = model_map()
        print("| code | " + " | ".join(f"{c} (kHz)" for c in CORNERS) + " |")
        print("|---|" + "---|" * len(CORNERS))
        for k in range(32):
            print(f"| {k} | " + " | ".join(f"{table[c][k] / 1e3:.1f}" for c in CORNERS) + " |")
        for c in CORNERS:
            f = table[c]
            steps = [f[k] / f[k + 1] - 1 for k in range(31)]
            print(f"{c}: nearest 455 kHz code {nearest(f)} ({f[nearest(f)] / 1e3:.2f} kHz), "
                  f"step {100 * min(steps):.2f}-{100 * max(steps):.2f}% a code, monotonic "
                  f"{'yes' if all(s > 0 for s in steps) else 'NO'}")
    elif what == "thd":
        table = model_map()
        prog = build("benches/model/tb_thd.sv")
        print("| amplitude (mV peak) | " + " | ".join(f"{c} THD (%)" for c in CORNERS) + " |")
        print("|---|" + "---|" * len(CORNERS))
        rows = {a: [] for a in AMPS_MV}
        for c in CORNERS:
            code = nearest(table[c])
            for a in AMPS_MV:
                text = vvp(prog, f"+corner={c}", f"+code={code}", f"+amp_mv={a}")
                pts = re.findall(r"^s (\S+) (\S+)$", text, re.M)
                t = [float(x) for x, _ in pts]
                v = [float(y) for _, y in pts]
                pct, _ = thd.thd(t, v)
                rows[a].append(pct)
        for a in AMPS_MV:
            print(f"| {a} | " + " | ".join(f"{p:.4f}" for p in rows[a]) + " |")
    elif what == "draws":
        n = int(sys.argv[2]) if len(sys.argv) > 2 else 400
        prog = build("benches/model/tb_cal_draws.sv")
        text = vvp(prog, f"+draws={n}", "+seed=1")
        summ = re.findall(r"^(corner .*|all draws .*)$", text, re.M)
        if len(summ) != 5:
            sys.exit("model_records: draws: summary lines missing")
        for line in summ:
            print(line)
        m = re.search(r"^all draws (\d+) within4 (\d+) within2 (\d+) no_done (\d+)$", text, re.M)
        n_all, w4, w2, nd = (int(x) for x in m.groups())
        print(f"share within +-4%: {100 * w4 / n_all:.1f}%, within +-2%: {100 * w2 / n_all:.1f}%, "
              f"no done: {nd}")
        with open(os.path.join(OUT, "cal_draws.log"), "w") as fh:
            fh.write(text)
    else:
        sys.exit(__doc__)


if __name__ == "__main__":
    main()
