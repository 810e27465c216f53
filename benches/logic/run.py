#!/usr/bin/env python3
"""logic: the self-checking logic bench and the reset test of the calibration search, in Icarus.

Command bench with no corner (no_corners in signoff/tokbiq.toml): benches/logic/tb_logic.sv walks
the four corners' model parameter sets itself, benches/logic/tb_reset.sv is the reset test; both
simulate rtl/tokbiq_cal.sv with model/tokbiq_model.sv (model/params.svh). Each is compiled with
iverilog -g2012 and run with vvp in $SIGNOFF_DIR (its logs there: tb_logic.compile.log,
tb_logic.log, tb_reset.compile.log, tb_reset.log), each vvp run limited to VVP_TIMEOUT_S of wall
time here and, inside, by its own watchdog on simulated time.

Figures: failures (the logic bench's failed checks plus the reset test's reset_failures: a
calibration between its two resets that did not complete, or a sampling window cut short),
reset_unknowns (X or Z output bits in the reset test), cases, runs, neighbours (runs accepted on the
code beside the nearest, within the comparator's offset), runs_on_code_0 and runs_on_code_31 (runs
that ended on an end of the range), done_cycles_max (the slowest run, rising clk edges from the
accepted start to done), wall_s.
Exits non-zero, with no figure printed, when $SIGNOFF_DIR is unset, iverilog or vvp is missing, a
compile or a run fails or times out, or a log is not a complete one: an error or crash line, no
$finish, a figure line missing, repeated or garbled, or a failure count unequal to its FAIL lines,
and when a bench ran too little to judge (check_ran: a logic bench of fewer than MIN_RUNS runs or
with no case, a run with no cycle count, a reset test with no sample), which would print no failure.
"""
import os
import re
import shutil
import subprocess
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "lib"))
import spicerun as sr  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(HERE))
RTL = os.path.join(ROOT, "rtl", "tokbiq_cal.sv")
MODEL = os.path.join(ROOT, "model", "tokbiq_model.sv")
MODEL_DIR = os.path.join(ROOT, "model")  # params.svh, included by the model
VVP_TIMEOUT_S = 900  # the logic bench takes under a minute of one core
# the logic bench's case list makes 351 runs of 344 cases at its fixed seeds; a count well short of
# that means cases were skipped, and "failures = 0" would then judge less than the bench claims
MIN_RUNS = 300

# figures each log must print once, as "name = integer"
LOGIC_FIGURES = ("cases", "runs", "neighbours", "runs_on_code_0", "runs_on_code_31",
                 "done_cycles_min", "done_cycles_max", "failures")
RESET_FIGURES = ("reset_samples", "reset_failures", "reset_unknowns")
# failure lines of each bench, counted against its failure figure
LOGIC_FAIL_RE = re.compile(r"^FAIL \[", re.M)
RESET_FAIL_RE = re.compile(r"^FAIL: ", re.M)
# what Icarus and the system print on an error or a crash
CRASH_RE = re.compile(r"^\s*(?:ERROR|FATAL|Error|VVP error|vvp:|internal error|Assertion|"
                      r"Segmentation fault|Aborted|Killed)|core dumped|\$fatal", re.M)
FINISH_RE = re.compile(r"^.+:\d+: \$finish called at ", re.M)


class LogError(sr.BenchError):
    """A vvp log that is not a complete run of its bench."""


def parse_log(text, names, fail_re, fail_figure):
    """The integer figures NAMES of a bench's log, as a dict.

    Each name must be printed exactly once as "name = N" with N a non-negative integer; the log
    must hold no error or crash line and end its run by $finish; the count of lines that fail_re
    matches must equal the figure fail_figure. Anything else raises LogError."""
    crash = CRASH_RE.search(text)
    if crash:
        line = text[text.rfind("\n", 0, crash.start()) + 1:text.find("\n", crash.start())]
        raise LogError(f"error or crash in the log: {line.strip()!r}")
    if not FINISH_RE.search(text):
        raise LogError("the run did not end by $finish")
    out = {}
    for name in names:
        lines = re.findall(rf"^{re.escape(name)}\s*=(.*)$", text, re.M)
        if not lines:
            raise LogError(f"figure {name} missing")
        if len(lines) > 1:
            values = ", ".join(v.strip() for v in lines)
            raise LogError(f"figure {name} printed {len(lines)} times: {values}")
        value = lines[0].strip()
        if not re.fullmatch(r"\d+", value):
            raise LogError(f"figure {name} garbled: {value!r}")
        out[name] = int(value)
    fails = len(fail_re.findall(text))
    if fails != out[fail_figure]:
        raise LogError(f"{fail_figure} = {out[fail_figure]} but {fails} failure lines")
    return out


