import contextlib
import io
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
SCRIPT = ROOT / "slices" / "assemble.py"
FRAME = CASES / "frame.tcl"
sys.path.insert(0, str(ROOT / "slices"))

import assemble  # noqa: E402

# Stand-ins for the slices, drawn in the 2.72 um frame of tests/cases/frame.tcl
# with the real ports and widths. Signal pins sit on met2 tracks.
SLICES = {
    "dp_tapend": (1.02, [
        "CLK met1 0 1.39 1.02 1.67 input clock",
        "VDD met1 0 2.46 1.02 2.72 inout power",
        "VSS met1 0 0 1.02 0.26 inout ground",
    ]),
    "dp_and2": (4.08, [
        "A met2 2.07 0.835 2.35 1.205 input signal",
        "B met2 1.39 0.835 1.67 1.205 input signal",
        "CLK met1 0 1.39 4.08 1.67 input clock",
        "Y met2 0.71 0.835 0.99 1.205 output signal",
        "VDD met1 0 2.46 4.08 2.72 inout power",
        "VSS met1 0 0 4.08 0.26 inout ground",
    ]),
    "dp_or4": (4.08, [
        "A met2 1.39 0.835 1.67 1.205 input signal",
        "B met2 2.07 0.835 2.35 1.205 input signal",
        "C met2 2.75 0.835 3.03 1.205 input signal",
        "D met2 3.43 0.835 3.71 1.205 input signal",
        "CLK met1 0 1.39 4.08 1.67 input clock",
        "Y met2 0.71 0.835 0.99 1.205 output signal",
        "VDD met1 0 2.46 4.08 2.72 inout power",
        "VSS met1 0 0 4.08 0.26 inout ground",
    ]),
    "dp_mux2": (4.08, [
        "D0 met2 2.75 0.835 3.03 1.205 input signal",
        "D1 met2 2.07 0.835 2.35 1.205 input signal",
        "S met2 1.39 0.835 1.67 1.205 input signal",
        "SN met2 3.43 0.835 3.71 1.205 input signal",
        "CLK met1 0 1.39 4.08 1.67 input clock",
        "Y met2 0.71 0.835 0.99 1.205 output signal",
        "VDD met1 0 2.46 4.08 2.72 inout power",
        "VSS met1 0 0 4.08 0.26 inout ground",
    ]),
    "dp_clkdrv": (6.46, [
        "CK met2 0.37 0.835 0.65 1.205 input clock",
        "CLK met1 0 1.39 6.46 1.67 output clock",
        "VDD met1 0 2.46 6.46 2.72 inout power",
        "VSS met1 0 0 6.46 0.26 inout ground",
    ]),
}
HEIGHT = 2.72
NWELL = (64, 20)
TOP_LAYERS = {(69, 20), (68, 44), (68, 5), (69, 5), (68, 16), (69, 16), (235, 4)}


def draw_slices(build, boundary=True, leave_out=()):
    for kind in ("gds", "ports"):
        (build / kind).mkdir(parents=True, exist_ok=True)
    for name, (width, ports) in SLICES.items():
        (build / "ports" / f"{name}.ports").write_text("\n".join(ports) + "\n")
        if name in leave_out:
            continue
        layout = db.Layout()
        layout.dbu = 0.001
        cell = layout.create_cell(name)
        if boundary:
            cell.shapes(layout.layer(235, 4)).insert(db.DBox(0, 0, width, HEIGHT))
        cell.shapes(layout.layer(*NWELL)).insert(db.DBox(0, HEIGHT / 2, width, HEIGHT))
        for line in ports:
            label, layer, *rectangle = line.split()[:6]
            box = db.DBox(*map(float, rectangle))
            cell.shapes(layout.layer(*assemble.METAL[layer])).insert(box)
            cell.shapes(layout.layer(*assemble.PIN[layer])).insert(box)
            cell.shapes(layout.layer(*assemble.LABEL[layer])).insert(
                db.DText(label, db.DTrans(box.center().x, box.center().y)))
        layout.write(str(build / "gds" / f"{name}.gds"))


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *arguments],
                          capture_output=True, text=True, timeout=60)


