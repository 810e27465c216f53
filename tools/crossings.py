#!/usr/bin/env python3
"""Runs each block deck (benches/blocks/*.sp, the co-simulation smoke deck aside) at the four
sign-off corners and at the crossings that the specification's ranges allow beyond them
(tools/header.sh: x_ss_cold, x_ff_hot, x_ss_bcs, x_ff_wcs), through tools/simblock, and writes
doc/crossings.md: one table a block, a row per figure the deck prints as 'name = number', a column a
corner. The first row says whether each run passed (ok) or FAILED; a failed run's reason (its log's
failing lines, as tools/simblock gives them: a deck's own limit that was missed, an ngspice error)
follows the table, and the figures it printed before or despite the failure stay in its column, with
FAILED in the rows of the figures it did not print; a figure a passing run did not print is written
as '-'. Two runs at a time (at most), each in its own folder.

Usage: tools/crossings.py [-j N] [--reuse] [DECK ...]   (default: every block deck, two runs at a
time; -j 1 runs one at a time); `make crossings`. --reuse keeps a run already in build/blocks whose
run.log and status (tools/simblock writes them) are newer than its deck, every cell, tools/header.sh
and tools/simblock, and reads its figures from that log; the table says how many runs it kept.
With DECKs named, the table holds those decks only and says so. Exits 1
when any run failed (the table is written all the same).
The table is generated: do not edit it by hand, rerun this.
"""
import concurrent.futures
import glob
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_cold", "x_ss_cold", "x_ff_hot", "x_ss_bcs", "x_ff_wcs"]
SKIP = {"cosim_smoke.sp"}
NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
LINE = re.compile(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", re.M)


def figures(text):
    """Every 'name = number' line, in order of first appearance (last value wins)."""
    out = {}
    for m in LINE.finditer(text):
        out[m.group(1)] = float(m.group(2))
    return out


def deps(deck):
    """The files a block run rests on: its deck, every cell, the header script and simblock."""
    return ([deck] + glob.glob(os.path.join(ROOT, "cells", "*.spice")) +
            [os.path.join(ROOT, "tools", "header.sh"), os.path.join(ROOT, "tools", "simblock")])


def kept(deck, corner):
    """The result of a run already in build/blocks that is newer than everything it rests on, as
    run() gives it, or None."""
    folder = os.path.join(ROOT, "build", "blocks", os.path.basename(deck)[:-3], corner)
    log, status = os.path.join(folder, "run.log"), os.path.join(folder, "status")
    try:
        since = min(os.path.getmtime(log), os.path.getmtime(status))
        if any(os.path.getmtime(f) >= since for f in deps(deck)):
            return None
        with open(status) as fh:
            st = fh.read().splitlines()
        with open(log) as fh:
            text = fh.read()
    except OSError:
        return None
    if st[:1] == ["ok"]:
        return figures(text), ""
    if st[:1] == ["failed"]:
        return figures(text), (st[1] if len(st) > 1 else "simblock: FAILED")
    return None


def run(deck, corner, reuse=False):
    if reuse:
        old = kept(deck, corner)
        if old is not None:
            return old + (True,)
    proc = subprocess.run([os.path.join(ROOT, "tools", "simblock"), deck, corner],
                          capture_output=True, text=True, cwd=ROOT)
    if proc.returncode != 0:
        last = (proc.stderr.strip().splitlines() or ["simblock: FAILED, no message"])[-1]
        return figures(proc.stdout), last, False
    return figures(proc.stdout), "", False


def table(name, results):
    """results: {corner: (figures or None, reason)}; a run failed when its reason is not empty."""
    names = []
    for figs, _ in results.values():
        for n in (figs or {}):
            if n not in names:
                names.append(n)
    lines = [f"## {name}", "", "| figure | " + " | ".join(CORNERS) + " |",
             "|---|" + "---|" * len(CORNERS),
             "| (run) | " + " | ".join("FAILED" if results[c][1] else "ok" for c in CORNERS) + " |"]
    for n in names:
        cells = []
        for c in CORNERS:
            figs, why = results[c]
            if figs and n in figs:
                cells.append(f"{figs[n]:.4g}")
            else:
                cells.append("FAILED" if why else "-")
        lines.append(f"| {n} | " + " | ".join(cells) + " |")
    for c in CORNERS:
        if results[c][1]:
            lines.append(f"\n{c}: FAILED: {results[c][1]}")
    return "\n".join(lines) + "\n"


def read_notes():
    """{deck file name: [note, ...]} from benches/blocks/crossings.notes: lines 'NAME.sp: text',
    a line starting with two spaces continuing the note above; '#' lines are comments."""
    out, last = {}, None
    path = os.path.join(ROOT, "benches", "blocks", "crossings.notes")
    if not os.path.exists(path):
        return out
    with open(path) as fh:
        for line in fh:
            if not line.strip() or line.startswith("#"):
                continue
            m = re.match(r"^(\S+\.sp):\s*(.*)$", line.rstrip())
            if m:
                out.setdefault(m.group(1), []).append(m.group(2))
                last = m.group(1)
            elif line.startswith("  ") and last:
                out[last][-1] += " " + line.strip()
            else:
                raise SystemExit(f"crossings: unreadable line in {path}: {line.rstrip()}")
    return out


def main(argv):
    jobs_n, reuse, names = 2, False, []
    args = list(argv)
    while args:
        a = args.pop(0)
        if a == "-j":
            if not args or args[0] not in ("1", "2"):
                print("crossings: -j takes 1 or 2", file=sys.stderr)
                return 2
            jobs_n = int(args.pop(0))
        elif a == "--reuse":
            reuse = True
        else:
            names.append(a)
    argv = names
    every = sorted(d for d in glob.glob(os.path.join(ROOT, "benches", "blocks", "*.sp"))
                   if os.path.basename(d) not in SKIP)
    decks = [os.path.abspath(d) for d in argv] or every
    jobs = {}
    with concurrent.futures.ThreadPoolExecutor(max_workers=jobs_n) as pool:
        for d in decks:
            for c in CORNERS:
                jobs[(d, c)] = pool.submit(run, d, c, reuse)
    rev = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                         cwd=ROOT).stdout.strip() or "unknown"
    out = ["# Block decks at the corners and the crossings", "",
           f"Generated by tools/crossings.py (`make crossings`, outside CI) at commit {rev}; do not "
           "edit, rerun it. Schematic. Corners: the four sign-off corners, then the crossings of "
           "tools/header.sh: x_ss_cold (ss, typical passives, 3.0 V, -40 C), x_ff_hot (ff, typical "
           "passives, 3.0 V, 85 C), x_ss_bcs (ss with bcs passives, 3.0 V, 85 C), x_ff_wcs (ff with "
           "wcs passives, 3.6 V, -40 C). Each column is one run of the block's deck through "
           "tools/simblock; FAILED means the run ended in an error or missed one of its deck's own "
           "limits (the reason follows the table; the figures it printed stay in its column).",
           ""]
    done = {k: f.result() for k, f in jobs.items()}
    n_kept = sum(1 for r in done.values() if r[2])
    if n_kept:
        out += [f"{n_kept} of the {len(done)} runs were kept from earlier runs of this tool (--reuse: "
                "each newer than its deck, every cell, tools/header.sh and tools/simblock).", ""]
    if sorted(decks) != every:
        out += [f"Decks: the {len(decks)} below, of the {len(every)} block decks; the others were not "
                "run this time.", ""]
    notes = read_notes()
    failed = 0
    for d in decks:
        results = {c: done[(d, c)][:2] for c in CORNERS}
        failed += sum(1 for c in CORNERS if results[c][1])
        out.append(table(os.path.relpath(d, ROOT), results))
        if notes.get(os.path.basename(d)):
            out.append("Notes (benches/blocks/crossings.notes):\n\n" +
                       "".join(f"- {n}\n" for n in notes[os.path.basename(d)]))
    path = os.path.join(ROOT, "doc", "crossings.md")
    with open(path, "w") as fh:
        fh.write("\n".join(out))
    print(f"wrote {path}: {len(decks)} decks x {len(CORNERS)} corners, {failed} runs failed")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
