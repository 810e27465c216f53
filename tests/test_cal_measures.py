"""Tests of the calibration benches' own measurements (benches/lib/caltb.py, spicerun.py,
benches/cal_ripple/run.py): cycle count, code decoding, ripple placement, the worst shift, and bad
input that must fail."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
sys.path.insert(0, os.path.join(ROOT, "benches", "cal_ripple"))
import spicerun as sr  # noqa: E402
import caltb  # noqa: E402
import run as ripple  # noqa: E402

T = 125e-9
T0 = 20.5e-9


def log_for(bits, t_start=0.6e-6, t_bok=3.0e-6, t_done=None):
    t_done = t_done if t_done is not None else T0 + 77 * T + 0.3e-9
    lines = [f"t_clk0 = {T0:e}", f"t_start = {t_start:e}", f"t_done = {t_done:e}",
             f"bias_ok_us = {t_bok * 1e6:e}"]
    lines += [f"bit{b} = {v:e}" for b, v in zip((4, 3, 2, 1, 0), bits)]
    for n in ("strobe_phase_ns", "runoff_phase_ns", "strobe_dv1_mv", "strobe_dv2_mv", "strobe_dv3_mv",
              "strobe_dv4_mv", "strobe_dv5_mv", "range_err", "window_ns", "done_us", "ring_lp_mv",
              "ring_bp_mv", "ring_hp_mv", "settle_lp_mv", "settle_bp_mv", "settle_hp_mv", "settle_o1_mv",
              "settle_o2_mv", "drawn_rsh", "drawn_rsh_core",
              "gate_k4_v", "strobe_vth_ratio1", "strobe_vth_ratio2", "strobe_vth_ratio3",
              "strobe_vth_ratio4", "strobe_vth_ratio5", "rest_vth_ratio", "strobe_vref1_v", "rest_vref_v"):
        lines.append(f"{n} = 1.0")
    for i in (1, 2, 3):
        for t in ("p", "n", "o"):
            lines.append(f"o{i}_{t}_mv = 0.5")
    return "\n".join(lines) + "\n"


class Cycles(unittest.TestCase):
    def test_known_count(self):
        # start between edges 4 and 5, done just after edge 63: edges 5..63 = 59
        t_start = T0 + 4.5 * T
        t_done = T0 + 63 * T + 0.4e-9
        self.assertEqual(caltb.done_cycles(T0, t_start, t_done, T), 59)

    def test_factor_two_in_period(self):
        t_start, t_done = T0 + 4.5 * T, T0 + 63 * T + 0.4e-9
        self.assertNotEqual(caltb.done_cycles(T0, t_start, t_done, 2 * T), 59)

    def test_swapped_edges_fail(self):
        with self.assertRaises(sr.BenchError):
            caltb.done_cycles(T0, T0 + 63 * T, T0 + 4.5 * T, T)

    def test_counted_from_bias_ok_when_later(self):
        r = caltb.parse_transient(log_for([1, 0, 0, 0, 1], t_start=0.6e-6, t_bok=T0 + 20.5 * T))
        self.assertEqual(r["done_cycles"], 77 - 20)
        self.assertEqual(r["start_to_done_cycles"], 77 - 4)

    def test_counted_from_start_when_later(self):
        r = caltb.parse_transient(log_for([1, 0, 0, 0, 1], t_start=T0 + 20.5 * T, t_bok=0.6e-6))
        self.assertEqual(r["done_cycles"], 77 - 20)


class Codes(unittest.TestCase):
    def test_msb_first(self):
        self.assertEqual(caltb.parse_transient(log_for([1, 0, 0, 0, 1]))["code"], 17)
        self.assertEqual(caltb.parse_transient(log_for([0, 0, 0, 1, 1]))["code"], 3)

    def test_bits_of_code(self):
        self.assertEqual(sr.code_bits(17), [1, 0, 0, 0, 1])
        for bad in (-1, 32, 3.5, "16"):
            with self.assertRaises(sr.BenchError):
                sr.code_bits(bad)

    def test_missing_figure_fails(self):
        log = log_for([1, 0, 0, 0, 0]).replace("window_ns = 1.0\n", "")
        with self.assertRaises(sr.BenchError):
            caltb.parse_transient(log)

    def test_garbled_bit_fails(self):
        with self.assertRaises(sr.BenchError):
            caltb.parse_transient(log_for([1, 0, 0.5, 0, 0]))

    def test_figures_ignore_text(self):
        f = sr.figures("x = 1.5\nmeas ac pk max gbp = oops\n y = -2e-3 \n")
        self.assertEqual(f, {"x": 1.5, "y": -2e-3})


class Ripple(unittest.TestCase):
    def test_edge_lands_on_phase(self):
        for phase in (7.25, 70.0, -55.25, 130.0):
            start = caltb.ripple_delay(phase)
            self.assertGreaterEqual(start, 3e-6)
            centre = start + 0.5e-9
            off = (centre - T0 - phase * 1e-9) / T
            self.assertAlmostEqual(off, round(off), places=6)

    def test_worst_shift_both_orders(self):
        self.assertEqual(ripple.worst_shift(16, {"a": 17, "b": 14}), (2, "b"))
        self.assertEqual(ripple.worst_shift(16, {"a": 14, "b": 17}), (2, "a"))
        with self.assertRaises(sr.BenchError):
            ripple.worst_shift(16, {})



class Settling(unittest.TestCase):
    """caltb.settle_after on a decaying ring with a known envelope: v = 1.5 + A exp(-t/tau) cos(w t)
    from the load at t = 1 us; the last sample beyond tol lies just before tau ln(A/tol)."""

    @staticmethod
    def ring(a=0.45, tau=1.4e-6, f=455e3, t_load=1e-6, t_end=12e-6, dt=5e-9, final=1.5):
        import math
        t = [i * dt for i in range(int(t_end / dt) + 1)]
        v = [final if tt < t_load else
             final + a * math.exp(-(tt - t_load) / tau) * math.cos(2 * math.pi * f * (tt - t_load))
             for tt in t]
        return t, v

    def test_known_ring(self):
        import math
        t, v = self.ring()
        ts, kick = caltb.settle_after(t, v, 1e-6, tol=5e-3)
        bound = 1.4e-6 * math.log(0.45 / 5e-3)          # 6.30 us: the envelope reaches 5 mV
        self.assertLessEqual(ts, bound)
        self.assertGreater(ts, bound - 1.2e-6)           # within one period of it (2.2 us)
        self.assertAlmostEqual(kick, 0.45, delta=0.005)

    def test_factor_two_in_tau_shows(self):
        t, v = self.ring(tau=0.7e-6)
        ts_fast, _ = caltb.settle_after(t, v, 1e-6)
        t, v = self.ring(tau=1.4e-6)
        ts_slow, _ = caltb.settle_after(t, v, 1e-6)
        self.assertGreater(ts_slow, 1.6 * ts_fast)

    def test_negative_kick_counts(self):
        t, v = self.ring(a=-0.3)
        _, kick = caltb.settle_after(t, v, 1e-6)
        self.assertAlmostEqual(kick, 0.3, delta=0.005)

    def test_quiet_output_is_zero(self):
        t, v = self.ring(a=0.0)
        self.assertEqual(caltb.settle_after(t, v, 1e-6), (0.0, 0.0))

    def test_unsettled_fails(self):
        t, v = self.ring(tau=5e-6)
        with self.assertRaises(sr.BenchError):
            caltb.settle_after(t, v, 1e-6)

    def test_bad_records_fail(self):
        t, v = self.ring()
        with self.assertRaises(sr.BenchError):
            caltb.settle_after(t, v[:-1], 1e-6)         # unequal columns
        with self.assertRaises(sr.BenchError):
            caltb.settle_after(t, v, 20e-6)             # load after the record
        with self.assertRaises(sr.BenchError):
            caltb.settle_after(list(reversed(t)), v, 1e-6)

    def test_read_settle(self):
        import tempfile
        n = len(caltb.SETTLE_NODES)
        with tempfile.TemporaryDirectory() as tmp:
            path = os.path.join(tmp, caltb.SETTLE_FILE)
            with open(path, "w") as fh:
                for i in range(4):
                    fh.write(" ".join(f"{i * 1e-9:e} {1.5 + k * 0.1:e}" for k in range(n)) + "\n")
            t, vals = caltb.read_settle(path)
            self.assertEqual(len(t), 4)
            self.assertAlmostEqual(vals["bp"][2], 1.6)
            self.assertAlmostEqual(vals["hp"][0], 1.7)
            with open(path, "a") as fh:
                fh.write("1e-9 garbage\n")
            with self.assertRaises(sr.BenchError):
                caltb.read_settle(path)
            with self.assertRaises(sr.BenchError):
                caltb.read_settle(os.path.join(tmp, "none.txt"))


class LoadDeck(unittest.TestCase):
    """The code-load run steps exactly the core code's five buffer inputs, MSB first, at T_LOAD."""

    def sources(self, a, b):
        deck = caltb.load_deck("h.spice", "n.spice", a, b, 1.2)
        return {l.split()[0]: l for l in deck.splitlines() if l.startswith("vb_")}

    def test_steps_the_core_code_only(self):
        src = self.sources(16, 15)
        t = f"{caltb.T_LOAD:.4e}"
        self.assertIn(f"pwl(0 1.2 {t} 1.2", src["vb_cc4"])      # bit 4 falls
        self.assertTrue(src["vb_cc4"].rstrip(")").endswith(" 0.0"))
        for b in (3, 2, 1, 0):                                      # bits 3..0 rise
            self.assertIn(f"pwl(0 0.0 {t} 0.0", src[f"vb_cc{b}"])
        for n in ("vb_cclk", "vb_rc4", "vb_rst", "vb_done"):
            self.assertNotIn("pwl", src[n])

    def test_swapped_codes_swap_levels(self):
        a, b = self.sources(3, 24), self.sources(24, 3)
        self.assertIn("pwl(0 0.0", a["vb_cc4"])
        self.assertIn("pwl(0 1.2", b["vb_cc4"])

    def test_bad_code_fails(self):
        with self.assertRaises(sr.BenchError):
            caltb.load_deck("h", "n", 16, 32, 1.2)