def check_ran(logic, reset):
    """Raises LogError when the logs, complete as they are, judged too little: a logic bench with no
    case or fewer than MIN_RUNS runs, a run with no cycle count, a reset test with no sample."""
    if logic["cases"] < 1 or logic["runs"] < MIN_RUNS:
        raise LogError(f"the logic bench ran {logic['cases']} cases and {logic['runs']} runs "
                       f"(at least 1 and {MIN_RUNS})")
    if logic["done_cycles_min"] < 1:
        raise LogError(f"done_cycles_min = {logic['done_cycles_min']}: a run with no cycle count")
    if reset["reset_samples"] < 1:
        raise LogError("the reset test took no sample")


def tool(name):
    path = shutil.which(name)
    if not path:
        raise sr.BenchError(f"{name} not found on PATH")
    return path


def simulate(folder, bench, iverilog, vvp, timeout=VVP_TIMEOUT_S):
    """Compiles benches/logic/BENCH.sv with the search and the model, runs it in FOLDER; returns
    the log text. A failed compile, a failed or timed-out run is a BenchError."""
    src = os.path.join(HERE, bench + ".sv")
    image = bench + ".vvp"
    comp = subprocess.run([iverilog, "-g2012", "-Wall", "-I", MODEL_DIR, "-o", image, src, RTL,
                           MODEL], cwd=folder, capture_output=True, text=True)
    with open(os.path.join(folder, bench + ".compile.log"), "w") as fh:
        fh.write(comp.stdout + comp.stderr)
    if comp.returncode != 0:
        raise sr.BenchError(f"iverilog failed on {bench} (exit {comp.returncode}): "
                            f"see {os.path.join(folder, bench + '.compile.log')}")
    try:
        proc = subprocess.run([vvp, "-n", image], cwd=folder, capture_output=True, text=True,
                              timeout=timeout)
    except subprocess.TimeoutExpired as exc:
        part = exc.stdout or b""  # bytes, whatever text= says
        with open(os.path.join(folder, bench + ".log"), "w") as fh:
            fh.write(part.decode(errors="replace") if isinstance(part, bytes) else part)
        raise sr.BenchError(f"vvp {bench} timed out after {timeout} s") from exc
    log = proc.stdout + proc.stderr
    with open(os.path.join(folder, bench + ".log"), "w") as fh:
        fh.write(log)
    if proc.returncode != 0:
        raise sr.BenchError(f"vvp {bench} failed (exit {proc.returncode}): "
                            f"see {os.path.join(folder, bench + '.log')}")
    return log


def main():
    folder = sr.env("SIGNOFF_DIR")
    os.makedirs(folder, exist_ok=True)
    iverilog, vvp = tool("iverilog"), tool("vvp")
    t0 = time.time()
    logic = parse_log(simulate(folder, "tb_logic", iverilog, vvp), LOGIC_FIGURES, LOGIC_FAIL_RE,
                      "failures")
    reset = parse_log(simulate(folder, "tb_reset", iverilog, vvp), RESET_FIGURES, RESET_FAIL_RE,
                      "reset_failures")
    check_ran(logic, reset)
    print(f"failures = {logic['failures'] + reset['reset_failures']}")
    print(f"reset_unknowns = {reset['reset_unknowns']}")
    for name in ("cases", "runs", "neighbours", "runs_on_code_0", "runs_on_code_31",
                 "done_cycles_max"):
        print(f"{name} = {logic[name]}")
    print(f"wall_s = {time.time() - t0:.1f}")


if __name__ == "__main__":
    sr.main_guard(main)
