#!/usr/bin/env python3
"""model: block runs at the corner, the real-number model's parameters fitted from them, and the
model's band-pass centre against the transistors' at a code the fit did not use.

Block runs (the sign-off's header and netlist: the core drawn and extracted, the rest schematic):
  core_ac     the core alone, first a DC sweep of the input (+-DC_SPAN) at CHECK_CODE for the LP
              path's static curve, then (benches/lib/coretb.py core_deck: the project's bias block, the code as
              vdda-level DC on k and kb, the pins loaded by the next stage), one operating point and
              an AC at each of the codes FIT_CODES and CHECK_CODE: band-pass centre f0 = sqrt(f1 f2)
              and Q (caltb.bp_measure_lines, the cal bench's measure), band-pass peak, LP at 10 kHz and at 10 f0, HP at 3 MHz;
              then at CHECK_CODE the gain from vdda to each output at 455 kHz (vin's AC off)
  replica     the replica with the comparator on its nodes (clock low), vdda ramped with vmid, reset
              for 6 us, then at each of REP_CODES a reset of 1 us and a charge of 2.5 us with run on:
              the time from the reset gate's fall to vrep = vth
Fit (benches/model/modelfit.py) on FIT_CODES and REP_CODES only; CHECK_CODE is measured and
predicted, never fitted. The model (model/tokbiq_model.sv, with this corner's fitted set written as
params.svh in the run folder, found first on Icarus's include path) then runs in Icarus
(benches/model/tb_model.sv) and gives its centre at every code.
Figures:
  f0_err_pct          |model - transistors| / transistors at CHECK_CODE, percent (the locked row)
  f0_err_signed_pct   the same with its sign
  f0_fit_resid_pct    the worst |model - transistors| over the fitting codes
  bit_weight_err_lsb  the worst |weight - 2^b| of the core's bits b = 2..4 (CORE_BITS), each weight
                      the step of tau from code 0 to code 2^b over the fitted tau_u (reported: the
                      core's 1/f0 bends with the code, so this is not its DNL)
  rep_bit_weight_err_lsb  the same on the replica's crossing times, bits 0..4 (a branch with a unit
                      too few or too many reads about 1)
  tran_freq_err_pct   the model's band-pass peak in its time form against its frequency form at
                      CHECK_CODE's centre (the two forms of one set of equations)
  cal_code_model      the code the model's replica passes 8 T at (the search's result in the model)
  and the fitted parameters, the measured and modelled centres at each code.
With --replica (the bench model_replica) only the replica's run and fit: p_tx_u, p_d0,
rep_bit_weight_err_lsb and rep_cross_ns_<code>, a minute's run for the row on the replica's code map.
The fitted parameters are printed as p_<name> lines; tools/model_params.py makes model/params.svh
from the four corners' logs (make model-params).
"""
import math
import os
import re
import shutil
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "lib"))
sys.path.insert(0, HERE)
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402
import caltb  # noqa: E402
import modelfit as mf  # noqa: E402

FIT_CODES = (0, 4, 8, 16, 31)
CHECK_CODE = 13
CORE_BITS = (2, 3, 4)        # the core's bits whose single-bit codes FIT_CODES holds
REP_CODES = (0, 1, 2, 4, 8, 16, 31)
ALPHA = 12.0 / 19.0          # cells/replica.spice: vth = alpha vref
TCMP_NS = 15.8               # the comparator deck's slowest decision over the corners (doc/failures.md 57)
VDDA_OK = 2.7                # bias_ok's vdda threshold in the model (a design value, not from a run)
T_START = 6e-6               # reset from power-up to the first window (vref settled, replica_tau)
T_RESET = 1e-6
T_CHARGE = 2.5e-6
VICE_TIMEOUT_S = 600


DC_SPAN = 0.2               # the LP path's DC sweep, +-V at the input (the THD row's 200 mV peak)
DC_FILE = "lp_dc.txt"


