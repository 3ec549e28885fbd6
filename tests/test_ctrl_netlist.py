import importlib.util
import re
import tomllib
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "syn" / "cdl_to_spice.py"

spec = importlib.util.spec_from_file_location("cdl_to_spice", SCRIPT)
cdl_to_spice = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cdl_to_spice)

LIBERTY = """
library (test) {
    wire_load("Small") {
      capacitance : 1.42e-05;
      slope : 10.0;
      fanout_length( 1, 20.0);
      fanout_length( 2, 30.0);
      fanout_length( 3, 50.0);
    }
    wire_load("Large") {
      slope : 99.0;
      fanout_length( 1, 500.0);
    }
    default_wire_load : "Small" ;
}
"""

SETRC = """
set_layer_rc -layer met1 -capacitance 2.0E-04 -resistance 8.929e-04
set_layer_rc -layer met3 -capacitance 9.0E-04 -resistance 1.567e-04
set_wire_rc -signal -layer met1
set_wire_rc -clock -layer met3
"""

# A driver on n1 with three loads, n2 a port that one gate reads, n3 an output port, n4 a pin alone.
NETLIST = """* header
.subckt top A Y VPWR VGND
X1 A VGND VGND VPWR VPWR n1 inv
X2 n1 VGND VGND VPWR VPWR n2 inv
X3 n1 VGND VGND VPWR VPWR Y inv
X4 n1 n2 VGND VGND VPWR VPWR n4 nand
.ends"""


def caps(text):
    return {line.split()[1]: float(line.split()[3]) for line in text.splitlines() if line.startswith("Cwire_")}


class WireLoads(unittest.TestCase):
    def test_default_table_and_signal_layer(self):
        lengths, slope = cdl_to_spice.wire_table(LIBERTY)
        self.assertEqual(lengths, {1: 20.0, 2: 30.0, 3: 50.0})
        self.assertEqual(slope, 10.0)
        self.assertAlmostEqual(cdl_to_spice.signal_capacitance(SETRC), 2.0e-16)

    def test_length_beyond_the_table_follows_the_slope(self):
        lengths = {1: 20.0, 2: 30.0, 3: 50.0}
        self.assertEqual(cdl_to_spice.wire_length(2, lengths, 10.0), 30.0)
        self.assertEqual(cdl_to_spice.wire_length(5, lengths, 10.0), 70.0)

    def test_fanout_counts_pins_and_ports(self):
        found = caps(cdl_to_spice.wire_loads(NETLIST, {1: 20.0, 2: 30.0, 3: 50.0}, 10.0, 1e-16))
        # n1: driver and three loads; A: the port and one pin; Y: one pin and the port; n2: driver and one load.
        self.assertAlmostEqual(found["n1"], 50.0e-16)
        self.assertAlmostEqual(found["A"], 20.0e-16)
        self.assertAlmostEqual(found["Y"], 20.0e-16)
        self.assertAlmostEqual(found["n2"], 20.0e-16)
        self.assertNotIn("n4", found)
        self.assertNotIn("VPWR", found)
        self.assertNotIn("VGND", found)

    def test_loads_go_inside_the_subcircuit(self):
        lines = cdl_to_spice.wire_loads(NETLIST, {1: 20.0}, 10.0, 1e-16).splitlines()
        self.assertEqual(lines[-1], ".ends")
        self.assertTrue(all(line.split()[2] == "VGND" for line in lines if line.startswith("Cwire_")))

    def test_garbled_inputs_fail(self):
        with self.assertRaises(SystemExit):
            cdl_to_spice.wire_table(LIBERTY.replace("default_wire_load", "default_load"))
        with self.assertRaises(SystemExit):
            cdl_to_spice.wire_table(LIBERTY.replace("fanout_length", "fanout_len"))
        with self.assertRaises(SystemExit):
            cdl_to_spice.signal_capacitance(SETRC.replace("set_wire_rc -signal", "set_wire_rc -power"))
        with self.assertRaises(SystemExit):
            cdl_to_spice.signal_capacitance(SETRC.replace("-layer met1 -capacitance", "-layer met1 -cap"))
        with self.assertRaises(SystemExit):
            cdl_to_spice.wire_loads(NETLIST.replace(".ends", ""), {1: 20.0}, 10.0, 1e-16)


class KitCellList(unittest.TestCase):
    """The configuration names every kit cell of the synthesised sequencer, and no other, for extraction."""

    def test_every_kit_cell_is_extracted(self):
        cdl = ROOT / "build" / "ctrl" / "dulcet_ctrl.cdl"
        self.assertTrue(cdl.is_file(), f"{cdl} is missing: run make build first")
        used = set(re.findall(r"\bsky130_fd_sc_hd__\w+", cdl.read_text()))
        config = tomllib.loads((ROOT / "signoff" / "dulcet_echo.toml").read_text())
        listed = {cell["name"] for cell in config.get("cell", []) if cell["name"].startswith("sky130_fd_sc_hd__")}
        self.assertTrue(used)
        self.assertEqual(sorted(used - listed), [], "kit cells that the configuration does not extract")
        self.assertEqual(sorted(listed - used), [], "configured kit cells that the sequencer does not use")
        for cell in config["cell"]:
            if cell["name"] in listed:
                self.assertEqual(cell["layout"], f"$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/mag/{cell['name']}.mag")


if __name__ == "__main__":
    unittest.main()
