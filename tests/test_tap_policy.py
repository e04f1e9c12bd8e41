import contextlib
import io
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

from kit import ROOT, load, pdk_root


taps = load("klayout_tap_policy", ROOT / "klayout" / "tap_policy.py")

BUILD = ROOT / "build"
SCRIPT = ROOT / "klayout" / "tap_policy.py"

# SG13G2 layer map
ACTIV, PSD, CONT, TRANS, EMWIND = (1, 0), (14, 0), (6, 0), (26, 0), (33, 0)
METAL1, METAL1_TEXT, VIA1, METAL2, METAL2_TEXT = (8, 0), (8, 25), (19, 0), (10, 0), (10, 25)

# npn13G2 with Nx = 1, from the device origin
TIE_OUTER = (-3.15, -3.13, 3.15, 3.58)
TIE_INNER = (-2.65, -2.63, 2.65, 3.08)
SIDES = ("left", "right", "bottom", "top")


def nm(value):
    return int(round(value * 1000))


def spread(start, end, step=550):
    """Positions from start to end in nm, both included, evenly on the 5 nm grid and at most step apart."""
    count = -(-(end - start) // step)
    return [start + round((end - start) * index / count / 5) * 5 for index in range(count + 1)]


def centre_line(outer, inner):
    return tuple((a + b) // 2 for a, b in zip(outer, inner))


class Case:
    def __init__(self, name="lup_case", width=20.0):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.width = nm(width)
        self.box(METAL1, 0, -310, self.width, 310)
        self.label(METAL1_TEXT, "VSS", self.width // 2, 0)
        self.box(METAL1, 0, 10080 - 310, self.width, 10080 + 310)
        self.label(METAL1_TEXT, "VCC", self.width // 2, 10080)

    def box(self, layer, x1, y1, x2, y2, cell=None):
        (cell or self.top).shapes(self.layout.layer(*layer)).insert(db.Box(x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))

    def frame(self, layer, outer, inner):
        left, bottom, right, top = outer
        inner_left, inner_bottom, inner_right, inner_top = inner
        self.box(layer, left, bottom, right, inner_bottom)
        self.box(layer, left, inner_top, right, top)
        self.box(layer, left, inner_bottom, inner_left, inner_top)
        self.box(layer, inner_right, inner_bottom, right, inner_top)

    def hbt(self, device, x, y, rotation=0):
        """An npn13G2 cell with its bare substrate tie; returns the tie's outer and inner boxes in nm."""
        cell = self.layout.create_cell("%s_%s" % (self.name, device))
        ring = db.Polygon(db.Box(*map(nm, TIE_OUTER)))
        ring.insert_hole(db.Box(*map(nm, TIE_INNER)))
        cell.shapes(self.layout.layer(*ACTIV)).insert(ring)
        self.box(ACTIV, -925, 980, 925, 1280, cell)
        self.box(TRANS, -2450, -2430, 2450, 2880, cell)
        self.box(EMWIND, -35, -450, 35, 450, cell)
        self.box(PSD, -3350, -3330, 3350, 3780, cell)
        place = db.Trans(rotation // 90, False, nm(x), nm(y))
        self.top.insert(db.CellInstArray(cell.cell_index(), place))
        outer = db.Box(*map(nm, TIE_OUTER)).transformed(place)
        inner = db.Box(*map(nm, TIE_INNER)).transformed(place)
        return (outer.left, outer.bottom, outer.right, outer.top), (inner.left, inner.bottom, inner.right, inner.top)

    def ring(self, left, bottom, right, top, width=360):
        """A ring as lupgen draws it: four Activ rectangles in the top cell, with pSD 0.10 um around."""
        outer = (nm(left), nm(bottom), nm(right), nm(top))
        inner = (outer[0] + width, outer[1] + width, outer[2] - width, outer[3] - width)
        self.frame(ACTIV, outer, inner)
        self.frame(PSD, tuple(value + sign * 100 for value, sign in zip(outer, (-1, -1, 1, 1))),
                   tuple(value - sign * 100 for value, sign in zip(inner, (-1, -1, 1, 1))))
        return outer, inner

    def tap(self, outer, inner, positions=None, metal=260, across=0):
        """Contacts on the centre line, every side spread evenly unless positions gives its list, and the Metal1 ring."""
        left, bottom, right, top = centre_line(outer, inner)
        lines = {"left": (left, bottom, top), "right": (right, bottom, top),
                 "bottom": (bottom, left, right), "top": (top, left, right)}
        positions = positions or {}
        for side, (level, start, end) in lines.items():
            for position in positions.get(side, spread(start, end)):
                x, y = (level + across, position) if side in ("left", "right") else (position, level + across)
                self.box(CONT, x - 80, y - 80, x + 80, y + 80)
        if metal:
            half = metal // 2
            self.frame(METAL1, (left - half, bottom - half, right + half, top + half),
                       (left + half, bottom + half, right - half, top - half))
        return left, bottom, right, top

    def to_rail(self, x, y, rail=0):
        self.box(METAL1, x - 200, min(y, rail), x + 200, max(y, rail))

    def write(self, folder, name="case.gds"):
        path = Path(folder) / name
        self.layout.write(str(path))
        return path


class Policy(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        drc_path, _, lyp_path = taps.kit_paths(str(pdk_root()))
        cls.enclosure = taps.read_enclosure(drc_path)
        cls.layers = taps.layer_keys(lyp_path)
        cls.pitch = taps.read_pitch(ROOT / "cells" / "template.sym")

    def setUp(self):
        self.folder = Path(tempfile.mkdtemp(prefix="lupeck_taps_"))
        self.addCleanup(shutil.rmtree, self.folder)

    def check(self, case, pitch=None):
        return taps.check_cell(case.write(self.folder), pitch or self.pitch, self.enclosure, self.layers)

    def failures(self, case, pitch=None):
        return self.check(case, pitch)[2]

    def tied_hbt(self, positions=None, across=0, metal=260):
        """Q1 at (5.00, 4.80), its centre line 2.10 to 7.90 across and 1.92 to 8.13 up, strapped to VSS."""
        case = Case()
        outer, inner = case.hbt("Q1", 5.00, 4.80)
        left, bottom, right, top = case.tap(outer, inner, positions, metal=metal, across=across)
        case.to_rail(5000, bottom)
        return case

    def no_top_side(self, bottom=1920, top=8130):
        return {"top": [], "left": spread(bottom, top)[:-1], "right": spread(bottom, top)[:-1]}

    def bottom_with_gaps(self, *gaps):
        positions = [2100]
        for gap in gaps:
            positions.append(positions[-1] + gap)
        return positions + spread(positions[-1], 7900)[1:]

    def test_values_read_from_template_and_kit(self):
        self.assertEqual((self.pitch, self.enclosure), (600, 70))

    def test_tie_spread_evenly_passes(self):
        cell, summary, failures = self.check(self.tied_hbt())
        self.assertEqual((cell, failures), ("lup_case", []))
        self.assertTrue(summary.startswith("1 HBT and 0 rings pass"), summary)

    def test_gap_just_under_and_at_the_pitch_passes(self):
        for gap in (595, 600):
            with self.subTest(gap=gap):
                self.assertEqual(self.failures(self.tied_hbt({"bottom": self.bottom_with_gaps(gap)})), [])

    def test_gap_just_over_the_pitch_fails(self):
        failures = self.failures(self.tied_hbt({"bottom": self.bottom_with_gaps(605)}))
        self.assertEqual(failures, ["Q1 substrate tie, bottom side: contacts 0.605 um apart, over the tap pitch 0.60 um"])

    def test_largest_of_two_gaps_is_given(self):
        for gaps in ((800, 1000), (1000, 800)):
            with self.subTest(gaps=gaps):
                failures = self.failures(self.tied_hbt({"bottom": self.bottom_with_gaps(*gaps)}))
                self.assertEqual(failures, ["Q1 substrate tie, bottom side: contacts 1.00 um apart, over the tap pitch 0.60 um"])

    def test_side_without_contacts_fails(self):
        failures = self.failures(self.tied_hbt(self.no_top_side()))
        self.assertIn("Q1 substrate tie, top side: no contacts on its Activ", failures)
        self.assertIn("Q1 substrate tie, left side: no contact in the upper left corner", failures)
        self.assertIn("Q1 substrate tie, right side: no contact in the upper right corner", failures)
        self.assertEqual(len(failures), 3)

    def test_missing_corner_contact_fails(self):
        positions = {"left": spread(1920, 8130)[1:], "bottom": spread(2100, 7900)[1:]}
        failures = self.failures(self.tied_hbt(positions))
        self.assertEqual(sorted(failures), ["Q1 substrate tie, bottom side: no contact in the lower left corner",
                                            "Q1 substrate tie, left side: no contact in the lower left corner"])

    def test_contact_enclosure_at_the_limit(self):
        # The 0.50 um tie leaves 0.17 um of Activ beside a centred contact. A contact moved 0.10 um
        # across keeps Cnt_c (0.07 um); 0.105 um leaves 0.065 um, and such a contact is not on the side.
        # The Metal1 is as wide as the Activ here, so that it covers every shifted contact.
        self.assertEqual(self.failures(self.tied_hbt(across=100, metal=500)), [])
        failures = self.failures(self.tied_hbt(across=105, metal=500))
        self.assertEqual(failures, ["Q1 substrate tie, %s side: no contacts on its Activ" % side for side in SIDES])

    def test_contacts_without_metal_fail(self):
        case = Case()
        outer, inner = case.hbt("Q1", 5.00, 4.80)
        case.tap(outer, inner, metal=0)
        failures = self.failures(case)
        self.assertIn("Q1 substrate tie, bottom side: 12 of 12 contacts without Metal1 over them", failures)
        self.assertEqual(len(failures), 4)

    def test_unjoined_tie_fails(self):
        case = Case()
        outer, inner = case.hbt("Q1", 5.00, 4.80)
        case.tap(outer, inner)
        failures = self.failures(case)
        self.assertEqual(failures, ["Q1 substrate tie, %s side: Metal1 on a net without a label, not VSS" % side
                                    for side in SIDES])

    def test_ring_on_another_net_fails_naming_it(self):
        case = Case()
        outer, inner = case.ring(2.00, 2.00, 8.00, 7.00)
        left, bottom, right, top = case.tap(outer, inner)
        case.to_rail(5000, top, rail=10080)
        failures = self.failures(case)
        self.assertEqual(failures, ["ring at (2.00, 2.00), %s side: Metal1 on net VCC, not VSS" % side
                                    for side in SIDES])

    def test_contact_whose_net_cannot_be_traced_fails(self):
        """A net probe that finds nothing under a covered contact must fail the side, never pass it."""
        case = Case()
        outer, inner = case.ring(2.00, 2.00, 8.00, 7.00)
        left, bottom, right, top = case.tap(outer, inner)
        case.to_rail(5000, bottom, rail=0)
        original = taps.Nets.metal1_labels
        taps.Nets.metal1_labels = lambda nets, point: None
        try:
            failures = self.failures(case)
        finally:
            taps.Nets.metal1_labels = original
        self.assertEqual(len(failures), 4)
        for failure in failures:
            self.assertIn("contacts on Metal1 whose net could not be traced", failure)

    def test_ring_on_vss_through_metal2_passes(self):
        case = Case()
        outer, inner = case.ring(2.00, 2.00, 8.00, 7.00)
        left, bottom, right, top = case.tap(outer, inner)
        case.box(VIA1, 4905, top - 95, 5095, top + 95)
        case.box(METAL2, 4900, top - 150, 5100, 9500)
        case.label(METAL2_TEXT, "VSS", 5000, 9000)
        cell, summary, failures = self.check(case)
        self.assertEqual(failures, [])
        self.assertTrue(summary.startswith("0 HBTs and 1 ring pass"), summary)

        # the same ring without the via is on no labelled net
        case.top.shapes(case.layout.layer(*VIA1)).clear()
        self.assertEqual(len(self.failures(case)), 4)

    def test_neighbours_share_one_side(self):
        case = Case()
        first = case.hbt("Q1", 5.00, 4.80)
        second = case.hbt("Q2", 10.80, 4.80)
        self.assertEqual(first[0][2], second[0][0] + 500)
        left, bottom, right, top = case.tap(*first)
        case.tap(*second, positions={"left": []})
        case.to_rail(5000, bottom)
        cell, summary, failures = self.check(case)
        self.assertEqual(failures, [])
        self.assertTrue(summary.startswith("2 HBTs and 0 rings pass"), summary)

    def test_sides_are_named_in_the_cell(self):
        # Turned by 180 degrees the device's own bottom side is the cell's top side.
        case = Case()
        outer, inner = case.hbt("Q1", 5.00, 4.80, rotation=180)
        left, bottom, right, top = centre_line(outer, inner)
        self.assertEqual((bottom, top), (1470, 7680))
        case.tap(outer, inner, self.no_top_side(bottom, top))
        case.to_rail(5000, bottom)
        failures = self.failures(case)
        self.assertIn("Q1 substrate tie, top side: no contacts on its Activ", failures)
        self.assertEqual(len(failures), 3)

    def test_pitch_comes_from_the_template(self):
        template = self.folder / "template.sym"
        template.write_text("site lup_site 0.48 10.08\ntap ptap width 0.36 metal 0.26 pitch 0.80 psd 0.10 clear 0.50\nend\n")
        pitch = taps.read_pitch(template)
        self.assertEqual(pitch, 800)
        case = self.tied_hbt({"bottom": self.bottom_with_gaps(700)})
        self.assertEqual(self.failures(case, pitch), [])
        self.assertEqual(len(self.failures(case)), 1)

    def test_template_without_tap_fails(self):
        template = self.folder / "template.sym"
        template.write_text("site lup_site 0.48 10.08\nend\n")
        with self.assertRaises(taps.Refused) as caught:
            taps.read_pitch(template)
        self.assertIn("no tap statement", str(caught.exception))
        template.write_text("tap ptap width 0.36 metal 0.26 pitch 0,6 psd 0.10 clear 0.50\n")
        with self.assertRaises(taps.Refused) as caught:
            taps.read_pitch(template)
        self.assertIn("template.sym:1: the tap pitch must be a number", str(caught.exception))

    def test_hbt_without_its_ring_fails(self):
        case = Case()
        case.hbt("Q1", 5.00, 4.80)
        case.top.layout().cell("lup_case_Q1").shapes(case.layout.layer(*ACTIV)).clear()
        self.assertEqual(self.failures(case), ["Q1 substrate tie: no Activ ring around TRANS"])

    def test_ring_without_psd_fails(self):
        case = Case()
        outer, inner = case.ring(2.00, 2.00, 8.00, 7.00)
        left, bottom, right, top = case.tap(outer, inner)
        case.to_rail(5000, bottom)
        self.assertEqual(self.failures(case), [])
        case.top.shapes(case.layout.layer(*PSD)).clear()
        self.assertEqual(self.failures(case), ["ring at (2.00, 2.00): its Activ is not inside pSD"])

    def test_cell_without_hbt_or_ring_passes(self):
        cell, summary, failures = self.check(Case("lup_fill_case"))
        self.assertEqual((cell, summary, failures), ("lup_fill_case", "no HBT and no ring", []))

    def test_trans_outside_a_device_cell_fails(self):
        case = Case()
        case.box(TRANS, 2000, 2000, 6000, 7000)
        failures = self.failures(case)
        self.assertEqual(len(failures), 1)
        self.assertIn("TRANS at (2.00, 2.00) is drawn in the top cell", failures[0])

    def test_missing_gds_fails_with_its_name(self):
        path = self.folder / "absent.gds"
        with self.assertRaises(taps.Refused) as caught:
            taps.check_cell(path, self.pitch, self.enclosure, self.layers)
        self.assertIn(str(path), str(caught.exception))

    def test_garbled_gds_fails_with_its_name(self):
        whole = self.tied_hbt().write(self.folder, "whole.gds").read_bytes()
        cut = self.folder / "cut.gds"
        cut.write_bytes(whole[:len(whole) // 2])
        text = self.folder / "text.gds"
        text.write_text("no GDS stream\n")
        for path in (cut, text):
            with self.subTest(path=path.name):
                with self.assertRaises(taps.Refused) as caught:
                    taps.check_cell(path, self.pitch, self.enclosure, self.layers)
                self.assertIn("%s: cannot read the GDS" % path, str(caught.exception))

    def test_command_line(self):
        good = self.tied_hbt().write(self.folder, "good.gds")
        bad = self.tied_hbt({"bottom": self.bottom_with_gaps(605)}).write(self.folder, "bad.gds")
        done = subprocess.run([sys.executable, str(SCRIPT), str(good)], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertTrue(done.stdout.startswith("lup_case: 1 HBT and 0 rings pass"), done.stdout)

        done = subprocess.run([sys.executable, str(SCRIPT), str(bad), str(good), str(self.folder / "absent.gds")],
                              capture_output=True, text=True)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("lup_case: Q1 substrate tie, bottom side: contacts 0.605 um apart, over the tap pitch 0.60 um\n",
                      done.stderr)
        self.assertIn("absent.gds: no such GDS file", done.stderr)
        self.assertEqual(done.stdout.count("pass"), 1)


class BuiltCells(unittest.TestCase):

    def run_script(self, gds):
        if not gds.exists():
            raise RuntimeError("no %s; run make and make cases first" % gds)
        output, errors = io.StringIO(), io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(errors):
            code = taps.main([str(gds)])
        return code, output.getvalue(), errors.getvalue()

    def test_term100_passes(self):
        code, output, errors = self.run_script(BUILD / "gds" / "lup_term100.gds")
        self.assertEqual(code, 0, errors)
        self.assertTrue(output.startswith("lup_term100: 0 HBTs and 1 ring pass"), output)

    def test_route20_bare_ties_fail(self):
        code, output, errors = self.run_script(BUILD / "cases" / "lup_route20.gds")
        self.assertNotEqual(code, 0)
        self.assertEqual(output, "")
        self.assertIn("lup_route20: Q1 substrate tie, left side: no contacts on its Activ\n", errors)
        self.assertEqual(errors.count("no contacts on its Activ"), 40)


if __name__ == "__main__":
    unittest.main()
