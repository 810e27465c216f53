#!/usr/bin/env python3
"""The datasheet's plots (`make plots`): small PNGs in doc/, each from a simulation run here.

  doc/plot_responses.png  |LP|, |BP|, |HP| against frequency, 10 kHz-10 MHz, at codes 0, the centring
                          code and 31, tt: the ac bench (signoff sim, extraction of the drawn core
                          in the schematic analog top), its detail deck rerun with three AC sweeps
                          added (the code through the same buffers, as the bench's search sets it)
  doc/plot_f0_code.png    the band-pass centre against code 0..31 at the four corners from the
                          real-number model (model/tokbiq_model.sv with model/params.svh as it
                          stands, benches/model/tb_model.sv in Icarus), with 455 kHz +-4% marked and
                          the transistors' centres from the model bench's run folders where they
                          exist (its core AC on the extraction: f0_circuit_khz_<code>)
  doc/plot_cal.png        the calibration transient at tt: vrep and vth, the replica code and the core
                          code as numbers, and lp, bp, hp, from the cal bench's run 1 deck rerun with
                          a wrdata line (and the replica code's nets saved)
  doc/plot_loop.png       each OTRA's return ratio in the closed filter at tt, centring code: the
                          loop bench's own wrdata files (Tian's two injections, schematic)

Each bench runs once at tt through the sign-off (signoff sim signoff/tokbiq.toml BENCH --corner tt
--samples 0 --out build/plots/BENCH), which leaves each run's deck, log and .spiceinit in its run
folder. A deck is copied into a scratch folder of build/plots/, the lines for the data are put in
before its .endc, and ngspice reruns it there in batch mode on the run folder's .spiceinit (one
thread); the rerun must print the same figures as the bench's run (same code, same measures), or
no plot is drawn. The runs go one at a time. Every plot names its source, the corner and the commit
(git rev-parse --short HEAD, +changes when the tree differs from it) of the runs it shows.

Options: --only NAME[,NAME] (responses, f0_code, cal, loop); --reuse: take a bench run or a rerun
that this script made before (its folder holds plots_commit.txt with the commit it ran at, which the
plot then names) instead of running it again; --model-sim: run the model bench at the four corners
(signoff sim ... model, one corner at a time, into build/plots/model_<corner>) for the transistor
points of plot_f0_code.

Fails (exit 1, a message, no PNG written for that plot) when a run fails, a deck, file or vector is
missing, a value is not a finite number, or a rerun disagrees with its bench's figures.
"""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
import textwrap
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches", "loop"))
import spicerun as sr  # noqa: E402  (ERROR_RE, NUM: how the benches read an ngspice log)
import margins as mg   # noqa: E402  (Tian's return ratio, as the loop bench computes it)

try:
    import numpy as np
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
except ImportError as _exc:
    sys.exit(f"plots: {_exc}: python3 -m pip install matplotlib")

CONFIG = "signoff/tokbiq.toml"
LIMITS = "signoff/tokbiq.limits.toml"
OUT = os.path.join(ROOT, "build", "plots")
DOC = os.path.join(ROOT, "doc")
STAMP = "plots_commit.txt"
TARGET_HZ = 455e3
TOL = 0.04
SIZE_IN = (6.0, 4.0)
DPI = 100
PLOTS = ("responses", "f0_code", "cal", "loop")
SPICE_TIMEOUT_S = 1800
SIM_TIMEOUT_S = 3600


class PlotError(RuntimeError):
    """A run that failed or data that can't be plotted: no plot is drawn."""


# ---- commit, runs ----------------------------------------------------------------------------------

def commit():
    """Short commit of the tree, '+changes' when tracked or untracked files differ from it."""
    try:
        head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, check=True,
                              capture_output=True, text=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, check=True,
                               capture_output=True, text=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as exc:
        raise PlotError(f"cannot read the commit: {exc}") from exc
    if not head:
        raise PlotError("git gave no commit")
    return head + ("+changes" if dirty else "")


