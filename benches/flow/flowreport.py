#!/usr/bin/env python3
"""flowreport: the flow bench's figures from OpenROAD's reports (benches/flow/run.py).

- violations: the detailed router's count at its end, the last "[INFO DRT-0199] Number of
  violations = N." before the last "[INFO DRT-0198] Complete detail routing." of the route log,
  which must equal the number of entries in its DRC report (-output_drc; empty when clean).
- setup_slack_<corner>_ns, hold_slack_<corner>_ns: from one OpenSTA session with that corner's
  Liberty alone (sta_corner.tcl), "worst slack max" (setup and recovery) and "worst slack min"
  (hold and removal) of report_worst_slack; each must equal the worst of that type's paths in the
  same log's report_checks (one path per group), and the session must name the corner and its
  Liberty, hold derates of exactly 0.95 early and 1.05 late on cell and net delays (every edge,
  clock and data: its "tokbiq_sta derate" lines, the SDC as written back), annotate from the SPEF
  every driver that drives a net (report_parasitic_annotation's list; a driver with no net, such as
  the clock tree's dummy loads, listed by sta_corner.tcl as "tokbiq_sta driver_no_net", has nothing
  to annotate) and reach its end.
Anything missing, repeated where one is expected, garbled or inconsistent raises ReportError: no
figure is ever a default.

Usage: flowreport.py ROUTE_LOG DRC_REPORT STA_SLOW_LOG STA_FAST_LOG   (prints name = value lines;
exit 1 with the reason on stderr)
"""
import math
import re
import sys

CORNERS = ("slow", "fast")

RE_VIOL = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$")
RE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$")
RE_WORST = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?)\s*$")
RE_PATHTYPE = re.compile(r"^Path Type: (max|min)\s*$")
RE_SLACK = re.compile(r"^\s*(-?\d+(?:\.\d+)?)\s+slack \((MET|VIOLATED)\)\s*$")
RE_HEAD = re.compile(r"^tokbiq_sta corner (\S+) liberty (\S+)\s*$")
RE_ANNOT = re.compile(r"^Found (\d+) (unannotated|partially unannotated) drivers\.\s*$")
TOL = 1.5e-4   # both OpenSTA figures are printed with 4 digits
DERATE = {"early": 0.95, "late": 1.05}


class ReportError(Exception):
    pass


def _number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ReportError(f"{what}: '{text}' is not finite")
    return value


def route_violations(log_text, drc_text):
    """The detailed router's violation count at its end, checked against its DRC report."""
    count = None
    last = None
    for line in log_text.splitlines():
        if "Number of violations" in line:
            m = RE_VIOL.match(line)
            if not m:
                raise ReportError(f"route log: unparsed line '{line.strip()}'")
            count = int(m.group(1))
        elif "Complete detail routing" in line:
            if not RE_DONE.match(line):
                raise ReportError(f"route log: unparsed line '{line.strip()}'")
            if count is None:
                raise ReportError("route log: detail routing completed with no violation count")
            last = count
    if last is None:
        raise ReportError("route log: no completed detail routing with a violation count")
    listed = drc_entries(drc_text)
    if listed != last:
        raise ReportError(f"route log gives {last} violations, its DRC report lists {listed}")
    return last


def drc_entries(text):
    """Entries of the detailed router's DRC report: 'violation type:', then srcs and bbox lines."""
    entries = 0
    for line in text.splitlines():
        if not line.strip():
            continue
        if line.startswith("violation type:"):
            entries += 1
        elif re.match(r"^\s+(srcs:|bbox = )", line) and entries:
            continue
        else:
            raise ReportError(f"DRC report: unparsed line '{line.strip()}'")
    return entries


def derates(lines, where):
    """Check the session's set_timing_derate lines (OpenSTA's write_sdc form, without the command):
    every cell and net delay, early and late, clock and data, rise and fall, at DERATE."""
    table = {}
    for line in lines:
        words = line.split()
        flags = {w for w in words[:-1]}
        if not words or not flags <= {"-cell_delay", "-net_delay", "-cell_check", "-early", "-late",
                                      "-clock", "-data", "-rise", "-fall"}:
            raise ReportError(f"{where}: unparsed derate '{line}'")
        value = _number(words[-1], f"{where} derate")
        kinds = [k for k in ("cell_delay", "net_delay", "cell_check") if f"-{k}" in flags] \
            or ["cell_delay", "net_delay"]
        sides = [k for k in ("early", "late") if f"-{k}" in flags] or ["early", "late"]
        paths = [k for k in ("clock", "data") if f"-{k}" in flags] or ["clock", "data"]
        edges = [k for k in ("rise", "fall") if f"-{k}" in flags] or ["rise", "fall"]
        for key in ((k, s, p, e) for k in kinds for s in sides for p in paths for e in edges):
            table[key] = value
    for kind in ("cell_delay", "net_delay"):
        for side, want in DERATE.items():
            for path in ("clock", "data"):
                for edge in ("rise", "fall"):
                    got = table.get((kind, side, path, edge))
                    if got is None or abs(got - want) > 1e-6:
                        raise ReportError(f"{where}: {side} {kind} derate ({path}, {edge}) is {got}, "
                                          f"not {want}")


