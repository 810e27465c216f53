"""Tests of the filter benches' centring-code search (benches/lib/coretb.py): the nearest code, the
search log's reading, and bad input that must fail."""
import os
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import spicerun as sr  # noqa: E402
import coretb  # noqa: E402


def search_log(rows):
    return "".join(f"search_code = {c:e}\nf0_s = {f:e}\nq_s = {q:e}\n" for c, f, q in rows)


def with_netlist(make):
    """make(netlist_path) with a one-line netlist that holds the core, in a file removed after."""
    import tempfile
    os.environ.setdefault("PDK_ROOT", "/opt/pdk")
    with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as fh:
        fh.write(".subckt core in\n.ends\n")
    try:
        return make(fh.name)
    finally:
        os.unlink(fh.name)


class Nearest(unittest.TestCase):
    def test_nearer_above(self):
        # 458 kHz is 3 kHz off, 450 kHz 5 kHz off: the code of 458 kHz
        self.assertEqual(coretb.nearest_code({15: 458e3, 16: 450e3}), 15)

    def test_nearer_below(self):
        # the same distances the other way round: 452 kHz (3 kHz) beats 460 kHz (5 kHz)
        self.assertEqual(coretb.nearest_code({15: 460e3, 16: 452e3}), 16)

    def test_not_the_lower_code_by_default(self):
        # a bisection's lower end (code 6) is not taken when the upper one is nearer
        self.assertEqual(coretb.nearest_code({6: 446.5e3, 5: 466.4e3, 7: 437e3}), 6)
        self.assertEqual(coretb.nearest_code({6: 443.0e3, 5: 456.4e3}), 5)

    def test_order_of_the_table_does_not_matter(self):
        a = {0: 628e3, 31: 356e3, 15: 458e3, 16: 450e3}
        b = dict(reversed(list(a.items())))
        self.assertEqual(coretb.nearest_code(a), coretb.nearest_code(b))

    def test_tuples_of_centre_and_q(self):
        self.assertEqual(coretb.nearest_code({15: (458e3, 2.06), 16: (450e3, 2.07)}), 15)

    def test_exact_tie_takes_the_lower_code(self):
        self.assertEqual(coretb.nearest_code({16: 451e3, 15: 459e3}), 15)

    def test_target_outside_the_range_takes_the_end(self):
        self.assertEqual(coretb.nearest_code({0: 430e3, 31: 300e3}), 0)
        self.assertEqual(coretb.nearest_code({0: 900e3, 31: 600e3}), 31)

    def test_bad_input_fails(self):
        for bad in ({}, {15: 458e3}, {15: 458e3, 16: -1.0}, {15: 458e3, 16: float("nan")},
                    {15: 458e3, 32: 450e3}, {15: 458e3, 16: "450e3"}):
            with self.assertRaises(sr.BenchError, msg=repr(bad)):
                coretb.nearest_code(bad)


class ReadSearch(unittest.TestCase):
    def test_known_log(self):
        rows = [(0, 628.18e3, 1.97), (31, 355.6e3, 2.11), (15, 458.1e3, 2.06), (16, 449.9e3, 2.063)]
        table = coretb.parse_search(search_log(rows))
        self.assertEqual(sorted(table), [0, 15, 16, 31])
        self.assertAlmostEqual(table[15][0], 458.1e3)
        self.assertAlmostEqual(table[16][1], 2.063)
        self.assertEqual(coretb.nearest_code(table), 15)

    def test_other_figures_between_are_ignored(self):
        log = "o1_p_mv = 1.0\n" + search_log([(0, 6e5, 2.0)]) + "noise = 3\n" + search_log([(31, 3e5, 2.1)])
        self.assertEqual(sorted(coretb.parse_search(log)), [0, 31])

    def test_missing_q_fails(self):
        log = search_log([(0, 6e5, 2.0)]) + "search_code = 1.5e1\nf0_s = 4.5e5\n"
        with self.assertRaises(sr.BenchError):
            coretb.parse_search(log)

    def test_garbled_number_fails(self):
        with self.assertRaises(sr.BenchError):
            coretb.parse_search("search_code = 1.5e1\nf0_s = 4.5e5x\nq_s = 2.0\n")

    def test_non_integer_code_fails(self):
        with self.assertRaises(sr.BenchError):
            coretb.parse_search(search_log([(15.5, 4.5e5, 2.0)]))

    def test_empty_log_fails(self):
        with self.assertRaises(sr.BenchError):
            coretb.parse_search("no figures here\n")

    def test_non_positive_centre_fails(self):
        with self.assertRaises(sr.BenchError):
            coretb.parse_search(search_log([(15, 0.0, 2.0)]))