def stamp_of(folder):
    """The commit a folder's run was made at (its plots_commit.txt), or None."""
    path = os.path.join(folder, STAMP)
    if not os.path.isfile(path):
        return None
    with open(path) as fh:
        text = fh.read().strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}(\+changes)?", text):
        raise PlotError(f"{path}: {text!r} is not a commit")
    return text


def write_stamp(folder, rev):
    with open(os.path.join(folder, STAMP), "w") as fh:
        fh.write(rev + "\n")


def rel(path):
    return os.path.relpath(path, ROOT)


def read(path):
    try:
        with open(path, errors="replace") as fh:
            return fh.read()
    except OSError as exc:
        raise PlotError(f"cannot read {rel(path)}: {exc}") from exc


def bench_run(bench, rev, reuse, corner="tt", out=None):
    """(run folder, commit) of BENCH at CORNER through `signoff sim`, into OUT (build/plots/BENCH);
    with REUSE, a run this script made before (stamped) is taken as it stands."""
    out = out or os.path.join(OUT, bench)
    folder = os.path.join(out, "spec", bench, corner)
    log = os.path.join(folder, "command.log")
    if reuse and stamp_of(out) and os.path.isfile(log):
        print(f"plots: {bench} at {corner}: reusing {rel(folder)} (commit {stamp_of(out)})", flush=True)
    else:
        if shutil.which("signoff") is None:
            raise PlotError("signoff is not on the PATH")
        if os.path.isdir(out):
            shutil.rmtree(out)
        cmd = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0", "--out", rel(out)]
        print(f"plots: {' '.join(cmd)}", flush=True)
        try:
            proc = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True, timeout=SIM_TIMEOUT_S)
        except subprocess.TimeoutExpired as exc:
            raise PlotError(f"signoff sim {bench} ran past {SIM_TIMEOUT_S} s") from exc
        os.makedirs(out, exist_ok=True)
        with open(os.path.join(out, "sim.log"), "w") as fh:
            fh.write(proc.stdout + proc.stderr)
        if proc.returncode != 0:
            raise PlotError(f"signoff sim {bench} at {corner} failed (exit {proc.returncode}): see "
                            f"{rel(os.path.join(out, 'sim.log'))}")
        write_stamp(out, rev)
    text = read(log)
    if "BENCH ERROR" in text:
        raise PlotError(f"{rel(log)}: the bench failed: {text.strip().splitlines()[-1][:200]}")
    return folder, stamp_of(out)


def figure_of(text, name, where):
    """The last 'name = number' of a log; missing or not a finite number is an error."""
    m = re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.M)
    if not m:
        raise PlotError(f"{where}: no figure {name}")
    if not re.fullmatch(sr.NUM, m[-1]) or not math.isfinite(float(m[-1])):
        raise PlotError(f"{where}: {name} = {m[-1]!r} is not a number")
    return float(m[-1])


def source_words(src):
    if src == "extraction":
        return "extraction (the drawn core extracted; the other blocks schematic)"
    return "schematic (every block)"


def source_of(run_folder):
    """'extraction' when the run's block netlist (cells.spice) holds the drawn core, else 'schematic'."""
    cells = read(os.path.join(run_folder, "cells.spice"))
    if re.search(r"^\s*\.subckt\s+core\s", cells, re.M | re.I):
        return "extraction"
    return "schematic"