def core_start(netlist, vdd):
    """The core-alone deck's operating-point start and solver: the bias block's reference and each
    OTRA's internal levels (caltb.OTRA_START, as the analog top's decks start them, here under the
    core's instance xc) and KLU. ngspice finds each code's operating point afresh; at ss_cold on the
    extraction, from the deck's few signal-node levels alone, every code's point went to gmin
    stepping and one run of eight codes passed 12 minutes (doc/failures.md 73)."""
    words = [w.replace("xt.xcore.", "xc.").replace("{vdd-", f"{{{vdd}-")
             for w in caltb.core_otra_start(netlist)]
    return (".nodeset v(iref)=1.33 v(xb.nref)=0.93 " + " ".join(words) + "\n"
            + sr.solver_line("klu"))


def core_control(vddd, vdd):
    lines = ["op",
             coretb.code_lines(CHECK_CODE, vddd, vdd).rstrip("\n"),
             f"dc vin -{DC_SPAN} {DC_SPAN} 0.02",
             f"wrdata {DC_FILE} v(lp)",
             "destroy all"]
    for code in FIT_CODES + (CHECK_CODE,):
        lines.append(coretb.code_lines(code, vddd, vdd).rstrip("\n"))
        # the centre and Q: the cal bench's own measure (caltb.bp_measure_lines) on a wider sweep
        lines.append("ac dec 200 10k 10meg\n" + caltb.bp_measure_lines(code) + f"""meas ac lpa find vdb(lp) at=10k
meas ac hpa find vdb(hp) at=3meg
let f10 = 10*f0_{code}
meas ac lpb find vdb(lp) at=$&f10
echo "row code={code} f0=$&f0_{code} q=$&q_{code} bp_pk_db=$&pk lp_10k_db=$&lpa hp_3m_db=$&hpa lp_10f0_db=$&lpb"
destroy all""")
    lines.append(coretb.code_lines(CHECK_CODE, vddd, vdd).rstrip("\n"))
    lines.append("""alter @vin[acmag] = 0
alter @vdd[acmag] = 1
ac lin 3 454k 456k
meas ac sa find vdb(lp) at=455k
meas ac sb find vdb(bp) at=455k
meas ac sc find vdb(hp) at=455k
echo "supply lp_db=$&sa bp_db=$&sb hp_db=$&sc"
""")
    return "\n".join(lines)


ROW_RE = re.compile(r"^row code=(\d+) " + " ".join(
    rf"{k}=(\S+)" for k in ("f0", "q", "bp_pk_db", "lp_10k_db", "hp_3m_db", "lp_10f0_db")) + r"\s*$",
    re.M)
SUPPLY_RE = re.compile(r"^supply lp_db=(\S+) bp_db=(\S+) hp_db=(\S+)\s*$", re.M)


def _num(v, what):
    if not re.fullmatch(sr.NUM, v):
        raise sr.BenchError(f"{what}: {v!r} is not a number")
    x = float(v)
    if not math.isfinite(x):
        raise sr.BenchError(f"{what}: {v!r} is not finite")
    return x


def parse_core(log, codes):
    """({code: row}, {lp|bp|hp: supply dB}) from the core run's log; every code once, all figures."""
    rows = {}
    for m in ROW_RE.finditer(log):
        code = int(m.group(1))
        if code in rows:
            raise sr.BenchError(f"core run: code {code} twice")
        keys = ("f0", "q", "bp_pk_db", "lp_10k_db", "hp_3m_db", "lp_10f0_db")
        rows[code] = {k: _num(m.group(i + 2), f"code {code} {k}") for i, k in enumerate(keys)}
    missing = [c for c in codes if c not in rows]
    if missing:
        raise sr.BenchError(f"core run: no row for codes {missing}")
    s = SUPPLY_RE.findall(log)
    if len(s) != 1:
        raise sr.BenchError(f"core run: {len(s)} supply lines, want 1")
    supply = {k: _num(v, f"supply {k}") for k, v in zip(("lp", "bp", "hp"), s[0])}
    return rows, supply


