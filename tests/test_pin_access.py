import contextlib
import io
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from kit import ROOT, load, pdk_root


access = load("klayout_pin_access", ROOT / "klayout" / "pin_access.py")
bench = load("bench_pin_access", ROOT / "benches" / "pin_access.py")

BUILD = ROOT / "build"
KIT_KLAYOUT = Path("ihp-sg13g2") / "libs.tech" / "klayout"
DRC_JSON = KIT_KLAYOUT / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
PYCELL_JSON = KIT_KLAYOUT / "python" / "sg13g2_pycell_lib" / "sg13g2_tech.json"
LYP = KIT_KLAYOUT / "tech" / "sg13g2.lyp"

# SG13G2 layer map
METAL1_PIN, METAL1_TEXT = (8, 2), (8, 25)
METAL2, METAL2_PIN, METAL2_TEXT = (10, 0), (10, 2), (10, 25)
VIA2 = (29, 0)
METAL3, METAL3_PIN, METAL3_TEXT = (30, 0), (30, 2), (30, 25)

TITLE = "# pin access of lup_case: Via2 on Metal2 and Metal3 tracks, 2 points a pin"


def nm(value):
    return int(round(value * 1000))


class Drawing:
    def __init__(self, name="lup_case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        shapes = (cell or self.top).shapes(self.layout.layer(*layer))
        shapes.insert(db.Box(nm(x1), nm(y1), nm(x2), nm(y2)))

    def label(self, layer, net, x, y, cell=None):
        shapes = (cell or self.top).shapes(self.layout.layer(*layer))
        shapes.insert(db.Text(net, db.Trans(nm(x), nm(y))))

    def pin(self, net, x1, y1, x2, y2, layers=(METAL2, METAL2_PIN, METAL2_TEXT), cell=None):
        drawing, pin, text = layers
        self.box(drawing, x1, y1, x2, y2, cell)
        self.box(pin, x1, y1, x2, y2, cell)
        self.label(text, net, (x1 + x2) / 2, (y1 + y2) / 2, cell)

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


def two_point_pin(drawing, net="A"):
    # Metal2 tracks at x = 0.24 + 0.48 n and Metal3 tracks at y = 0.21 + 0.42 m. A Via2 cut of 0.19
    # centred on a crossing lies inside the pin when 1.195 <= x <= 1.205 (only 1.200) and
    # 2.695 <= y <= 3.205 (2.730 and 3.150).
    drawing.pin(net, 1.10, 2.60, 1.30, 3.30)


def run_main(arguments):
    errors = io.StringIO()
    with contextlib.redirect_stderr(errors):
        code = access.main([str(word) for word in arguments])
    return code, errors.getvalue()


class Counting(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="lupeck_access_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def report(self, drawing, *options):
        out = self.folder / "report.txt"
        code, errors = run_main([drawing.write(self.folder), "-o", out, *options])
        self.assertEqual(code, 0, errors)
        return out.read_text()

    def counts(self, drawing, *options):
        self.report(drawing, *options)
        _, pins = bench.read_report(self.folder / "report.txt")
        return {net: len(points) for net, _, points in pins}

    def refused(self, arguments, words):
        out = self.folder / "refused.txt"
        code, errors = run_main([*arguments, "-o", out])
        self.assertNotEqual(code, 0)
        self.assertIn(words, errors)
        self.assertFalse(out.exists(), "a refused input still wrote a report")

    # COUNTS ON CLEAN PINS
    def test_two_points(self):
        drawing = Drawing()
        two_point_pin(drawing)
        self.assertEqual(self.report(drawing), TITLE + "\n"
                         "pin A 1.100 2.600 1.300 3.300 points 2 1.200,2.730 1.200,3.150\n")

    def test_cut_edges_may_coincide(self):
        # cuts at 2.635 to 2.825 and 3.055 to 3.245 touch the pin's bottom and top edges
        drawing = Drawing()
        drawing.pin("A", 1.10, 2.635, 1.30, 3.245)
        self.assertEqual(self.counts(drawing), {"A": 2})

        # one grid step up, the lower cut would start 0.005 under the pin
        drawing = Drawing()
        drawing.pin("A", 1.10, 2.640, 1.30, 3.245)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_one_point_is_a_miss(self):
        # y from 2.695 to 2.805 holds only the Metal3 track at 2.730
        drawing = Drawing()
        drawing.pin("A", 1.10, 2.60, 1.30, 2.90)
        self.assertEqual(self.report(drawing), TITLE + "\n"
                         "pin A 1.100 2.600 1.300 2.900 points 1 1.200,2.730\n")

    def test_metal3_strap_over_the_only_track(self):
        # the strap on track 6 (2.63 to 2.83) covers the Metal3 pad at 2.630 to 2.830
        drawing = Drawing()
        drawing.pin("A", 1.10, 2.60, 1.30, 2.90)
        drawing.box(METAL3, 0.00, 2.63, 5.00, 2.83)
        self.assertEqual(self.report(drawing), TITLE + "\n"
                         "pin A 1.100 2.600 1.300 2.900 points 0\n")

        # a 1.1 um strap holds the pad with more than Mn_e to spare on every side
        drawing = Drawing()
        drawing.pin("A", 1.10, 2.60, 1.30, 2.90)
        drawing.box(METAL3, 0.00, 2.20, 5.00, 3.30)
        self.assertEqual(self.counts(drawing), {"A": 0})

    def test_sorted_by_net_then_rectangle(self):
        drawing = Drawing()
        drawing.pin("B", 1.10, 2.60, 1.30, 2.90)
        drawing.pin("A", 3.02, 6.00, 3.22, 6.30)
        drawing.pin("A", 2.06, 6.00, 2.26, 6.30)
        lines = self.report(drawing).splitlines()
        self.assertEqual([line.split()[1:3] for line in lines[1:]], [["A", "2.060"], ["A", "3.020"], ["B", "1.100"]])

    def test_cell_without_metal2_pin_has_the_title_alone(self):
        drawing = Drawing()
        drawing.box(METAL2, 1.10, 2.60, 1.30, 3.30)
        self.assertEqual(self.report(drawing), TITLE + "\n")

    # METAL2 PAD
    def test_metal2_space_beside_the_pad(self):
        # the pad at (1.200, 2.730) spans x 1.100 to 1.300 (0.19 + 2 x 0.005) and y 2.585 to 2.875
        # (0.19 + 2 x 0.05); a shape from x = 1.510 is exactly Mn_b = 0.21 away
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.51, 2.40, 1.71, 2.80)
        self.assertEqual(self.counts(drawing), {"A": 2})

        # at 1.505 it is 0.205 away; the upper pad (y from 3.005) stays 0.205 x sqrt(2) = 0.290 away
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.505, 2.40, 1.705, 2.80)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_metal2_space_to_a_narrow_shape(self):
        # a 0.10 tall shape level with the middle of the pad: its corners face the pad's side,
        # while the pad's corners stay sqrt(0.205^2 + 0.095^2) = 0.226 from it
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.510, 2.68, 1.710, 2.78)
        self.assertEqual(self.counts(drawing), {"A": 2})

        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.505, 2.68, 1.705, 2.78)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_metal2_space_below_the_pad(self):
        # the pad reaches down to 2.585, so a shape whose top is at 2.375 is exactly 0.21 away
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.10, 1.80, 1.30, 2.375)
        self.assertEqual(self.counts(drawing), {"A": 2})

        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.10, 1.80, 1.30, 2.380)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_metal2_space_is_euclidean(self):
        # the pad's corner (1.300, 2.585) and the shape's corner (1.450, 2.435) are
        # sqrt(0.15^2 + 0.15^2) = 0.212 apart, though 0.15 apart along each axis
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.45, 2.00, 1.65, 2.435)
        self.assertEqual(self.counts(drawing), {"A": 2})

        # one step closer in x: sqrt(0.145^2 + 0.15^2) = 0.2086
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.445, 2.00, 1.645, 2.435)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_wide_metal2_space(self):
        # 0.40 wide is over Mn_e_w = 0.39, so Mn_e = 0.24 applies: kept at 1.540, lost at 1.535
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.54, 2.40, 1.94, 2.80)
        self.assertEqual(self.counts(drawing), {"A": 2})

        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.535, 2.40, 1.935, 2.80)
        self.assertEqual(self.counts(drawing), {"A": 1})

        # exactly 0.39 wide vanishes under the opening, and 0.235 is over Mn_b
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.535, 2.40, 1.925, 2.80)
        self.assertEqual(self.counts(drawing), {"A": 2})

    def test_own_metal2_is_not_foreign(self):
        # a wire joined to the pin's Metal2 overlaps the lower pad, yet it is the pin's own metal
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.10, 2.40, 1.70, 2.60)
        self.assertEqual(self.counts(drawing), {"A": 2})

        # Metal2 that only touches the pin's edge is its own as well
        drawing = Drawing()
        drawing.box(METAL2_PIN, 1.10, 2.60, 1.30, 3.30)
        drawing.label(METAL2_TEXT, "A", 1.20, 2.95)
        drawing.box(METAL2, 1.30, 2.60, 1.50, 3.30)
        self.assertEqual(self.counts(drawing), {"A": 2})

    # METAL3 PAD
    def test_metal3_space_below_the_pad(self):
        # the Metal3 pad spans y 2.630 to 2.830 (0.19 + 2 x 0.005), so a strap with its top at 2.420 is 0.21 away
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL3, 0.00, 2.220, 5.00, 2.420)
        self.assertEqual(self.counts(drawing), {"A": 2})

        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL3, 0.00, 2.225, 5.00, 2.425)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_metal3_space_beside_the_pad(self):
        # the Metal3 pad spans x 1.055 to 1.345 (0.19 + 2 x 0.05): kept at 1.555, lost at 1.550;
        # the upper pad (y from 3.055) is 0.195 above the shape, so sqrt(0.21^2 + 0.195^2) = 0.287
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL3, 1.555, 2.60, 1.755, 2.86)
        self.assertEqual(self.counts(drawing), {"A": 2})

        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL3, 1.550, 2.60, 1.750, 2.86)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_wide_metal3_space(self):
        # a 1.0 um strap (as VR) under the lower pad: Mn_e = 0.24 from 2.630 puts its top at 2.390
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL3, 0.00, 1.390, 5.00, 2.390)
        self.assertEqual(self.counts(drawing), {"A": 2})

        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL3, 0.00, 1.395, 5.00, 2.395)
        self.assertEqual(self.counts(drawing), {"A": 1})

    # VIA2
    def test_via2_space(self):
        # the candidate cut spans x 1.105 to 1.295; a cut from 1.515 is exactly Vn_b = 0.22 away
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(VIA2, 1.515, 2.635, 1.705, 2.825)
        self.assertEqual(self.counts(drawing), {"A": 2})

        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(VIA2, 1.510, 2.635, 1.700, 2.825)
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_via2_on_the_candidate(self):
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(VIA2, 1.105, 3.055, 1.295, 3.245)
        self.assertEqual(self.report(drawing).splitlines()[1],
                         "pin A 1.100 2.600 1.300 3.300 points 1 1.200,2.730")

    # HIERARCHY AND OTHER LAYERS
    def test_device_shapes_are_flattened(self):
        # the Metal2 of a device 0.205 from the lower pad takes that point; the device's own pin is not a cell pin
        drawing = Drawing()
        two_point_pin(drawing)
        device = drawing.layout.create_cell("lup_case_device")
        drawing.box(METAL2, 1.505, 2.40, 1.705, 2.80, cell=device)
        drawing.pin("T", 4.00, 1.00, 4.20, 1.60, cell=device)
        drawing.top.insert(db.CellInstArray(device.cell_index(), db.Trans()))
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_via2_of_a_device_counts(self):
        drawing = Drawing()
        two_point_pin(drawing)
        device = drawing.layout.create_cell("lup_case_device")
        drawing.box(VIA2, 0.510, 2.635, 0.700, 2.825, cell=device)
        drawing.top.insert(db.CellInstArray(device.cell_index(), db.Trans(db.Vector(nm(1.0), 0))))
        self.assertEqual(self.counts(drawing), {"A": 1})

    def test_signal_pin_on_metal1_is_reported_empty(self):
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.pin("B", 2.00, 4.00, 2.60, 4.40, layers=((8, 0), METAL1_PIN, METAL1_TEXT))
        drawing.pin("VCS", 0.00, 1.37, 5.00, 1.57, layers=(METAL3, METAL3_PIN, METAL3_TEXT))
        lines = self.report(drawing).splitlines()
        self.assertEqual(lines[1:], ["pin A 1.100 2.600 1.300 3.300 points 2 1.200,2.730 1.200,3.150",
                                     "pin B 2.000 4.000 2.600 4.400 points 0"])

    # RULE VALUES
    def fake_kit(self, drc=None, pycell=None):
        """A PDK root with the kit's layer file and edited copies of its two rule files."""
        root = self.folder / "pdk"
        for relative, edit in ((DRC_JSON, drc), (PYCELL_JSON, pycell)):
            target = root / relative
            target.parent.mkdir(parents=True, exist_ok=True)
            document = json.loads((pdk_root() / relative).read_text())
            if edit:
                edit(document)
            target.write_text(json.dumps(document))
        (root / LYP).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(pdk_root() / LYP, root / LYP)
        return root

    def test_rule_values_come_from_the_kit(self):
        # with Mn_b raised to 0.215, the shape exactly 0.21 from the lower pad takes that point
        def raise_space(document):
            document["drc_rules"]["Mn_b"] = 0.215
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.box(METAL2, 1.51, 2.40, 1.71, 2.80)
        self.assertEqual(self.counts(drawing, "--pdk-root", self.fake_kit(drc=raise_space)), {"A": 1})

    def test_missing_rule_fails(self):
        def drop(document):
            document.get("drc_rules", document.get("techParams")).pop("Mn_e", None)
        drawing = Drawing()
        two_point_pin(drawing)
        gds = drawing.write(self.folder)
        self.refused([gds, "--pdk-root", self.fake_kit(drc=drop, pycell=drop)], "no rule Mn_e")

    def test_missing_pycell_rule_fails(self):
        # Mn_c1 is only in the PyCell JSON
        def drop(document):
            document["techParams"].pop("Mn_c1")
        drawing = Drawing()
        two_point_pin(drawing)
        gds = drawing.write(self.folder)
        self.refused([gds, "--pdk-root", self.fake_kit(pycell=drop)], "no rule Mn_c1")

    def test_garbled_rule_file_fails(self):
        drawing = Drawing()
        two_point_pin(drawing)
        gds = drawing.write(self.folder)
        root = self.fake_kit()
        (root / DRC_JSON).write_text('{"drc_rules": {"Vn_a": 0.19,')
        self.refused([gds, "--pdk-root", root], "not valid JSON")

    def test_no_pdk_root_fails(self):
        drawing = Drawing()
        two_point_pin(drawing)
        self.refused([drawing.write(self.folder), "--pdk-root", ""], "no PDK root")

    # GARBLED AND MISSING INPUT
    def test_missing_gds_fails(self):
        self.refused([self.folder / "absent.gds"], "no such GDS file")

    def test_garbled_gds_fails(self):
        path = self.folder / "garbled.gds"
        path.write_bytes(b"\x00\x06\x00\x02\x02\x58not a stream file")
        self.refused([path], "cannot read the GDS")

    def test_gds_without_a_cell_fails(self):
        path = self.folder / "empty.gds"
        db.Layout().write(str(path))
        self.refused([path], "expected one top cell, found 0")

    def test_two_top_cells_fail(self):
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.layout.create_cell("lup_other")
        self.refused([drawing.write(self.folder)], "expected one top cell, found 2")

    def test_pin_without_label_fails(self):
        drawing = Drawing()
        drawing.box(METAL2, 1.10, 2.60, 1.30, 3.30)
        drawing.box(METAL2_PIN, 1.10, 2.60, 1.30, 3.30)
        drawing.label(METAL2_TEXT, "A", 1.40, 2.95)
        self.refused([drawing.write(self.folder)], "has no Metal2.text label")

    def test_pin_with_two_labels_fails(self):
        drawing = Drawing()
        two_point_pin(drawing)
        drawing.label(METAL2_TEXT, "B", 1.20, 2.70)
        self.refused([drawing.write(self.folder)], "has labels A and B")

    def test_pin_that_is_no_rectangle_fails(self):
        drawing = Drawing()
        two_point_pin(drawing)
        outline = [db.Point(nm(x), nm(y)) for x, y in ((3.0, 3.0), (3.6, 3.0), (3.6, 3.2), (3.2, 3.2), (3.2, 3.6), (3.0, 3.6))]
        drawing.top.shapes(drawing.layout.layer(*METAL2_PIN)).insert(db.Polygon(outline))
        drawing.label(METAL2_TEXT, "B", 3.1, 3.1)
        self.refused([drawing.write(self.folder)], "not a rectangle")

    def test_template_without_tracks_fails(self):
        drawing = Drawing()
        two_point_pin(drawing)
        gds = drawing.write(self.folder)
        template = self.folder / "template.sym"
        template.write_text("site lup_site 0.48 10.08\ntracks Metal2 0.48 0.24\nend\n")
        self.refused([gds, "--template", template], "no tracks statement for Metal3")

    def test_garbled_tracks_line_fails(self):
        drawing = Drawing()
        two_point_pin(drawing)
        gds = drawing.write(self.folder)
        template = self.folder / "template.sym"
        template.write_text("tracks Metal2 0.48 0.24\ntracks Metal3 0.42 r0\nend\n")
        self.refused([gds, "--template", template], "template.sym:2: pitch and offset must be numbers")

    def test_missing_template_fails(self):
        drawing = Drawing()
        two_point_pin(drawing)
        self.refused([drawing.write(self.folder), "--template", self.folder / "absent.sym"], "cannot read the template")

    def test_command_line(self):
        drawing = Drawing()
        two_point_pin(drawing)
        gds, out = drawing.write(self.folder), self.folder / "cli.txt"
        script = str(ROOT / "klayout" / "pin_access.py")
        done = subprocess.run([sys.executable, script, str(gds), "-o", str(out)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(out.read_text().splitlines()[0], TITLE)
        done = subprocess.run([sys.executable, script, str(self.folder / "absent.gds"), "-o", str(out)],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("no such GDS file", done.stderr)


class ReportFormat(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="lupeck_report_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def write(self, *lines, name="lup_x.txt"):
        path = self.folder / name
        path.write_text("\n".join(lines) + "\n")
        return path

    def title(self, cell="lup_x"):
        return "# pin access of %s: Via2 on Metal2 and Metal3 tracks, 2 points a pin" % cell

    def garbled(self, line, words):
        path = self.write(self.title(), "pin A 1.100 2.600 1.300 3.300 points 1 1.200,2.730", line)
        with self.assertRaises(bench.Garbled) as caught:
            bench.read_report(path)
        self.assertIn("%s:3:" % path, str(caught.exception))
        self.assertIn(words, str(caught.exception))

    def test_reads_pins_in_nm(self):
        path = self.write(self.title(), "pin A 1.100 2.600 1.300 3.300 points 2 1.200,2.730 1.200,3.150",
                          "pin B -0.050 0.000 0.150 0.400 points 0")
        cell, pins = bench.read_report(path)
        self.assertEqual(cell, "lup_x")
        self.assertEqual(pins, [("A", (1100, 2600, 1300, 3300), ((1200, 2730), (1200, 3150))),
                                ("B", (-50, 0, 150, 400), ())])

    def test_title_alone(self):
        self.assertEqual(bench.read_report(self.write(self.title())), ("lup_x", []))

    def test_wrong_count_fails(self):
        self.garbled("pin B 1.100 4.000 1.300 4.400 points 2 1.200,4.200", "2 points announced, 1 given")

    def test_two_decimals_fail(self):
        self.garbled("pin B 1.10 4.000 1.300 4.400 points 0", "three decimals")

    def test_point_without_comma_fails(self):
        self.garbled("pin B 1.100 4.000 1.300 4.400 points 1 1.200;4.200", "is not X,Y")

    def test_unsorted_points_fail(self):
        self.garbled("pin B 1.100 4.000 1.800 4.400 points 2 1.680,4.200 1.200,4.200", "not sorted")

    def test_missing_keyword_fails(self):
        self.garbled("pin B 1.100 4.000 1.300 4.400 0", "expected 'pin NET")

    def test_reversed_rectangle_fails(self):
        self.garbled("pin B 1.300 4.000 1.100 4.400 points 0", "empty or reversed")

    def test_negative_count_fails(self):
        self.garbled("pin B 1.100 4.000 1.300 4.400 points -1", "not a whole number")

    def test_blank_line_fails(self):
        self.garbled("", "expected 'pin NET")

    def test_pin_twice_fails(self):
        self.garbled("pin A 1.100 2.600 1.300 3.300 points 0", "listed twice")

    def test_missing_title_fails(self):
        path = self.write("pin A 1.100 2.600 1.300 3.300 points 0")
        with self.assertRaises(bench.Garbled) as caught:
            bench.read_report(path)
        self.assertIn("%s:1:" % path, str(caught.exception))

    def test_empty_file_fails(self):
        path = self.folder / "empty.txt"
        path.write_text("")
        with self.assertRaises(bench.Garbled):
            bench.read_report(path)


class Bench(unittest.TestCase):

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="lupeck_bench_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def report(self, cell, *counts):
        lines = ["# pin access of %s: Via2 on Metal2 and Metal3 tracks, 2 points a pin" % cell]
        for index, count in enumerate(counts):
            x = 0.24 + 0.48 * index
            points = " ".join("%.3f,%.3f" % (x, 0.21 + 0.42 * row) for row in range(count))
            lines.append(("pin P%d %.3f 0.100 %.3f 9.000 points %d %s" % (index, x - 0.1, x + 0.1, count, points)).rstrip())
        (self.folder / ("%s.txt" % cell)).write_text("\n".join(lines) + "\n")

    def config(self, cells, undrawn=()):
        text = 'include = "x.toml"\n[library]\ncells = [%s]\nlayout = "build/gds/{cell}.gds"\n' % ", ".join('"%s"' % cell for cell in cells)
        for cell in undrawn:
            text += '[[cell]]\nname = "%s"\nlayout = ""\n' % cell
        path = self.folder / "lib.toml"
        path.write_text(text)
        return path

    def run_bench(self, *arguments):
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = bench.main([str(word) for word in arguments])
        return code, output.getvalue(), errors.getvalue()

    def test_fraction_pools_the_pins(self):
        # lup_a: 3, 2 and 1 points, so two of three pins reach; lup_b: 0 points, a miss.
        # Pooled, 2 of 4 pins reach (0.5); a mean of the cells' fractions would give 1/3.
        self.report("lup_a", 3, 2, 1)
        self.report("lup_b", 0)
        for order in (["lup_a", "lup_b"], ["lup_b", "lup_a"]):
            total, reached, misses = bench.tally(bench.gather(order, self.folder))
            self.assertEqual((total, reached), (4, 2))
            self.assertEqual(sorted((cell, net, count) for cell, net, _, count in misses),
                             [("lup_a", "P2", 1), ("lup_b", "P0", 0)])

    def test_two_points_reach_and_one_misses(self):
        self.report("lup_a", 2)
        self.assertEqual(bench.tally(bench.gather(["lup_a"], self.folder))[:2], (1, 1))
        self.report("lup_a", 1)
        self.assertEqual(bench.tally(bench.gather(["lup_a"], self.folder))[:2], (1, 0))

    def test_prints_figures_and_names_misses(self):
        self.report("lup_a", 3, 2, 1)
        self.report("lup_b", 0)
        code, output, errors = self.run_bench(self.config(["lup_a", "lup_b", "lup_c"], undrawn=["lup_c"]),
                                              "--access", self.folder)
        self.assertEqual(code, 0, errors)
        self.assertEqual(output, "fraction = 0.5\nmisses = 2\n")
        self.assertIn("skipped: lup_c has no layout", errors)
        self.assertIn("miss: lup_a pin P2 at 1.100 0.100 1.300 9.000 has 1 access point\n", errors)
        self.assertIn("miss: lup_b pin P0 at 0.140 0.100 0.340 9.000 has 0 access points\n", errors)
        self.assertNotIn("=", errors)

    def test_full_access_prints_one(self):
        self.report("lup_a", 2, 4)
        code, output, _ = self.run_bench(self.config(["lup_a"]), "--access", self.folder)
        self.assertEqual((code, output), (0, "fraction = 1\nmisses = 0\n"))

    def test_missing_report_fails(self):
        self.report("lup_a", 2)
        code, output, errors = self.run_bench(self.config(["lup_a", "lup_b"]), "--access", self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")
        self.assertIn("no pin-access report for lup_b", errors)

    def test_garbled_report_fails(self):
        self.report("lup_a", 2)
        path = self.folder / "lup_a.txt"
        path.write_text(path.read_text() + "pin Q 1.000 2.000 3.000\n")
        code, output, errors = self.run_bench(self.config(["lup_a"]), "--access", self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")
        self.assertIn("lup_a.txt:3:", errors)

    def test_report_of_another_cell_fails(self):
        self.report("lup_a", 2)
        (self.folder / "lup_a.txt").rename(self.folder / "lup_b.txt")
        with self.assertRaises(bench.Garbled):
            bench.gather(["lup_b"], self.folder)

    def test_no_signal_pin_fails(self):
        self.report("lup_a")
        code, output, _ = self.run_bench(self.config(["lup_a"]), "--access", self.folder)
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")

    def test_pins_are_held_to_the_ports(self):
        template = self.folder / "template.sym"
        template.write_text("strap VCC Metal3 2.10 across 10.08 power\n")
        self.report("lup_a", 2, 2)
        netlist = self.folder / "cells.spice"
        netlist.write_text(".subckt lup_a P0\n+ P1 VCC\nR1 P0 P1 1k\n.ends\n")
        self.assertEqual(len(bench.gather(["lup_a"], self.folder, netlist, template)), 1)

        # a pin that is no port, and a port that has no pin
        netlist.write_text(".subckt lup_a P0 VCC\n.ends\n")
        with self.assertRaises(bench.Garbled):
            bench.gather(["lup_a"], self.folder, netlist, template)
        netlist.write_text(".subckt lup_a P0 P1 P2 VCC\n.ends\n")
        with self.assertRaises(bench.Garbled):
            bench.gather(["lup_a"], self.folder, netlist, template)
        netlist.write_text(".subckt lup_other P0 P1 VCC\n.ends\n")
        with self.assertRaises(bench.Garbled):
            bench.gather(["lup_a"], self.folder, netlist, template)

    def test_layout_of_the_library_is_read(self):
        drawn, skipped = bench.drawn_cells(ROOT / "signoff" / "lupeck.toml")
        self.assertIn("lup_term100", drawn)
        self.assertIn("lup_ecl_buf_x1", drawn)
        self.assertIn("lup_apd_buf_x1", skipped)


class AgreesWithLupgen(unittest.TestCase):

    def test_every_built_cell(self):
        cells = sorted(path.stem for path in (BUILD / "gds").glob("lup_*.gds"))
        if not cells:
            raise RuntimeError("no cell GDS under build/gds; run make first")
        with tempfile.TemporaryDirectory(prefix="lupeck_agree_") as folder:
            for cell in cells:
                with self.subTest(cell=cell):
                    lupgen_path = BUILD / "access" / ("%s.txt" % cell)
                    self.assertTrue(lupgen_path.exists(), "%s: lupgen wrote no %s" % (cell, lupgen_path))
                    ours = Path(folder) / ("%s.txt" % cell)
                    code, errors = run_main([BUILD / "gds" / ("%s.gds" % cell), "-o", ours])
                    self.assertEqual(code, 0, errors)
                    self.assertEqual(disagreements(cell, bench.read_report(lupgen_path)[1],
                                                   bench.read_report(ours)[1]), [])


def disagreements(cell, lupgen_pins, klayout_pins):
    lupgen = {(net, rectangle): points for net, rectangle, points in lupgen_pins}
    klayout = {(net, rectangle): points for net, rectangle, points in klayout_pins}
    found = []
    for key in sorted(set(lupgen) | set(klayout)):
        if lupgen.get(key) == klayout.get(key):
            continue
        counts = ["%d" % len(side[key]) if key in side else "no line" for side in (lupgen, klayout)]
        found.append("%s pin %s %s: lupgen %s, KLayout %s" % (cell, key[0], bench.micrometres(key[1]), *counts))
    return found


class Disagreements(unittest.TestCase):

    def test_equal_reports_agree(self):
        pins = [("A", (0, 0, 200, 400), ((100, 210),))]
        self.assertEqual(disagreements("lup_x", pins, list(pins)), [])

    def test_counts_differ_both_ways(self):
        one = [("A", (0, 0, 200, 900), ((100, 210),))]
        two = [("A", (0, 0, 200, 900), ((100, 210), (100, 630)))]
        self.assertEqual(disagreements("lup_x", one, two), ["lup_x pin A 0.000 0.000 0.200 0.900: lupgen 1, KLayout 2"])
        self.assertEqual(disagreements("lup_x", two, one), ["lup_x pin A 0.000 0.000 0.200 0.900: lupgen 2, KLayout 1"])

    def test_same_count_other_point_differs(self):
        one = [("A", (0, 0, 200, 900), ((100, 210),))]
        other = [("A", (0, 0, 200, 900), ((100, 630),))]
        self.assertEqual(len(disagreements("lup_x", one, other)), 1)

    def test_pin_on_one_side_only(self):
        one = [("A", (0, 0, 200, 900), ())]
        self.assertEqual(disagreements("lup_x", one, []), ["lup_x pin A 0.000 0.000 0.200 0.900: lupgen 0, KLayout no line"])
        self.assertEqual(disagreements("lup_x", [], one), ["lup_x pin A 0.000 0.000 0.200 0.900: lupgen no line, KLayout 0"])


if __name__ == "__main__":
    unittest.main()
