import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "headroom.py"
CASES = ROOT / "tests" / "cases"


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result.returncode, figures


def table(devices):
    """A show table: devices as (name, vds, vdsat, id)."""
    names = " ".join(d[0] for d in devices)
    lines = [" BSIM4v5: Berkeley Short Channel IGFET Model-4", f"     device {names}"]
    for index, field in enumerate(("vds", "vdsat", "id"), start=1):
        lines.append(f"   {field:>8s} " + " ".join(f"{d[index]:g}" for d in devices))
    return lines


class Headroom(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def log(self, cases):
        lines = []
        for (kind, label), devices in cases:
            lines.append(f"headroom case {kind} {label}")
            lines += table(devices)
        path = self.dir / "run.log"
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_least_margin_at_a_peak(self):
        quiet = [("m.a", 0.8, 0.3, 1e-4), ("m.b", -0.6, -0.2, -1e-4)]
        positive = [("m.a", 0.7, 0.3, 1e-4), ("m.b", -0.26, -0.2, -1e-4)]
        negative = [("m.a", 0.45, 0.3, 1e-4), ("m.b", -0.6, -0.2, -1e-4)]
        path = self.log([(("quiescent", "c0"), quiet), (("positive", "c0"), positive), (("negative", "c0"), negative)])
        code, figures = run(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["headroom_c0_mv"], 60.0, delta=0.01)
        self.assertAlmostEqual(figures["headroom_min_mv"], 60.0, delta=0.01)

    def test_switches_and_off_devices_are_not_held(self):
        quiet = [("m.a", 0.8, 0.3, 1e-4), ("m.switch", 0.01, 0.3, 1e-4), ("m.off", 0.9, 0.5, 1e-9)]
        path = self.log([((kind, "c0"), quiet) for kind in ("quiescent", "positive", "negative")])
        code, figures = run(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["headroom_min_mv"], 500.0, delta=0.01)

    def test_worst_case_in_both_orders(self):
        first = [("m.a", 0.8, 0.3, 1e-4)]
        second = [("m.a", 0.4, 0.3, 1e-4)]
        one = [((kind, "c1"), first) for kind in ("quiescent", "positive", "negative")]
        two = [((kind, "c2"), second) for kind in ("quiescent", "positive", "negative")]
        for order in (one + two, two + one):
            code, figures = run(self.log(order))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["headroom_c1_mv"], 500.0, delta=0.01)
            self.assertAlmostEqual(figures["headroom_c2_mv"], 100.0, delta=0.01)
            self.assertAlmostEqual(figures["headroom_min_mv"], 100.0, delta=0.01)

    def test_negative_margin_is_kept_negative(self):
        quiet = [("m.a", 0.25, 0.3, 1e-4)]
        path = self.log([((kind, "c0"), quiet) for kind in ("quiescent", "positive", "negative")])
        code, figures = run(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["headroom_min_mv"], -50.0, delta=0.01)

    def test_missing_peak_fails(self):
        quiet = [("m.a", 0.8, 0.3, 1e-4)]
        path = self.log([(("quiescent", "c0"), quiet), (("positive", "c0"), quiet)])
        code, _ = run(path)
        self.assertNotEqual(code, 0)

    def test_missing_log_fails(self):
        code, _ = run(self.dir / "none.log")
        self.assertNotEqual(code, 0)

    def test_garbled_log_fails(self):
        code, _ = run(CASES / "headroom_log_garbled.txt")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
