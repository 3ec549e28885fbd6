import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "noise_shares.py"
CASES = ROOT / "tests" / "cases"

MOS = "onoise.m.xdut.{leaf}.{device}.msky130_fd_pr__nfet_01v8"
RES = "onoise_r.xdut.{leaf}.{device}.x0.{part}"


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    lines = []
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
        else:
            lines.append(line)
    return result.returncode, figures, lines


class NoiseShares(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def log(self, lines, gain_db=40.0):
        path = self.dir / "run.log"
        body = [f"gain_db = {gain_db:.10e}"] + lines + ["onoise_spectrum = 1.0e-06"]
        path.write_text("\n".join(body) + "\n")
        return path

    def test_share_is_output_noise_over_gain(self):
        path = self.log([MOS.format(leaf="xin", device="xm1p") + " = 2.0e-06",
                         MOS.format(leaf="xin", device="xm1p") + ".1overf = 1.0e-06",
                         MOS.format(leaf="xin", device="xm1p") + ".id = 1.7e-06"])
        code, figures, _ = run(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vn_xin_nv"], 20.0, delta=0.01)

    def test_gain_of_twenty_db_halves_nothing_else(self):
        path = self.log([MOS.format(leaf="xin", device="xm1p") + " = 2.0e-06"], gain_db=20.0)
        code, figures, _ = run(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vn_xin_nv"], 200.0, delta=0.1)

    def test_resistor_body_and_head_add_in_power(self):
        path = self.log([RES.format(leaf="xout", device="xr1", part="rbody") + " = 3.0e-06",
                         RES.format(leaf="xout", device="xr1", part="rbody_thermal") + " = 3.0e-06",
                         RES.format(leaf="xout", device="xr1", part="rhead") + " = 4.0e-06"])
        code, figures, _ = run(path)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["vn_xout_nv"], 50.0, delta=0.01)

    def test_leaves_add_in_power_and_the_larger_lists_first_in_both_orders(self):
        first = MOS.format(leaf="xin", device="xm1p") + " = 3.0e-06"
        second = MOS.format(leaf="xg1", device="xmu") + " = 4.0e-06"
        for order in ([first, second], [second, first]):
            code, figures, lines = run(self.log(order))
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["vn_devices_nv"], 50.0, delta=0.01)
            self.assertIn("xg1.xmu", lines[1])
            self.assertIn("xin.xm1p", lines[2])

    def test_missing_log_fails(self):
        code, _, _ = run(self.dir / "none.log")
        self.assertNotEqual(code, 0)

    def test_log_without_gain_fails(self):
        path = self.dir / "run.log"
        path.write_text(MOS.format(leaf="xin", device="xm1p") + " = 2.0e-06\nonoise_spectrum = 1e-6\n")
        code, _, _ = run(path)
        self.assertNotEqual(code, 0)

    def test_garbled_log_fails(self):
        code, _, _ = run(CASES / "noise_log_garbled.txt")
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