def rerun(deck_path, scratch, name, before_endc, after_save="", rev=None, reuse=False):
    """Copies DECK_PATH and its folder's .spiceinit into SCRATCH as NAME.sp, puts AFTER_SAVE after the
    deck's first control-block save line and BEFORE_ENDC before its .endc, runs ngspice -b there;
    returns the log (an error line or a non-zero exit is an error). With REUSE, a stamped rerun whose
    log exists is taken as it stands."""
    log_path = os.path.join(scratch, name + ".log")
    if reuse and stamp_of(scratch) and os.path.isfile(log_path):
        print(f"plots: reusing the rerun in {rel(scratch)}", flush=True)
        return read(log_path)
    init = os.path.join(os.path.dirname(deck_path), ".spiceinit")
    for f in (deck_path, init):
        if not os.path.isfile(f):
            raise PlotError(f"{rel(f)} is missing")
    if "num_threads=1" not in read(init):
        raise PlotError(f"{rel(init)} does not hold num_threads=1")
    deck = read(deck_path)
    if deck.count("\n.endc") != 1:
        raise PlotError(f"{rel(deck_path)}: not one .endc line")
    if after_save:
        m = re.search(r"^save\s.*$", deck, re.M)
        if m is None:
            raise PlotError(f"{rel(deck_path)}: no save line for {after_save.strip()!r}")
        deck = deck[:m.end()] + "\n" + after_save.rstrip("\n") + deck[m.end():]
    deck = deck.replace("\n.endc", "\n* ---- added by tools/plots.py\n" + before_endc.rstrip("\n")
                        + "\n.endc", 1)
    if os.path.isdir(scratch):
        shutil.rmtree(scratch)
    os.makedirs(scratch)
    shutil.copy(init, os.path.join(scratch, ".spiceinit"))
    with open(os.path.join(scratch, name + ".sp"), "w") as fh:
        fh.write(deck)
    print(f"plots: ngspice -b {name}.sp in {rel(scratch)}", flush=True)
    try:
        proc = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=scratch, capture_output=True,
                              text=True, timeout=SPICE_TIMEOUT_S)
    except subprocess.TimeoutExpired as exc:
        raise PlotError(f"ngspice {name} in {rel(scratch)} ran past {SPICE_TIMEOUT_S} s") from exc
    log = proc.stdout + proc.stderr
    with open(log_path, "w") as fh:
        fh.write(log)
    bad = [log[log.rfind("\n", 0, m.start()) + 1:log.find("\n", m.end())].strip()
           for m in sr.ERROR_RE.finditer(log)]
    if proc.returncode != 0 or bad:
        raise PlotError(f"ngspice {name} failed (exit {proc.returncode}): {'; '.join(bad[:3])} -- see "
                        f"{rel(log_path)}")
    if rev:
        write_stamp(scratch, rev)
    return log


def same_figures(bench_log, rerun_log, names, where, rtol=1e-3, atol=1e-3):
    """The rerun must print what the bench's run printed for NAMES (to the bench's rounding)."""
    for n in names:
        a, b = figure_of(bench_log, n, "bench log"), figure_of(rerun_log, n, where)
        if not math.isclose(a, b, rel_tol=rtol, abs_tol=atol):
            raise PlotError(f"{where}: {n} = {b:g}, the bench's run printed {a:g}: not the same run")