def pwl(points):
    return "pwl(" + " ".join(f"{t * 1e9:.3f}n {v:g}" for t, v in points) + ")"


def replica_deck(header, netlist, vdd, vddd):
    t = T_START
    rst = [(0, vdd)]
    run = [(0, 0), (t - 1e-9, 0), (t, vdd)]
    bits = {b: [(0, 0)] for b in range(5)}
    meas = []
    for i, code in enumerate(REP_CODES):
        t0 = T_START + i * (T_RESET + T_CHARGE)
        for b in range(5):
            lvl = vdd if (code >> b) & 1 else 0
            bits[b] += [(t0 - 1e-9 if t0 > 0 else 0, bits[b][-1][1]), (t0, lvl)]
        tf = t0 + T_RESET
        rst += [(tf - 1e-9, vdd), (tf, 0), (tf + T_CHARGE - 1e-9, 0), (tf + T_CHARGE, vdd)]
        meas.append(f"meas tran trf{i} when v(xr.rstg)=$&hv fall=1 from={(tf - 0.1e-6) * 1e9:.1f}n\n"
                    f"meas tran tx{i} when v(vrep)=v(vth) rise=1 from=$&trf{i}\n"
                    f"let tc{i} = tx{i} - trf{i}\n"
                    f'echo "rep code={code} t=$&tc{i}"')
    t_end = T_START + len(REP_CODES) * (T_RESET + T_CHARGE)
    srcs = ""
    for b in range(5):
        srcs += f"vk{b} k{b} 0 {pwl(bits[b])}\n"
        srcs += f"vkb{b} kb{b} 0 {pwl([(tt, vdd - v) for tt, v in bits[b]])}\n"
    inc = "".join(f".include {f}\n" for f in [header, netlist] + sr.cell_files(netlist))
    return f"""model replica: crossing time at each code
{inc}vdd vdda 0 pwl(0 0 1u {vdd})
vm vm0 0 pwl(0 0 1u 1.5)
rvm vm0 vmid 1k
vrst rst 0 {pwl(rst)}
vrun run 0 {pwl(run)}
{srcs}xr vmid rst run k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vrep vth vmidf vdda 0 replica
* the comparator on vrep and vth as in the top, clock held low (reset) as through every window
vdl vddd 0 pwl(0 0 1u {vddd})
vck ck 0 0
xc vrep vth ck q vdda vddd 0 comparator
.control
save v(vrep) v(vth) v(xr.vref) v(xr.rstg)
tran 1n {t_end * 1e9:.1f}n
let hv = {vdd / 2}
meas tran vrefm find v(xr.vref) at={(T_START - 0.1e-6) * 1e9:.1f}n
echo "vref_v = $&vrefm"
""" + "\n".join(meas) + "\n.endc\n.end\n"


REP_RE = re.compile(r"^rep code=(\d+) t=(\S+)\s*$", re.M)


def parse_replica(log):
    out = {}
    for m in REP_RE.finditer(log):
        code = int(m.group(1))
        if code in out:
            raise sr.BenchError(f"replica run: code {code} twice")
        out[code] = _num(m.group(2), f"replica code {code}")
    missing = [c for c in REP_CODES if c not in out]
    if missing:
        raise sr.BenchError(f"replica run: no crossing for codes {missing}")
    return out


def read_dc(path):
    """(vin, lp) arrays from the DC sweep's wrdata file (two columns); a missing file, a garbled or
    short table is an error."""
    if not os.path.isfile(path):
        raise sr.BenchError(f"no DC sweep file {path}")
    rows = []
    with open(path) as fh:
        for line in fh:
            parts = line.split()
            if not parts:
                continue
            if len(parts) != 2:
                raise sr.BenchError(f"DC sweep: line {line.strip()!r}")
            rows.append((_num(parts[0], "DC sweep vin"), _num(parts[1], "DC sweep lp")))
    if len(rows) < 11:
        raise sr.BenchError(f"DC sweep: {len(rows)} points")
    return [r[0] for r in rows], [r[1] for r in rows]


