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


def log_for(bits, t_start=0.6e-6, t_bok=3.0e-6, t_done=None, ts1=None, bok_rstn=0.01):
    t_done = t_done if t_done is not None else T0 + 77 * T + 0.3e-9
    ts1 = ts1 if ts1 is not None else max(t_start, t_bok) + 12.5 * T
    lines = [f"t_clk0 = {T0:e}", f"t_start = {t_start:e}", f"t_done = {t_done:e}",
             f"bias_ok_us = {t_bok * 1e6:e}", f"ts1 = {ts1:e}", f"bok_rstn = {bok_rstn:e}",
             "vh = 6.0e-01"]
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

    def test_bias_ok_high_at_reset_release_fails(self):
        with self.assertRaises(sr.BenchError):
            caltb.parse_transient(log_for([1, 0, 0, 0, 1], bok_rstn=1.08))
        caltb.parse_transient(log_for([1, 0, 0, 0, 1], bok_rstn=0.59))

    def test_bias_ok_high_at_reset_release_with_vdda_first(self):
        # vdda first: bias_ok is up before vddd, so it may read high as the logic leaves reset; the
        # search then counts from the start edge
        r = caltb.parse_transient(log_for([1, 0, 0, 0, 1], t_start=T0 + 20.5 * T, t_bok=2.6e-6,
                                          bok_rstn=1.08), "vdda_first")
        self.assertEqual(r["done_cycles"], 77 - 20)
        with self.assertRaises(sr.BenchError):
            caltb.parse_transient(log_for([1, 0, 0, 0, 1], bok_rstn=1.08), "nokit_order")

    def test_strobe_before_bias_ok_fails(self):
        with self.assertRaises(sr.BenchError):
            caltb.parse_transient(log_for([1, 0, 0, 0, 1], t_bok=3.0e-6, ts1=2.77e-6))
        caltb.parse_transient(log_for([1, 0, 0, 0, 1], t_bok=3.0e-6, ts1=3.01e-6))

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

    def test_ci_runs_and_all(self):
        self.assertEqual(ripple.chosen_runs(""), ["fall_late", "rise_at_runoff"])
        self.assertEqual(ripple.chosen_runs(None), ["fall_late", "rise_at_runoff"])
        self.assertEqual(set(ripple.chosen_runs("all")), set(ripple.RUNS))
        self.assertEqual(len(ripple.chosen_runs("all")), 5)
        for bad in ("ALL", "fall_late", "1"):
            with self.assertRaises(sr.BenchError):
                ripple.chosen_runs(bad)

    def test_phase_of_each_edge(self):
        # strobe at 1.5 ns, runoff at 3.9 ns: a rising edge on the instant, a falling one half a
        # period (62.5 ns) before it (the square's falling edge lands on the instant)
        self.assertEqual(ripple.ripple_phase("rise_at_strobe", 1.5, 3.9), 1.5)
        self.assertEqual(ripple.ripple_phase("fall_at_strobe", 1.5, 3.9), -61.0)
        self.assertEqual(ripple.ripple_phase("fall_late", 1.5, 3.9), -61.0)
        self.assertEqual(ripple.ripple_phase("rise_at_runoff", 1.5, 3.9), 3.9)
        self.assertEqual(ripple.ripple_phase("rise_at_runoff", 3.9, 1.5), 1.5)
        self.assertEqual(ripple.ripple_phase("late_start", 1.5, 3.9), 1.5)
        with self.assertRaises(KeyError):
            ripple.ripple_phase("fall_at_runoff", 1.5, 3.9)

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


REPLICA = """.subckt replica vmid rst run vrep vss lrep=48.3u
xsrun vref rung ra vss sg13_hv_nmos w=10u l=0.45u
xrr1 ra r1 vss rppd w=2u l=48.5u
xrr2 r1 r2 vss rppd w=2u
+ l=48.5u
xrrf r9 vrep vss rppd w=2u l={lrep}
xwrept vrep vss cparasitic c={20f + 69*0.82f + 3.9f}
.ends replica
"""