def read_wrdata(path, names, min_rows=20):
    """(x, {name: y}) from a wrdata file of real vectors NAMES (columns x y x y ...): every row the
    same width, every x column equal, every value finite."""
    if not os.path.isfile(path):
        raise PlotError(f"data file {rel(path)} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise PlotError(f"{rel(path)}: garbled: {exc}") from exc
    if data.shape[0] < min_rows or data.shape[1] != 2 * len(names):
        raise PlotError(f"{rel(path)}: {data.shape[0]} rows of {data.shape[1]} columns, want at least "
                        f"{min_rows} rows of {2 * len(names)} ({', '.join(names)})")
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{rel(path)}: values that are not finite numbers")
    x = data[:, 0]
    for k in range(1, len(names)):
        if not np.array_equal(data[:, 2 * k], x):
            raise PlotError(f"{rel(path)}: the scale columns differ")
    return x, {n: data[:, 2 * k + 1] for k, n in enumerate(names)}


def caption(fig, text):
    """The caption line(s) at the figure's foot, wrapped to its width; returns the height they take
    (a fraction of the figure) for tight_layout's rect."""
    lines = [w for para in text.split("\n") for w in textwrap.wrap(para, 118)]
    fig.text(0.01, 0.008, "\n".join(lines), fontsize=6.5, ha="left", va="bottom", color="0.25",
             linespacing=1.25)
    return 0.012 + 0.029 * len(lines)


def save(fig, name):
    path = os.path.join(DOC, name)
    tmp = path + ".tmp.png"
    fig.savefig(tmp, dpi=DPI)
    plt.close(fig)
    os.replace(tmp, path)
    size = os.path.getsize(path)
    print(f"plots: wrote {rel(path)} ({size / 1024:.1f} kB)", flush=True)
    if size > 150 * 1024:
        raise PlotError(f"{rel(path)} is {size / 1024:.0f} kB, over 150 kB")


def new_figure(rows=1, **kw):
    fig, ax = plt.subplots(rows, 1, figsize=SIZE_IN, dpi=DPI, sharex=True, **kw)
    return fig, ax


# ---- a. responses ----------------------------------------------------------------------------------

def code_alters(code, vddd):
    """The deck's code lines: the core code's buffer inputs at vddd levels (coretb.code_lines)."""
    return "".join(f"alter vb_cc{b} dc = {vddd if (code >> b) & 1 else 0}\n" for b in (4, 3, 2, 1, 0))


def plot_responses(rev, reuse):
    folder, run_rev = bench_run("ac", rev, reuse)
    blog = read(os.path.join(folder, "command.log"))
    centre = int(figure_of(blog, "code_centre", "ac bench log"))
    vddd = _vddd(folder)
    codes = (0, centre, 31)
    extra = ""
    for c in codes:
        extra += (code_alters(c, vddd) + "ac dec 50 10k 10meg\n"
                  f"let lp_db = vdb(lp)\nlet bp_db = vdb(bp)\nlet hp_db = vdb(hp)\n"
                  f"wrdata resp_c{c}.txt lp_db bp_db hp_db\n")
    scratch = os.path.join(OUT, "responses")
    log = rerun(os.path.join(folder, "detail.sp"), scratch, "detail", extra, rev=rev, reuse=reuse)
    same_figures(blog, log, ("bp_gain_db", "lp_gain_db", "bp_rej_db", "lp_rej_db"), "responses rerun")
    src = source_of(folder)
    fig, ax = new_figure()
    colours = {"lp": "tab:blue", "bp": "tab:orange", "hp": "tab:green"}
    styles = {0: (0, (4, 2)), centre: "-", 31: (0, (1, 1.5))}
    for c in codes:
        f, v = read_wrdata(os.path.join(scratch, f"resp_c{c}.txt"), ["lp_db", "bp_db", "hp_db"])
        for n in ("lp", "bp", "hp"):
            ax.semilogx(f, v[f"{n}_db"], color=colours[n], ls=styles[c], lw=1.1)
    ax.axvline(TARGET_HZ, color="0.6", lw=0.6)
    ax.text(TARGET_HZ * 1.05, 12.5, "455 kHz", fontsize=6.5, color="0.4", va="center")
    ax.set_xlim(1e4, 1e7)
    ax.set_ylim(-70, 15)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("gain from the input (dB)")
    ax.grid(True, which="both", lw=0.3, color="0.85")
    from matplotlib.lines import Line2D
    h1 = [Line2D([], [], color=colours[n], lw=1.5, label=n.upper()) for n in ("lp", "bp", "hp")]
    h2 = [Line2D([], [], color="0.2", ls=styles[c], lw=1.1,
                 label=f"code {c}" + (" (centring)" if c == centre else "")) for c in codes]
    l1 = ax.legend(handles=h1, loc="lower left", fontsize=7, framealpha=0.9)
    ax.add_artist(l1)
    ax.legend(handles=h2, loc="lower right", fontsize=7, framealpha=0.9)
    ax.set_title("Tokbiq: LP, BP and HP responses at codes 0, centring and 31 (tt)", fontsize=9)
    foot = caption(fig, f"Source: {source_words(src)}, tt, commit {run_rev}; ac bench (signoff sim), "
                        f"detail deck rerun; pins 10 kohm + 2 pF.")
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, "plot_responses.png")