def bit_weight_err(values, slope, bits=range(5)):
    """The worst |(v(2^b) - v(0)) / slope - 2^b| over the bits b (values: {code: value})."""
    errs = []
    for b in bits:
        if 1 << b not in values or 0 not in values:
            raise sr.BenchError(f"bit weight: code {1 << b} or 0 not measured")
        errs.append(abs((values[1 << b] - values[0]) / slope - (1 << b)))
    return max(errs)


MODEL_RE = re.compile(r"^(model_f0_hz_\d+|model_q_\d+|tran_bp_pk_v|freq_bp_pk_v|cross_code|"
                      r"tau_u_loaded)\s*=\s*(\S+)\s*$", re.M)


def run_model(folder, corner, params):
    """Writes params.svh for CORNER in FOLDER, compiles and runs tb_model; returns its figures."""
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise sr.BenchError(f"{tool} not found")
    root = sr.root()
    with open(os.path.join(folder, "params.svh"), "w") as fh:
        fh.write(mf.params_svh({corner: params}, f"fitted by the model bench at {corner} (run folder)"))
    out = os.path.join(folder, "tb_model.vvp")
    comp = subprocess.run(["iverilog", "-g2012", "-I", folder, "-o", out,
                           os.path.join(root, "model", "tokbiq_model.sv"),
                           os.path.join(HERE, "tb_model.sv")], capture_output=True, text=True)
    if comp.returncode != 0:
        raise sr.BenchError(f"iverilog failed: {comp.stderr.strip()[:400]}")
    try:
        sim = subprocess.run(["vvp", "-n", out, f"+corner={corner}", f"+check={CHECK_CODE}"],
                             capture_output=True, text=True, timeout=VICE_TIMEOUT_S, cwd=folder)
    except subprocess.TimeoutExpired:
        raise sr.BenchError(f"vvp ran past {VICE_TIMEOUT_S} s")
    with open(os.path.join(folder, "tb_model.log"), "w") as fh:
        fh.write(sim.stdout + sim.stderr)
    if sim.returncode != 0 or re.search(r"error|fatal", sim.stdout + sim.stderr, re.I):
        raise sr.BenchError(f"vvp failed: {(sim.stdout + sim.stderr).strip()[-400:]}")
    return parse_model(sim.stdout)


def parse_model(text):
    figs = {}
    for k, v in MODEL_RE.findall(text):
        if k in figs:
            raise sr.BenchError(f"model: {k} twice")
        figs[k] = _num(v, f"model {k}")
    need = [f"model_f0_hz_{c}" for c in range(32)] + ["tran_bp_pk_v", "freq_bp_pk_v", "cross_code",
                                                       "tau_u_loaded"]
    missing = [k for k in need if k not in figs]
    if missing:
        raise sr.BenchError(f"model: no {missing[:4]}")
    return figs


def replica_run(header, netlist, vdd, vddd, folder):
    """The replica's transient: ({code: crossing time}, vref at rest)."""
    rlog = sr.run(replica_deck(header, netlist, vdd, vddd), "replica", os.path.join(folder, "replica"))
    return parse_replica(rlog), sr.need(sr.figures(rlog), "vref_v")


def print_replica(cross, tx_u):
    print(f"rep_bit_weight_err_lsb = {bit_weight_err(cross, tx_u):.3f}")
    for c in REP_CODES:
        print(f"rep_cross_ns_{c} = {cross[c] * 1e9:.3f}")


