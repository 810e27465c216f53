"""Tests of the crossings table (tools/crossings.py): figures read from a log, a failed run shown as
FAILED with its reason and the figures it printed, a missing figure as '-', and which runs --reuse
keeps."""
import os
import shutil
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import crossings  # noqa: E402


class Figures(unittest.TestCase):
    def test_known_lines(self):
        f = crossings.figures("t_yr = 6.0e-07\n  ia_lo   =  -1.5e-9 \nx = 3\n")
        self.assertEqual(f, {"t_yr": 6.0e-07, "ia_lo": -1.5e-9, "x": 3.0})

    def test_garbled_and_vector_lines_are_not_figures(self):
        f = crossings.figures("t = 6.0e-07x\nv(a) = 1.0\nt_b = 1 2\nname = \n")
        self.assertEqual(f, {})


class Table(unittest.TestCase):
    def results(self, failed_corner=None, failed_figures=None):
        out = {}
        for i, c in enumerate(crossings.CORNERS):
            out[c] = ((failed_figures, "simblock: FAILED") if c == failed_corner
                      else ({"a": 1.0 + i}, ""))
        out[crossings.CORNERS[0]] = ({"a": 1.0, "b": 2.0}, "")
        return out

    def row(self, text, name):
        line = [ln for ln in text.splitlines() if ln.startswith(f"| {name} |")][0]
        return [c.strip() for c in line.strip("|").split("|")][1:]

    def test_failed_run_is_shown(self):
        text = crossings.table("x.sp", self.results(failed_corner="x_ss_bcs"))
        cells = self.row(text, "a")
        self.assertEqual(cells[crossings.CORNERS.index("x_ss_bcs")], "FAILED")
        self.assertEqual(cells[crossings.CORNERS.index("ss_hot")], "3")
        run = self.row(text, "(run)")
        self.assertEqual(run[crossings.CORNERS.index("x_ss_bcs")], "FAILED")
        self.assertEqual(run[crossings.CORNERS.index("x_ff_hot")], "ok")
        self.assertIn("x_ss_bcs: FAILED: simblock: FAILED", text)

    def test_failed_run_keeps_the_figures_it_printed(self):
        # a deck that ran to its end and missed one of its own limits
        text = crossings.table("x.sp", self.results(failed_corner="ss_cold",
                                                    failed_figures={"a": 7.5}))
        i = crossings.CORNERS.index("ss_cold")
        self.assertEqual(self.row(text, "a")[i], "7.5")
        self.assertEqual(self.row(text, "b")[i], "FAILED")
        self.assertEqual(self.row(text, "(run)")[i], "FAILED")
        self.assertIn("ss_cold: FAILED: simblock: FAILED", text)

    def test_missing_figure_is_a_dash(self):
        text = crossings.table("x.sp", self.results())
        cells = self.row(text, "b")
        self.assertEqual(cells[0], "2")
        self.assertEqual(cells[1:], ["-"] * (len(crossings.CORNERS) - 1))
        self.assertEqual(self.row(text, "(run)"), ["ok"] * len(crossings.CORNERS))


class Kept(unittest.TestCase):
    """--reuse: a run in build/blocks is kept only when newer than all it rests on, and a failed
    one keeps its reason and the figures its log holds."""

    def setUp(self):
        self.tmp = tempfile.mkdtemp()
        self.addCleanup(shutil.rmtree, self.tmp)
        self.old_root = crossings.ROOT
        crossings.ROOT = self.tmp
        self.addCleanup(setattr, crossings, "ROOT", self.old_root)
        for f in ("tools/header.sh", "tools/simblock", "cells/a.spice", "benches/blocks/x.sp"):
            self.write(f, "", 1000)
        self.deck = os.path.join(self.tmp, "benches/blocks/x.sp")

    def write(self, rel, text, mtime):
        path = os.path.join(self.tmp, rel)
        os.makedirs(os.path.dirname(path), exist_ok=True)
        with open(path, "w") as fh:
            fh.write(text)
        os.utime(path, (mtime, mtime))

    def run_folder(self, status, mtime=2000):
        self.write("build/blocks/x/tt/run.log", "a = 1.5\nb = -2\n", mtime)
        self.write("build/blocks/x/tt/status", status, mtime)

    def test_ok_run_is_kept(self):
        self.run_folder("ok\n")
        self.assertEqual(crossings.kept(self.deck, "tt"), ({"a": 1.5, "b": -2.0}, ""))

    def test_failed_run_keeps_reason_and_figures(self):
        self.run_folder("failed\nsimblock: x at tt FAILED: error: a above 1\n")
        self.assertEqual(crossings.kept(self.deck, "tt"),
                         ({"a": 1.5, "b": -2.0}, "simblock: x at tt FAILED: error: a above 1"))

    def test_run_older_than_a_cell_is_not_kept(self):
        self.run_folder("ok\n")
        self.write("cells/a.spice", "changed", 3000)
        self.assertIsNone(crossings.kept(self.deck, "tt"))

    def test_run_without_status_is_not_kept(self):
        self.write("build/blocks/x/tt/run.log", "a = 1.5\n", 2000)
        self.assertIsNone(crossings.kept(self.deck, "tt"))

    def test_unjudged_status_is_not_kept(self):
        self.run_folder("")
        self.assertIsNone(crossings.kept(self.deck, "tt"))


if __name__ == "__main__":
    unittest.main()
