import os
import shutil
import subprocess
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [
    "tests/logic_figures.sh",
    "tests/dulcet_ctrl_tb.sv",
    "tests/dulcet_echo_model_tb.sv",
    "tests/cases/model_params_nominal.txt",
    "rtl/dulcet_ctrl.sv",
    "model/dulcet_echo_model.sv",
]


class LogicFigures(unittest.TestCase):
    """Runs the logic bench's script on a copy of its sources, some of them damaged."""

    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        for name in SOURCES:
            (self.root / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy(ROOT / name, self.root / name)
        self.params = self.root / "tests/cases/model_params_nominal.txt"

    def tearDown(self):
        self.folder.cleanup()

    def run_script(self, params=None):
        environment = dict(os.environ, SIGNOFF_DIR=str(self.root / "out"))
        if params is not None:
            environment["MODEL_PARAMS"] = str(params)
        result = subprocess.run(["sh", str(self.root / "tests/logic_figures.sh")], capture_output=True, text=True,
                                env=environment, timeout=600)
        figures = {}
        for line in result.stdout.splitlines():
            name, _, value = line.partition(" = ")
            figures[name] = int(value)
        return result.returncode, figures

    def edit(self, name, old, new):
        path = self.root / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def test_clean_sources_give_three_counts(self):
        code, figures = self.run_script()
        self.assertEqual(code, 0)
        self.assertEqual(sorted(figures), ["failures", "rtl_failures", "unknown_outputs"])

    def test_missing_parameter_file_fails(self):
        code, figures = self.run_script(self.root / "tests/cases/no_such_file.txt")
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)

    def test_garbled_parameter_line_fails(self):
        self.edit("tests/cases/model_params_nominal.txt", "pole_hz = ", "pole_hz = abc ")
        code, figures = self.run_script(self.params)
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)

    def test_missing_parameter_fails(self):
        lines = self.params.read_text().splitlines(keepends=True)
        self.params.write_text("".join(line for line in lines if not line.startswith("r_tap3_ohm")))
        code, figures = self.run_script(self.params)
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)

    def test_bench_that_does_not_compile_fails(self):
        self.edit("tests/dulcet_echo_model_tb.sv", "endmodule", "")
        code, figures = self.run_script()
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)

    def test_bench_without_its_figure_fails(self):
        self.edit("tests/dulcet_echo_model_tb.sv", '$display("failures = %0d"', '$display("failed = %0d"')
        code, figures = self.run_script()
        self.assertNotEqual(code, 0)
        self.assertNotIn("failures", figures)


if __name__ == "__main__":
    unittest.main()
