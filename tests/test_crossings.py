"""Tests of the crossings table (tools/crossings.py): figures read from a log, a failed run shown as
FAILED with its reason, a missing figure as '-'."""
import os
import sys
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
    def results(self, failed_corner=None):
        out = {}
        for i, c in enumerate(crossings.CORNERS):
            out[c] = (None, "simblock: FAILED") if c == failed_corner else ({"a": 1.0 + i}, "")
        out[crossings.CORNERS[0]] = ({"a": 1.0, "b": 2.0}, "")
        return out

    def test_failed_run_is_shown(self):
        text = crossings.table("x.sp", self.results(failed_corner="x_ss_bcs"))
        row_a = [line for line in text.splitlines() if line.startswith("| a |")][0]
        cells = [c.strip() for c in row_a.strip("|").split("|")][1:]
        self.assertEqual(cells[crossings.CORNERS.index("x_ss_bcs")], "FAILED")
        self.assertEqual(cells[crossings.CORNERS.index("ss_hot")], "3")
        self.assertIn("x_ss_bcs: FAILED: simblock: FAILED", text)

    def test_missing_figure_is_a_dash(self):
        text = crossings.table("x.sp", self.results())
        row_b = [line for line in text.splitlines() if line.startswith("| b |")][0]
        cells = [c.strip() for c in row_b.strip("|").split("|")][1:]
        self.assertEqual(cells[0], "2")
        self.assertEqual(cells[1:], ["-"] * (len(crossings.CORNERS) - 1))


if __name__ == "__main__":
    unittest.main()
