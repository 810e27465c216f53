"""Tests of the model's fit (benches/model/modelfit.py) and of the model bench's readers
(benches/model/run.py): known answers from the model's own equations, a factor of 2, swapped signs
and orders, missing and garbled simulator output. One test compiles the SystemVerilog model in
Icarus and compares its centre with the fit module's equations."""
import importlib.util
import math
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "model"))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import modelfit as mf  # noqa: E402
import spicerun as sr  # noqa: E402

# the model bench's run.py by its path: other benches have a run.py too
_spec = importlib.util.spec_from_file_location("model_run", os.path.join(ROOT, "benches", "model",
                                                                         "run.py"))
mrun = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(mrun)

KNOWN = {"tau_u": 5.6e-9, "c0": 40.0, "gamma": mf.GAMMA_DRAWN, "rho0": 0.95, "rho1": 0.001}


def rows_from(p, codes, g_bp=1.3, g_lp=0.9, g_hp=1.1, fl=1.5e6):
    """Measured-like rows made by the model's own equations with parameters P."""
    rows = {}
    for c in codes:
        rho = p["rho0"] + p["rho1"] * c
        uf, q, pk = mf.centre_q(p["gamma"], rho)
        tau = p["tau_u"] * (p["c0"] + c)
        f0 = uf / (2 * math.pi * tau)
        lp10 = g_lp * float(mf.lp_norm(2 * math.pi * 10 * f0 * tau, p["gamma"], rho)) / (
            1 + (10 * f0 / fl) ** 2)
        rows[c] = {"f0": f0, "q": q, "bp_pk_db": 20 * math.log10(g_bp * pk),
                   "lp_10k_db": 20 * math.log10(g_lp * float(mf.lp_norm(2 * math.pi * 1e4 * tau,
                                                                         p["gamma"], rho))),
                   "hp_3m_db": 20 * math.log10(g_hp * float(mf.hp_norm(2 * math.pi * 3e6 * tau,
                                                                        p["gamma"], rho))),
                   "lp_10f0_db": 20 * math.log10(lp10)}
    return rows


class FitKnown(unittest.TestCase):
    def test_recovers_known_parameters(self):
        codes = (0, 1, 2, 4, 8, 16, 31)
        p = mf.fit_core(rows_from(KNOWN, codes), codes)
        self.assertAlmostEqual(p["tau_u"] / KNOWN["tau_u"], 1, delta=2e-3)
        self.assertAlmostEqual(p["c0"], KNOWN["c0"], delta=0.1)
        self.assertAlmostEqual(p["rho0"], KNOWN["rho0"], delta=2e-3)
        self.assertAlmostEqual(p["rho1"], KNOWN["rho1"], delta=1e-4)
        self.assertAlmostEqual(p["g_bp"], 1.3, delta=0.01)
        self.assertAlmostEqual(p["g_lp"], 0.9, delta=0.01)
        self.assertAlmostEqual(p["g_hp"], 1.1, delta=0.01)
        self.assertAlmostEqual(p["fl_hz"] / 1.5e6, 1, delta=0.01)
        # and the model then predicts a code it never saw
        f13 = rows_from(KNOWN, (13,))[13]["f0"]
        self.assertLess(abs(mf.err_pct(mf.model_f0(p, 13), f13)), 0.05)

    def test_factor_of_two_in_frequency(self):
        codes = (0, 8, 31)
        rows = rows_from(KNOWN, codes)
        for c in codes:
            rows[c]["f0"] /= 2
        p = mf.fit_core(rows, codes)
        self.assertAlmostEqual(p["tau_u"] / KNOWN["tau_u"], 2, delta=0.01)

    def test_rho_slope_sign(self):
        codes = (0, 8, 31)
        for s in (+0.002, -0.002):
            k = dict(KNOWN, rho1=s)
            p = mf.fit_core(rows_from(k, codes), codes)
            self.assertAlmostEqual(p["rho1"], s, delta=2e-4)

    def test_q_rises_with_rho(self):
        q1 = mf.centre_q(mf.GAMMA_DRAWN, 0.9)[1]
        q2 = mf.centre_q(mf.GAMMA_DRAWN, 1.0)[1]
        self.assertLess(q1, q2)
        self.assertAlmostEqual(mf.centre_q(mf.GAMMA_DRAWN, mf.rho_for_q(mf.GAMMA_DRAWN, 2.0))[1], 2.0,
                               delta=1e-4)

    def test_err_sign(self):
        self.assertAlmostEqual(mf.err_pct(460e3, 455e3), 100 * 5 / 455, places=6)
        self.assertAlmostEqual(mf.err_pct(450e3, 455e3), -100 * 5 / 455, places=6)