def main():
    folder = sr.env("SIGNOFF_DIR")
    header, netlist = sr.env("SIGNOFF_HEADER"), sr.env("SIGNOFF_NETLIST")
    corner = sr.env("SIGNOFF_CORNER")
    vdd = float(sr.env("SIGNOFF_VDD"))
    vddd = float(sr.env("SIGNOFF_VDDD"))

    if "--replica" in sys.argv[1:]:
        cross, _ = replica_run(header, netlist, vdd, vddd, folder)
        try:
            rp = mf.fit_replica(cross)
        except mf.FitError as e:
            raise sr.BenchError(f"fit: {e}")
        print(f"p_tx_u = {rp['tx_u']:.6e}")
        print(f"p_d0 = {rp['d0']:.6e}")
        print_replica(cross, rp["tx_u"])
        return

    deck = coretb.core_deck("model core: AC at the fitting codes and the check code", header, netlist,
                            vdd, 16, core_control(vddd, vdd), extra=core_start(netlist, vdd))
    log = sr.run(deck, "core_ac", os.path.join(folder, "core_ac"))
    rows, supply = parse_core(log, FIT_CODES + (CHECK_CODE,))
    vin_dc, lp_dc = read_dc(os.path.join(folder, "core_ac", DC_FILE))
    cross, vref = replica_run(header, netlist, vdd, vddd, folder)

    try:
        p = mf.fit_core(rows, FIT_CODES)
        p.update(mf.fit_replica(cross))
        p.update(mf.fit_lp_dc(vin_dc, lp_dc))
    except mf.FitError as e:
        raise sr.BenchError(f"fit: {e}")
    p.update({"a_lp": 10 ** (supply["lp"] / 20), "a_bp": 10 ** (supply["bp"] / 20),
              "a_hp": 10 ** (supply["hp"] / 20), "vdda0": vdd, "alpha": ALPHA, "vref": vref,
              "v_off": 0.0, "tcmp_ns": TCMP_NS, "vdda_ok": VDDA_OK})
    for k in mf.PARAM_ORDER:
        print(f"p_{k} = {p[k]:.6e}")

    figs = run_model(folder, corner, p)
    if abs(figs["tau_u_loaded"] / p["tau_u"] - 1) > 1e-6:
        raise sr.BenchError("model: the loaded parameter set is not this run's fit")
    taus = {}
    resid = []
    for c in FIT_CODES + (CHECK_CODE,):
        f_model = figs[f"model_f0_hz_{c}"]
        f_circ = rows[c]["f0"]
        print(f"f0_circuit_khz_{c} = {f_circ / 1e3:.3f}")
        print(f"f0_model_khz_{c} = {f_model / 1e3:.3f}")
        print(f"q_circuit_{c} = {rows[c]['q']:.4f}")
        if c in FIT_CODES:
            resid.append(abs(mf.err_pct(f_model, f_circ)))
            taus[c] = mf.centre_q(p["gamma"], mf.rho_for_q(p["gamma"], rows[c]["q"]))[0] / (
                2 * math.pi * f_circ)
    err = mf.err_pct(figs[f"model_f0_hz_{CHECK_CODE}"], rows[CHECK_CODE]["f0"])
    print(f"check_code = {CHECK_CODE}")
    print(f"f0_err_signed_pct = {err:.4f}")
    print(f"f0_err_pct = {abs(err):.4f}")
    print(f"f0_fit_resid_pct = {max(resid):.4f}")
    print(f"bit_weight_err_lsb = {bit_weight_err(taus, p['tau_u'], CORE_BITS):.3f}")
    print_replica(cross, p["tx_u"])
    print(f"tran_freq_err_pct = {100 * (figs['tran_bp_pk_v'] / figs['freq_bp_pk_v'] - 1):.3f}")
    cross_code = int(figs["cross_code"])
    print(f"cal_code_model = {31 if cross_code < 0 else max(cross_code - 1, 0)}")
    for n in ("lp", "bp", "hp"):
        print(f"supply_{n}_db = {supply[n]:.2f}")


if __name__ == "__main__":
    sr.main_guard(main)