def written(build):
    return sorted(path.name for path in build.rglob("*") if path.stem not in SLICES and path.is_file())


def read_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout


# GEOMETRY, IN NM

class Geometry(unittest.TestCase):
    def test_merge_rails_upward(self):
        rails = [(0, 2460, 25300, 2720), (0, 2720, 25300, 2980)]
        self.assertEqual(assemble.merge_rows(rails), [(0, 2460, 25300, 2980)])

    def test_merge_rails_downward(self):
        rails = [(0, 2720, 25300, 2980), (0, 2460, 25300, 2720)]
        self.assertEqual(assemble.merge_rows(rails), [(0, 2460, 25300, 2980)])

    def test_merge_rails_apart(self):
        rails = [(0, 0, 25300, 260), (0, 265, 25300, 500)]
        self.assertEqual(assemble.merge_rows(rails), rails)

    def test_transform_flipped(self):
        moved = assemble.transform((2070, 835, 2350, 1205), 1020, 2720, True, 2720)
        self.assertEqual(moved, (3090, 4235, 3370, 4605))


# TEMPLATE

class Template(unittest.TestCase):
    def test_project_template_reads(self):
        numbers = assemble.read_template(ROOT / "slices" / "template.tcl")
        units = assemble.template_units(numbers, 0.001)
        self.assertEqual(set(units), set(assemble.TEMPLATE_NUMBERS))

    def test_missing_number(self):
        with self.assertRaisesRegex(assemble.AssemblyError, "template: via1_cut is missing"):
            assemble.template_units({"grid": 0.005, "height": 2.72, "met2_offset": 0.17,
                                     "met2_pitch": 0.34, "strap_width": 0.32}, 0.001)

    def test_project_tap_bits(self):
        numbers = assemble.read_template(ROOT / "slices" / "template.tcl")
        self.assertEqual(assemble.tap_limit(numbers), 6)

    def test_tap_bits_not_whole(self):
        for value in (3.5, 0.0, [3.0, 4.0]):
            with self.subTest(value=value):
                with self.assertRaisesRegex(assemble.AssemblyError, "template: tap_bits = .* is no whole number"):
                    assemble.tap_limit({"tap_bits": value})


# PAIRS

class Pairs(unittest.TestCase):
    def test_every_ordered_pair(self):
        beside = {(left, right) for group in assemble.PAIRS for left, right in zip(group, group[1:])}
        self.assertEqual(beside, {(left, right) for left in assemble.BITS for right in assemble.BITS})

    def test_first_group_fills_tap_group(self):
        numbers = assemble.read_template(ROOT / "slices" / "template.tcl")
        self.assertEqual(len(assemble.PAIRS[0]), assemble.tap_limit(numbers))


# BAD INPUT

class BadInput(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.build = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def assert_refused(self, result, message):
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stderr.splitlines(), [result.stderr.strip()])
        self.assertRegex(result.stderr, "^error: " + message)
        self.assertEqual(written(self.build), [])

    def test_unknown_array(self):
        draw_slices(self.build)
        result = run_script("--build", str(self.build), "--template", str(FRAME), "dp_and2_x3", "dp_nand9_x3")
        self.assert_refused(result, r"assemble: unknown array dp_nand9_x3 \(known: dp_and2_tapped ")

    def test_unknown_slice(self):
        draw_slices(self.build)
        layouts = dict(assemble.LAYOUTS, dp_nand9_x3=[(False, ["dp_tapend", "dp_nand9", "dp_tapend"])])
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            status = assemble.main(["--build", str(self.build), "--template", str(FRAME),
                                    "dp_and2_x3", "dp_nand9_x3"], layouts)
        self.assertEqual(status, 1)
        self.assertRegex(stderr.getvalue(), "^error: assemble: dp_nand9_x3 holds dp_nand9, which is no slice")
        self.assertEqual(written(self.build), [])

    def test_missing_slice_layout(self):
        draw_slices(self.build, leave_out=["dp_and2"])
        result = run_script("--build", str(self.build), "--template", str(FRAME), "dp_and2_x3")
        self.assert_refused(result, "no slice layout .*dp_and2.gds")

    def test_slice_without_boundary(self):
        draw_slices(self.build, boundary=False)
        result = run_script("--build", str(self.build), "--template", str(FRAME), "dp_and2_x3")
        self.assert_refused(result, r"dp_\w+ has no boundary \(235/4\)")

    def test_garbled_template(self):
        draw_slices(self.build)
        result = run_script("--build", str(self.build), "--template", str(CASES / "garbled_frame.tcl"),
                            "dp_and2_x3")
        self.assert_refused(result, "template: strap_width is not a number: 0.32x")


