#!/usr/bin/env python3
"""The datasheet's results table (doc/datasheet_results.md) from the sign-off's values files.

Reads each configuration's rows (its [[spec]] rows and those of the files it includes: for
signoff/tokbiq.toml the locked signoff/tokbiq.limits.toml and the project's own rows, for
signoff/core.toml signoff/core.limits.toml), the values that `signoff run` left for it
(build/signoff/<name>/spec/values.csv: row,where,value,unit,netlist; 'where' is a corner, or a
corner with a sample) and signoff/pending (a key, then its reason, a line each; a row's key is
NAME:spec:ROW, * allowed in NAME and ROW). Writes one line a row: the row's words (about), the least
value, the value at tt, the greatest value (over every corner and sample the values file holds for
the row), the unit, the limit, the source (the values file's netlist column; a row of the model
bench says model) and whether the values shown meet the limit shown. The verdict of record is the
sign-off's own (its last line and its table in the CI log); this column only compares the figures
shown here with the limits shown here.

A row on signoff/pending is unmet and carries its pending reason (as a note under the table); with no
value it reads "not measured". Any other row with no value, a missing or malformed values file, a
value that is not a finite number, a unit that disagrees with the limit's, a row in a values file
that no configuration names, or the same row and place twice: an error (exit 1, a message, no table
written).

Usage: tools/datasheet_tables.py [--config CONFIG VALUES]... [--pending FILE] [--out FILE]
Default: --config signoff/tokbiq.toml build/signoff/tokbiq/spec/values.csv
         --config signoff/core.toml build/signoff/core/spec/values.csv
         --pending signoff/pending --out doc/datasheet_results.md (paths from the project's root).
"""
import argparse
import csv
import datetime
import fnmatch
import math
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DEFAULT_CONFIGS = [("signoff/tokbiq.toml", "build/signoff/tokbiq/spec/values.csv"),
                   ("signoff/core.toml", "build/signoff/core/spec/values.csv")]
HEADER = ["row", "where", "value", "unit", "netlist"]
MODEL_BENCHES = ("model",)      # benches whose rows judge the real-number model
NUM_RE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


class TableError(RuntimeError):
    """An input that can't give a table: the generator stops and writes nothing."""


def rel(path):
    """PATH relative to the project's root when it lies below it (for the generated file's words)."""
    p = os.path.abspath(path)
    return os.path.relpath(p, ROOT) if p.startswith(ROOT + os.sep) else p


def read_config(path, base, seen=()):
    """(name, [spec rows], [corner names]) of a sign-off configuration: the rows and corners of its
    included files first (in their order), then its own. Included paths are relative to BASE (the
    project's root)."""
    if path in seen:
        raise TableError(f"{rel(path)}: includes itself")
    try:
        with open(path, "rb") as fh:
            data = tomllib.load(fh)
    except OSError as exc:
        raise TableError(f"cannot read the configuration {rel(path)}: {exc}") from exc
    except tomllib.TOMLDecodeError as exc:
        raise TableError(f"{rel(path)}: not TOML: {exc}") from exc
    inc = data.get("include", [])
    if isinstance(inc, str):
        inc = [inc]
    if not isinstance(inc, list) or not all(isinstance(i, str) for i in inc):
        raise TableError(f"{rel(path)}: include is neither a path nor a list of paths")
    rows, corners = [], []
    for i in inc:
        _, r, c = read_config(os.path.join(base, i), base, seen + (path,))
        rows += r
        corners += c
    for c in data.get("corner", []):
        if not isinstance(c, dict) or not isinstance(c.get("name"), str):
            raise TableError(f"{rel(path)}: a corner without a name")
        corners.append(c["name"])
    own = data.get("spec", [])
    if not isinstance(own, list):
        raise TableError(f"{rel(path)}: spec is not a list of rows")
    for r in own:
        if not isinstance(r, dict) or not isinstance(r.get("name"), str) or not isinstance(
                r.get("figure"), str) or "." not in r["figure"]:
            raise TableError(f"{rel(path)}: a spec row without a name or a BENCH.NAME figure: {r!r}")
        for k in ("min", "max"):
            if k in r and (isinstance(r[k], bool) or not isinstance(r[k], (int, float))):
                raise TableError(f"{rel(path)}: row {r['name']}: {k} is not a number")
        rows.append(dict(r, source_file=path))
    name = data.get("name") or os.path.splitext(os.path.basename(path))[0]
    return name, rows, corners