def _vddd(run_folder):
    """The corner's vddd from the run's header (a .param line)."""
    text = read(os.path.join(run_folder, "header.spice"))
    m = re.search(rf"\bvddd\s*=\s*({sr.NUM})", text, re.I)
    if m is None:
        raise PlotError(f"{rel(os.path.join(run_folder, 'header.spice'))}: no vddd parameter")
    return float(m.group(1))


# ---- b. centre against code ------------------------------------------------------------------------

def corners():
    with open(os.path.join(ROOT, LIMITS), "rb") as fh:
        names = [c["name"] for c in tomllib.load(fh).get("corner", [])]
    if not names:
        raise PlotError(f"{LIMITS}: no corners")
    return names


def model_f0(corner, vvp):
    """{code: f0 Hz} of the model at CORNER (tb_model's model_f0_hz_<code>), all 32 codes."""
    try:
        proc = subprocess.run(["vvp", "-n", vvp, f"+corner={corner}", "+check=13"], cwd=ROOT,
                              capture_output=True, text=True, timeout=600)
    except (OSError, subprocess.TimeoutExpired) as exc:
        raise PlotError(f"vvp at {corner}: {exc}") from exc
    text = proc.stdout + proc.stderr
    if proc.returncode != 0 or re.search(r"\b(error|fatal)\b", text, re.I):
        raise PlotError(f"model at {corner} failed (exit {proc.returncode}): {text.strip()[-300:]}")
    out = {c: figure_of(text, f"model_f0_hz_{c}", f"model at {corner}") for c in range(32)}
    if any(v <= 0 for v in out.values()):
        raise PlotError(f"model at {corner}: a centre that is not positive")
    return out


def circuit_points(corner, rev, model_sim):
    """(run folder, commit, {code: f0 Hz}, check code) of the model bench's transistor centres at
    CORNER, from build/plots/model_<corner> (made here, --model-sim) or the sign-off's own
    build/signoff/tokbiq.sim.model; None where neither exists. A run folder that exists but failed
    or holds no centre is an error."""
    mine = os.path.join(OUT, f"model_{corner}")
    if model_sim:
        bench_run("model", rev, reuse=False, corner=corner, out=mine)
    for out in (mine, os.path.join(ROOT, "build", "signoff", "tokbiq.sim.model")):
        folder = os.path.join(out, "spec", "model", corner)
        log = os.path.join(folder, "command.log")
        if not os.path.isdir(folder):
            continue
        text = read(log)
        if "BENCH ERROR" in text:
            raise PlotError(f"{rel(log)}: the model bench failed there (remove the folder or rerun it)")
        pts = {int(c): v for c, v in re.findall(rf"^f0_circuit_khz_(\d+)\s*=\s*({sr.NUM})\s*$", text,
                                               re.M)}
        if not pts:
            raise PlotError(f"{rel(log)}: no f0_circuit_khz_<code> lines (an unfinished run?)")
        pts = {c: figure_of(text, f"f0_circuit_khz_{c}", rel(log)) * 1e3 for c in pts}
        check = int(figure_of(text, "check_code", rel(log)))
        return folder, stamp_of(out) or "not recorded", pts, check, source_of(folder)
    return None