# ROWS, TAPS AND NAMES
# Each case is assembled in one run with dp_and2_x3, which must not be written
# either when the case is refused.

TAPPED = ["dp_tapend", "dp_and2", "dp_tapend"]


class Cases(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.build = Path(self.folder.name) / "build"
        draw_slices(self.build)

    def tearDown(self):
        self.folder.cleanup()

    def run_case(self, rows, template=FRAME):
        layouts = dict(assemble.LAYOUTS, dp_case=rows)
        stderr = io.StringIO()
        with contextlib.redirect_stderr(stderr):
            status = assemble.main(["--build", str(self.build), "--template", str(template),
                                    "dp_and2_x3", "dp_case"], layouts)
        return status, stderr.getvalue()

    def assert_refused(self, rows, message, template=FRAME):
        status, stderr = self.run_case(rows, template)
        self.assertEqual(status, 1)
        self.assertRegex(stderr, "^error: " + message)
        self.assertEqual(written(self.build), [])

    def assert_accepted(self, rows):
        status, stderr = self.run_case(rows)
        self.assertEqual((status, stderr), (0, ""))
        self.assertEqual(written(self.build), ["dp_and2_x3.gds", "dp_and2_x3.ports",
                                               "dp_case.gds", "dp_case.ports"])

    def ports(self):
        return [line.split() for line in (self.build / "ports" / "dp_case.ports").read_text().splitlines()]

    def mirrored(self):
        """Whether each instance of dp_case is mirrored, by its height."""
        layout = read_layout(self.build / "gds" / "dp_case.gds")
        return sorted({(item.trans.disp.y, item.trans.is_mirror()) for item in layout.cell("dp_case").each_inst()})


class Orientations(Cases):
    def test_rows_led_by_driver(self):
        row = ["dp_clkdrv", "dp_tapend", "dp_and2", "dp_tapend"]
        self.assert_refused([("N", row), ("FS", row)],
                            "assemble: dp_case row 0 must begin and end with dp_tapend")

    def test_rows_unequal(self):
        longer = ["dp_tapend", "dp_and2", "dp_and2", "dp_tapend"]
        self.assert_refused([("N", TAPPED), ("FS", longer)],
                            "assemble: dp_case row 1 is 10.2 um long and row 0 6.12 um")
        self.assert_refused([("N", longer), ("FS", TAPPED)],
                            "assemble: dp_case row 1 is 6.12 um long and row 0 10.2 um")

    def test_rows_alike_in_length(self):
        self.assert_accepted([("N", ["dp_tapend", "dp_mux2", "dp_tapend"]), ("FS", TAPPED)])

    def test_n_then_fs(self):
        self.assert_accepted([("N", TAPPED), ("FS", TAPPED)])
        self.assertEqual(self.mirrored(), [(0, False), (5440, True)])

    def test_fs_then_n(self):
        self.assert_accepted([("FS", TAPPED), ("N", TAPPED)])
        self.assertEqual(self.mirrored(), [(2720, False), (2720, True)])

    def test_n_then_n(self):
        self.assert_refused([("N", TAPPED), ("N", TAPPED)],
                            "assemble: dp_case row 1 is N like row 0 below it, which would put VDD against VSS")

    def test_fs_then_fs(self):
        self.assert_refused([("FS", TAPPED), ("FS", TAPPED)],
                            "assemble: dp_case row 1 is FS like row 0 below it, which would put VDD against VSS")

    def test_third_row_alike(self):
        self.assert_refused([("N", TAPPED), ("FS", TAPPED), ("FS", TAPPED)],
                            "assemble: dp_case row 2 is FS like row 1 below it")

    def test_unknown_orientation(self):
        for orientation in ("FN", "S", "n", True):
            with self.subTest(orientation=orientation):
                self.assert_refused([("N", TAPPED), (orientation, TAPPED)],
                                    f"assemble: dp_case row 1 is {orientation}, which the template does not "
                                    r"allow \(rows are N or FS\)")


class TapBits(Cases):
    def test_six_bits(self):
        self.assert_accepted([("N", ["dp_tapend", "dp_and2", "dp_or4", "dp_mux2", "dp_and2", "dp_or4", "dp_mux2",
                                     "dp_tapend"])])

    def test_seven_bits(self):
        self.assert_refused([("N", ["dp_tapend"] + ["dp_and2"] * 7 + ["dp_tapend"])],
                            r"assemble: dp_case row 0 holds 7 bits between taps, the template allows 6 \(tap_bits\)")

    def test_tap_resets_count(self):
        self.assert_accepted([("N", ["dp_tapend"] + ["dp_and2"] * 6 + ["dp_tapend"] + ["dp_mux2"] * 6
                               + ["dp_tapend"])])

    def test_seven_bits_after_tap(self):
        self.assert_refused([("N", ["dp_tapend"] + ["dp_and2"] * 6 + ["dp_tapend"] + ["dp_or4"] * 7
                              + ["dp_tapend"])],
                            "assemble: dp_case row 0 holds 7 bits between taps")

    def test_seven_bits_without_tap(self):
        self.assert_refused([("N", ["dp_and2"] * 7)], "assemble: dp_case row 0 holds 7 bits between taps")

    def test_every_row_counted(self):
        self.assert_refused([("N", TAPPED), ("FS", ["dp_tapend"] + ["dp_and2"] * 7 + ["dp_tapend"])],
                            "assemble: dp_case row 1 holds 7 bits between taps")

    def test_driver_is_no_tap(self):
        self.assert_refused([("N", ["dp_tapend"] + ["dp_and2"] * 3 + ["dp_clkdrv"] + ["dp_and2"] * 4
                              + ["dp_tapend"])],
                            "assemble: dp_case row 0 holds 7 bits between taps")

    def test_driver_is_no_bit(self):
        self.assert_accepted([("N", ["dp_clkdrv", "dp_tapend"] + ["dp_and2"] * 6 + ["dp_tapend"])])
        names = list(dict.fromkeys(fields[0] for fields in self.ports()))
        self.assertEqual(names, ["CK", "A0", "B0", "Y0", "A1", "B1", "Y1", "A2", "B2", "Y2", "A3", "B3", "Y3",
                                 "A4", "B4", "Y4", "A5", "B5", "Y5", "CLK", "VDD", "VSS"])
        self.assertEqual({fields[6] for fields in self.ports() if fields[0] == "CLK"}, {"output"})

    def test_limit_from_template(self):
        template = Path(self.folder.name) / "five.tcl"
        template.write_text(FRAME.read_text().replace("tap_bits 6", "tap_bits 5"))
        self.assert_refused([("N", ["dp_tapend"] + ["dp_and2"] * 6 + ["dp_tapend"])],
                            "assemble: dp_case row 0 holds 6 bits between taps, the template allows 5", template)

    def test_template_without_tap_bits(self):
        template = Path(self.folder.name) / "none.tcl"
        template.write_text(FRAME.read_text().replace("    variable tap_bits 6\n", ""))
        self.assert_refused([("N", TAPPED)], "template: tap_bits is missing", template)


class PortNames(Cases):
    def test_name_ends_in_digit(self):
        self.assertEqual(assemble.bit_name("D0", 2), "D0_2")
        self.assertEqual(assemble.bit_name("D1", 1), "D1_1")

    def test_name_ends_in_letter(self):
        self.assertEqual(assemble.bit_name("A", 2), "A2")
        self.assertEqual(assemble.bit_name("D", 11), "D11")

    def test_d11_beside_d1_1(self):
        rows = [("N", ["dp_tapend", "dp_and2", "dp_mux2", "dp_and2", "dp_tapend"]),
                ("FS", ["dp_tapend"] + ["dp_and2"] * 3 + ["dp_tapend"]),
                ("N", ["dp_tapend"] + ["dp_and2"] * 3 + ["dp_tapend"]),
                ("FS", ["dp_tapend", "dp_and2", "dp_and2", "dp_or4", "dp_tapend"])]
        self.assert_accepted(rows)
        names = list(dict.fromkeys(fields[0] for fields in self.ports()))
        self.assertEqual(names[3:8], ["D0_1", "D1_1", "S1", "SN1", "Y1"])
        self.assertEqual(names[-8:-3], ["A11", "B11", "C11", "D11", "Y11"])

    def test_collision(self):
        ports = {"dp_tapend": ["CLK", "VDD", "VSS"], "dp_and2": ["X1_", "X1", "CLK", "VDD", "VSS"]}
        with self.assertRaisesRegex(assemble.AssemblyError, "^dp_case: port X1_0 is drawn twice$"):
            assemble.port_names("dp_case", [("N", ["dp_tapend"] + ["dp_and2"] * 3 + ["dp_tapend"])], ports)

    def test_two_drivers(self):
        row = ["dp_clkdrv", "dp_tapend", "dp_and2", "dp_tapend", "dp_clkdrv", "dp_tapend"]
        self.assert_refused([("N", row)], "dp_case: port CK is drawn twice")


# ASSEMBLED ARRAYS

class Arrays(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        cls.build = Path(cls.folder.name)
        draw_slices(cls.build)
        status = assemble.main(["--build", str(cls.build), "--template", str(FRAME), *assemble.LAYOUTS])
        if status != 0:
            raise RuntimeError("the arrays were not assembled")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def top_cell(self, name):
        layout = read_layout(self.build / "gds" / f"{name}.gds")
        return layout, layout.cell(name)

    def top_shapes(self, name, layer):
        """The boxes or texts of one layer of the top cell, copied out of the layout."""
        layout, top = self.top_cell(name)
        index = layout.find_layer(*layer)
        if index is None:
            return []
        return [shape.text if shape.is_text() else shape.box for shape in top.shapes(index).each()]

    def ports(self, name):
        return [line.split() for line in (self.build / "ports" / f"{name}.ports").read_text().splitlines()]

    def test_instances_not_flattened(self):
        layout, top = self.top_cell("dp_rows_vdd")
        cells = sorted(cell.name for cell in layout.each_cell())
        self.assertEqual(cells, ["dp_and2", "dp_mux2", "dp_or4", "dp_rows_vdd", "dp_tapend"])
        placed = sorted((layout.cell(item.cell_index).name, item.trans.is_mirror(), item.trans.disp.y)
                        for item in top.each_inst())
        row = [("dp_tapend", 2), ("dp_and2", 1), ("dp_or4", 1), ("dp_mux2", 1)]
        expected = [(cell, False, 0) for cell, count in row for _ in range(count)]
        expected += [(cell, True, 5440) for cell, count in row for _ in range(count)]
        self.assertEqual(placed, sorted(expected))
        layers = {(layout.get_info(i).layer, layout.get_info(i).datatype)
                  for i in layout.layer_indexes() if not top.shapes(i).is_empty()}
        self.assertLessEqual(layers, TOP_LAYERS)
        nwell = layout.find_layer(*NWELL)
        self.assertFalse(layout.cell("dp_and2").shapes(nwell).is_empty())

    def test_straps_in_top_cell(self):
        straps = sorted(str(box) for box in self.top_shapes("dp_rows_vss", (69, 20)))
        self.assertEqual(straps, ["(10,0;330,5440)", "(13270,0;13590,5440)", "(690,0;1010,5440)"])
        cuts = sorted((box.center().x, box.center().y, box.width())
                      for box in self.top_shapes("dp_rows_vss", (68, 44)))
        self.assertEqual(cuts, [(170, 130, 150), (170, 5310, 150), (850, 2720, 150),
                                (13430, 1190, 150), (13430, 4250, 150)])

    def test_one_row_has_no_strap(self):
        self.assertEqual(self.top_shapes("dp_and2_x3", (69, 20)), [])
        self.assertEqual(self.top_shapes("dp_and2_x3", (68, 44)), [])

    def test_labels_in_top_cell(self):
        texts = self.top_shapes("dp_rows_vss", (68, 5)) + self.top_shapes("dp_rows_vss", (69, 5))
        names = [["A", "B", "Y"], ["A", "B", "C", "D", "Y"], ["D0_", "D1_", "S", "SN", "Y"]]
        signals = [f"{name}{bit}" for bit in range(6) for name in names[bit % 3]]
        shared = ["CLK", "CLK", "VDD", "VDD", "VSS"]
        self.assertEqual(sorted(text.string for text in texts), sorted(signals + shared))
        self.assertTrue(all(text.size > 0 for text in texts))
        pins = sorted(str(box) for box in self.top_shapes("dp_rows_vss", (68, 16)))
        self.assertEqual(pins, ["(0,0;14280,260)", "(0,1050;14280,1330)", "(0,2460;14280,2980)",
                                "(0,4110;14280,4390)", "(0,5180;14280,5440)"])

    def test_port_order_as_schematic(self):
        for name in assemble.LAYOUTS:
            with self.subTest(array=name):
                order = list(dict.fromkeys(fields[0] for fields in self.ports(name)))
                text = (ROOT / "cells" / f"{name}.spice").read_text().replace("\n+", " ")
                subcircuit = next(line for line in text.splitlines() if line.startswith(f".subckt {name} "))
                self.assertEqual(order, subcircuit.split()[2:])

    def test_one_bit_keeps_slice_ports(self):
        self.assertEqual([" ".join(fields) for fields in self.ports("dp_and2_tapped")], [
            "A met2 3.09 0.835 3.37 1.205 input signal",
            "B met2 2.41 0.835 2.69 1.205 input signal",
            "CLK met1 0 1.39 6.12 1.67 input clock",
            "Y met2 1.73 0.835 2.01 1.205 output signal",
            "VDD met1 0 2.46 6.12 2.72 inout power",
            "VSS met1 0 0 6.12 0.26 inout ground",
        ])

    def test_mux2_names(self):
        names = list(dict.fromkeys(fields[0] for fields in self.ports("dp_mux2_x3")))
        self.assertEqual(names, ["D0_0", "D1_0", "S0", "SN0", "Y0", "D0_1", "D1_1", "S1", "SN1", "Y1",
                                 "D0_2", "D1_2", "S2", "SN2", "Y2", "CLK", "VDD", "VSS"])
        names = list(dict.fromkeys(fields[0] for fields in self.ports("dp_mux2_tapped")))
        self.assertEqual(names, ["D0", "D1", "S", "SN", "CLK", "Y", "VDD", "VSS"])

    def test_driver_sets_clk(self):
        self.assertEqual([" ".join(fields) for fields in self.ports("dp_clkdrv_tapped")], [
            "CK met2 0.37 0.835 0.65 1.205 input clock",
            "CLK met1 0 1.39 7.48 1.67 output clock",
            "VDD met1 0 2.46 7.48 2.72 inout power",
            "VSS met1 0 0 7.48 0.26 inout ground",
        ])


if __name__ == "__main__":
    unittest.main()
