"""Running ngspice from a command bench: the start-up file, the run, its error check, the code bits.

Used by the command benches (loop, cal, cal_ripple). Each bench writes its own deck in its run folder
and includes the sign-off's corner header ($SIGNOFF_HEADER) and block netlist ($SIGNOFF_NETLIST), so
every bench simulates the same blocks at the same corner as the plain decks.
"""
import os
import re
import resource
import subprocess
import threading
import sys

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
ERROR_RE = re.compile(r"^\s*(error|fatal)|simulation interrupted|timestep too small|"
                      r"no such vector|not available|doanalyses: |aborted|\bmeas\w*\b.*\bfailed", re.I | re.M)


class BenchError(RuntimeError):
    """A simulation that failed or gave no figure: the bench must stop without printing one."""


def env(name):
    val = os.environ.get(name)
    if not val:
        raise BenchError(f"environment variable {name} is not set (run through signoff)")
    return val


def root():
    return os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))


def write_spiceinit(folder):
    pdk = env("PDK_ROOT")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ngbehavior=hsa"]
    lines += [f"osdi {os.path.join(osdi, f)}" for f in OSDI]
    # written whole and then renamed into place: an ngspice starting in the folder reads either no
    # file or a complete one, never a half-written one
    tmp = os.path.join(folder, f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    with open(tmp, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    os.replace(tmp, os.path.join(folder, ".spiceinit"))


def run(deck_text, name, folder, allowed_failures=()):
    """Writes NAME.sp in FOLDER, runs ngspice in batch mode there, returns the log text.

    Raises BenchError on a non-zero exit or any error line; a failed measure is an error unless its
    name is in allowed_failures. Runs that go on at the same time take a folder each (ngspice reads
    the folder's .spiceinit as it starts)."""
    os.makedirs(folder, exist_ok=True)
    write_spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as fh:
        fh.write(deck_text)
    proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=folder, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, name + ".log"), "w") as fh:
        fh.write(log)
    bad = []
    for m in ERROR_RE.finditer(log):
        line = log[log.rfind("\n", 0, m.start()) + 1:log.find("\n", m.end())]
        if any(re.search(rf"\bmeas\w*\s+\w+\s+{re.escape(a)}\b", line, re.I) or
               re.match(rf"\s*{re.escape(a)}\b", line, re.I) for a in allowed_failures):
            continue
        bad.append(line.strip())
    if proc.returncode != 0 or bad:
        raise BenchError(f"ngspice run {name} failed (exit {proc.returncode}): "
                         + "; ".join(bad[:3]) + f" -- see {path[:-3]}.log")
    return log


def solver_line(solver):
    """The .option line that picks the linear solver: "klu" for KLU, "" for ngspice's default,
    Sparse 1.3 (no line). Each run of a bench is on one solver, chosen for its speed on that deck
    (doc/failures.md 38, 42, 55, 57); an operating point that its solver cannot find is a fault of
    the circuit, not a reason to try another solver (review E1). Anything else is an error."""
    if solver not in ("klu", ""):
        raise BenchError(f"solver {solver!r}: 'klu' or '' (Sparse 1.3)")
    return f".option {solver}\n" if solver else ""


def child_cpu_s():
    """Processor time (user and system, seconds) of this process's finished and waited-for children:
    the ngspice runs so far. The difference across one run is that run's time, when no other child
    ends in between (the cal bench's run 1 runs alone)."""
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def figures(log):
    """Every 'name = number' line of a log, as a dict (last value wins)."""
    out = {}
    for m in re.finditer(rf"^\s*([A-Za-z_]\w*)\s*=\s*({NUM})\s*$", log, re.M):
        out[m.group(1)] = float(m.group(2))
    return out


def need(figs, name):
    if name not in figs:
        raise BenchError(f"figure {name} missing from the ngspice output")
    return figs[name]


def code_bits(code):
    """Five bits, MSB first, of a code 0..31; anything else is an error."""
    if not isinstance(code, int) or not 0 <= code <= 31:
        raise BenchError(f"code {code!r} is not an integer 0..31")
    return [(code >> b) & 1 for b in (4, 3, 2, 1, 0)]


def main_guard(fn):
    """Runs fn(); prints the reason and exits 1 on a BenchError, so no figure follows a failure."""
    try:
        fn()
    except BenchError as exc:
        print(f"BENCH ERROR: {exc}", file=sys.stderr)
        sys.exit(1)


# The project's cells below the analog top, each in cells/<name>.spice. A bench includes the file of
# each one that the sign-off's block netlist does not define (a drawn cell comes extracted in the
# netlist, a listed schematic cell as its file; the others come from their files here).
PROJECT_CELLS = ("core", "otra", "carray", "outbuf", "coderetime", "refbuf", "bias", "replica",
                 "lvlshift", "vdddsense", "lvldown", "comparator")


def netlist_has(netlist, cell):
    """True when the sign-off's block netlist defines CELL itself."""
    try:
        with open(netlist) as fh:
            text = fh.read()
    except OSError as exc:
        raise BenchError(f"cannot read the block netlist {netlist}: {exc}") from exc
    return re.search(rf"^\s*\.subckt\s+{re.escape(cell)}\s", text, re.M | re.I) is not None


def cell_files(netlist, cells=PROJECT_CELLS):
    """The cells/<name>.spice files of the project's cells that the netlist does not define; a
    missing file is an error."""
    out = []
    for c in cells:
        if netlist_has(netlist, c):
            continue
        f = os.path.join(root(), "cells", f"{c}.spice")
        if not os.path.exists(f):
            raise BenchError(f"cell file {f} is missing")
        out.append(f)
    return out