def plot_f0_code(rev, model_sim):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise PlotError(f"{tool} is not on the PATH")
    params = os.path.join(ROOT, "model", "params.svh")
    ptext = read(params)
    provisional = "PROVISIONAL" in ptext
    work = os.path.join(OUT, "model_icarus")
    os.makedirs(work, exist_ok=True)
    vvp = os.path.join(work, "tb_model.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-I", "model", "-o", vvp, "model/tokbiq_model.sv",
                           "benches/model/tb_model.sv"], cwd=ROOT, capture_output=True, text=True)
    if comp.returncode != 0:
        raise PlotError(f"iverilog failed: {(comp.stdout + comp.stderr).strip()[:400]}")
    cs = corners()
    fig, ax = new_figure()
    ax.axhspan(TARGET_HZ * (1 - TOL) / 1e3, TARGET_HZ * (1 + TOL) / 1e3, color="0.88", lw=0,
               label="455 kHz +-4%")
    ax.axhline(TARGET_HZ / 1e3, color="0.55", lw=0.7)
    colours = dict(zip(cs, ("tab:blue", "tab:purple", "tab:red", "tab:green", "tab:brown")))
    runs = []
    for c in cs:
        f0 = model_f0(c, vvp)
        codes = sorted(f0)
        ax.plot(codes, [f0[k] / 1e3 for k in codes], color=colours[c], lw=1.2, label=f"{c} model")
        pts = circuit_points(c, rev, model_sim)
        if pts is not None:
            folder, prev, p, check, src = pts
            fit = sorted(k for k in p if k != check)
            ax.plot(fit, [p[k] / 1e3 for k in fit], "o", ms=3.5, color=colours[c], mfc="none", mew=1)
            if check in p:
                ax.plot([check], [p[check] / 1e3], "D", ms=4, color=colours[c], mfc="none", mew=1)
            runs.append((c, prev, src))
    ax.set_xlim(-0.5, 31.5)
    ax.set_xticks(range(0, 32, 4))
    ax.set_xlabel("core code")
    ax.set_ylabel("band-pass centre (kHz)")
    ax.grid(True, lw=0.3, color="0.85")
    from matplotlib.lines import Line2D
    handles, _ = ax.get_legend_handles_labels()
    if runs:
        handles += [Line2D([], [], ls="", marker="o", mfc="none", color="0.2", ms=3.5,
                           label="transistors, fitted codes"),
                    Line2D([], [], ls="", marker="D", mfc="none", color="0.2", ms=4,
                           label="transistors, check code")]
    ax.legend(handles=handles, fontsize=6.5, ncol=2, loc="upper right", framealpha=0.9)
    ax.set_title("Tokbiq: band-pass centre against code, four corners", fontsize=9)
    words = (f"Source: model (model/tokbiq_model.sv, model/params.svh"
             f"{': PROVISIONAL values, not from a run' if provisional else ''}), corners "
             f"{' / '.join(cs)}, commit {rev}.")
    if runs:
        revs = sorted({r for _, r, _ in runs})
        words += (f"\nPoints: {' / '.join(sorted({s for _, _, s in runs}))} (model bench core AC) at "
                  f"{', '.join(c for c, _, _ in runs)}, commit {', '.join(revs)}.")
    else:
        words += "\nNo transistor points: no model bench run folder."
    foot = caption(fig, words)
    fig.tight_layout(rect=(0, foot, 1, 1))
    save(fig, "plot_f0_code.png")
    return runs


# ---- c. calibration transient ------------------------------------------------------------------------

CAL_VECTORS = (["xt.vrep", "xt.vth"] + [f"rc{b}" for b in (4, 3, 2, 1, 0)] +
               [f"cc{b}" for b in (4, 3, 2, 1, 0)] + ["lp", "bp", "hp", "vddd"])