class FitBadInput(unittest.TestCase):
    def test_missing_code(self):
        rows = rows_from(KNOWN, (0, 31))
        with self.assertRaises(mf.FitError):
            mf.fit_core(rows, (0, 8, 31))

    def test_garbled_figure(self):
        rows = rows_from(KNOWN, (0, 31))
        rows[0]["f0"] = float("nan")
        with self.assertRaises(mf.FitError):
            mf.fit_core(rows, (0, 31))
        rows = rows_from(KNOWN, (0, 31))
        del rows[31]["hp_3m_db"]
        with self.assertRaises(mf.FitError):
            mf.fit_core(rows, (0, 31))

    def test_one_code(self):
        with self.assertRaises(mf.FitError):
            mf.fit_core(rows_from(KNOWN, (0,)), (0,))

    def test_q_out_of_range(self):
        with self.assertRaises(mf.FitError):
            mf.rho_for_q(mf.GAMMA_DRAWN, 500.0)

    def test_unstable(self):
        with self.assertRaises(mf.FitError):
            mf.centre_q(mf.GAMMA_DRAWN, 3.0)


class Replica(unittest.TestCase):
    def test_known_line_any_order(self):
        cross = {c: 18.5e-9 * (40 + c) for c in (31, 0, 16, 4)}
        p = mf.fit_replica(cross)
        self.assertAlmostEqual(p["tx_u"] / 18.5e-9, 1, delta=1e-6)
        self.assertAlmostEqual(p["d0"], 40, delta=1e-4)

    def test_falling_line_fails(self):
        with self.assertRaises(mf.FitError):
            mf.fit_replica({0: 1.0e-6, 31: 0.8e-6})

    def test_bad_crossing_fails(self):
        with self.assertRaises(mf.FitError):
            mf.fit_replica({0: 1.0e-6, 31: -1.0})


class LpCurve(unittest.TestCase):
    def test_known_cubic(self):
        v = [i * 0.05 for i in range(-8, 9)]
        g1, k2, k3 = 0.98, 0.01, -0.2
        lp = [1.5 + (g1 * x) + k2 * (g1 * x) ** 2 + k3 * (g1 * x) ** 3 for x in v]
        p = mf.fit_lp_dc(v, lp)
        self.assertAlmostEqual(p["lp_k2"], k2, places=6)
        self.assertAlmostEqual(p["lp_k3"], k3, places=6)
        # a curve that compresses on one side only: k2's sign follows
        lp = [1.5 + (g1 * x) - k2 * (g1 * x) ** 2 for x in v]
        self.assertAlmostEqual(mf.fit_lp_dc(v, lp)["lp_k2"], -k2, places=6)

    def test_bad_sweep(self):
        with self.assertRaises(mf.FitError):
            mf.fit_lp_dc([0.1, 0.2, 0.3, 0.4, 0.5, 0.6, 0.7], [1] * 7)
        with self.assertRaises(mf.FitError):
            mf.fit_lp_dc([-0.1, 0, 0.1, 0.2, 0.3, 0.4, float("nan")], [1] * 7)


