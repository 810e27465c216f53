"""Tests of tools/draws.py, the table of the cal bench's mismatch draws: a known log, the least
margin picked in both orders of sign, a failed draw, a missing or garbled figure, bad arguments."""
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "tools"))
import draws  # noqa: E402

GOOD = {"code": 13, "f0_khz": 451.142, "q": 1.9852, "done_cycles": 59, "strobe_dv1_mv": -19.07,
        "strobe_dv2_mv": 53.47, "strobe_dv3_mv": 15.86, "strobe_dv4_mv": -1.73,
        "strobe_dv5_mv": 7.09, "tran_cpu_s": 214.7}


def write(folder, seed, text):
    d = os.path.join(folder, f"tt_sample_{seed}")
    os.makedirs(d)
    with open(os.path.join(d, "command.log"), "w") as fh:
        fh.write(text)


def log(figs):
    return "vdda_first = 0\n" + "".join(f"{k} = {v}\n" for k, v in figs.items())


class Draws(unittest.TestCase):
    def test_known_draw(self):
        with tempfile.TemporaryDirectory() as tmp:
            write(tmp, 9, log(GOOD))
            lines, failed = draws.table(tmp, 9, 9)
        self.assertEqual(failed, 0)
        self.assertEqual(lines[-1], "| 9 | 13 | 451.142 | 1.9852 | 59 | -19.07 / 53.47 / 15.86 / "
                                    "-1.73 / 7.09 | -1.73 | 214.7 |")

    def test_least_margin_either_sign(self):
        a = dict(GOOD, strobe_dv4_mv=1.73, strobe_dv5_mv=-1.5)
        b = dict(GOOD, strobe_dv4_mv=-1.5, strobe_dv5_mv=1.73)
        with tempfile.TemporaryDirectory() as tmp:
            write(tmp, 1, log(a))
            write(tmp, 2, log(b))
            lines, _ = draws.table(tmp, 1, 2)
        self.assertIn("| -1.50 |", lines[1])
        self.assertIn("| -1.50 |", lines[2])

    def test_failed_and_missing_draws_are_rows(self):
        with tempfile.TemporaryDirectory() as tmp:
            write(tmp, 10, "BENCH ERROR: ngspice run cal_tran failed (exit 1): timestep too small\n")
            write(tmp, 11, log({k: v for k, v in GOOD.items() if k != "q"}))
            write(tmp, 12, log(dict(GOOD, f0_khz="nan")))
            lines, failed = draws.table(tmp, 10, 13)
        self.assertEqual(failed, 4)
        self.assertIn("failed: ngspice run cal_tran failed", lines[1])
        self.assertIn("failed: figure q missing", lines[2])
        self.assertIn("failed: figure f0_khz missing or not a number", lines[3])
        self.assertIn("failed: no command.log", lines[4])

    def test_exit_status(self):
        with tempfile.TemporaryDirectory() as tmp:
            write(tmp, 9, log(GOOD))
            self.assertEqual(draws.main(["draws", tmp, "9", "9"]), 0)
            self.assertEqual(draws.main(["draws", tmp, "9", "10"]), 1)
            self.assertEqual(draws.main(["draws", tmp, "10", "9"]), 2)
            self.assertEqual(draws.main(["draws", tmp, "x", "9"]), 2)
            self.assertEqual(draws.main(["draws", os.path.join(tmp, "none"), "9", "9"]), 2)


if __name__ == "__main__":
    unittest.main()
