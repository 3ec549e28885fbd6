import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "flow" / "run_flow.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("run_flow", SCRIPT)
run_flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(run_flow)


def timing_log(setup, hold, check_setup=()):
    """A log of sta.tcl with the given slack lines in each section."""
    lines = [" time 1ns", " capacitance 1pF", "== check_setup", *check_setup, "== setup"]
    lines += [f"{value:12.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in setup]
    lines.append("== hold")
    lines += [f"{value:12.4f}   slack ({'VIOLATED' if value < 0 else 'MET'})" for value in hold]
    lines.append("== end")
    return "\n".join(lines) + "\n"


def route_log(*counts):
    return "".join(f"[INFO DRT-0199]   Number of violations = {count}.\n" for count in counts)


class Timing(unittest.TestCase):
    def setUp(self):
        self.slow = (CASES / "flow_sta_slow.log").read_text()

    def test_known_report(self):
        setup, hold = run_flow.read_timing(self.slow, "slow")
        self.assertAlmostEqual(setup, 6.2495, places=4)
        self.assertAlmostEqual(hold, 0.3828, places=4)

    def test_negative_slack_reads_negative(self):
        text = self.slow.replace("6.2495   slack (MET)", "-0.4120   slack (VIOLATED)")
        setup, _ = run_flow.read_timing(text, "slow")
        self.assertAlmostEqual(setup, -0.412, places=4)
        setup, hold = run_flow.read_timing(timing_log([-1.5], [-0.02]), "fast")
        self.assertEqual((setup, hold), (-1.5, -0.02))

    def test_worst_of_two_in_either_order(self):
        for setup, hold in (([2.5, 0.75], [0.3, 0.12]), ([0.75, 2.5], [0.12, 0.3])):
            self.assertEqual(run_flow.read_timing(timing_log(setup, hold), "slow"), (0.75, 0.12))
        for setup in ([1.0, -0.25], [-0.25, 1.0]):
            self.assertEqual(run_flow.read_timing(timing_log(setup, [0.1]), "slow")[0], -0.25)

    def test_truncated_log_fails(self):
        text = self.slow.split("== hold")[0]
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_timing(text, "slow")
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_timing("", "slow")

    def test_garbled_slack_fails(self):
        for line in ("6.25x2   slack (MET)", "-0.5   slack (MET)", "0.5   slack (VIOLATED)", "No paths found."):
            text = timing_log([1.0], [0.1]).replace("== hold", f"{line}\n== hold")
            with self.assertRaises(run_flow.FlowError, msg=line):
                run_flow.read_timing(text, "slow")

    def test_section_without_paths_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_timing(timing_log([1.0], []), "fast")

    def test_constraint_finding_fails(self):
        text = timing_log([1.0], [0.1], ["Warning: There are 4 unclocked register/latch pins."])
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_timing(text, "slow")

    def test_other_time_unit_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.read_timing(self.slow.replace(" time 1ns", " time 1ps"), "slow")


class Violations(unittest.TestCase):
    def setUp(self):
        self.report = (CASES / "flow_route_drc.rpt").read_text()

    def test_known_report(self):
        self.assertEqual(run_flow.count_violations(self.report, route_log(62, 9, 3)), 3)

    def test_clean_route(self):
        self.assertEqual(run_flow.count_violations("", route_log(62, 28, 0)), 0)

    def test_report_and_log_disagree(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.count_violations("", route_log(3, 2))
        with self.assertRaises(run_flow.FlowError):
            run_flow.count_violations(self.report, route_log(3, 0))

    def test_log_without_count_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.count_violations(self.report, "[INFO DRT-0198] Complete detail routing.\n")

    def test_garbled_report_fails(self):
        with self.assertRaises(run_flow.FlowError):
            run_flow.count_violations(self.report.replace("violation type: Short", "violaton type: Short"), route_log(3))
        with self.assertRaises(run_flow.FlowError):
            run_flow.count_violations(self.report + "violation type: Short\n", route_log(4))


class Script(unittest.TestCase):
    def test_missing_run_fails_without_figures(self):
        with tempfile.TemporaryDirectory() as folder:
            for out in (Path(folder), Path(folder) / "absent"):
                result = subprocess.run([sys.executable, str(SCRIPT), "--reuse", "--out", str(out)],
                                        capture_output=True, text=True)
                self.assertNotEqual(result.returncode, 0)
                self.assertNotIn(" = ", result.stdout)


if __name__ == "__main__":
    unittest.main()