class Netlist(unittest.TestCase):
    def check(self, text, cell):
        import tempfile
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as fh:
            fh.write(text)
        try:
            return coretb.netlist_has(fh.name, cell)
        finally:
            os.unlink(fh.name)

    def test_drawn_core_found(self):
        self.assertTrue(self.check("* x\n.subckt core in lpo bpo\n.ends\n", "core"))
        self.assertTrue(self.check(".SUBCKT core in\n.ends\n", "core"))

    def test_other_cells_are_not_the_core(self):
        self.assertFalse(self.check(".subckt core_probe in\n.ends\n.subckt otra p n\n.ends\n", "core"))
        self.assertFalse(self.check("* .subckt core in\n", "core"))

    def cell_files(self, text, cells):
        import tempfile
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as fh:
            fh.write(text)
        try:
            return [os.path.basename(f) for f in sr.cell_files(fh.name, cells)]
        finally:
            os.unlink(fh.name)

    def test_cell_files_leave_out_what_the_netlist_defines(self):
        self.assertEqual(self.cell_files(".subckt core in\n.ends\n", ("core", "otra", "bias")),
                         ["otra.spice", "bias.spice"])
        self.assertEqual(self.cell_files(".subckt bias a\n.ends\n", ("core", "otra", "bias")),
                         ["core.spice", "otra.spice"])

    def test_cell_files_missing_file_fails(self):
        with self.assertRaises(sr.BenchError):
            self.cell_files("* empty\n", ("no_such_cell",))

    def test_missing_netlist_fails(self):
        with self.assertRaises(sr.BenchError):
            coretb.netlist_has("/nonexistent/cells.spice", "core")


class Deck(unittest.TestCase):
    def test_code_lines_put_the_bits_msb_first(self):
        lines = coretb.code_lines(22, 1.2)   # 10110
        self.assertIn("alter vb_cc4 dc = 1.2", lines)
        self.assertIn("alter vb_cc3 dc = 0", lines)
        self.assertIn("alter vb_cc2 dc = 1.2", lines)
        self.assertIn("alter vb_cc1 dc = 1.2", lines)
        self.assertIn("alter vb_cc0 dc = 0", lines)

    def deck(self, **kw):
        return with_netlist(lambda n: coretb.top_deck("t", "h.spice", n, 1.2, 13, "op\n", **kw))

    def test_solver_klu_adds_only_its_option(self):
        sp, k = with_netlist(lambda n: [coretb.top_deck("t", "h.spice", n, 1.2, 13, "op\n",
                                                        extra=".option gmin=1e-13\n", solver=v)
                                        for v in ("", "klu")])
        self.assertIn(".option klu\n.option gmin=1e-13\n.control", k)
        self.assertIn(".option gmin=1e-13\n.control", sp)
        self.assertNotIn("klu", sp)
        self.assertEqual(k.replace(".option klu\n", ""), sp)

    def test_bad_solver_fails(self):
        for bad in ("sparse", "KLU", None, ".option klu"):
            with self.assertRaises(sr.BenchError):
                self.deck(solver=bad)

    def test_deck_carries_the_code(self):
        for d in (self.deck(), self.deck(solver="klu")):
            self.assertIn("vb_cc4 b_cc4 0 dc 0", d)      # 13 = 01101
            self.assertIn("vb_cc3 b_cc3 0 dc 1.2", d)

    def test_code_out_of_range_fails(self):
        with self.assertRaises(sr.BenchError):
            coretb.code_lines(32, 1.2)