def plot_cal(rev, reuse):
    folder, run_rev = bench_run("cal", rev, reuse)
    blog = read(os.path.join(folder, "command.log"))
    code = int(figure_of(blog, "code", "cal bench log"))
    scratch = os.path.join(OUT, "cal_tran")
    names = [f"v({n})" for n in CAL_VECTORS]
    log = rerun(os.path.join(folder, "cal_tran.sp"), scratch, "cal_tran",
                "wrdata cal_plot.txt " + " ".join(names) + "\n",
                after_save="save rc4 rc3 rc2 rc1 rc0\n", rev=rev, reuse=reuse)
    bits = [figure_of(log, f"bit{b}", "cal rerun") for b in (4, 3, 2, 1, 0)]
    if any(b not in (0.0, 1.0) for b in bits):
        raise PlotError(f"cal rerun: code bits {bits}")
    rcode = sum(int(b) << (4 - i) for i, b in enumerate(bits))
    if rcode != code:
        raise PlotError(f"cal rerun settled on code {rcode}, the bench's run on {code}: not the same run")
    same_figures(blog, log, ("done_us", "window_ns"), "cal rerun")
    t, v = read_wrdata(os.path.join(scratch, "cal_plot.txt"), list(CAL_VECTORS), min_rows=1000)
    vh = v["vddd"][-1] / 2
    rep = sum((v[f"rc{b}"] > vh).astype(int) << b for b in range(5))
    core = sum((v[f"cc{b}"] > vh).astype(int) << b for b in range(5))
    if int(core[-1]) != code:
        raise PlotError(f"cal rerun: the core code at the end is {int(core[-1])}, not {code}")
    done_us = figure_of(log, "done_us", "cal rerun")
    bok_us = figure_of(log, "bias_ok_us", "cal rerun")
    tu = t * 1e6
    fig, ax = plt.subplots(3, 1, figsize=SIZE_IN, dpi=DPI, sharex=True,
                           gridspec_kw={"height_ratios": [1.2, 0.8, 1.2]})
    ax[0].plot(tu, v["xt.vrep"], lw=0.8, color="tab:blue", label="vrep (replica)")
    ax[0].plot(tu, v["xt.vth"], lw=1.0, color="tab:red", label="vth (threshold)")
    ax[0].set_ylabel("V", fontsize=8)
    ax[0].legend(fontsize=6.5, loc="upper left", framealpha=0.9)
    ax[1].step(tu, rep, where="post", lw=0.9, color="tab:purple", label="replica code")
    ax[1].step(tu, core, where="post", lw=0.9, color="0.3", ls="--", label="core code")
    ax[1].set_ylim(-2, 34)
    ax[1].set_yticks([0, 16, 31])
    ax[1].set_ylabel("code", fontsize=8)
    ax[1].legend(fontsize=6.5, loc="upper left", ncol=2, framealpha=0.9)
    ax[1].annotate(f"{code}", (tu[-1], code), xytext=(-4, 3), textcoords="offset points",
                   ha="right", fontsize=7)
    for n, c in (("lp", "tab:blue"), ("bp", "tab:orange"), ("hp", "tab:green")):
        ax[2].plot(tu, v[n], lw=0.7, color=c, label=n)
    ax[2].set_ylabel("V", fontsize=8)
    ax[2].set_xlabel("time (us)", fontsize=8)
    ax[2].legend(fontsize=6.5, loc="upper left", ncol=3, framealpha=0.9)
    for a in ax:
        a.axvline(bok_us, color="0.6", lw=0.6, ls=":")
        a.axvline(done_us, color="0.4", lw=0.6, ls="--")
        a.tick_params(labelsize=7)
        a.grid(True, lw=0.3, color="0.88")
    ax[0].text(bok_us, 1.02, "bias_ok", transform=ax[0].get_xaxis_transform(), fontsize=6.5,
               ha="center", va="bottom")
    ax[0].text(done_us, 1.02, "done", transform=ax[0].get_xaxis_transform(), fontsize=6.5,
               ha="center", va="bottom")
    ax[2].set_xlim(0, tu[-1])
    fig.suptitle(f"Tokbiq: calibration from power-up at tt, settles on code {code}", fontsize=9,
                 y=0.98)
    foot = caption(fig, f"Source: {source_words(source_of(folder))}, the search in d_cosim, tt, commit "
                        f"{run_rev}; cal bench (signoff sim), run 1 deck rerun.")
    fig.subplots_adjust(left=0.09, right=0.98, top=0.87, bottom=foot + 0.1, hspace=0.12)
    save(fig, "plot_cal.png")


# ---- d. loop gain ------------------------------------------------------------------------------------