class SameDraw(unittest.TestCase):
    def test_equal_passes(self):
        r = {"drawn_rsh": 0.31, "drawn_rsh_core": -1.2}
        self.assertEqual(caltb.same_draw(r, dict(r)), ["drawn_rsh", "drawn_rsh_core"])

    def test_differ_fails_either_device_either_order(self):
        a = {"drawn_rsh": 0.31, "drawn_rsh_core": -1.2}
        for key in a:
            b = dict(a)
            b[key] = a[key] + 0.5
            with self.assertRaises(sr.BenchError):
                caltb.same_draw(a, b)
            with self.assertRaises(sr.BenchError):
                caltb.same_draw(b, a)

    def test_missing_or_nan_fails(self):
        with self.assertRaises(sr.BenchError):
            caltb.same_draw({"drawn_rsh": 1.0}, {"drawn_rsh": 1.0})
        nan = float("nan")
        with self.assertRaises(sr.BenchError):
            caltb.same_draw({"drawn_rsh": nan, "drawn_rsh_core": 1.0},
                            {"drawn_rsh": nan, "drawn_rsh_core": 1.0})


class BandPassMeasure(unittest.TestCase):
    """The cal bench's centre and Q measure (caltb.bp_measure) on ideal RLC band-pass filters:
    series R, parallel L C at bp; f0 = 1/(2 pi sqrt(L C)), Q = R sqrt(C/L)."""

    def run_rlc(self, f0, q):
        import math
        import tempfile
        c = 1e-9
        l = 1 / ((2 * math.pi * f0) ** 2 * c)
        r = q * math.sqrt(l / c)
        deck = (f"bp known\nvin in 0 dc 0 ac 1\nr1 in bp {r}\nl1 bp 0 {l}\nc1 bp 0 {c}\n"
                f".control\n{caltb.bp_measure(0)}.endc\n.end\n")
        with tempfile.TemporaryDirectory() as tmp:
            f = sr.figures(sr.run(deck, "rlc", tmp))
        return sr.need(f, "f0_0"), sr.need(f, "q_0")

    def test_q2(self):
        f0, q = self.run_rlc(455e3, 2.0)
        self.assertAlmostEqual(f0 / 455e3, 1.0, delta=0.003)
        self.assertAlmostEqual(q, 2.0, delta=0.02)

    def test_q4_and_other_f0(self):
        f0, q = self.run_rlc(600e3, 4.0)
        self.assertAlmostEqual(f0 / 600e3, 1.0, delta=0.003)
        self.assertAlmostEqual(q, 4.0, delta=0.04)

    def test_no_peak_fails(self):
        # a plain RC low-pass has no band-pass peak: the measure fails and so does the run
        import tempfile
        deck = "lp\nvin in 0 dc 0 ac 1\nr1 in bp 1k\nc1 bp 0 1n\n.control\n" + caltb.bp_measure(0) + ".endc\n.end\n"
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(sr.BenchError):
                sr.run(deck, "lp", tmp)


if __name__ == "__main__":
    unittest.main()
