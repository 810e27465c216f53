#!/usr/bin/env python3
"""model_params: model/params.svh from the model bench's logs at the four corners.

The model bench (benches/model/run.py) prints its fitted set as p_<name> = value lines in each
corner's command.log. This reads DIR/<corner>/command.log for tt, ss_cold, ss_hot and ff_cold and
writes the task load_corner of model/params.svh (benches/model/modelfit.py params_svh) to stdout,
naming the commit and the folder in its header. A missing log or parameter, or a garbled value, fails.
Usage: tools/model_params.py DIR > model/params.svh   (make model-params)
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
import modelfit as mf  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read_set(path):
    if not os.path.isfile(path):
        raise mf.FitError(f"no log {path}")
    with open(path) as fh:
        text = fh.read()
    out = {}
    for name, val in re.findall(r"^p_(\w+) = (\S+)\s*$", text, re.M):
        if not re.fullmatch(NUM, val):
            raise mf.FitError(f"{path}: p_{name} = {val!r}")
        if name in out:
            raise mf.FitError(f"{path}: p_{name} twice")
        out[name] = float(val)
    missing = [k for k in mf.PARAM_ORDER if k not in out]
    if missing:
        raise mf.FitError(f"{path}: no {missing}")
    return out


def main():
    if len(sys.argv) != 2:
        sys.exit(__doc__)
    folder = sys.argv[1]
    sets = {c: read_set(os.path.join(folder, c, "command.log")) for c in CORNERS}
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "diff", "--quiet", "HEAD"], cwd=ROOT).returncode != 0
    src = (f"by tools/model_params.py from the model bench at the four corners (make model-params, "
           f"signoff sim at commit {head}{' with uncommitted changes' if dirty else ''}; "
           f"extraction of the drawn core, schematic replica)")
    sys.stdout.write(mf.params_svh(sets, src))


if __name__ == "__main__":
    try:
        main()
    except mf.FitError as e:
        sys.exit(f"model_params: {e}")
