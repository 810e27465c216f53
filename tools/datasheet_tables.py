#!/usr/bin/env python3
"""The datasheet's results table (in doc/datasheet.md) from the sign-off's values files.

Reads each configuration's rows (its [[spec]] rows and those of the files it includes: for
signoff/tokbiq.toml the locked signoff/tokbiq.limits.toml and the project's own rows, for
signoff/core.toml signoff/core.limits.toml), the values that `signoff run` left for it
(build/signoff/<name>/spec/values.csv: row,where,value,unit,netlist; 'where' is a corner, or a
corner with a sample) and signoff/pending (a key, then its reason, a line each; a row's key is
NAME:spec:ROW, * allowed in NAME and ROW). Writes one line a row: the row's words (about), the least
value, the value at tt, the greatest value (over every corner and sample the values file holds for
the row), the unit, the limit, the source and whether the values shown meet the limit shown.

The source is the datasheet's word for the netlist the row's bench simulated: model for the benches
that judge the real-number model (model, model_replica); the words of RTL_SOURCES for the benches
that simulate no netlist (the logic bench and the flow); extraction where the bench lists a cell
that the configuration draws (a [[cell]] or [library] with a layout: the sign-off simulates its
extraction, the other cells as schematics) or the values file says layout or extraction; otherwise
the values file's netlist column (schematic). The sign-off's own table says "schematic" for a row
whenever any cell of its bench stays schematic, which is why the bench's cell list is read here. The verdict of record is the
sign-off's own (its last line and its table in the CI log); this column only compares the figures
shown here with the limits shown here.

A row on signoff/pending is unmet and carries its pending reason (as a note under the table); with no
value it reads "not measured". Any other row with no value, a missing or malformed values file, a
value that is not a finite number, a unit that disagrees with the limit's, a row in a values file
that no configuration names, or the same row and place twice: an error (exit 1, a message, no table
written).

Usage: tools/datasheet_tables.py [--config CONFIG VALUES]... [--pending FILE]
                                 [--out FILE | --into FILE] [--run WORDS]
--run names the run that wrote the values files (for example "the clean CI run at 21d2222"); the
generated file says it in its first lines. --into FILE puts the table in FILE between the lines
BEGIN_MARK and END_MARK (the rest of FILE kept as it is; a FILE without exactly one pair of them, in
that order, is an error); --out FILE writes it as a file of its own.
Default: --config signoff/tokbiq.toml build/signoff/tokbiq/spec/values.csv
         --config signoff/core.toml build/signoff/core/spec/values.csv
         --pending signoff/pending --into doc/datasheet.md (paths from the project's root).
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
MODEL_BENCHES = ("model", "model_replica")   # benches whose rows judge the real-number model
RTL_SOURCES = {"logic": "RTL and model (Icarus)",             # benches that simulate no netlist
               "flow": "RTL through the OpenROAD flow"}
NUM_RE = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")


BEGIN_MARK = "<!-- BEGIN tools/datasheet_tables.py: generated, do not edit by hand -->"
END_MARK = "<!-- END tools/datasheet_tables.py -->"


class TableError(RuntimeError):
    """An input that can't give a table: the generator stops and writes nothing."""


def rel(path):
    """PATH relative to the project's root when it lies below it (for the generated file's words)."""
    p = os.path.abspath(path)
    return os.path.relpath(p, ROOT) if p.startswith(ROOT + os.sep) else p


def read_config(path, base, seen=()):
    """(name, [spec rows], [corner names], {bench: [cells]}, {drawn cells}) of a sign-off
    configuration: the rows, corners, benches and cells of its included files first (in their
    order), then its own. Included paths are relative to BASE (the project's root)."""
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
    rows, corners, benches, drawn = [], [], {}, set()
    for i in inc:
        _, r, c, b, d = read_config(os.path.join(base, i), base, seen + (path,))
        rows += r
        corners += c
        benches.update(b)
        drawn |= d
    lib = data.get("library", {})
    if isinstance(lib, dict) and lib.get("layout"):
        drawn |= set(cell_list(lib.get("cells", []), path, "[library] cells"))
    for c in data.get("cell", []):
        if not isinstance(c, dict) or not isinstance(c.get("name"), str):
            raise TableError(f"{rel(path)}: a [[cell]] without a name")
        if c.get("layout"):
            drawn.add(c["name"])
    for b in data.get("bench", []):
        if not isinstance(b, dict) or not isinstance(b.get("name"), str):
            raise TableError(f"{rel(path)}: a [[bench]] without a name")
        benches[b["name"]] = cell_list(b.get("cell", []), path, f"bench {b['name']}: cell")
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
    return name, rows, corners, benches, drawn