def sta_slacks(text, corner):
    """(setup, hold) worst slacks in ns of one single-corner OpenSTA log."""
    if corner not in CORNERS:
        raise ReportError(f"unknown corner '{corner}'")
    other = [c for c in CORNERS if c != corner][0]
    heads = [RE_HEAD.match(line) for line in text.splitlines() if line.startswith("tokbiq_sta corner")]
    if len(heads) != 1 or heads[0] is None:
        raise ReportError(f"{corner} timing log: expected one 'tokbiq_sta corner' line, found {len(heads)}"
                          " or an unparsed one")
    logged, lib = heads[0].groups()
    if logged != corner or f"_{corner}_" not in lib or f"_{other}_" in lib:
        raise ReportError(f"{corner} timing log: the session was corner {logged} with {lib}")
    if not any(line.strip() == "tokbiq_sta end" for line in text.splitlines()):
        raise ReportError(f"{corner} timing log: the session did not reach its end")

    derates([line[len("tokbiq_sta derate "):] for line in text.splitlines()
             if line.startswith("tokbiq_sta derate ")], f"{corner} timing log")

    worst = {}
    paths = {"max": [], "min": []}
    annotation = {}
    listed = {"unannotated": [], "partially unannotated": []}
    no_net = set()
    listing = None
    path_type = None
    for line in text.splitlines():
        s = line.strip()
        # report_parasitic_annotation -report_unannotated: the drivers, one an indented line, after
        # each "Found N ... drivers." line
        if listing is not None:
            if line.startswith(" ") and s and " " not in s:
                listed[listing].append(s)
                continue
            listing = None
        if line.startswith("tokbiq_sta driver_no_net "):
            words = s.split()
            if len(words) != 3:
                raise ReportError(f"{corner} timing log: unparsed line '{s}'")
            no_net.add(words[2])
            continue
        if s.startswith("[ERROR") or s.startswith("Error"):
            raise ReportError(f"{corner} timing log: {s}")
        if s.startswith("worst slack"):
            m = RE_WORST.match(s)
            if not m:
                raise ReportError(f"{corner} timing log: unparsed line '{s}'")
            if m.group(1) in worst:
                raise ReportError(f"{corner} timing log: two 'worst slack {m.group(1)}' lines")
            worst[m.group(1)] = _number(m.group(2), f"{corner} worst slack {m.group(1)}")
        elif s.startswith("Path Type:"):
            m = RE_PATHTYPE.match(s)
            if not m:
                raise ReportError(f"{corner} timing log: unparsed line '{s}'")
            path_type = m.group(1)
        elif "slack (" in s:
            m = RE_SLACK.match(s)
            if not m or path_type is None:
                raise ReportError(f"{corner} timing log: unparsed line '{s}'")
            value = _number(m.group(1), f"{corner} path slack")
            if (value < 0) != (m.group(2) == "VIOLATED"):
                raise ReportError(f"{corner} timing log: slack {value} marked {m.group(2)}")
            paths[path_type].append(value)
            path_type = None
        elif s.startswith("Found") and "unannotated" in s:
            m = RE_ANNOT.match(s)
            if not m:
                raise ReportError(f"{corner} timing log: unparsed line '{s}'")
            if m.group(2) in annotation:
                raise ReportError(f"{corner} timing log: two '{m.group(2)}' annotation lines")
            annotation[m.group(2)] = int(m.group(1))
            listing = m.group(2)
    for kind in ("unannotated", "partially unannotated"):
        if kind not in annotation:
            raise ReportError(f"{corner} timing log: no parasitic annotation report ({kind})")
        if len(listed[kind]) != annotation[kind]:
            raise ReportError(f"{corner} timing log: {annotation[kind]} {kind} drivers but "
                              f"{len(listed[kind])} listed")
        # a driver with no net (the clock tree's dummy loads, clkload*) has nothing to annotate
        bad = [d for d in listed[kind] if kind != "unannotated" or d not in no_net]
        if bad:
            raise ReportError(f"{corner} timing log: {len(bad)} {kind} drivers ({', '.join(bad[:3])})")
    for side in ("max", "min"):
        if side not in worst:
            raise ReportError(f"{corner} timing log: no 'worst slack {side}' line")
        if not paths[side]:
            raise ReportError(f"{corner} timing log: no {side} path in report_checks")
        if abs(min(paths[side]) - worst[side]) > TOL:
            raise ReportError(f"{corner} timing log: worst slack {side} {worst[side]} but its worst "
                              f"path {min(paths[side])}")
    return worst["max"], worst["min"]


def _read(path):
    try:
        with open(path, errors="replace") as fh:
            return fh.read()
    except OSError as e:
        raise ReportError(f"cannot read {path}: {e.strerror}")


def figures(route_log, drc_report, sta_slow, sta_fast):
    """[(name, printed value)] in the bench's order."""
    out = [("violations", str(route_violations(_read(route_log), _read(drc_report))))]
    for corner, path in (("slow", sta_slow), ("fast", sta_fast)):
        setup, hold = sta_slacks(_read(path), corner)
        out.append((f"setup_slack_{corner}_ns", f"{setup:.4f}"))
        out.append((f"hold_slack_{corner}_ns", f"{hold:.4f}"))
    return out


def main(argv):
    if len(argv) != 5:
        print("usage: flowreport.py ROUTE_LOG DRC_REPORT STA_SLOW_LOG STA_FAST_LOG", file=sys.stderr)
        return 2
    try:
        for name, value in figures(*argv[1:]):
            print(f"{name} = {value}")
    except ReportError as e:
        print(f"flowreport: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
