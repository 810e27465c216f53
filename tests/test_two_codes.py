"""The cal bench's AC run forces a code through the logic buffers and level shifters: two adjacent
codes must move the band-pass centre the right way (a higher code is more capacitance, a lower
f0) by about one LSB (C(16)/C(15) = 54/53: 1.9%). Runs ngspice at tt on the project's cells, with
the same deck the cal bench uses (benches/lib/caltb.py ac_deck). About 20 s."""
import glob
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import spicerun as sr  # noqa: E402
import caltb  # noqa: E402

LEAVES = ["otra", "outbuf", "bias", "carray", "replica", "lvlshift", "vdddsense", "lvldown", "comparator", "coderetime",
          "refbuf"]


class TwoCodes(unittest.TestCase):
    def test_code_moves_f0_by_one_lsb(self):
        with tempfile.TemporaryDirectory() as tmp:
            header = os.path.join(tmp, "header.spice")
            with open(header, "w") as fh:
                fh.write(subprocess.run([os.path.join(ROOT, "tools", "header.sh"), "tt"],
                                        capture_output=True, text=True, check=True).stdout)
            netlist = os.path.join(tmp, "cells.spice")
            with open(netlist, "w") as fh:
                for c in LEAVES:
                    with open(os.path.join(ROOT, "cells", c + ".spice")) as src:
                        fh.write(src.read() + "\n")
            log = sr.run(caltb.ac_deck(header, netlist, [15, 16], 1.2), "two_codes", tmp)
            (c15, c16), _ = caltb.parse_ac(log, 2)
        ratio = c15["f0"] / c16["f0"]
        self.assertGreater(ratio, 1.0, "a higher code must lower f0")
        self.assertAlmostEqual(ratio, 54.0 / 53.0, delta=0.006)
        self.assertGreater(c16["gate"], 3.0)    # MSB of 16 on: its switch gate at vdda
        self.assertLess(c15["gate"], 0.3)       # MSB of 15 off


if __name__ == "__main__":
    unittest.main()
