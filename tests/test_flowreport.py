"""Tests of benches/flow/flowreport.py, the flow bench's figures from OpenROAD's reports: known
answers (violations, setup and hold at slow and fast, a negative slack kept negative), the worst
path found in either order, a corner's log given for the other, and missing, garbled or
inconsistent input, which must raise (or exit non-zero), never give a figure.
The cases under tests/cases/flow_* are hand-written excerpts; their first line says so and is
dropped here."""
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches", "flow"))
import flowreport as fr  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases")


def case(name):
    with open(os.path.join(CASES, name)) as fh:
        first, rest = fh.read().split("\n", 1)
    assert first.startswith("Written by hand for tests/test_flowreport.py"), name
    return rest


ROUTE, DRC = case("flow_route.log"), case("flow_route_drc.rpt")
SLOW, FAST = case("flow_sta_slow.log"), case("flow_sta_fast.log")


def blocks(text):
    """The log's head, its path blocks (each from 'Startpoint:' up to the next) and its end."""
    head, *paths = text.split("Startpoint:")
    paths = ["Startpoint:" + p for p in paths]
    last, end = paths[-1].rsplit("\n\n\n", 1)
    paths[-1] = last + "\n\n\n"
    return head, paths, end


class Violations(unittest.TestCase):
    def test_known_count(self):
        self.assertEqual(fr.route_violations(ROUTE, DRC), 2)

    def test_clean(self):
        log = ("[INFO DRT-0199]   Number of violations = 3.\n"
               "[INFO DRT-0199]   Number of violations = 0.\n"
               "[INFO DRT-0198] Complete detail routing.\n")
        self.assertEqual(fr.route_violations(log, ""), 0)

    def test_report_and_log_disagree(self):
        one_entry = "\n".join(DRC.splitlines()[:3]) + "\n"
        with self.assertRaises(fr.ReportError):
            fr.route_violations(ROUTE, one_entry)
        with self.assertRaises(fr.ReportError):
            fr.route_violations(ROUTE, "")

    def test_unfinished_or_missing(self):
        unfinished = ROUTE.replace("[INFO DRT-0198] Complete detail routing.\n", "")
        with self.assertRaises(fr.ReportError):
            fr.route_violations(unfinished, DRC)
        no_count = "\n".join(line for line in ROUTE.splitlines() if "DRT-0199" not in line)
        with self.assertRaises(fr.ReportError):
            fr.route_violations(no_count, DRC)
        with self.assertRaises(fr.ReportError):
            fr.route_violations("", "")

    def test_dummy_loads(self):
        # unannotated drivers pass only where the log lists them as driving no net
        two = ("Found 2 unannotated drivers.\n clkload0/Y\n clkload1/Y\n")
        nets = ("tokbiq_sta driver_no_net clkload0/Y\ntokbiq_sta driver_no_net clkload1/Y\n")
        self.assertIn("Found 0 unannotated drivers.\n", SLOW)
        ok = SLOW.replace("Found 0 unannotated drivers.\n", nets + two, 1)
        self.assertEqual(fr.sta_slacks(ok, "slow"), fr.sta_slacks(SLOW, "slow"))
        one_net = SLOW.replace("Found 0 unannotated drivers.\n",
                               "tokbiq_sta driver_no_net clkload0/Y\n" + two, 1)
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(one_net, "slow")       # clkload1/Y drives a net and is unannotated
        short = SLOW.replace("Found 0 unannotated drivers.\n",
                             nets + "Found 2 unannotated drivers.\n clkload0/Y\n", 1)
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(short, "slow")         # two counted, one listed
        partial = SLOW.replace("Found 0 partially unannotated drivers.\n",
                               nets + "Found 1 partially unannotated drivers.\n clkload0/Y\n", 1)
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(partial, "slow")       # a partial annotation is never excused

    def test_garbled(self):
        with self.assertRaises(fr.ReportError):
            fr.route_violations(ROUTE.replace("Number of violations = 2.", "Number of violations = two."), DRC)
        with self.assertRaises(fr.ReportError):
            fr.route_violations(ROUTE, DRC + "something else\n")
        with self.assertRaises(fr.ReportError):
            fr.route_violations(ROUTE, DRC.replace("violation type:", "violation kind:", 1))


