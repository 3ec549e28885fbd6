import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches" / "model"))

import model_bench  # noqa: E402
import tone_gain  # noqa: E402

FREQ = 10e6
STEP_NS = 0.25


def tone_rows(code, gain_db, periods=5, phase=0.0, amplitude=0.01, start_ns=1000.0):
    """Record rows of one code: a 10 MHz input and its output at gain_db, shifted by phase."""
    rows = []
    for index in range(int(periods * 400)):
        time = start_ns + index * STEP_NS
        angle = 2 * math.pi * FREQ * time * 1e-9
        source = amplitude * math.sin(angle)
        output = amplitude * 10 ** (gain_db / 20) * math.sin(angle + phase)
        rows.append(f"{code} {time:.4f} {source:.9e} {output:.9e}")
    return rows


class Record:
    def __init__(self, lines):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name) / "record.txt"
        self.path.write_text("\n".join(lines) + "\n")

    def __enter__(self):
        return self.path

    def __exit__(self, *exc):
        self.folder.cleanup()


class ToneGainTest(unittest.TestCase):
    def gains(self, lines):
        with Record(lines) as path:
            return tone_gain.code_gains(tone_gain.read_record(path), FREQ)

    def test_known_gain(self):
        gains = self.gains(tone_rows(10, 10.0, phase=0.7))
        self.assertAlmostEqual(gains[10], 10.0, delta=1e-3)

    def test_factor_of_two(self):
        gains = self.gains(tone_rows(6, 20 * math.log10(2)) + tone_rows(0, 0.0, start_ns=3000.0))
        self.assertAlmostEqual(gains[6], 6.0206, delta=1e-3)
        self.assertAlmostEqual(gains[0], 0.0, delta=1e-3)

    def test_quadrature_output_keeps_its_magnitude(self):
        gains = self.gains(tone_rows(3, 3.0, phase=math.pi / 2))
        self.assertAlmostEqual(gains[3], 3.0, delta=1e-3)

    def test_partial_period_is_dropped(self):
        gains = self.gains(tone_rows(4, 4.0, periods=2.5))
        self.assertAlmostEqual(gains[4], 4.0, delta=1e-3)

    def test_less_than_a_period_fails(self):
        with self.assertRaises(tone_gain.MeasurementError):
            self.gains(tone_rows(4, 4.0, periods=0.5))

    def test_uneven_samples_fail(self):
        rows = tone_rows(4, 4.0)
        del rows[50]
        with self.assertRaises(tone_gain.MeasurementError):
            self.gains(rows)

    def test_silent_input_fails(self):
        with self.assertRaises(tone_gain.MeasurementError):
            self.gains(tone_rows(4, 4.0, amplitude=0.0))

    def test_missing_file_fails(self):
        with self.assertRaises(tone_gain.MeasurementError):
            tone_gain.read_record(CASES / "model_no_such_record.txt")

    def test_garbled_record_fails(self):
        with self.assertRaises(tone_gain.MeasurementError):
            tone_gain.read_record(CASES / "model_record_garbled.txt")

    def test_empty_record_fails(self):
        with Record([""]) as path, self.assertRaises(tone_gain.MeasurementError):
            tone_gain.read_record(path)


class FiguresTest(unittest.TestCase):
    def test_worst_difference_either_order(self):
        macro = {0: 0.0, 10: 10.0, 20: 20.0}
        self.assertAlmostEqual(tone_gain.worst_difference({0: 0.1, 10: 10.0, 20: 19.6}, macro), 0.4)
        self.assertAlmostEqual(tone_gain.worst_difference({0: -0.4, 10: 10.0, 20: 20.1}, macro), 0.4)

    def test_worst_difference_needs_every_code(self):
        with self.assertRaises(tone_gain.MeasurementError):
            tone_gain.worst_difference({0: 0.0}, {0: 0.0, 10: 10.0})
        with self.assertRaises(tone_gain.MeasurementError):
            tone_gain.worst_difference({0: 0.0}, {})

    def ladder(self, changes):
        """Gains of codes 0 to 40 with 1 dB steps, but the step to each code in changes."""
        gains, level = {}, 0.0
        for code in range(41):
            if code:
                level += changes.get(code, 1.0)
            gains[code] = level
        return gains

    def test_step_error_either_order(self):
        self.assertAlmostEqual(tone_gain.worst_step_error(self.ladder({12: 0.4, 30: 1.3})), 0.6)
        self.assertAlmostEqual(tone_gain.worst_step_error(self.ladder({12: 1.3, 30: 0.4})), 0.6)
        self.assertAlmostEqual(tone_gain.worst_step_error(self.ladder({})), 0.0)

    def test_step_error_catches_a_doubled_step(self):
        self.assertAlmostEqual(tone_gain.worst_step_error(self.ladder({36: 2.0})), 1.0)

    def test_step_error_needs_every_code(self):
        gains = self.ladder({})
        del gains[17]
        with self.assertRaises(tone_gain.MeasurementError):
            tone_gain.worst_step_error(gains)

    def test_gain_error_either_order(self):
        self.assertAlmostEqual(tone_gain.worst_gain_error(self.ladder({1: 0.7})), 0.3)
        gains = self.ladder({})
        gains[40] = 41.2
        self.assertAlmostEqual(tone_gain.worst_gain_error(gains), 1.2)

    def test_hd3_referred_to_half_volt_swing(self):
        self.assertAlmostEqual(model_bench.hd3_at_reference(-40.0, 0.125), -40.0 + 40 * math.log10(2), places=6)
        self.assertAlmostEqual(model_bench.hd3_at_reference(-50.0, 0.25), -50.0, places=6)
        with self.assertRaises(model_bench.BenchError):
            model_bench.hd3_at_reference(-50.0, 0.0)