def plot_loop(rev, reuse):
    folder, run_rev = bench_run("loop", rev, reuse)
    blog = read(os.path.join(folder, "command.log"))
    centre = int(figure_of(blog, "code_centre", "loop bench log"))
    data = os.path.join(folder, "loop")
    fig, ax = new_figure(2)
    colours = {1: "tab:blue", 2: "tab:orange", 3: "tab:green"}
    outs = {1: "LP", 2: "BP", 3: "HP"}
    for i in (1, 2, 3):
        try:
            f, v1, i1 = mg.read_wrdata(os.path.join(data, f"loop_cm_o{i}_v.txt"))
            f2, v2, i2 = mg.read_wrdata(os.path.join(data, f"loop_cm_o{i}_i.txt"))
            if len(f2) != len(f) or (f2 != f).any():
                raise mg.MarginError("the two injection runs have different frequencies")
            T = mg.tian(v1, i1, v2, i2)
            pm, gm, fu, bound = mg.margins(f, T)
        except mg.MarginError as exc:
            raise PlotError(f"loop OTRA{i}: {exc}") from exc
        if not np.all(np.isfinite(T)):
            raise PlotError(f"loop OTRA{i}: a return ratio that is not a finite number")
        for n, x in (("pm", pm), ("gm", gm)):
            bench = figure_of(blog, f"{n}_o{i}_cm", "loop bench log")
            if not math.isclose(bench, x, abs_tol=2e-3):
                raise PlotError(f"loop OTRA{i}: {n} {x:.3f} from the files, the bench printed {bench}")
        mag = 20 * np.log10(np.abs(T))
        ph = np.degrees(np.unwrap(np.angle(T)))
        lab = f"OTRA{i} ({outs[i]}): PM {pm:.1f} deg, GM {'>' if bound else ''}{gm:.1f} dB"
        ax[0].semilogx(f, mag, color=colours[i], lw=1.0, label=lab)
        ax[1].semilogx(f, ph, color=colours[i], lw=1.0)
        ax[0].plot([fu], [0], "o", ms=3, color=colours[i])
    ax[0].axhline(0, color="0.5", lw=0.6)
    ax[1].axhline(-180, color="0.5", lw=0.6, ls="--")
    ax[0].set_ylabel("loop gain |T| (dB)", fontsize=8)
    ax[0].legend(fontsize=6.5, loc="lower left", framealpha=0.9)
    ax[1].set_ylabel("arg T (deg)", fontsize=8)
    ax[1].set_xlabel("frequency (Hz)", fontsize=8)
    for a in ax:
        a.grid(True, which="both", lw=0.3, color="0.88")
        a.tick_params(labelsize=7)
    ax[1].set_xlim(1e3, 2e9)
    ax[0].set_title(f"Tokbiq: each OTRA's return ratio in the closed filter, tt, code {centre} "
                    f"(centring)", fontsize=9)
    foot = caption(fig, f"Source: schematic (the loop bench probes the schematic cells), tt, commit "
                        f"{run_rev}; loop bench (signoff sim), Tian's two injections at each OTRA output.")
    fig.tight_layout(rect=(0, foot, 1, 1), h_pad=0.3)
    save(fig, "plot_loop.png")


# ---- main --------------------------------------------------------------------------------------------

def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    ap.add_argument("--only", default=",".join(PLOTS))
    ap.add_argument("--reuse", action="store_true")
    ap.add_argument("--model-sim", action="store_true")
    args = ap.parse_args(argv)
    want = [w.strip() for w in args.only.split(",") if w.strip()]
    bad = [w for w in want if w not in PLOTS]
    if bad or not want:
        print(f"plots: unknown plot {bad}: one of {', '.join(PLOTS)}", file=sys.stderr)
        return 2
    os.makedirs(OUT, exist_ok=True)
    failed = []
    try:
        rev = commit()
    except PlotError as exc:
        print(f"plots: ERROR: {exc}", file=sys.stderr)
        return 1
    print(f"plots: commit {rev}", flush=True)
    for w in want:
        try:
            if w == "responses":
                plot_responses(rev, args.reuse)
            elif w == "f0_code":
                plot_f0_code(rev, args.model_sim)
            elif w == "cal":
                plot_cal(rev, args.reuse)
            elif w == "loop":
                plot_loop(rev, args.reuse)
        except PlotError as exc:
            print(f"plots: ERROR: {w}: {exc}", file=sys.stderr, flush=True)
            failed.append(w)
    if failed:
        print(f"plots: FAILED: {', '.join(failed)}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
