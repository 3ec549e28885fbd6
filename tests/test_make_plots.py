import math
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))
import make_plots  # noqa: E402
from make_plots import TableError  # noqa: E402

# Counts the rising CLK edges after PD release to each event of the sequencer, then times FAST and
# SETTLE after a coarse change in normal running.
SEQUENCE_BENCH = r"""
`timescale 1ns / 1ps
module sequence_tb;
  logic clk = 0, pd = 1;
  logic [5:0] gain = 6'd40;
  logic en, enb, clamp, fast, settle, ready;
  logic [1:0] c1, c2, c3;
  logic [5:0] tap;
  int edges = 0, en_edge = 0, bits_edge = 0, settle_edge = 0, ready_edge = 0, clamp_edge = 0;
  int fast_edge = 0;
  int change_edge, follow_edge = 0, fast_clocks = 0, settle_clocks = 0;

  dulcet_ctrl dut (.CLK(clk), .PD(pd), .GAIN(gain), .EN(en), .ENB(enb), .CLAMP(clamp), .FAST(fast),
                   .SETTLE(settle), .READY(ready), .C1(c1), .C2(c2), .C3(c3), .TAP(tap));

  always #10 clk = ~clk;

  initial begin
    #105 pd = 0;
    repeat (40) begin
      @(posedge clk) #1 edges++;
      if (en && !enb && en_edge == 0) en_edge = edges;
      if (c3 != 0 && bits_edge == 0) bits_edge = edges;
      if (!settle && settle_edge == 0) settle_edge = edges;
      if (!clamp && clamp_edge == 0) clamp_edge = edges;
      if (!fast && fast_edge == 0) fast_edge = edges;
      if (ready && ready_edge == 0) ready_edge = edges;
    end
    gain = 6'd20;
    change_edge = edges;
    repeat (20) begin
      @(posedge clk) #1 edges++;
      if (c1 != 2'b11 && follow_edge == 0) follow_edge = edges - change_edge;
      if (fast) fast_clocks++;
      if (settle) settle_clocks++;
    end
    $display("en = %0d", en_edge);
    $display("bits = %0d", bits_edge);
    $display("settle = %0d", settle_edge);
    $display("clamp = %0d", clamp_edge);
    $display("fast = %0d", fast_edge);
    $display("ready = %0d", ready_edge);
    $display("follow = %0d", follow_edge);
    $display("fast_clocks = %0d", fast_clocks);
    $display("settle_clocks = %0d", settle_clocks);
    $finish;
  end
endmodule
"""