class Slacks(unittest.TestCase):
    def test_known_slow(self):
        self.assertEqual(fr.sta_slacks(SLOW, "slow"), (12.3456, 0.4321))

    def test_known_fast_negative_hold(self):
        self.assertEqual(fr.sta_slacks(FAST, "fast"), (23.4567, -0.0789))

    def test_corner_swapped(self):
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(SLOW, "fast")
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(FAST, "slow")
        # the right corner's name with the other corner's Liberty
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(SLOW.replace("sg13g2_stdcell_slow_1p08V_125C", "sg13g2_stdcell_fast_1p32V_m40C"),
                          "slow")

    def test_worst_path_in_either_order(self):
        head, paths, end = blocks(SLOW)
        self.assertEqual(len(paths), 6)
        for order in (paths, paths[::-1], paths[1:] + paths[:1]):
            self.assertEqual(fr.sta_slacks(head + "".join(order) + end, "slow"), (12.3456, 0.4321))

    def test_worst_line_must_be_the_worst_path(self):
        # the worst line naming a path that is not the worst, in each type
        for old, new in (("worst slack max 12.3456", "worst slack max 97.6743"),
                         ("worst slack min 0.4321", "worst slack min 0.5034"),
                         ("worst slack min 0.4321", "worst slack min 0.8642")):
            with self.assertRaises(fr.ReportError):
                fr.sta_slacks(SLOW.replace(old, new), "slow")

    def test_setup_and_hold_not_swapped(self):
        swapped = (SLOW.replace("worst slack max", "worst slack TMP")
                   .replace("worst slack min", "worst slack max").replace("worst slack TMP", "worst slack min"))
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(swapped, "slow")

    def test_derates(self):
        # the slow case holds them as one line each (cell and net alike), the fast case by kind
        no_derate = "\n".join(line for line in SLOW.splitlines() if "tokbiq_sta derate" not in line)
        for text in (no_derate,
                     SLOW.replace("derate -early 0.9500", "derate -early 0.9000"),
                     SLOW.replace("derate -late 1.0500", "derate -late 1.1000"),
                     SLOW.replace("derate -early 0.9500", "derate -early 1.0500"),
                     FAST.replace("tokbiq_sta derate -net_delay -late 1.0500\n", ""),
                     FAST.replace("tokbiq_sta derate -cell_delay -early 0.9500\n",
                                  "tokbiq_sta derate -cell_delay -early -rise 0.9500\n"),
                     SLOW.replace("derate -late 1.0500", "derate -late 1.0500\ntokbiq_sta derate "
                                  "-net_delay -late -data -fall 1.0000"),
                     SLOW.replace("derate -late 1.0500", "derate -late -sometimes 1.0500")):
            corner = "slow" if "corner slow" in text else "fast"
            with self.assertRaises(fr.ReportError):
                fr.sta_slacks(text, corner)
        split = FAST.replace("tokbiq_sta derate -cell_delay -early 0.9500\n",
                             "tokbiq_sta derate -cell_delay -early -rise 0.9500\n"
                             "tokbiq_sta derate -cell_delay -early -fall 0.9500\n")
        self.assertEqual(fr.sta_slacks(split, "fast"), (23.4567, -0.0789))

    def test_missing_parts(self):
        for drop in ("worst slack max", "worst slack min", "tokbiq_sta corner", "tokbiq_sta end",
                     "Found 0 unannotated", "Found 0 partially"):
            text = "\n".join(line for line in SLOW.splitlines() if not line.startswith(drop))
            with self.assertRaises(fr.ReportError, msg=drop):
                fr.sta_slacks(text, "slow")
        head, paths, end = blocks(FAST)
        no_min = head + "".join(p for p in paths if "Path Type: min" not in p) + end
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(no_min, "fast")

    def test_garbled(self):
        for old, new in (("worst slack max 12.3456", "worst slack max INF"),
                         ("worst slack min 0.4321", "worst slack min 0.43.21"),
                         ("12.3456   slack (MET)", "12.3456   slack (VIOLATED)"),
                         ("0.4321   slack (MET)", "0.4321   slack MET"),
                         ("Path Type: max", "Path Type: maximum"),
                         ("Found 0 unannotated drivers.", "Found 3 unannotated drivers."),
                         ("Found 0 unannotated drivers.", "Found some unannotated drivers.")):
            self.assertIn(old, SLOW)
            with self.assertRaises(fr.ReportError, msg=new):
                fr.sta_slacks(SLOW.replace(old, new, 1), "slow")
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(SLOW + "[ERROR STA-0001] read_spef failed\n", "slow")
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(SLOW + "worst slack max 1.0000\n", "slow")
        with self.assertRaises(fr.ReportError):
            fr.sta_slacks(SLOW, "typical")


class Command(unittest.TestCase):
    def run_cli(self, names):
        with tempfile.TemporaryDirectory() as tmp:
            paths = []
            for name, text in names:
                path = os.path.join(tmp, name)
                if text is not None:
                    with open(path, "w") as fh:
                        fh.write(text)
                paths.append(path)
            return subprocess.run([sys.executable, os.path.join(ROOT, "benches", "flow", "flowreport.py"),
                                   *paths], capture_output=True, text=True, timeout=60)

    def test_figures_in_order(self):
        r = self.run_cli([("route.log", ROUTE), ("drc.rpt", DRC), ("slow.log", SLOW), ("fast.log", FAST)])
        self.assertEqual(r.returncode, 0, r.stderr)
        self.assertEqual(r.stdout.splitlines(), [
            "violations = 2",
            "setup_slack_slow_ns = 12.3456",
            "hold_slack_slow_ns = 0.4321",
            "setup_slack_fast_ns = 23.4567",
            "hold_slack_fast_ns = -0.0789"])

    def test_logs_given_in_the_wrong_order(self):
        r = self.run_cli([("route.log", ROUTE), ("drc.rpt", DRC), ("fast.log", FAST), ("slow.log", SLOW)])
        self.assertEqual(r.returncode, 1)
        self.assertEqual(r.stdout, "")

    def test_missing_file(self):
        r = self.run_cli([("route.log", ROUTE), ("drc.rpt", None), ("slow.log", SLOW), ("fast.log", FAST)])
        self.assertEqual(r.returncode, 1)
        self.assertEqual(r.stdout, "")
        self.assertIn("cannot read", r.stderr)

    def test_bad_arguments(self):
        r = self.run_cli([("route.log", ROUTE)])
        self.assertNotEqual(r.returncode, 0)
        self.assertEqual(r.stdout, "")


if __name__ == "__main__":
    unittest.main()
