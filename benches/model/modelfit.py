"""modelfit: the real-number model's equations and the fit of its parameters from block runs.

The same equations as model/tokbiq_model.sv (the core's network with x = s tau(code)):
    D(x)  = (1 + x/3)^2 (1 + gamma x) - rho x (1 + x/3) + x^2
          = 1 + k1 x + k2 x^2 + k3 x^3,  k1 = 2/3 + gamma - rho, k2 = 10/9 + 2 gamma/3 - rho/3,
                                          k3 = gamma/9
    BP = -g_bp x / D,  LP = g_lp (1 + x/3)^2 / D / (1 + s/wl)^2,  HP = -g_hp x^2 / D
    tau(code) = tau_u (c0 + code),  rho(code) = rho0 + rho1 code
Replica: t_x(code) = tx_u (d0 + code), the time from rst's fall to vrep = vth.

The fit, per corner (fit_corner):
  gamma       the drawn ratio Cx / C (cells/core.spice: cxn / cn), not fitted;
  rho(code)   at each fitting code the rho whose band-pass Q equals the measured Q (a root of the
              model's Q, which rises with rho up to the instability near rho = 1.5), then a straight
              line through those codes by least squares;
  tau(code)   at each fitting code tau = u_pk(rho) / (2 pi f0), with u_pk the model's normalised
              centre (f0 tau 2 pi) at that rho; then a straight line in the code, tau_u (c0 + code);
  g_bp        the measured band-pass peak gain over the model's peak at g_bp = 1 (mean over codes);
  g_lp        the measured low-pass gain at 10 kHz (D = 1 there);
  g_hp        the measured high-pass gain at 3 MHz over the model's at g_hp = 1;
  fl          the LP ladder's pole: where the model's LP at 10 f0 equals the measured LP there;
  supply      the gain from vdda to each output at 455 kHz, as measured (a flat gain in the model);
  replica     tx_u and d0 by least squares on the crossing times;
  LP curve    the LP output's static curve from a DC sweep of the input: lp - lp(0) = g1 v + g2 v^2
              + g3 v^3 by least squares, written as the model's output curve y + lp_k2 y^2 + lp_k3 y^3
              on the linear output y = g1 v (lp_k2 = g2 / g1^2, lp_k3 = g3 / g1^3): the distortion
              of the pass band (50 kHz is far below f0, where LP is its DC curve).
Every input is checked: a missing code or figure, a figure that is not a finite positive number
(gains in dB may be negative), or a fit with fewer than two codes is an error (FitError).
"""
import math

import numpy as np

GAMMA_DRAWN = 13.8 / 14.4   # cells/core.spice: Cx array cxn = 13.8 pF against cn = 14.4 pF, same code
TARGET_HZ = 455e3


class FitError(Exception):
    pass


def coeffs(gamma, rho):
    return (2.0 / 3.0 + gamma - rho, 10.0 / 9.0 + 2.0 * gamma / 3.0 - rho / 3.0, gamma / 9.0)


def d_of(u, gamma, rho):
    """D(j u) as a complex array (u = 2 pi f tau)."""
    k1, k2, k3 = coeffs(gamma, rho)
    x = 1j * np.asarray(u, dtype=float)
    return 1 + k1 * x + k2 * x ** 2 + k3 * x ** 3


def bp_norm(u, gamma, rho):
    """|x / D(x)| at x = j u (the band-pass with g_bp = 1)."""
    return np.abs(1j * np.asarray(u, dtype=float) / d_of(u, gamma, rho))


def lp_norm(u, gamma, rho):
    """|(1 + x/3)^2 / D(x)| at x = j u (OTRA1's output, before the ladder)."""
    x = 1j * np.asarray(u, dtype=float)
    return np.abs((1 + x / 3) ** 2 / d_of(u, gamma, rho))


def hp_norm(u, gamma, rho):
    x = 1j * np.asarray(u, dtype=float)
    return np.abs(x ** 2 / d_of(u, gamma, rho))


