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


if __name__ == "__main__":
    unittest.main()


class Either(unittest.TestCase):
    """run_either: the next solver variant only after a numerical stop of the one before."""

    def fake(self, outcomes):
        """A stand-in for spicerun.run that writes each call's log and fails as told (in order)."""
        calls = []

        def run(text, name, folder):
            calls.append((text, folder))
            log, fail = outcomes[len(calls) - 1]
            os.makedirs(folder, exist_ok=True)
            with open(os.path.join(folder, name + ".log"), "w") as fh:
                fh.write(log)
            if fail:
                raise sr.BenchError(f"ngspice run {name} failed")
            return log
        return run, calls

    def either(self, outcomes, variants=(("klu", "deck A"), ("sparse", "deck B"))):
        run, calls = self.fake(outcomes)
        saved = sr.run
        sr.run = run
        try:
            with tempfile.TemporaryDirectory() as tmp:
                return sr.run_either(list(variants), "r", tmp), calls, tmp
        finally:
            sr.run = saved

    def test_first_clean_run_is_kept(self):
        (log, tag), calls, _ = self.either([("x = 1\n", False)])
        self.assertEqual((log, tag), ("x = 1\n", "klu"))
        self.assertEqual([c[0] for c in calls], ["deck A"])

    def test_timestep_stop_goes_to_the_next_variant_in_its_own_folder(self):
        (log, tag), calls, tmp = self.either([
            ("doAnalyses: TRAN:  Timestep too small; time = 4.4e-06\n", True), ("x = 2\n", False)])
        self.assertEqual((log, tag), ("x = 2\n", "sparse"))
        self.assertEqual([c[0] for c in calls], ["deck A", "deck B"])
        self.assertEqual(calls[1][1], os.path.join(tmp, "sparse"))

    def test_operating_point_stop_goes_to_the_next_variant(self):
        (_, tag), _, _ = self.either([("AC operating point failed -\n", True), ("ok\n", False)])
        self.assertEqual(tag, "sparse")

    def test_other_failure_is_not_retried(self):
        with self.assertRaises(sr.BenchError) as cm:
            self.either([("Error: unknown subckt otra\n", True), ("ok\n", False)])
        self.assertIn("klu", str(cm.exception))

    def test_every_variant_stopping_fails_naming_both(self):
        with self.assertRaises(sr.BenchError) as cm:
            self.either([("Timestep too small\n", True), ("AC operating point failed\n", True)])
        self.assertIn("klu", str(cm.exception))
        self.assertIn("sparse", str(cm.exception))

    def test_no_variant_fails(self):
        with self.assertRaises(sr.BenchError):
            self.either([], variants=())

    def test_variant_folder_follows_run_either(self):
        variants = [("klu", "deck A"), ("sparse", "deck B")]
        (_, tag), calls, tmp = self.either([("Timestep too small\n", True), ("ok\n", False)])
        self.assertEqual(sr.variant_folder(variants, tag, tmp), calls[1][1])
        self.assertEqual(sr.variant_folder(variants, "klu", tmp), tmp)
        swapped = list(reversed(variants))
        self.assertEqual(sr.variant_folder(swapped, "klu", tmp), os.path.join(tmp, "klu"))
        self.assertEqual(sr.variant_folder(swapped, "sparse", tmp), tmp)

    def test_solver_variants_klu_first_then_the_default(self):
        got = sr.solver_variants(lambda solver: f"deck with [{solver}]")
        self.assertEqual(got, [("klu", "deck with [klu]"), ("sparse", "deck with []")])

    def test_solver_variants_in_the_order_given(self):
        got = sr.solver_variants(lambda solver: f"deck with [{solver}]", sr.SOLVERS_SPARSE_FIRST)
        self.assertEqual(got, [("sparse", "deck with []"), ("klu", "deck with [klu]")])

    def test_solver_order_empty_or_with_a_tag_twice_fails(self):
        for bad in ((), (("klu", "klu"), ("klu", ""))):
            with self.assertRaises(sr.BenchError):
                sr.solver_variants(lambda solver: solver, bad)

    def test_variant_folder_of_a_tag_given_twice_fails(self):
        with self.assertRaises(sr.BenchError):
            sr.variant_folder([("klu", "a"), ("klu", "b")], "klu", "/x")

    def test_variant_folder_of_an_unknown_tag_fails(self):
        with self.assertRaises(sr.BenchError):
            sr.variant_folder([("klu", "a")], "kl", "/x")
        with self.assertRaises(sr.BenchError):
            sr.variant_folder([], "klu", "/x")


class ChildCpu(unittest.TestCase):
    """child_cpu_s: processor time of finished children, not their wall time."""

    BURN = ("import resource\n"
            "def cpu():\n"
            "    r = resource.getrusage(resource.RUSAGE_SELF)\n"
            "    return r.ru_utime + r.ru_stime\n"
            "s = 0\n"
            "while cpu() < 0.4:\n"
            "    s += 1\n")

    def test_a_child_burning_0_4_s_counts_0_4_s(self):
        import subprocess
        import sys
        a = sr.child_cpu_s()
        subprocess.run([sys.executable, "-c", self.BURN], check=True)
        d = sr.child_cpu_s() - a
        self.assertGreaterEqual(d, 0.4)
        self.assertLess(d, 0.7)

    def test_a_sleeping_child_counts_next_to_nothing(self):
        import subprocess
        import sys
        a = sr.child_cpu_s()
        subprocess.run([sys.executable, "-c", "import time; time.sleep(0.5)"], check=True)
        self.assertLess(sr.child_cpu_s() - a, 0.2)