class OneNodeShunt(unittest.TestCase):
    """Every deck of the analog top carries the one node shunt of its operating points (caltb.OP_SHUNT,
    1 Gohm, on signoff/pending), on either solver, and top_deck takes no other shunt."""

    def deck(self, **kw):
        return with_netlist(lambda n: coretb.top_deck("t", "h.spice", n, 1.2, 13, "op\n", **kw))

    def test_one_shunt_line(self):
        for d in (self.deck(), self.deck(solver="klu"), self.deck(nodeset=False)):
            self.assertEqual([l for l in d.splitlines() if "rshunt" in l], [".option rshunt=1e9"])

    def test_no_shunt_argument(self):
        with self.assertRaises(TypeError):
            self.deck(rshunt=True)

    def test_ramp_deck_without_shunt(self):
        self.assertNotIn("rshunt", self.deck(nodeset=False, shunt=False))


class StartNodeset(unittest.TestCase):
    """caltb.start_nodeset: the logic nets at the levels of the code and the logic inputs, the bias
    start, the OTRAs' levels that the netlist has; bad input fails."""

    @staticmethod
    def words(text):
        return dict(w[2:].split(")=") for line in text.splitlines() for w in line.split()[1:])

    def test_known_code_and_inputs(self):
        w = self.words(coretb.caltb.start_nodeset(22, 1.2))           # 22 = 10110; replica 16
        self.assertEqual((w["xt.k4"], w["xt.kb4"], w["cc4"]), ("{vdd}", "0", "1.2"))
        self.assertEqual((w["xt.k3"], w["xt.kb3"], w["cc3"]), ("0", "{vdd}", "0"))
        self.assertEqual((w["xt.c0"], w["xt.cb0"]), ("0", "{vdd}"))
        self.assertEqual((w["xt.r4"], w["xt.rb4"], w["xt.r0"]), ("{vdd}", "0", "0"))
        self.assertEqual((w["xt.rst_a"], w["xt.run_a"], w["xt.clk_a"]), ("{vdd}", "0", "0"))
        self.assertEqual((w["xt.vdn"], w["xt.vup"], w["iref"]), ("0", "{vdd}", "1.33"))
        self.assertEqual(w["vmid"], "1.5")

    def test_swapped_code_swaps_levels(self):
        a = self.words(coretb.caltb.start_nodeset(1, 1.2))
        b = self.words(coretb.caltb.start_nodeset(16, 1.2))
        self.assertEqual((a["xt.k0"], a["xt.k4"]), ("{vdd}", "0"))
        self.assertEqual((b["xt.k0"], b["xt.k4"]), ("0", "{vdd}"))

    def test_driven_input_left_out(self):
        w = self.words(coretb.caltb.start_nodeset(13, 1.2, run=None))
        self.assertNotIn("xt.run_a", w)
        self.assertIn("xt.rst_a", w)

    def test_bad_input_fails(self):
        with self.assertRaises(sr.BenchError):
            coretb.caltb.start_nodeset(32, 1.2)
        with self.assertRaises(sr.BenchError):
            coretb.caltb.start_nodeset(13, 1.2, rst=1)

    def test_otra_levels_only_where_the_netlist_has_them(self):
        ext = coretb.caltb.otra_start("xa xo1_g1 xo2_zp xo1_zpq vss nch\n", True)
        self.assertEqual(ext, ["v(xt.xcore.xo1_g1)=0.55", "v(xt.xcore.xo2_zp)={vdd-0.82}"])
        sch = coretb.caltb.otra_start("xq1 g1 g1 p p pch\n", False)
        self.assertEqual(sch, [f"v(xt.xcore.xo{i}.g1)=0.55" for i in (1, 2, 3)])
        self.assertEqual(coretb.caltb.otra_start("", True), [])

    def test_schematic_otra_has_every_level(self):
        words = coretb.caltb.core_otra_start(os.path.join(ROOT, "cells", "bias.spice"))
        self.assertEqual(len(words), 3 * len(coretb.caltb.OTRA_START))