class LogTest(unittest.TestCase):
    def read(self, text, names):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run.log"
            path.write_text(text)
            return model_bench.read_figures(path, names)

    def test_figures_are_read(self):
        text = "Doing analysis\ncell1_a1 = 1.00084\nr_tap4_ohm = 3.10056E+03\n"
        figures = self.read(text, ["cell1_a1", "r_tap4_ohm"])
        self.assertEqual(figures, {"cell1_a1": 1.00084, "r_tap4_ohm": 3100.56})

    def test_missing_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.read("cell1_a1 = 1.0\n", ["cell1_a1", "cell1_a2"])

    def test_garbled_figure_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.read("cell1_a1 = 1.0.3\n", ["cell1_a1"])
        with self.assertRaises(model_bench.BenchError):
            self.read("cell1_a1 = nan\n", ["cell1_a1"])

    def test_simulator_error_fails(self):
        with self.assertRaises(model_bench.BenchError):
            self.read("Error: no such vector vsop#branch\ncell1_a1 = 1.0\n", ["cell1_a1"])

    def test_missing_log_fails(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.read_figures(CASES / "model_no_such_log.txt", ["cell1_a1"])


@unittest.skipUnless(shutil.which("iverilog") and shutil.which("vvp"), "Icarus is not installed")
class ModelTest(unittest.TestCase):
    """The model in Icarus against the gain its parameter file gives by hand."""

    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.path = Path(cls.folder.name)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def params(self, path):
        values = {}
        for line in Path(path).read_text().splitlines():
            if line.strip() and not line.startswith("#"):
                name, value = line.split(" = ")
                values[name] = float(value)
        return values

    def quiet_copy(self, source, target):
        lines = [("noise_nv = 0" if line.startswith("noise_nv") else line)
                 for line in Path(source).read_text().splitlines()]
        Path(target).write_text("\n".join(lines) + "\n")

    def test_gain_follows_the_parameters(self):
        quiet = self.path / "quiet.txt"
        self.quiet_copy(CASES / "model_params_nominal.txt", quiet)
        values = self.params(quiet)
        gains = model_bench.run_model(self.path, quiet)

        # Code 0: every cell at A = 1 and tap 0. Code 40: every cell at A = 4 and tap 4.
        # Code 20: cell 3 at 4, cell 2 at 2, tap 2. The pole is put back at 10 MHz by the model.
        def expected(a1, a2, a3, tap):
            return 20 * math.log10(values["gm_in_us"] * 1e-6 * values[f"cell1_a{a1}"] * values[f"cell2_a{a2}"]
                                   * values[f"cell3_a{a3}"] * values[f"r_tap{tap}_ohm"])

        self.assertAlmostEqual(gains[0], expected(1, 1, 1, 0), delta=0.01)
        self.assertAlmostEqual(gains[20], expected(1, 2, 4, 2), delta=0.01)
        self.assertAlmostEqual(gains[40], expected(4, 4, 4, 4), delta=0.01)

    def test_garbled_parameters_stop_the_model(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.run_model(self.path, CASES / "model_params_garbled.txt", 0, 0)

    def test_missing_parameter_stops_the_model(self):
        partial = self.path / "partial.txt"
        lines = [line for line in (CASES / "model_params_nominal.txt").read_text().splitlines()
                 if not line.startswith("pole_hz")]
        partial.write_text("\n".join(lines) + "\n")
        with self.assertRaises(model_bench.BenchError):
            model_bench.run_model(self.path, partial, 0, 0)

    def test_missing_file_stops_the_model(self):
        with self.assertRaises(model_bench.BenchError):
            model_bench.run_model(self.path, self.path / "no_such_params.txt", 0, 0)


class BenchTest(unittest.TestCase):
    def test_outside_signoff_it_fails(self):
        result = subprocess.run([sys.executable, str(ROOT / "benches" / "model" / "model_bench.py")],
                                capture_output=True, text=True, env={"PATH": "/usr/bin:/bin"})
        self.assertNotEqual(result.returncode, 0)


if __name__ == "__main__":
    unittest.main()
