import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "benches" / "model" / "sweep_record.py"
sys.path.insert(0, str(ROOT / "benches" / "model"))

import sweep_record  # noqa: E402


def record(*corners):
    with tempfile.TemporaryDirectory() as folder:
        path = Path(folder) / "sweep.md"
        result = subprocess.run([sys.executable, str(SCRIPT), str(CASES / "model_sweep_run"), str(path),
                                 "--command", "make sweep-all", "--corners", ",".join(corners)],
                                capture_output=True, text=True)
        return result.returncode, path.read_text() if path.is_file() else ""


class SweepRecordTest(unittest.TestCase):
    def test_sweep_is_read(self):
        table = sweep_record.read_sweep(CASES / "model_sweep_run" / "spec" / "model" / "tt" / "sweep.csv")
        self.assertEqual(len(table), 41)
        self.assertAlmostEqual(table[12]["step_db"], 1.3)
        self.assertAlmostEqual(table[0]["gain_err_db"], -0.5)

    def test_garbled_sweep_fails(self):
        with self.assertRaises(sweep_record.RecordError):
            sweep_record.read_sweep(CASES / "model_sweep_garbled.csv")

    def test_missing_sweep_fails(self):
        with self.assertRaises(sweep_record.RecordError):
            sweep_record.read_sweep(CASES / "model_no_such_sweep.csv")

    def test_record_of_a_corner(self):
        status, text = record("tt")
        self.assertEqual(status, 0)
        self.assertIn("| tt | 0.0311 | 0.300 | 0.500 | within both limits |", text)
        self.assertIn("| 12 | 11.800 | -0.200 | 1.300 |", text)

    def test_failed_corner_is_recorded_and_fails(self):
        status, text = record("tt", "ss")
        self.assertNotEqual(status, 0)
        self.assertIn("| ss | | | | failed:", text)
        self.assertIn("ngspice stopped with 1 on cell_p.sp", text)


if __name__ == "__main__":
    unittest.main()