# the schematic's core: R5's first unit is xr5a, from bp to r5_1
CORE_SCH = """.subckt core in lpo bpo hp vmid vdda vss cn=14.4p
xrin1 in rin_a vss rppd w=2u l=48.5u
* xr5x bp r5_1 vss rppd w=2u l=48.5u   (a comment: never a device)
xr5a bp r5_1 vss rppd w=2u l=48.5u
xr5b r5_1 r5_2 vss rppd w=2u l=48.5u
xc2 js2 n2 n2 k4 k3 k2 k1 k0 kb4 kb3 kb2 kb1 kb0 vdda vss carray cn={cn}
.ends core
"""

# a drawn and extracted core (Magic's flat netlist): net names kept, instance names not, the ends of
# R5's first unit written the other way round
CORE_EXT = """.subckt core in lpo bpo hp vmid vdda vss
X0 rin_a in vss rppd w = 2u l = 48.5u
X17 xo1_a xo1_b vss sg13_hv_nmos w=4u l=1u
X23 r5_1 bp vss rppd w=2u l=48.5u
X24 r5_1 r5_2 vss rppd w=2u l=48.5u
.ends
"""


def netlist_file(tmp, *texts):
    path = os.path.join(tmp, "cells.spice")
    with open(path, "w") as fh:
        fh.write("\n".join(texts))
    return path


class DrawnProbes(unittest.TestCase):
    """caltb.drawn_probes: the replica's and the core's resistor found by their ends, in the netlist
    that the decks include (the core from the sign-off's netlist when it holds it)."""

    def probes(self, *texts):
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            return caltb.drawn_probes(netlist_file(tmp, *texts))

    def test_schematic_core_from_cells(self):
        p = self.probes(REPLICA)                    # no core in the netlist: cells/core.spice
        self.assertEqual(p["drawn_rsh"], "@n.xt.xrep.xrr1.nr1[nsmm_rsh]")
        self.assertEqual(p["drawn_rsh_core"], "@n.xt.xcore.xr5a.nr1[nsmm_rsh]")

    def test_known_units(self):
        rep = caltb.find_unit(caltb.subckt_lines(REPLICA, "replica"), ("ra", "r1"), "replica", False)
        self.assertEqual(rep, "xrr1")
        core = caltb.find_unit(caltb.subckt_lines(CORE_SCH, "core"), ("bp", "r5_1"), "core", True)
        self.assertEqual(core, "xr5a")

    def test_extracted_core_either_order(self):
        for text in (REPLICA + CORE_EXT, CORE_EXT + REPLICA):
            p = self.probes(text)
            self.assertEqual(p["drawn_rsh_core"], "@n.xt.xcore.x23.nr1[nsmm_rsh]")

    def test_extracted_core_without_r5_falls_back_to_a_core_rppd(self):
        ext = CORE_EXT.replace("X23 r5_1 bp", "X23 r5_9 bp")
        self.assertEqual(self.probes(REPLICA, ext)["drawn_rsh_core"], "@n.xt.xcore.x0.nr1[nsmm_rsh]")

    def test_no_core_device_fails(self):
        ext = "\n".join(l for l in CORE_EXT.splitlines() if "rppd" not in l) + "\n"
        with self.assertRaises(sr.BenchError):
            self.probes(REPLICA, ext)

    def test_no_replica_unit_fails(self):
        with self.assertRaises(sr.BenchError):
            self.probes(REPLICA.replace("xrr1 ra r1", "xrr1 ra rx"), CORE_SCH)
        with self.assertRaises(sr.BenchError):
            self.probes(CORE_SCH)                   # no replica at all

    def test_missing_netlist_fails(self):
        with self.assertRaises(sr.BenchError):
            caltb.drawn_probes("/nonexistent/cells.spice")

    def test_includes_take_the_drawn_core(self):
        import tempfile
        os.environ.setdefault("PDK_ROOT", "/opt/pdk/ihp-sg13g2")
        with tempfile.TemporaryDirectory() as tmp:
            drawn = caltb.includes("h.spice", netlist_file(tmp, REPLICA, CORE_EXT))
            sch = caltb.includes("h.spice", netlist_file(tmp, REPLICA))
        self.assertNotIn("cells/core.spice", drawn)
        self.assertIn("cells/core.spice", sch)


