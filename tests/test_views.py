import contextlib
import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "slices" / "views.py"
TEMPLATE = ROOT / "slices" / "template.tcl"
sys.path.insert(0, str(ROOT / "slices"))

import assemble  # noqa: E402
import views  # noqa: E402


def lines_of(path):
    return path.read_text().splitlines()


# COMMITTED VIEWS

class Committed(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.views = views.generate(ROOT, list(assemble.LAYOUTS), assemble.LAYOUTS, TEMPLATE)

    def test_every_array(self):
        expected = {ROOT / folder / f"{name}{suffix}" for name in assemble.LAYOUTS
                    for folder, suffix in (("cells", ".spice"), ("verilog", ".v"))}
        expected.add(ROOT / "signoff" / "arrays.toml")
        self.assertEqual(set(self.views), expected)

    def test_views_as_generated(self):
        for path, text in self.views.items():
            with self.subTest(view=path.name):
                self.assertTrue(path.is_file(), f"{path} is not committed, run make views")
                self.assertEqual(path.read_text(), text, f"{path} differs from the generator, run make views")

    def test_first_line_names_generator(self):
        for path, text in self.views.items():
            with self.subTest(view=path.name):
                first = text.splitlines()[0]
                self.assertRegex(first, r"^(\* |// |# )[A-Z].* written by slices/views\.py\.$")


# SIGN-OFF ENTRIES

PAIRS_BITS = [cell for cell in assemble.LAYOUTS["dp_pairs"][0][1] if cell in assemble.BITS]
INPUTS = {"dp_and2": ("A", "B"), "dp_or4": ("A", "B", "C", "D"), "dp_mux2": ("D0", "D1", "S", "SN")}
VALUES = {"dp_and2": 4, "dp_or4": 16, "dp_mux2": 8}      # the select pair is one-hot


class Entries(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.toml = (ROOT / "signoff" / "arrays.toml").read_text()

    def entry(self, name):
        start = self.toml.index(f'name = "{name}"')
        end = self.toml.find("[[cell]]", start)
        return self.toml[start:end if end >= 0 else None]

    def steps(self, name):
        return [line.strip().strip('",') for line in self.entry(name).splitlines() if line.startswith('    "')]

    def test_mux2_x3_legal(self):
        self.assertIn('legal = "(S0 ^ SN0) & (S1 ^ SN1) & (S2 ^ SN2)"', self.entry("dp_mux2_x3"))

    def test_rows_legal(self):
        for name in ("dp_rows_vdd", "dp_rows_vss"):
            self.assertIn('legal = "(S2 ^ SN2) & (S5 ^ SN5)"', self.entry(name))

    def test_no_entry_without_mux2(self):
        self.assertNotIn('"dp_and2_x3"', self.toml)
        self.assertNotIn('"dp_mux2_tapped"', self.toml)

    def test_pairs_every_value(self):
        steps = self.steps("dp_pairs")
        self.assertEqual(len(steps), 48)
        self.assertEqual(steps[0::3], ["CLK=0"] * 16)
        self.assertEqual(steps[2::3], ["CLK=1"] * 16)
        seen = {}
        for step in steps[1::3]:
            levels = dict(word.split("=") for word in step.split())
            for bit, cell in enumerate(PAIRS_BITS):
                key = tuple(levels[assemble.bit_name(port, bit)] for port in INPUTS[cell])
                seen.setdefault(bit, set()).add(key)
                if cell == "dp_mux2":
                    self.assertNotEqual(levels[f"S{bit}"], levels[f"SN{bit}"])
        self.assertEqual([len(seen[bit]) for bit in range(len(PAIRS_BITS))],
                         [VALUES[cell] for cell in PAIRS_BITS])

    def test_pairs_neighbours_differ(self):
        neighbours = [bit for bit in range(1, len(PAIRS_BITS)) if PAIRS_BITS[bit] == PAIRS_BITS[bit - 1]]
        self.assertEqual(neighbours, [1, 3, 5, 6])
        for step in self.steps("dp_pairs")[1::3]:
            levels = dict(word.split("=") for word in step.split())
            for bit in neighbours:
                cell = PAIRS_BITS[bit]
                self.assertNotEqual([levels[assemble.bit_name(port, bit - 1)] for port in INPUTS[cell]],
                                    [levels[assemble.bit_name(port, bit)] for port in INPUTS[cell]])

    def test_unknown_bit_refused(self):
        with self.assertRaisesRegex(views.ViewError, "no input sequence for dp_nand9"):
            views.slice_inputs("dp_nand9", 0)


# HAND-CHECKED CASES

class HandChecked(unittest.TestCase):
    def test_mux2_x3_bit_1(self):
        self.assertIn("    assign Y1 = CLK & (S1 & D1_1 | SN1 & D0_1);", lines_of(ROOT / "verilog" / "dp_mux2_x3.v"))
        self.assertIn("XBIT1 D0_1 D1_1 S1 SN1 CLK Y1 VDD VSS dp_mux2", lines_of(ROOT / "cells" / "dp_mux2_x3.spice"))

    def test_mux2_x3_ports(self):
        self.assertIn(".subckt dp_mux2_x3 D0_0 D1_0 S0 SN0 Y0 D0_1 D1_1 S1 SN1 Y1 D0_2 D1_2 S2 SN2 Y2 CLK VDD VSS",
                      lines_of(ROOT / "cells" / "dp_mux2_x3.spice"))

    def test_driver_makes_clk_an_output(self):
        self.assertEqual(lines_of(ROOT / "verilog" / "dp_clkdrv_tapped.v")[1:], [
            "module dp_clkdrv_tapped (",
            "    input  CK,",
            "    output CLK",
            ");",
            "    assign CLK = CK;",
            "endmodule",
        ])

    def test_pairs_tap_groups(self):
        spice = lines_of(ROOT / "cells" / "dp_pairs.spice")
        self.assertEqual(spice[0], "* Eleven bits of dp_and2, dp_or4 and dp_mux2 in one row with three dp_tapend "
                                   "slices, written by slices/views.py.")
        instances = [line.split()[0] for line in spice if line.startswith("X")]
        self.assertEqual(instances, ["XLEFT", "XBIT0", "XBIT1", "XBIT2", "XBIT3", "XBIT4", "XBIT5", "XTAP1",
                                     "XBIT6", "XBIT7", "XBIT8", "XBIT9", "XBIT10", "XRIGHT"])

    def test_rows_vdd_mux2_in_second_row(self):
        text = lines_of(ROOT / "verilog" / "dp_rows_vdd.v")
        self.assertIn("    input  D0_5, D1_5, S5, SN5,", text)
        self.assertIn("    assign Y5 = CLK & (S5 & D1_5 | SN5 & D0_5);", text)
        self.assertIn("    input  CLK", text)

    def test_rebuilt_with_other_names(self):
        layouts = {"dp_case": [("N", ["dp_tapend", "dp_mux2", "dp_tapend"]),
                               ("FS", ["dp_tapend", "dp_or4", "dp_tapend"])]}
        made = views.generate(ROOT, ["dp_case"], layouts, TEMPLATE)
        spice = made[ROOT / "cells" / "dp_case.spice"].splitlines()
        self.assertEqual(spice[:5], [
            "* Two bits of dp_mux2 and dp_or4 in two rows flipped about a shared VDD rail, written by slices/views.py.",
            ".include dp_tapend.spice",
            ".include dp_or4.spice",
            ".include dp_mux2.spice",
            "",
        ])
        self.assertEqual(spice[5:], [
            ".subckt dp_case D0_0 D1_0 S0 SN0 Y0 A1 B1 C1 D1 Y1 CLK VDD VSS",
            "XLEFT0 CLK VDD VSS dp_tapend",
            "XBIT0 D0_0 D1_0 S0 SN0 CLK Y0 VDD VSS dp_mux2",
            "XRIGHT0 CLK VDD VSS dp_tapend",
            "XLEFT1 CLK VDD VSS dp_tapend",
            "XBIT1 A1 B1 C1 D1 CLK Y1 VDD VSS dp_or4",
            "XRIGHT1 CLK VDD VSS dp_tapend",
            ".ends",
        ])


# BAD SLICE VIEWS
# Each case runs the generator on a copy of the slices' views with one of them
# missing or garbled. It must stop and write no view of any array.

class BadViews(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)
        for folder, suffix in (("cells", ".spice"), ("verilog", ".v")):
            (self.root / folder).mkdir()
            for name in assemble.SLICES:
                shutil.copy(ROOT / folder / f"{name}{suffix}", self.root / folder)
        self.before = self.files()

    def tearDown(self):
        self.folder.cleanup()

    def files(self):
        return sorted(str(path.relative_to(self.root)) for path in self.root.rglob("*") if path.is_file())

    def edit(self, name, old, new):
        path = self.root / name
        text = path.read_text()
        self.assertIn(old, text)
        path.write_text(text.replace(old, new))

    def assert_refused(self, message):
        result = subprocess.run([sys.executable, str(SCRIPT), "--root", str(self.root)],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertEqual(result.stderr.splitlines(), [result.stderr.strip()])
        self.assertRegex(result.stderr, "^error: " + message)
        self.assertEqual(self.files(), [name for name in self.before if (self.root / name).exists()])

    def test_good_copy(self):
        result = subprocess.run([sys.executable, str(SCRIPT), "--root", str(self.root)],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual((result.returncode, result.stderr), (0, ""))
        self.assertEqual(len(self.files()), len(self.before) + 2 * len(assemble.LAYOUTS) + 1)

    def test_missing_schematic(self):
        (self.root / "cells" / "dp_or4.spice").unlink()
        self.assert_refused("no slice schematic .*cells/dp_or4.spice$")

    def test_missing_model(self):
        (self.root / "verilog" / "dp_mux2.v").unlink()
        self.assert_refused("no slice model .*verilog/dp_mux2.v$")

    def test_no_subckt_line(self):
        self.edit("cells/dp_mux2.spice", ".subckt dp_mux2 ", ".subckt dp_mux3 ")
        self.assert_refused(r".*cells/dp_mux2.spice has no \.subckt dp_mux2 line$")

    def test_subckt_without_ports(self):
        self.edit("cells/dp_tapend.spice", ".subckt dp_tapend CLK VDD VSS", ".subckt dp_tapend")
        self.assert_refused(r".*cells/dp_tapend.spice: \.subckt dp_tapend has no port$")

    def test_unclosed_parenthesis(self):
        self.edit("verilog/dp_or4.v", "(A | B | C | D);", "(A | B | C | D;")
        self.assert_refused(r".*verilog/dp_or4.v: assign Y = CLK & \(A \| B \| C \| D: a parenthesis is not closed$")

    def test_unknown_operator(self):
        self.edit("verilog/dp_and2.v", "CLK & A & B", "CLK & A + B")
        self.assert_refused(r".*verilog/dp_and2.v: assign Y = CLK & A \+ B: cannot read the expression at '\+ B'$")

    def test_not_an_assign(self):
        self.edit("verilog/dp_and2.v", "    assign Y = CLK & A & B;", "    always @(*) Y = CLK & A & B;")
        self.assert_refused(r".*verilog/dp_and2.v: always @\(\*\) Y = CLK & A & B: only assign statements can be read$")

    def test_name_no_port(self):
        self.edit("verilog/dp_mux2.v", "SN & D0", "SN & D2")
        self.assert_refused(r".*verilog/dp_mux2.v: .*: D2 is no port of dp_mux2$")

    def test_output_without_assign(self):
        self.edit("verilog/dp_clkdrv.v", "    assign CLK = CK;\n", "")
        self.assert_refused(r".*verilog/dp_clkdrv.v: output CLK of dp_clkdrv has no assign$")

    def test_model_port_not_in_schematic(self):
        self.edit("verilog/dp_or4.v", "    input  D,\n", "    input  D,\n    input  E,\n")
        self.assert_refused(".*verilog/dp_or4.v has the port E, which .*cells/dp_or4.spice lacks$")

    def test_schematic_port_not_in_model(self):
        self.edit("verilog/dp_mux2.v", "    input  SN,\n", "")
        self.edit("verilog/dp_mux2.v", "SN & D0", "D0")
        self.assert_refused(".*cells/dp_mux2.spice has the port SN, which .*verilog/dp_mux2.v lacks$")

    def test_rows_refused(self):
        layouts = {"dp_case": [("N", ["dp_tapend", "dp_and2", "dp_tapend"]),
                               ("N", ["dp_tapend", "dp_and2", "dp_tapend"])]}
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            status = views.main(["--root", str(self.root)], dict(assemble.LAYOUTS, **layouts))
        self.assertEqual(status, 1)
        self.assertRegex(stderr.getvalue(), "^error: assemble: dp_case row 1 is N like row 0 below it")
        self.assertEqual(self.files(), self.before)

    def test_garbled_header(self):
        self.edit("verilog/dp_or4.v", "    output Y\n", "    output [1:0] Y\n")
        self.assert_refused(r".*verilog/dp_or4.v: cannot read the port 'output \[1:0\] Y'$")


if __name__ == "__main__":
    unittest.main()