class CoreDeck(unittest.TestCase):
    """The core alone's deck (the drawn core's configuration): the code as vdda-level DC on k and kb,
    MSB first, and the control block given; no node shunt of the analog top's."""

    def deck(self, code):
        return with_netlist(lambda n: coretb.core_deck("c", "h.spice", n, 3.3, code, "op\n"))

    def test_known_code(self):
        d = self.deck(13)                                   # 13 = 01101
        self.assertIn("vk4 k4 0 dc 0\nvkb4 kb4 0 dc 3.3\n", d)
        self.assertIn("vk3 k3 0 dc 3.3\nvkb3 kb3 0 dc 0\n", d)
        self.assertIn("vk0 k0 0 dc 3.3\nvkb0 kb0 0 dc 0\n", d)
        self.assertIn(".control\nop\n", d)
        self.assertNotIn(".option rshunt", d)

    def test_bad_code_or_title_fails(self):
        with self.assertRaises(sr.BenchError):
            self.deck(32)
        with self.assertRaises(sr.BenchError):
            coretb.core_deck("a\nb", "h.spice", "n.spice", 3.3, 1, "op\n")


class SearchRuns(unittest.TestCase):
    """Each code of the search on the analog top: one run, on KLU (coretb.TOP_SOLVER), with the one
    node shunt of the operating points; the code is the run's own; a run that fails stops the
    search."""

    def centring(self, fail_at=None):
        import tempfile
        seen = {}

        def fake_run(deck, name, folder):
            code = int(name.split("_")[-1])
            seen[code] = deck
            if code == fail_at:
                raise sr.BenchError(f"ngspice run {name} failed")
            f0 = 628e3 - 9e3 * code
            return search_log([(code, f0, 2.0)]) + "".join(f"{n} = 1.0\n" for n in coretb.LEVEL_NAMES)

        os.environ.setdefault("PDK_ROOT", "/opt/pdk")
        real = sr.run
        sr.run = fake_run
        try:
            with tempfile.TemporaryDirectory() as tmp:
                net = os.path.join(tmp, "n.spice")
                with open(net, "w") as fh:
                    fh.write(".subckt core in\n.ends\n")
                out = coretb.centring_code("h.spice", net, tmp, 1.2)
        finally:
            sr.run = real
        return out, seen

    def test_one_run_a_code(self):
        (centre, rows, _), seen = self.centring()
        self.assertIn(0, seen)
        self.assertIn(31, seen)
        self.assertEqual(sorted(seen), sorted(rows))
        # 628 kHz - 9 kHz a code: 19 gives 457 kHz, 20 gives 448 kHz
        self.assertEqual(centre, 19)
        for code, deck in seen.items():
            self.assertIn(f"let search_code = {code}\n", deck)
            self.assertEqual([l for l in deck.splitlines() if l.startswith(".option")],
                             [".option rshunt=1e9", ".option klu"])

    def test_a_failed_code_fails_the_search(self):
        with self.assertRaises(sr.BenchError):
            self.centring(fail_at=31)


if __name__ == "__main__":
    unittest.main()


def searcher(f0, lost_codes=()):
    """A stand-in for one measured run a code: the centre f0(code) in Hz, or BenchError for the codes
    in LOST_CODES. Returns (measure, seen): seen lists every code asked for, in order."""
    seen = []

    def measure(code):
        seen.append(code)
        if code in lost_codes:
            raise coretb.sr.BenchError(f"no operating point at {code}")
        return f0(code)
    return measure, seen


# a centre that falls as 1/(38 + code), as the trim arrays' capacitance rises: 455 kHz at code 13
K13 = 455e3 * (38 + 13)