class LoadDeck(unittest.TestCase):
    """The code-load run steps exactly the core code's five buffer inputs, MSB first, at T_LOAD."""

    def sources(self, a, b):
        import tempfile
        os.environ.setdefault("PDK_ROOT", "/opt/pdk/ihp-sg13g2")
        with tempfile.TemporaryDirectory() as tmp:
            deck = caltb.load_deck("h.spice", netlist_file(tmp, REPLICA), a, b, 1.2)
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
            self.sources(16, 32)


class TransientSolver(unittest.TestCase):
    """Run 1's one solver: KLU by default (caltb.TRAN_SOLVER, the drawn core's extraction), Sparse
    for the rippled runs (caltb.TRAN_SOLVER_RIPPLE); the decks differ in the solver only; a rippled
    run carries the 1 Tohm node shunt (caltb.TRAN_SHUNT), a quiet run none; any other solver word is
    an error."""

    def decks(self, *solvers):
        import tempfile
        os.environ.setdefault("PDK_ROOT", "/opt/pdk/ihp-sg13g2")
        with tempfile.TemporaryDirectory() as tmp:
            so = os.path.join(tmp, "cal.so")
            open(so, "w").close()
            args = ("h.spice", netlist_file(tmp, REPLICA), so)
            return [caltb.transient_deck(*args, ripple=40.0, **({"solver": v} if v is not None else {}))
                    for v in solvers]

    @staticmethod
    def options(deck):
        return [l for l in deck.splitlines() if l.startswith(".option")]

    def test_default_klu_ripple_sparse(self):
        default, ripple = self.decks(None, caltb.TRAN_SOLVER_RIPPLE)
        self.assertEqual(self.options(default), [".option rshunt=1e12",
                                                 f".option xtrtol={caltb.XTRTOL} reltol=0.0001 klu"])
        self.assertEqual(self.options(ripple), [".option rshunt=1e12",
                                                f".option xtrtol={caltb.XTRTOL} reltol=0.0001 "])
        self.assertEqual(default.replace(" klu\n", " \n"), ripple)

    def test_shunt_on_rippled_runs_only(self):
        for d in self.decks(None, ""):
            self.assertEqual([l for l in d.splitlines() if "rshunt" in l], [".option rshunt=1e12"])
        import tempfile
        with tempfile.TemporaryDirectory() as tmp:
            so = os.path.join(tmp, "cal.so")
            open(so, "w").close()
            quiet = caltb.transient_deck("h.spice", netlist_file(tmp, REPLICA), so)
        self.assertNotIn("rshunt", quiet)
        self.assertEqual(self.options(quiet), [f".option xtrtol={caltb.XTRTOL} reltol=0.0003 klu"])

    def test_bad_solver_fails(self):
        for bad in ("sparse", "gmres"):
            with self.assertRaises(sr.BenchError):
                self.decks(bad)