def centre_q(gamma, rho):
    """(u_f0, Q, peak) of the normalised band-pass: u_f0 = sqrt(u1 u2) of the -3 dB points about the
    peak, Q = u_f0 / (u2 - u1), as the benches measure f0 and Q. An unstable or peakless shape
    (no -3 dB point on a side within a decade) is an error."""
    if gamma <= 0:
        raise FitError(f"gamma {gamma} is not positive")
    k1, k2, k3 = coeffs(gamma, rho)
    # stable cubic (Routh): all coefficients positive and k1 k2 > k3
    if not (k1 > 0 and k2 > 0 and k1 * k2 > k3):
        raise FitError(f"rho {rho}: the model's network is unstable")
    u = np.logspace(-1.5, 1.5, 60001)
    m = bp_norm(u, gamma, rho)
    i = int(np.argmax(m))
    if i == 0 or i == len(u) - 1:
        raise FitError(f"rho {rho}: no band-pass peak")
    pk = m[i]
    g3 = pk / math.sqrt(2)
    below = np.where(m[:i] < g3)[0]
    above = np.where(m[i:] < g3)[0]
    if len(below) == 0 or len(above) == 0:
        raise FitError(f"rho {rho}: no -3 dB point")
    j1, j2 = below[-1], i + above[0]
    # interpolate in log u between the samples that straddle -3 dB
    def cross(a, b):
        la, lb = math.log(u[a]), math.log(u[b])
        return math.exp(la + (g3 - m[a]) * (lb - la) / (m[b] - m[a]))
    u1, u2 = cross(j1, j1 + 1), cross(j2 - 1, j2)
    uf = math.sqrt(u1 * u2)
    return uf, uf / (u2 - u1), float(pk)


def rho_for_q(gamma, q, lo=0.0, hi=1.45):
    """The rho whose model band-pass Q is q (bisection; Q rises with rho on [lo, hi])."""
    if not (isinstance(q, (int, float)) and math.isfinite(q) and q > 0):
        raise FitError(f"Q {q!r} is not a positive number")
    qlo, qhi = centre_q(gamma, lo)[1], centre_q(gamma, hi)[1]
    if not (qlo < q < qhi):
        raise FitError(f"Q {q} outside the model's range {qlo:.3f}-{qhi:.3f} at gamma {gamma}")
    for _ in range(60):
        mid = (lo + hi) / 2
        if centre_q(gamma, mid)[1] < q:
            lo = mid
        else:
            hi = mid
    return (lo + hi) / 2


def line(xs, ys):
    """Least-squares (intercept, slope) of ys on xs; at least two distinct xs."""
    xs, ys = np.asarray(xs, dtype=float), np.asarray(ys, dtype=float)
    if len(xs) < 2 or len(set(xs.tolist())) < 2:
        raise FitError("a line needs two distinct codes")
    if not (np.all(np.isfinite(xs)) and np.all(np.isfinite(ys))):
        raise FitError("a figure of the fit is not finite")
    slope, icpt = np.polyfit(xs, ys, 1)
    return float(icpt), float(slope)


def _pos(v, what):
    if not (isinstance(v, (int, float)) and math.isfinite(v) and v > 0):
        raise FitError(f"{what}: {v!r} is not a positive number")
    return float(v)


def _fin(v, what):
    if not (isinstance(v, (int, float)) and math.isfinite(v)):
        raise FitError(f"{what}: {v!r} is not a number")
    return float(v)


def fit_core(rows, codes, gamma=GAMMA_DRAWN):
    """rows: {code: {"f0": Hz, "q": Q, "bp_pk_db": dB, "lp_10k_db": dB, "hp_3m_db": dB,
    "lp_10f0_db": dB}}; codes: the fitting codes. Returns the core's parameters (dict)."""
    if len(codes) < 2:
        raise FitError("the core fit needs two codes at least")
    taus, rhos, gbp, glp, ghp, fls = [], [], [], [], [], []
    for c in codes:
        if c not in rows:
            raise FitError(f"code {c} was not measured")
        r = rows[c]
        f0 = _pos(r.get("f0"), f"code {c} f0")
        q = _pos(r.get("q"), f"code {c} q")
        rho = rho_for_q(gamma, q)
        uf, _, pk = centre_q(gamma, rho)
        tau = uf / (2 * math.pi * f0)
        taus.append(tau)
        rhos.append(rho)
        gbp.append(10 ** (_fin(r.get("bp_pk_db"), f"code {c} bp_pk_db") / 20) / pk)
        glp.append(10 ** (_fin(r.get("lp_10k_db"), f"code {c} lp_10k_db") / 20)
                   / float(lp_norm(2 * math.pi * 1e4 * tau, gamma, rho)))
        ghp.append(10 ** (_fin(r.get("hp_3m_db"), f"code {c} hp_3m_db") / 20)
                   / float(hp_norm(2 * math.pi * 3e6 * tau, gamma, rho)))
        fls.append((c, tau, rho, _fin(r.get("lp_10f0_db"), f"code {c} lp_10f0_db"), f0))
    c0_tau, slope = line(codes, taus)
    if slope <= 0:
        raise FitError(f"tau falls with the code (slope {slope:.3e} s a code)")
    rho0, rho1 = line(codes, rhos)
    g_lp = float(np.mean(glp))
    # the ladder pole: |LP| at 10 f0 with the model's core equals the measured (mean over codes)
    fl_est = []
    for c, tau, rho, lp10, f0 in fls:
        core = g_lp * float(lp_norm(2 * math.pi * 10 * f0 * tau, gamma, rho))
        want = 10 ** (lp10 / 20)
        ratio = want / core          # = 1 / (1 + (10 f0 / fl)^2)
        if not (0 < ratio < 1):
            raise FitError(f"code {c}: LP at 10 f0 ({lp10:.1f} dB) above the core's own")
        fl_est.append(10 * f0 / math.sqrt(1 / ratio - 1))
    return {"tau_u": slope, "c0": c0_tau / slope, "gamma": gamma, "rho0": rho0, "rho1": rho1,
            "g_lp": g_lp, "g_bp": float(np.mean(gbp)), "g_hp": float(np.mean(ghp)),
            "fl_hz": float(np.mean(fl_est))}