def write_record(path, header, columns):
    lines = [" ".join(header)] + [" ".join(f"{value:.9e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(lines) + "\n")


def write_cells(folder, extracted=("vga_gain_cell_p", "vga_gain_cell_n")):
    lines = []
    for name in ("vga_gain_cell_p", "vga_gain_cell_n", "vga_bias", "vga_input", "vga_output"):
        lines.append(f"* {name}, extracted by Magic" if name in extracted else f"* {name}")
        lines.append(f".subckt {name} A B")
        lines.append(".ends")
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


class TableReader(unittest.TestCase):
    def test_known_table(self):
        table = make_plots.read_table(CASES / "plots_table.md", "Gain against frequency",
                                      ["Code 40 (dB)", "Frequency (MHz)"])
        self.assertEqual(table["Frequency (MHz)"], [1.0, 10.0, 100.0])
        self.assertEqual(table["Code 40 (dB)"], [38.9, 38.0, 29.5])

    def test_section_is_chosen_by_heading(self):
        table = make_plots.read_table(CASES / "plots_table.md", "Every code", ["Code", "tt gain"])
        self.assertEqual(table["tt gain"], [-0.601, 0.422])

    def test_blank_cell_in_a_read_column_fails(self):
        with self.assertRaisesRegex(TableError, "not a number"):
            make_plots.read_table(CASES / "plots_table.md", "Every code", ["tt step"])

    def test_missing_file_fails(self):
        with self.assertRaisesRegex(TableError, "no such file"):
            make_plots.read_table(CASES / "plots_absent.md", "Every code", ["Code"])

    def test_missing_section_or_column_fails(self):
        with self.assertRaisesRegex(TableError, "0 sections"):
            make_plots.read_table(CASES / "plots_table.md", "HD3 against code", ["Code"])
        with self.assertRaisesRegex(TableError, "no column"):
            make_plots.read_table(CASES / "plots_table.md", "Every code", ["ss gain"])

    def test_garbled_tables_fail(self):
        garbled = CASES / "plots_table_garbled.md"
        for heading, message in (("Not a number", "not a number"), ("Short row", "1 cells"),
                                 ("No separator", "separator"), ("Empty", "no table"), ("Twice", "2 sections")):
            with self.subTest(heading=heading):
                with self.assertRaisesRegex(TableError, message):
                    make_plots.read_table(garbled, heading, ["Code", "HD3 (dBc)"])


class CurveRecords(unittest.TestCase):
    def setUp(self):
        self.out = Path(tempfile.mkdtemp())
        self.addCleanup(shutil.rmtree, self.out)

    def folder(self, bench):
        folder = self.out / "spec" / bench / "tt"
        folder.mkdir(parents=True)
        write_cells(folder)
        return folder

    def test_noise_is_referred_to_the_pins_without_the_source(self):
        folder = self.folder("curve_noise")
        frequency = [1e6, 2e6, 3e6]
        write_record(folder / "noise_gain.txt", ["frequency", "gain"], [frequency, [100, 50, 10]])
        write_record(folder / "noise_out.txt", ["frequency", "onoise_spectrum", "source"],
                     [frequency, [5e-6, 5e-6, 5e-6], [3e-6, 3e-6, 4e-6]])
        _, lines = make_plots.noise_curve(self.out)
        referred = [float(line.split("|")[4]) for line in lines[2:]]
        self.assertEqual(referred, [40.0, 80.0, 300.0])

    def test_noise_below_its_source_fails(self):
        folder = self.folder("curve_noise")
        write_record(folder / "noise_gain.txt", ["frequency", "gain"], [[1e6, 2e6], [100, 100]])
        write_record(folder / "noise_out.txt", ["frequency", "onoise_spectrum", "source"],
                     [[1e6, 2e6], [5e-6, 5e-6], [3e-6, 6e-6]])
        with self.assertRaisesRegex(TableError, "more noise"):
            make_plots.noise_curve(self.out)

    def test_garbled_or_missing_noise_record_fails(self):
        folder = self.folder("curve_noise")
        write_record(folder / "noise_gain.txt", ["frequency", "gain_db"], [[1e6, 2e6], [40, 40]])
        with self.assertRaisesRegex(TableError, "header"):
            make_plots.noise_curve(self.out)
        write_record(folder / "noise_gain.txt", ["frequency", "gain"], [[1e6, 2e6], [100, 100]])
        with self.assertRaisesRegex(TableError, "no such record"):
            make_plots.noise_curve(self.out)
        (folder / "noise_out.txt").write_text(
            "frequency onoise_spectrum source\n1e6 5e-6 3e-6\n2e6 nan 3e-6\n")
        with self.assertRaisesRegex(TableError, "NaN"):
            make_plots.noise_curve(self.out)

    def test_gain_curves_on_other_grids_fail(self):
        folder = self.folder("curve_gain")
        for code, stop in ((0, 1e8), (20, 1e8), (40, 5e7)):
            write_record(folder / f"gain_code{code}.txt", ["frequency", "gain_db"],
                         [[1e6, 1e7, stop], [code, code, code - 3]])
        with self.assertRaisesRegex(TableError, "code 40"):
            make_plots.gain_curves(self.out)

    def test_hd3_of_a_known_tone(self):
        folder = self.folder("curve_hd3")
        time = np.linspace(0, 1.2e-6, 6001)
        phase = 2 * math.pi * 5e6 * time
        for code in make_plots.HD3_CODES:
            vin = 0.25 * 10 ** (-code / 20) * np.sin(phase)
            third = 10 ** ((-40 - code / 2) / 20)
            vout = 0.25 * np.sin(phase) + 0.25 * third * np.sin(3 * phase) + 0.01
            write_record(folder / f"hd3_code{code}.txt", ["time", "v(vinp)-v(vinn)", "v(voutp)-v(voutn)"],
                         [time, vin, vout])
        _, lines = make_plots.hd3_points(self.out)
        for line, code in zip(lines[2:], make_plots.HD3_CODES):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            self.assertEqual(int(cells[0]), code)
            self.assertAlmostEqual(float(cells[1]), 0.5, places=3)
            self.assertAlmostEqual(float(cells[2]), code, places=2)
            self.assertAlmostEqual(float(cells[3]), -40 - code / 2, places=1)

    def test_missing_hd3_record_fails(self):
        self.folder("curve_hd3")
        with self.assertRaisesRegex(TableError, "no such record"):
            make_plots.hd3_points(self.out)

    def test_wake_record(self):
        folder = self.folder("wake")
        time = np.linspace(0, 1.6e-6, 3201)
        vin = 0.0025 * np.sin(2 * math.pi * 5e6 * time)
        vout = np.where(time < 500e-9, 1.0, 10.0) * vin
        ready = np.where(time < 400e-9, 0.0, 1.8)
        write_record(folder / "wake.txt", ["time", "v(vinp)-v(vinn)", "v(voutp)-v(voutn)", "v(ready)"],
                     [time, vin, vout, ready])
        _, summary, windows, samples = make_plots.wake_curves(self.out)
        self.assertAlmostEqual(summary["ready_ns"], 300, delta=1)
        self.assertAlmostEqual(summary["final_db"], 20, places=2)
        # A window that holds more than about 12 ns of the low gain reads over 0.5 dB low.
        self.assertGreater(summary["wake_ns"], 560)
        self.assertLess(summary["wake_ns"], 600)
        first = [cell.strip() for cell in windows[2].strip("|").split("|")]
        self.assertEqual(first[0], "200")
        self.assertAlmostEqual(float(first[1]), 0, places=2)
        self.assertEqual([cell.strip() for cell in samples[2].strip("|").split("|")][0], "-100")

    def test_wake_record_without_ready_fails(self):
        folder = self.folder("wake")
        time = np.linspace(0, 1.6e-6, 3201)
        vin = 0.0025 * np.sin(2 * math.pi * 5e6 * time)
        write_record(folder / "wake.txt", ["time", "v(vinp)-v(vinn)", "v(voutp)-v(voutn)", "v(ready)"],
                     [time, vin, 10 * vin, 0 * time])
        with self.assertRaisesRegex(TableError, "never rises"):
            make_plots.wake_curves(self.out)

    def test_netlists_are_read_from_the_cells_file(self):
        folder = self.folder("wake")
        found = make_plots.netlists(folder)
        self.assertEqual(found["vga_gain_cell_p"], "extracted")
        self.assertEqual(found["vga_input"], "schematic")
        (folder / "cells.spice").write_text(".subckt vga_input A B\n.ends\n")
        with self.assertRaisesRegex(TableError, "names no cell"):
            make_plots.netlists(folder)


class Rows(unittest.TestCase):
    def section(self, table):
        return make_plots.rows_section(CASES / table, CASES / "plots_rows.toml", "a test run")

    def cells(self, section, about):
        for line in section.splitlines():
            if line.startswith(f"| {about} |"):
                return [cell.strip() for cell in line.strip().strip("|").split("|")]
        self.fail(f"no row '{about}'")

    def test_best_follows_the_limit(self):
        section = self.section("plots_signoff_table.md")
        self.assertEqual(self.cells(section, "Gain error at 10 MHz")[3:5], ["1.9", "0.4"])
        self.assertEqual(self.cells(section, "Phase margin of the loop")[3:5], ["47.1", "49.0"])

    def test_columns_of_a_row(self):
        section = self.section("plots_signoff_table.md")
        self.assertEqual(self.cells(section, "Gain error at 10 MHz"),
                         ["Gain error at 10 MHz", "specification", "at most 1", "1.9", "0.4", "dB", "ss sample 1",
                          "extracted core", "missed"])
        self.assertEqual(self.cells(section, "Phase margin of the loop")[1], "project")
        self.assertEqual(self.cells(section, "Phase margin of the loop")[7:], ["schematic", "met"])
        self.assertEqual(self.cells(section, "Gain error, stretch")[8], "missed (stretch)")
        self.assertEqual(self.cells(section, "Testbench failures")[7:], ["model and RTL", "not measured"])
        self.assertIn("a test run", section.splitlines()[0])

    def test_row_missing_from_the_run_is_listed(self):
        section = self.section("plots_signoff_table.md")
        self.assertEqual(self.cells(section, "Wake-up time")[2:], ["at most 1000", "", "", "ns", "",
                                                                   "extracted core, sequencer", "not in that run"])

    def test_unknown_row_or_status_fails(self):
        with self.assertRaisesRegex(TableError, "not in"):
            self.section("plots_signoff_unknown.md")
        with self.assertRaisesRegex(TableError, "status"):
            self.section("plots_signoff_status.md")

    def test_file_without_the_table_fails(self):
        with self.assertRaisesRegex(TableError, "signoff's header"):
            self.section("plots_table.md")

    def test_section_is_replaced_in_place(self):
        text = ("Before.\n<!-- BEGIN rows: generated by doc/make_plots.py rows -->\nold\n"
                "<!-- END rows -->\nAfter.\n")
        result = make_plots.replace_section(text, "rows", "new\n")
        self.assertEqual(result, text.replace("old", "new"))
        with self.assertRaisesRegex(TableError, "no single section"):
            make_plots.replace_section("Before.\n", "rows", "new")


class CommandLine(unittest.TestCase):
    def test_missing_inputs_exit_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            self.assertEqual(make_plots.main(["plots", "--runs", folder, "--out", folder]), 1)
            self.assertEqual(make_plots.main(["record", folder, str(Path(folder) / "curves.md"),
                                              "--command", "make curves"]), 1)
            self.assertFalse((Path(folder) / "curves.md").exists())
            datasheet = Path(folder) / "datasheet.md"
            datasheet.write_text("No generated sections.\n")
            self.assertEqual(make_plots.main(["wakeup", str(ROOT / "rtl" / "dulcet_ctrl.sv"), str(datasheet)]), 1)
            self.assertEqual(datasheet.read_text(), "No generated sections.\n")


class WakeSequence(unittest.TestCase):
    def test_localparams_of_the_sequencer(self):
        params = make_plots.rtl_params(ROOT / "rtl" / "dulcet_ctrl.sv")
        self.assertEqual(set(params), make_plots.KNOWN_PARAMS)

    def test_new_localparam_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            rtl = Path(folder) / "ctrl.sv"
            text = (ROOT / "rtl" / "dulcet_ctrl.sv").read_text()
            rtl.write_text(text.replace("  localparam int FAST_CYCLES",
                                        "  localparam int SERVO_CYCLES = 6;\n  localparam int FAST_CYCLES"))
            with self.assertRaisesRegex(TableError, "SERVO_CYCLES"):
                make_plots.rtl_params(rtl)
        with self.assertRaisesRegex(TableError, "no such file"):
            make_plots.rtl_params(ROOT / "rtl" / "absent.sv")

    def test_sequence_matches_the_rtl_in_icarus(self):
        wake, running = make_plots.wake_sequence(make_plots.rtl_params(ROOT / "rtl" / "dulcet_ctrl.sv"))
        wake, running = dict(wake), dict(running)
        with tempfile.TemporaryDirectory() as folder:
            bench = Path(folder) / "sequence_tb.sv"
            bench.write_text(SEQUENCE_BENCH)
            binary = Path(folder) / "sequence_tb.vvp"
            subprocess.run(["iverilog", "-g2012", "-o", str(binary), str(ROOT / "rtl" / "dulcet_ctrl.sv"), str(bench)],
                           check=True, capture_output=True)
            log = subprocess.run(["vvp", "-n", str(binary)], check=True, capture_output=True, text=True).stdout
        seen = dict(line.split(" = ") for line in log.splitlines() if " = " in line)
        seen = {name: int(value) for name, value in seen.items()}
        self.assertEqual(seen["en"], wake["EN rises and ENB falls: bias generator and leaves start"])
        self.assertEqual(seen["bits"], wake["Cell bits and tap follow the code"])
        self.assertEqual(seen["settle"], wake["SETTLE falls: the cells' bank filters leave their short"])
        for event in ("clamp", "fast", "ready"):
            self.assertEqual(seen[event], wake["CLAMP and FAST fall, READY rises"], event)
        self.assertEqual(seen["follow"], running["A new GAIN reaches the cell bits and tap"])
        self.assertEqual(seen["fast_clocks"], running["FAST after a change of any cell's bits (input blanked)"])
        self.assertEqual(seen["settle_clocks"], running["SETTLE after a change of any cell's bits"])

    def test_section_gives_edges_and_times(self):
        section = make_plots.wake_section(ROOT / "rtl" / "dulcet_ctrl.sv")
        self.assertIn("| CLAMP and FAST fall, READY rises | 32 | 620 to 640 |", section)


if __name__ == "__main__":
    unittest.main()