class DcSolver(unittest.TestCase):
    """Runs 2 and 3 on KLU (caltb.AC_SOLVER; Sparse, no solver option, when asked), with the
    operating points' one node shunt (caltb.OP_SHUNT, 1 Gohm) and the logic's start levels."""

    def deck(self, deck, *args, **kw):
        import tempfile
        os.environ.setdefault("PDK_ROOT", "/opt/pdk/ihp-sg13g2")
        with tempfile.TemporaryDirectory() as tmp:
            return deck("h.spice", netlist_file(tmp, REPLICA), *args, **kw)

    def test_klu_and_one_shunt(self):
        for deck, args in ((caltb.ac_deck, ([13, 16], 1.2)), (caltb.load_deck, (16, 13, 1.2))):
            d = self.deck(deck, *args)
            self.assertEqual([l for l in d.splitlines() if l.startswith(".option")],
                             [".option rshunt=1e9", ".option klu"])
            sp = self.deck(deck, *args, solver="")
            self.assertEqual([l for l in sp.splitlines() if l.startswith(".option")], [".option rshunt=1e9"])
            words = [w for l in d.splitlines() if l.startswith(".nodeset") for w in l.split()[1:]]
            self.assertIn("v(xt.kb4)=0" if deck is caltb.load_deck else "v(xt.k4)=0", words)
            self.assertIn("v(xt.xcore.xo1.g1)=0.55", words)

    def test_codes_reach_the_deck(self):
        a = self.deck(caltb.ac_deck, [3], 1.2)
        b = self.deck(caltb.ac_deck, [24], 1.2)
        self.assertIn("vb_cc4 b_cc4 0 dc 0", a)
        self.assertIn("vb_cc4 b_cc4 0 dc 1.2", b)


class MismatchSample(unittest.TestCase):
    """Run 3 is left out on a mismatch sample: read from the corner header's model sections."""

    def header(self, text):
        import tempfile
        fd, path = tempfile.mkstemp(suffix=".spice")
        with os.fdopen(fd, "w") as fh:
            fh.write(text)
        self.addCleanup(os.remove, path)
        return path

    def test_corner_and_sample(self):
        lib = "/pdk/models/cornerMOSlv.lib"
        corner = self.header(f"* tt\n.lib {lib} mos_tt\n.lib /pdk/cornerRES.lib res_typ\n")
        sample = self.header(f"* tt sample 1\n.lib {lib} mos_tt_mismatch\n.lib /pdk/cornerRES.lib res_typ_mismatch\n")
        self.assertFalse(caltb.mismatch_sample(corner))
        self.assertTrue(caltb.mismatch_sample(sample))

    def test_one_mismatch_section_is_a_sample(self):
        self.assertTrue(caltb.mismatch_sample(self.header(".lib a.lib res_typ\n.LIB b.lib mos_ss_mismatch\n")))

    def test_missing_or_garbled_header_fails(self):
        with self.assertRaises(sr.BenchError):
            caltb.mismatch_sample("/nonexistent/header.spice")
        with self.assertRaises(sr.BenchError):
            caltb.mismatch_sample(self.header("* no models here\n.include x.spice\n"))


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


class VthErrors(unittest.TestCase):
    """caltb.vth_errors: each strobe's threshold ratio against the rest value, in percent."""

    def run1(self, ratios, rest=0.6):
        r = {f"strobe_vth_ratio{k}": v for k, v in enumerate(ratios, 1)}
        r["rest_vth_ratio"] = rest
        return r

    def test_known_answer(self):
        first, worst = caltb.vth_errors(self.run1([0.597, 0.6006, 0.6, 0.6, 0.6]))
        self.assertAlmostEqual(first, -0.5)
        self.assertAlmostEqual(worst, -0.5)

    def test_worst_either_place_and_sign(self):
        a = [0.6, 0.6, 0.6012, 0.6, 0.5994]        # +0.2% at strobe 3, -0.1% at strobe 5
        for ratios in (a, list(reversed(a))):
            first, worst = caltb.vth_errors(self.run1(ratios))
            self.assertAlmostEqual(worst, 0.2)
        self.assertAlmostEqual(caltb.vth_errors(self.run1(a))[0], 0.0)
        b = [-x + 1.2 for x in a]                   # the same errors with opposite signs
        self.assertAlmostEqual(caltb.vth_errors(self.run1(b))[1], -0.2)

    def test_garbled_fails(self):
        for bad in (float("nan"), 0.0, -0.6, None, "0.6"):
            r = self.run1([0.6] * 5)
            r["strobe_vth_ratio2"] = bad
            with self.assertRaises(sr.BenchError):
                caltb.vth_errors(r)
        r = self.run1([0.6] * 5)
        del r["rest_vth_ratio"]
        with self.assertRaises(sr.BenchError):
            caltb.vth_errors(r)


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