def fit_replica(crossings):
    """crossings: {code: seconds from rst's fall to vrep = vth}. Returns tx_u and d0."""
    codes = sorted(crossings)
    ts = [_pos(crossings[c], f"replica code {c} crossing") for c in codes]
    icpt, slope = line(codes, ts)
    if slope <= 0:
        raise FitError(f"the replica's crossing falls with the code (slope {slope:.3e} s)")
    return {"tx_u": slope, "d0": icpt / slope}


def fit_lp_dc(vin, lp):
    """lp_k2, lp_k3 from the DC sweep (vin, lp): lp - lp(vin=0) fitted by a cubic in vin."""
    v = np.asarray(vin, dtype=float)
    y = np.asarray(lp, dtype=float)
    if len(v) != len(y) or len(v) < 7 or not (np.all(np.isfinite(v)) and np.all(np.isfinite(y))):
        raise FitError("the DC sweep is short or not finite")
    if not (v.min() < 0 < v.max()):
        raise FitError("the DC sweep does not span 0")
    g3, g2, g1, g0 = np.polyfit(v, y, 3)
    if abs(g1) < 1e-3:
        raise FitError(f"the LP path has no gain at DC (slope {g1:.3e})")
    return {"lp_k2": float(g2 / g1 ** 2), "lp_k3": float(g3 / g1 ** 3)}


def model_f0(p, code):
    """The model's band-pass centre at CODE (Hz), by the same definition as the benches'."""
    rho = p["rho0"] + p["rho1"] * code
    uf, _, _ = centre_q(p["gamma"], rho)
    return uf / (2 * math.pi * p["tau_u"] * (p["c0"] + code))


def model_q(p, code):
    return centre_q(p["gamma"], p["rho0"] + p["rho1"] * code)[1]


def err_pct(model_hz, circuit_hz):
    """(model - circuit) / circuit in percent, signed."""
    _pos(model_hz, "model centre")
    _pos(circuit_hz, "circuit centre")
    return 100.0 * (model_hz - circuit_hz) / circuit_hz


PARAM_ORDER = ["tau_u", "c0", "gamma", "rho0", "rho1", "g_lp", "g_bp", "g_hp", "fl_hz", "lp_k2", "lp_k3",
               "a_lp", "a_bp", "a_hp", "vdda0", "tx_u", "d0", "alpha", "vref", "v_off", "tcmp_ns",
               "vdda_ok"]


def params_svh(sets, source):
    """The text of model/params.svh: a task load_corner(name) that sets every parameter of the
    model for that corner. sets: {corner: {param: value}}, each with every name of PARAM_ORDER."""
    out = ["// model/params.svh: GENERATED by tools/model_params.py (make model-params) from the model "
           "bench's fits (benches/model/run.py, benches/model/modelfit.py); do not edit.",
           f"// {source}",
           "// One parameter set a corner for model/tokbiq_model.sv (SI units; tcmp_ns in ns).",
           "// (if/else on the name: Icarus's case on a string picks the wrong arm)",
           "task automatic load_corner(input string name);",
           "  corner = name;"]
    first = True
    for corner in sorted(sets):
        p = sets[corner]
        missing = [k for k in PARAM_ORDER if k not in p]
        if missing:
            raise FitError(f"corner {corner}: no {missing}")
        out.append(f'  {"if" if first else "else if"} (name == "{corner}") begin')
        first = False
        for k in PARAM_ORDER:
            v = _fin(p[k], f"{corner} {k}")
            out.append(f"    {k} = {v:.9e};")
        out.append("  end")
    out += ['  else $fatal(1, "tokbiq_model: no parameter set for corner %s", name);',
            "endtask", ""]
    return "\n".join(out)