def cell_list(value, path, what):
    """A cell key's names as a list (a name or a list of names)."""
    if isinstance(value, str):
        return [value]
    if not isinstance(value, list) or not all(isinstance(v, str) for v in value):
        raise TableError(f"{rel(path)}: {what} is neither a name nor a list of names")
    return value


def source_of(bench, netlists, benches, drawn):
    """The datasheet's source word for a row of BENCH whose values name NETLISTS (see the top)."""
    if bench in MODEL_BENCHES:
        return "model"
    if bench in RTL_SOURCES:
        return RTL_SOURCES[bench]
    if drawn.intersection(benches.get(bench, [])) or {"layout", "extraction"} & set(netlists):
        return "extraction"
    return ", ".join(netlists) or "-"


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
        name, specs, corners, benches, drawn = read_config(cpath, ROOT)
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
                source = source_of(bench, nets, benches, drawn)
                ok = all((s.get("min") is None or v[2] >= s["min"]) and
                         (s.get("max") is None or v[2] <= s["max"]) for v in vals)
            else:
                lo_t = tt_t = hi_t = "not measured"
                param = f"{about} ({name}:{row})"
                source = source_of(bench, [], benches, drawn)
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


def document(configs, pending_path, rev, run=None):
    lines, notes = table(configs, pending_path)
    stamps = []
    for _, vpath in configs:
        t = datetime.datetime.fromtimestamp(os.path.getmtime(vpath), datetime.timezone.utc)
        stamps.append(f"{rel(vpath)} (written {t:%Y-%m-%d %H:%M} UTC)")
    head = [
        "GENERATED by tools/datasheet_tables.py (`make datasheet-tables`); do not edit by hand.",
        "",
        f"Values{f' of {run}' if run else ''}: {' and '.join(stamps)}. Rows and limits: "
        f"{', '.join(rel(c) for c, _ in configs)} and the files they include; open rows: "
        f"{rel(pending_path)}. Tree at commit {rev} when generated.",
        "",
        "**Sign-off results**",
        "",
        "min, typ and max are the least value, the value at tt and the greatest value over every corner "
        "and sample that the values file holds for the row (the parameter says which). Source: "
        "extraction where the row's bench simulates the drawn core's extraction (the analog top's "
        "other blocks stay schematics), schematic where it simulates schematics only, model for the "
        "rows that judge the real-number model, and the RTL for the logic bench and the flow. Status "
        "compares the values shown with the limit shown; the sign-off's own verdict is in its log.",
        "",
    ]
    tail = []
    if notes:
        tail = ["", "Notes (signoff/pending):", ""] + [f"{i}. {n}" for i, n in enumerate(notes, 1)]
    return "\n".join(head + lines + tail) + "\n"


def put_into(path, text):
    """PATH's text with TEXT between its BEGIN_MARK and END_MARK lines (the marks kept)."""
    try:
        with open(path) as fh:
            old = fh.read()
    except OSError as exc:
        raise TableError(f"cannot read {rel(path)}: {exc}") from exc
    lines = old.split("\n")
    begins = [i for i, l in enumerate(lines) if l.strip() == BEGIN_MARK]
    ends = [i for i, l in enumerate(lines) if l.strip() == END_MARK]
    if len(begins) != 1 or len(ends) != 1 or ends[0] < begins[0]:
        raise TableError(f"{rel(path)}: wants one line {BEGIN_MARK!r} and, after it, one line "
                         f"{END_MARK!r} (found {len(begins)} and {len(ends)})")
    b, e = begins[0], ends[0]
    return "\n".join(lines[:b + 1] + text.rstrip("\n").split("\n") + lines[e:])


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--config", nargs=2, action="append", metavar=("CONFIG", "VALUES"))
    ap.add_argument("--pending", default=os.path.join(ROOT, "signoff", "pending"))
    where = ap.add_mutually_exclusive_group()
    where.add_argument("--out", default=None, help="write the table as a file of its own")
    where.add_argument("--into", default=None, help="put the table between the marks of a file")
    ap.add_argument("--run", default=None, help="the run that wrote the values files")
    args = ap.parse_args(argv)
    configs = args.config or [(os.path.join(ROOT, c), os.path.join(ROOT, v))
                              for c, v in DEFAULT_CONFIGS]
    try:
        text = document(configs, args.pending, commit(), args.run)
        out = args.out
        if out is None:
            out = args.into or os.path.join(ROOT, "doc", "datasheet.md")
            text = put_into(out, text)
    except TableError as exc:
        print(f"datasheet_tables: ERROR: {exc}", file=sys.stderr)
        return 1
    tmp = out + ".tmp"
    with open(tmp, "w") as fh:
        fh.write(text)
    os.replace(tmp, out)
    print(f"datasheet_tables: wrote {rel(out)} ({len(text.splitlines())} lines)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