def read_values(path):
    """{row: [(where, value_text, value, unit, netlist)]} from a sign-off values file."""
    try:
        with open(path, newline="") as fh:
            lines = list(csv.reader(fh))
    except FileNotFoundError as exc:
        raise TableError(f"values file {rel(path)} is missing (run `signoff run` first)") from exc
    except OSError as exc:
        raise TableError(f"cannot read the values file {rel(path)}: {exc}") from exc
    if not lines or lines[0] != HEADER:
        raise TableError(f"{rel(path)}: first line is not {','.join(HEADER)}")
    out, seen = {}, set()
    for n, line in enumerate(lines[1:], start=2):
        if not line:
            continue
        if len(line) != len(HEADER):
            raise TableError(f"{rel(path)} line {n}: {len(line)} fields, want {len(HEADER)}")
        row, where, text, unit, netlist = (x.strip() for x in line)
        if not row or not where:
            raise TableError(f"{rel(path)} line {n}: no row or no place")
        if not NUM_RE.fullmatch(text) or not math.isfinite(float(text)):
            raise TableError(f"{rel(path)} line {n}: row {row} at {where}: value {text!r} is not a number")
        if (row, where) in seen:
            raise TableError(f"{rel(path)} line {n}: row {row} at {where} twice")
        seen.add((row, where))
        out.setdefault(row, []).append((where, text, float(text), unit, netlist))
    return out


def read_pending(path):
    """[(key, reason)] from a pending file: the key, then whitespace, then the reason."""
    try:
        with open(path) as fh:
            text = fh.read()
    except OSError as exc:
        raise TableError(f"cannot read the pending file {rel(path)}: {exc}") from exc
    out = []
    for n, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise TableError(f"{rel(path)} line {n}: a key with no reason: {line.strip()!r}")
        out.append((parts[0], parts[1].strip()))
    return out


