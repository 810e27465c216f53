"""Tests of the command benches' ngspice runner (benches/lib/spicerun.py): runs that go on at the
same time, each in its own folder, all load the kit's device models; a deck with an error fails."""
import concurrent.futures
import os
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "lib"))
import spicerun as sr  # noqa: E402

MODELS = os.path.join(os.environ.get("PDK_ROOT", "/nonexistent"), "ihp-sg13g2", "libs.tech",
                      "ngspice", "models", "cornerMOShv.lib")

# one sg13_hv NMOS diode fed 10 uA: it needs the PSP model from the OSDI files of .spiceinit
DECK = f"""runner test: NMOS diode
.lib {MODELS} mos_tt
i1 0 d dc 10u
xm d d 0 0 sg13_hv_nmos w=4u l=2u
.control
op
let vgs_mv = 1000*v(d)
print vgs_mv
.endc
.end
"""


class Runner(unittest.TestCase):
    def test_parallel_runs_each_in_its_folder(self):
        with tempfile.TemporaryDirectory() as tmp:
            with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
                futs = [pool.submit(sr.run, DECK, f"d{k}", os.path.join(tmp, f"r{k}"))
                        for k in range(4)]
                logs = [f.result() for f in futs]
        for log in logs:
            vgs = sr.figures(log)["vgs_mv"]
            # an sg13_hv NMOS 4u/2u at 10 uA: Vgs about 0.9 V (bias block's note), never 0 or vdd
            self.assertGreater(vgs, 600.0)
            self.assertLess(vgs, 1200.0)

    def test_error_in_deck_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaises(sr.BenchError):
                sr.run(DECK.replace("sg13_hv_nmos", "nokit_nmos"), "bad", tmp)


class SolverLine(unittest.TestCase):
    """solver_line: KLU's option, none for Sparse 1.3, anything else an error (no solver list and no
    second try: each run has one solver)."""

    def test_known(self):
        self.assertEqual(sr.solver_line("klu"), ".option klu\n")
        self.assertEqual(sr.solver_line(""), "")

    def test_bad_solver_fails(self):
        for bad in ("sparse", "KLU", None, "klu sparse"):
            with self.assertRaises(sr.BenchError):
                sr.solver_line(bad)

    def test_no_retry_on_another_solver_is_left(self):
        for gone in ("run_either", "solver_variants", "variant_folder", "SOLVERS"):
            self.assertFalse(hasattr(sr, gone), gone)


if __name__ == "__main__":
    unittest.main()