class Interpolation(unittest.TestCase):
    """interpolated_code: where 1/f0, linear in the code, reaches 1/455 kHz, kept between the bounds."""

    def test_known_answer(self):
        self.assertEqual(coretb.interpolated_code(0, 31, K13 / 38, K13 / 69), 13)
        # 455 kHz at code 27: the same curve scaled
        k27 = 455e3 * 65
        self.assertEqual(coretb.interpolated_code(0, 31, k27 / 38, k27 / 69), 27)

    def test_swapped_bounds_give_another_code(self):
        # the same two centres on the wrong ends (rising with the code): 18, not 13
        self.assertEqual(coretb.interpolated_code(0, 31, K13 / 69, K13 / 38), 18)

    def test_inner_bounds(self):
        # between 10 and 20 of the same curve: 13 again
        self.assertEqual(coretb.interpolated_code(10, 20, K13 / 48, K13 / 58), 13)

    def test_target_beyond_a_bound_gives_its_neighbour(self):
        self.assertEqual(coretb.interpolated_code(0, 31, 400e3, 300e3), 1)
        self.assertEqual(coretb.interpolated_code(0, 31, 700e3, 600e3), 30)

    def test_bad_input_fails(self):
        for args in ((5, 6, 500e3, 400e3), (0, 31, 0.0, 400e3), (0, 31, 500e3, float("nan")),
                     (0, 31, None, 400e3)):
            with self.assertRaises(coretb.sr.BenchError):
                coretb.interpolated_code(*args)


class Bisection(unittest.TestCase):
    """bisect_codes: the codes the search measures, and the code nearest 455 kHz among them."""

    def run_search(self, f0):
        measure, seen = searcher(f0)
        return seen, coretb.bisect_codes(measure)

    def test_the_arrays_curve_takes_two_runs_after_the_ends(self):
        seen, table = self.run_search(lambda c: K13 / (38 + c))
        self.assertEqual(seen, [0, 31, 13, 12])
        self.assertEqual(coretb.nearest_code(table), 13)

    def test_centre_falling_with_the_code(self):
        # 621 kHz - 10 kHz a code (linear in f, not in 1/f): 16 gives 461 kHz, 17 gives 451 kHz
        # (nearer); the interpolation falls short twice (11, 15), then a midpoint (23)
        seen, table = self.run_search(lambda c: 621e3 - 10e3 * c)
        self.assertEqual(seen, [0, 31, 11, 15, 23, 16, 17])
        self.assertEqual(coretb.nearest_code(table), 17)

    def test_other_side_of_the_range(self):
        # 600 kHz - 10 kHz a code: 14 gives 460 kHz, 15 gives 450 kHz; a tie goes to the lower code
        seen, table = self.run_search(lambda c: 600e3 - 10e3 * c)
        self.assertEqual(seen, [0, 31, 9, 13, 22, 14, 15])
        self.assertEqual(coretb.nearest_code(table), 14)

    def test_every_centre_below_the_target_ends_at_code_0(self):
        seen, table = self.run_search(lambda c: 400e3 - 1e3 * c)
        self.assertEqual(seen, [0, 31, 1])
        self.assertEqual(coretb.nearest_code(table), 0)

    def test_every_centre_above_the_target_ends_at_code_31(self):
        seen, table = self.run_search(lambda c: 700e3 - 1e3 * c)
        self.assertEqual(seen, [0, 31, 30])
        self.assertEqual(coretb.nearest_code(table), 31)

    def test_a_failed_run_stops_the_search(self):
        # the arrays' curve, its first interpolated code (13) lost
        measure, seen = searcher(lambda c: K13 / (38 + c), lost_codes=(13,))
        with self.assertRaises(coretb.sr.BenchError):
            coretb.bisect_codes(measure)
        self.assertEqual(seen, [0, 31, 13])


class FailedRuns(unittest.TestCase):
    """bisect_codes with a run that fails: the search stops there, whichever code it is."""

    def test_a_failed_code_between_the_last_bounds_fails(self):
        # the arrays' curve: 13 is the first interpolated code and the nearest
        measure, seen = searcher(lambda c: K13 / (38 + c), lost_codes=(12,))
        with self.assertRaises(coretb.sr.BenchError):
            coretb.bisect_codes(measure)
        self.assertEqual(seen, [0, 31, 13, 12])

    def test_an_end_code_failed_fails(self):
        for end in (0, 31):
            measure, seen = searcher(lambda c: 600e3, lost_codes=(end,))
            with self.assertRaises(coretb.sr.BenchError):
                coretb.bisect_codes(measure)
