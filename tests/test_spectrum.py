import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "benches" / "spectrum.py"
CASES = ROOT / "tests" / "cases"
FREQ = 5e6


def write_record(path, time, *columns):
    names = ["time", "vin", "vout", "ready"][: len(columns) + 1]
    rows = np.column_stack([time, *columns])
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.9e")
    return path


def run(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return result.returncode, figures


class Spectrum(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.dir = Path(self.folder.name)
        self.time = np.linspace(0, 2e-6, 20001)

    def tearDown(self):
        self.folder.cleanup()

    def tone(self, amplitude, harmonic=1, phase=0.3, freq=FREQ):
        return amplitude * np.sin(2 * math.pi * harmonic * freq * self.time + phase)

    # GAIN
    def test_gain_of_ten_with_offset_and_drift(self):
        vin = self.tone(0.01)
        vout = -self.tone(0.1) + 0.05 + 2e4 * self.time
        record = write_record(self.dir / "r.txt", self.time, vin, vout)
        code, figures = run("gain", record, "--freq", FREQ, "--code", 20, "--start", 0.5e-6)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"], 20.0, places=2)
        self.assertAlmostEqual(figures["gain_err_db"], 0.0, places=2)

    def test_gain_halved_output_reads_six_db_low(self):
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), self.tone(0.05))
        code, figures = run("gain", record, "--freq", FREQ, "--code", 20, "--start", 0.5e-6)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"], 20 * math.log10(5), places=2)
        self.assertAlmostEqual(figures["gain_err_db"], 20 - 20 * math.log10(5), places=2)

    def test_gain_window_follows_ready(self):
        later = self.time > 1e-6
        vout = np.where(later, self.tone(0.1), self.tone(0.01))
        ready = np.where(self.time > 0.9e-6, 1.8, 0.0)
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout, ready)
        code, figures = run("gain", record, "--freq", FREQ, "--code", 20, "--ready-column", 3,
                            "--after", 150e-9, "--periods", 2)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_db"], 20.0, places=2)

    def test_gain_fails_when_ready_never_rises(self):
        ready = np.zeros_like(self.time)
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), self.tone(0.1), ready)
        code, _ = run("gain", record, "--freq", FREQ, "--code", 20, "--ready-column", 3)
        self.assertNotEqual(code, 0)

    # HD3
    def test_hd3_known_level(self):
        vout = self.tone(0.25) + self.tone(0.25 * 10 ** (-50 / 20), harmonic=3, phase=1.1)
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout)
        code, figures = run("hd3", f"a={record}", "--freq", FREQ, "--start", 0.4e-6)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["hd3_dbc_a"], -50.0, places=1)
        self.assertAlmostEqual(figures["vout_pp_a"], 0.5, places=3)

    def test_hd3_worst_in_both_orders(self):
        loud = write_record(self.dir / "loud.txt", self.time, self.tone(0.01),
                            self.tone(0.25) + self.tone(0.25 * 10 ** (-45 / 20), 3))
        quiet = write_record(self.dir / "quiet.txt", self.time, self.tone(0.01),
                             self.tone(0.25) + self.tone(0.25 * 10 ** (-60 / 20), 3))
        for order in ((loud, quiet), (quiet, loud)):
            code, figures = run("hd3", f"x={order[0]}", f"y={order[1]}", "--freq", FREQ, "--start", 0.4e-6)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["hd3_dbc"], -45.0, places=1)

    # SETTLING
    def test_settle_tracks_the_step_time(self):
        results = []
        for step in (0.6e-6, 0.9e-6):
            vout = np.where(self.time > step, self.tone(0.1), self.tone(0.001))
            record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout)
            code, figures = run("settle", record, "--freq", FREQ, "--release", 0.1e-6)
            self.assertEqual(code, 0)
            results.append(figures["t_wake_ns"])
            self.assertGreaterEqual(figures["t_wake_ns"], (step - 0.1e-6) * 1e9)
            self.assertLessEqual(figures["t_wake_ns"], (step - 0.1e-6) * 1e9 + 220)
            self.assertAlmostEqual(figures["final_gain_db"], 20.0, places=2)
        self.assertAlmostEqual(results[1] - results[0], 300, delta=25)

    def test_settle_holds_the_final_gain_to_the_code(self):
        vout = np.where(self.time > 0.6e-6, self.tone(0.2), self.tone(0.001))
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout)
        for code_db, wanted in ((40, 13.98), (20, 6.02), (26, 0.02)):
            code, figures = run("settle", record, "--freq", FREQ, "--release", 0.1e-6, "--code", code_db)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["final_gain_err_db"], wanted, delta=0.02)
        code, figures = run("settle", record, "--freq", FREQ, "--release", 0.1e-6)
        self.assertNotIn("final_gain_err_db", figures)
        swept = subprocess.run([sys.executable, str(SCRIPT), "settle", str(record), "--freq", str(FREQ),
                                "--release", "1e-7", "--code", "40"], capture_output=True, text=True,
                               env={**os.environ, "SIGNOFF_CODE": "20"})
        self.assertEqual(swept.returncode, 0)
        self.assertIn("final_gain_err_db = 6.0", swept.stdout)

    def test_settle_fails_when_still_moving(self):
        vout = self.tone(0.1) * (1 + 2 * self.time / 2e-6)
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout)
        code, _ = run("settle", record, "--freq", FREQ, "--release", 0.1e-6, "--tolerance", 0.1)
        self.assertNotEqual(code, 0)

    # OUTPUT DC
    def test_offset_under_a_large_tone(self):
        vout = self.tone(0.25, freq=2e6) + 0.03
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout)
        code, figures = run("offset", record, "after=0.5e-6", "--freq", 2e6)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dc_after_mv"], 30.0, delta=0.2)

    def test_offset_worst_in_both_orders(self):
        vout = self.tone(0.25, freq=2e6) + np.where(self.time < 1e-6, -0.04, 0.02)
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout)
        for order in (("a=0.2e-6", "b=1.2e-6"), ("b=1.2e-6", "a=0.2e-6")):
            code, figures = run("offset", record, *order, "--freq", 2e6, "--periods", 1)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["dc_a_mv"], 40.0, delta=0.2)
            self.assertAlmostEqual(figures["dc_b_mv"], 20.0, delta=0.2)
            self.assertAlmostEqual(figures["dc_mv"], 40.0, delta=0.2)

    # GAIN ACROSS A STEP
    def step_record(self, before, after, dc=0.0):
        gain = np.where(self.time < 1e-6, before, after)
        vout = gain * self.tone(0.01, freq=2e6) + dc
        return write_record(self.dir / "r.txt", self.time, self.tone(0.01, freq=2e6), vout)

    def test_step_of_one_db(self):
        record = self.step_record(10.0, 10.0 * 10 ** (1 / 20), dc=0.004)
        code, figures = run("step", record, "after=1.2e-6", "--freq", 2e6, "--before", 0.4e-6,
                            "--after", 1.4e-6, "--change", 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["gain_before_db"], 20.0, places=2)
        self.assertAlmostEqual(figures["step_db"], 1.0, places=2)
        self.assertAlmostEqual(figures["step_err_db"], 0.0, places=2)
        self.assertAlmostEqual(figures["dc_mv"], 4.0, delta=0.1)

    def test_step_the_wrong_way_reads_two_db_off(self):
        record = self.step_record(10.0, 10.0 * 10 ** (-1 / 20))
        code, figures = run("step", record, "after=1.2e-6", "--freq", 2e6, "--before", 0.4e-6,
                            "--after", 1.4e-6, "--change", 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_db"], -1.0, places=2)
        self.assertAlmostEqual(figures["step_err_db"], 2.0, places=2)

    def test_step_into_a_dead_output(self):
        record = self.step_record(10.0, 0.005)
        code, figures = run("step", record, "after=1.2e-6", "--freq", 2e6, "--before", 0.4e-6,
                            "--after", 1.4e-6, "--change", 1)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["step_db"], -66.0, delta=0.1)

    def test_step_window_outside_the_record_fails(self):
        record = self.step_record(10.0, 10.0)
        code, _ = run("step", record, "after=1.2e-6", "--freq", 2e6, "--before", 0.4e-6,
                      "--after", 1.9e-6, "--change", 1)
        self.assertNotEqual(code, 0)

    def test_step_without_the_gain_windows_fails(self):
        record = self.step_record(10.0, 10.0)
        code, _ = run("step", record, "after=1.2e-6", "--freq", 2e6, "--change", 1)
        self.assertNotEqual(code, 0)

    def test_wake_offset_after_ready(self):
        ready = np.where(self.time > 0.4e-6, 1.8, 0.0)
        vout = self.tone(0.25, freq=2e6) + np.where(self.time > 0.45e-6, 0.03, -0.2)
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), vout, ready)
        code, figures = run("wake-offset", f"a={record}@2e6", "--ready-column", 3)
        self.assertEqual(code, 0)
        self.assertAlmostEqual(figures["dc_wake_a_mv"], 30.0, delta=0.3)
        self.assertAlmostEqual(figures["dc_wake_mv"], 30.0, delta=0.3)

    def test_wake_offset_worst_in_both_orders(self):
        ready = np.where(self.time > 0.4e-6, 1.8, 0.0)
        first = write_record(self.dir / "a.txt", self.time, self.tone(0.01),
                             self.tone(0.25, freq=5e6) - 0.012, ready)
        second = write_record(self.dir / "b.txt", self.time, self.tone(0.01),
                              self.tone(0.25, freq=2e6) + 0.025, ready)
        for order in ((f"a={first}@5e6", f"b={second}@2e6"), (f"b={second}@2e6", f"a={first}@5e6")):
            code, figures = run("wake-offset", *order, "--ready-column", 3)
            self.assertEqual(code, 0)
            self.assertAlmostEqual(figures["dc_wake_a_mv"], 12.0, delta=0.3)
            self.assertAlmostEqual(figures["dc_wake_b_mv"], 25.0, delta=0.3)
            self.assertAlmostEqual(figures["dc_wake_mv"], 25.0, delta=0.3)

    def test_wake_offset_fails_without_ready(self):
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), self.tone(0.25), 0 * self.time)
        code, _ = run("wake-offset", f"a={record}@5e6", "--ready-column", 3)
        self.assertNotEqual(code, 0)

    # BAD INPUT
    def test_missing_record_fails(self):
        code, _ = run("gain", self.dir / "none.txt", "--freq", FREQ, "--code", 20)
        self.assertNotEqual(code, 0)

    def test_garbled_record_fails(self):
        code, _ = run("hd3", f"a={CASES / 'garbled_record.txt'}", "--freq", FREQ)
        self.assertNotEqual(code, 0)

    def test_short_row_fails(self):
        code, _ = run("gain", CASES / "short_row_record.txt", "--freq", FREQ, "--code", 0)
        self.assertNotEqual(code, 0)

    def test_window_past_the_end_fails(self):
        record = write_record(self.dir / "r.txt", self.time, self.tone(0.01), self.tone(0.1))
        code, _ = run("gain", record, "--freq", FREQ, "--code", 20, "--start", 1.8e-6, "--periods", 2)
        self.assertNotEqual(code, 0)


if __name__ == "__main__":
    unittest.main()