def pending_reason(pending, config, row):
    """The reason of the first pending row whose key is CONFIG:spec:ROW (globs in both), or None."""
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(config, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return key, reason
    return None


def fmt_limit(x):
    return str(x) if isinstance(x, int) else repr(float(x))


def limit_text(spec):
    lo, hi = spec.get("min"), spec.get("max")
    if lo is not None and hi is not None:
        return f"{fmt_limit(lo)} to {fmt_limit(hi)}"
    if lo is not None:
        return f">= {fmt_limit(lo)}"
    if hi is not None:
        return f"<= {fmt_limit(hi)}"
    return "none (reported)"


def places(wheres, corners):
    """Words for where the values came from: '4 corners', 'tt', '8 samples at tt', ..."""
    plain = [w for w in wheres if " " not in w]
    samples = {}
    for w in wheres:
        if " " in w:
            c = w.split()[0]
            samples[c] = samples.get(c, 0) + 1
    words = []
    if plain:
        if len(plain) > 1 and set(plain) == set(corners):
            words.append(f"{len(plain)} corners")
        else:
            words.append(", ".join(plain))
    words += [f"{n} sample{'s' if n > 1 else ''} at {c}" for c, n in samples.items()]
    return "; ".join(words)


def table(configs, pending_path):
    """The table's lines and its notes, from [(config path, values path)] and the pending file."""
    pending = read_pending(pending_path)
    lines = ["| parameter | min | typ (tt) | max | unit | limit | source | status |",
             "|---|---|---|---|---|---|---|---|"]
    notes, problems = [], []
    for cpath, vpath in configs:
        name, specs, corners = read_config(cpath, ROOT)
        names = [s["name"] for s in specs]
        if len(set(names)) != len(names):
            raise TableError(f"{rel(cpath)}: a row name twice")
        try:
            values = read_values(vpath)
        except TableError as exc:
            problems.append(str(exc))
            continue
        extra = sorted(set(values) - set(names))
        if extra:
            problems.append(f"{rel(vpath)}: rows that {rel(cpath)} does not name: {', '.join(extra)}")
        for s in specs:
            row = s["name"]
            bench = s["figure"].split(".", 1)[0]
            unit = s.get("unit", "")
            about = s.get("about", row).replace("|", "/")
            pend = pending_reason(pending, name, row)
            vals = values.get(row, [])
            if not vals and pend is None:
                problems.append(f"{rel(vpath)}: no value for row {row} ({name}), and it is not on "
                                f"{rel(pending_path)}")
                continue
            bad = [f"{rel(vpath)}: row {row} at {v[0]}: unit {v[3]!r}, the limit's is {unit!r}"
                   for v in vals if v[3] != unit]
            if bad:
                problems += bad
                continue
            if vals:
                lo = min(vals, key=lambda v: v[2])
                hi = max(vals, key=lambda v: v[2])
                tt = [v for v in vals if v[0] == "tt"]
                lo_t, hi_t = lo[1], hi[1]
                tt_t = tt[0][1] if tt else "-"
                param = f"{about} ({name}:{row}; {places([v[0] for v in vals], corners)})"
                nets = []
                for v in vals:
                    if v[4] not in nets:
                        nets.append(v[4] or "-")
                source = "model" if bench in MODEL_BENCHES else ", ".join(nets)
                ok = all((s.get("min") is None or v[2] >= s["min"]) and
                         (s.get("max") is None or v[2] <= s["max"]) for v in vals)
            else:
                lo_t = tt_t = hi_t = "not measured"
                param = f"{about} ({name}:{row})"
                source = "model" if bench in MODEL_BENCHES else "-"
                ok = False
            if pend is not None:
                notes.append(f"{pend[0]}: {pend[1]}")
                status = f"unmet: on signoff/pending (note {len(notes)})"
                if vals and ok and ("min" in s or "max" in s):
                    print(f"datasheet_tables: warning: {name}:{row} is on {rel(pending_path)} but "
                          f"its values meet its limit", file=sys.stderr)
            elif "min" not in s and "max" not in s:
                status = "reported"
            else:
                status = "met" if ok else "unmet"
                if s.get("stretch"):
                    status += " (stretch)"
            lines.append(f"| {param} | {lo_t} | {tt_t} | {hi_t} | {unit or '-'} | "
                         f"{limit_text(s)} | {source} | {status} |")
    if problems:
        raise TableError(f"{len(problems)} problem(s), no table written:\n  " + "\n  ".join(problems))
    return lines, notes


def commit():
    """The short commit of the tree, with '+changes' when tracked or untracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise TableError(f"cannot read the commit: {exc}") from exc
    if not head:
        raise TableError("git gave no commit")
    return head + ("+changes" if dirty else "")


def document(configs, pending_path, rev):
    lines, notes = table(configs, pending_path)
    stamps = []
    for _, vpath in configs:
        t = datetime.datetime.fromtimestamp(os.path.getmtime(vpath), datetime.timezone.utc)
        stamps.append(f"{rel(vpath)} (written {t:%Y-%m-%d %H:%M} UTC)")
    head = [
        "GENERATED by tools/datasheet_tables.py (`make datasheet-tables`); do not edit by hand.",
        "",
        f"Values: {' and '.join(stamps)}. Rows and limits: "
        f"{', '.join(rel(c) for c, _ in configs)} and the files they include; open rows: "
        f"{rel(pending_path)}. Tree at commit {rev} when generated.",
        "",
        "# Sign-off results",
        "",
        "min, typ and max are the least value, the value at tt and the greatest value over every corner "
        "and sample that the values file holds for the row (the parameter says which). Source: the "
        "netlist the sign-off names for the row's run (it says schematic when any cell of the bench "
        "stays schematic); model for the rows of the model bench. Status compares the values shown with "
        "the limit shown; the sign-off's own verdict is in its log.",
        "",
    ]
    tail = []
    if notes:
        tail = ["", "Notes (signoff/pending):", ""] + [f"{i}. {n}" for i, n in enumerate(notes, 1)]
    return "\n".join(head + lines + tail) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--config", nargs=2, action="append", metavar=("CONFIG", "VALUES"))
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    ap.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet_results.md"))
    args = ap.parse_args(argv)
    configs = args.config or [(os.path.join(ROOT, c), os.path.join(ROOT, v))
                              for c, v in DEFAULT_CONFIGS]
    try:
        text = document(configs, args.pending, commit())
    except TableError as exc:
        print(f"datasheet_tables: ERROR: {exc}", file=sys.stderr)
        return 1
    tmp = args.out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, args.out)
    print(f"datasheet_tables: wrote {rel(args.out)} ({len(text.splitlines())} lines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
