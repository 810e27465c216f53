"""Tests of the logic bench's log reading and runs (benches/logic/run.py): a known log of each
bench, and the logs it must refuse: a figure missing, garbled or printed twice with unequal values,
a failure count unequal to the failure lines, a crash, a run with no $finish, a bench that ran too
little to judge; a failed compile, a failed or timed-out run, a missing simulator."""
import importlib.util
import os
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
_spec = importlib.util.spec_from_file_location("logic_run",
                                               os.path.join(ROOT, "benches", "logic", "run.py"))
run = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(run)


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        return fh.read()


def logic(text):
    return run.parse_log(text, run.LOGIC_FIGURES, run.LOGIC_FAIL_RE, "failures")


def reset(text):
    return run.parse_log(text, run.RESET_FIGURES, run.RESET_FAIL_RE, "reset_failures")


class KnownLogs(unittest.TestCase):
    def test_logic_bench(self):
        self.assertEqual(logic(case("logic_bench.log")),
                         {"cases": 343, "runs": 351, "neighbours": 1, "runs_on_code_0": 21,
                          "runs_on_code_31": 19, "done_cycles_min": 59, "done_cycles_max": 59,
                          "failures": 2})

    def test_reset_test(self):
        self.assertEqual(reset(case("logic_reset.log")),
                         {"reset_samples": 58, "reset_failures": 0, "reset_unknowns": 0})


class BadLogs(unittest.TestCase):
    def test_missing_failures_line(self):
        text = case("logic_bench.log").replace("failures = 2\n", "")
        with self.assertRaisesRegex(run.LogError, "failures missing"):
            logic(text)

    def test_missing_reset_unknowns_line(self):
        text = case("logic_reset.log").replace("reset_unknowns = 0\n", "")
        with self.assertRaisesRegex(run.LogError, "reset_unknowns missing"):
            reset(text)

    def test_garbled_numbers(self):
        for bad in ("2x", "-2", "nan", "", "2.0", "x"):
            text = case("logic_bench.log").replace("failures = 2\n", f"failures = {bad}\n")
            with self.subTest(value=bad), self.assertRaisesRegex(run.LogError, "garbled"):
                logic(text)

    def test_unequal_values_printed_twice(self):
        text = case("logic_reset.log").replace("reset_unknowns = 0\n",
                                               "reset_unknowns = 0\nreset_unknowns = 3\n")
        with self.assertRaisesRegex(run.LogError, "printed 2 times"):
            reset(text)

    def test_failures_unequal_to_failure_lines(self):
        for n in (0, 1, 3):
            text = case("logic_bench.log").replace("failures = 2\n", f"failures = {n}\n")
            with self.subTest(failures=n), self.assertRaisesRegex(run.LogError, "failure lines"):
                logic(text)

    def test_too_little_run(self):
        good_l, good_r = logic(case("logic_bench.log")), reset(case("logic_reset.log"))
        run.check_ran(good_l, good_r)   # the known logs pass
        for name, value, words in (("cases", 0, "ran 0 cases"), ("runs", 150, "150 runs"),
                                   ("runs", run.MIN_RUNS - 1, "runs"),
                                   ("done_cycles_min", 0, "no cycle count")):
            with self.subTest(**{name: value}), self.assertRaisesRegex(run.LogError, words):
                run.check_ran(dict(good_l, **{name: value}), good_r)
        with self.assertRaisesRegex(run.LogError, "no sample"):
            run.check_ran(good_l, dict(good_r, reset_samples=0))

    def test_vvp_crash(self):
        with self.assertRaisesRegex(run.LogError, "crash"):
            logic(case("logic_crash.log"))

    def test_no_finish(self):
        text = "\n".join(l for l in case("logic_bench.log").splitlines() if "$finish" not in l)
        with self.assertRaisesRegex(run.LogError, "finish"):
            logic(text)


def script(folder, name, body):
    path = os.path.join(folder, name)
    with open(path, "w") as fh:
        fh.write("#!/bin/sh\n" + body + "\n")
    os.chmod(path, 0o755)
    return path


class Tools(unittest.TestCase):
    """The compile and run steps with stand-in programs for iverilog and vvp."""

    def test_compile_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaisesRegex(run.sr.BenchError, "iverilog failed"):
                run.simulate(tmp, "tb_logic", script(tmp, "cc", "exit 2"),
                             script(tmp, "sim", "exit 0"))

    def test_run_fails(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaisesRegex(run.sr.BenchError, "vvp tb_logic failed"):
                run.simulate(tmp, "tb_logic", script(tmp, "cc", "exit 0"),
                             script(tmp, "sim", "echo failures = 0; exit 1"))

    def test_run_times_out(self):
        with tempfile.TemporaryDirectory() as tmp:
            with self.assertRaisesRegex(run.sr.BenchError, "timed out"):
                run.simulate(tmp, "tb_logic", script(tmp, "cc", "exit 0"),
                             script(tmp, "sim", "echo failures = 0; exec sleep 20"), timeout=1)

    def test_missing_simulator(self):
        saved = os.environ.get("PATH", "")
        with tempfile.TemporaryDirectory() as empty:
            os.environ["PATH"] = empty
            try:
                with self.assertRaises(run.sr.BenchError):
                    run.tool("iverilog")
            finally:
                os.environ["PATH"] = saved


if __name__ == "__main__":
    unittest.main()