class BitWeights(unittest.TestCase):
    def values(self, short_bit):
        v = {}
        for c in (0, 1, 2, 4, 8, 16, 31):
            units = 40 + c - (1 if short_bit is not None and c & (1 << short_bit) else 0)
            v[c] = 10e-9 * units
        return v

    def test_clean(self):
        self.assertLess(mrun.bit_weight_err(self.values(None), 10e-9), 1e-9)

    def test_one_unit_short_each_bit(self):
        for b in (1, 3):
            self.assertAlmostEqual(mrun.bit_weight_err(self.values(b), 10e-9), 1.0, places=6)

    def test_worst_in_both_orders(self):
        v = self.values(None)
        v[2] += 0.3 * 10e-9
        v[8] -= 0.7 * 10e-9
        self.assertAlmostEqual(mrun.bit_weight_err(v, 10e-9), 0.7, places=6)
        v = self.values(None)
        v[2] -= 0.7 * 10e-9
        v[8] += 0.3 * 10e-9
        self.assertAlmostEqual(mrun.bit_weight_err(v, 10e-9), 0.7, places=6)

    def test_missing_code(self):
        v = self.values(None)
        del v[4]
        with self.assertRaises(sr.BenchError):
            mrun.bit_weight_err(v, 10e-9)


def case(name):
    with open(os.path.join(ROOT, "tests", "cases", name)) as fh:
        return fh.read()


class Readers(unittest.TestCase):
    def test_core_log(self):
        rows, supply = mrun.parse_core(case("model_core_ac.log"), (0, 31))
        self.assertAlmostEqual(rows[0]["f0"], 612345.6)
        self.assertAlmostEqual(rows[31]["q"], 2.0512)
        self.assertAlmostEqual(rows[31]["lp_10f0_db"], -47.25)
        self.assertAlmostEqual(supply["bp"], -31.5)
        self.assertAlmostEqual(supply["hp"], -28.25)

    def test_core_log_missing_code(self):
        with self.assertRaises(sr.BenchError):
            mrun.parse_core(case("model_core_ac.log"), (0, 13, 31))

    def test_core_log_garbled(self):
        text = case("model_core_ac.log").replace("q=2.0512", "q=nan")
        with self.assertRaises(sr.BenchError):
            mrun.parse_core(text, (0, 31))
        text = case("model_core_ac.log").replace("supply", "suply")
        with self.assertRaises(sr.BenchError):
            mrun.parse_core(text, (0, 31))

    def test_replica_log(self):
        text = "\n".join(f"rep code={c} t={1e-6 + c * 1e-8:.6e}" for c in mrun.REP_CODES) + "\n"
        got = mrun.parse_replica(text)
        self.assertAlmostEqual(got[16], 1.16e-6)
        with self.assertRaises(sr.BenchError):
            mrun.parse_replica(text.replace("rep code=16", "rep code=15"))

    def test_model_log_missing(self):
        text = "\n".join(f"model_f0_hz_{c} = 4.5e5" for c in range(32))
        with self.assertRaises(sr.BenchError):
            mrun.parse_model(text)


class SvAgreesWithPython(unittest.TestCase):
    def test_centre_same_equations(self):
        p = dict(KNOWN)
        p.update({"g_lp": 1.0, "g_bp": 1.0, "g_hp": 1.0, "fl_hz": 1.5e6, "lp_k2": 0.0, "lp_k3": 0.0,
                  "a_lp": 0.0, "a_bp": 0.0,
                  "a_hp": 0.0, "vdda0": 3.3, "tx_u": 18.5e-9, "d0": 40.0, "alpha": 12 / 19,
                  "vref": 1.3, "v_off": 0.0, "tcmp_ns": 15.0, "vdda_ok": 2.7})
        with tempfile.TemporaryDirectory() as d:
            # run_model writes the set as params.svh in the folder, compiles and runs tb_model
            figs = mrun.run_model(d, "tt", p)
        self.assertAlmostEqual(figs["tau_u_loaded"] / p["tau_u"], 1, delta=1e-6)
        for c in (0, 13, 31):
            self.assertLess(abs(mf.err_pct(figs[f"model_f0_hz_{c}"], mf.model_f0(p, c))), 0.01)
        # the time form's band-pass peak against the frequency form's
        self.assertLess(abs(figs["tran_bp_pk_v"] / figs["freq_bp_pk_v"] - 1), 0.01)
        # replica: crossing 8 T = 1 us at code 1e-6/18.5e-9 - 40 = 14.05: the first code past it is 15
        self.assertEqual(int(figs["cross_code"]), 15)


if __name__ == "__main__":
    unittest.main()
