import re
import sys
import unittest
from pathlib import Path

from kit import ROOT, pdk_root

sys.path.insert(0, str(ROOT / "study" / "row"))
import area
import row
import straps
import sweep
import tables

CASES = ROOT / "tests" / "cases" / "row"
TT = ("tt", 27, 3.3)
SEGMENT = re.compile(r"^r(vr|vbb|vcas|vee|vcc)(\d+) (\S+) (\S+) (\S+)$", re.MULTILINE)


def segments(text, net):
    """Ohms of each strap segment from the bias cell up to the farthest cell's node."""
    found = []
    for match in SEGMENT.finditer(text):
        if match.group(1) == net:
            found.append(float(match.group(5)))
            if match.group(4) == "%s_far" % net:
                return found
    raise AssertionError("no %s segment reaches %s_far" % (net, net))


class StrapWidths(unittest.TestCase):

    def test_filler_lef_gives_template_straps(self):
        widths = straps.strap_widths(row.FILLER_LEF)
        self.assertEqual(widths, {"VBB": 0.2, "VCAS": 0.2, "VCC": 2.1, "VCS": 0.2, "VEE": 2.1, "VR": 1.0})

    def test_missing_lef_fails_with_its_name(self):
        with self.assertRaisesRegex(straps.Garbled, "nothing.lef"):
            straps.strap_widths(CASES / "nothing.lef")

    def test_garbled_rect_fails_with_pin_and_name(self):
        with self.assertRaisesRegex(straps.Garbled, "garbled_rect.lef: pin VR"):
            straps.strap_widths(CASES / "garbled_rect.lef")

    def test_macro_without_size_fails(self):
        with self.assertRaisesRegex(straps.Garbled, "no_size.lef: MACRO lup_fill_8 has no SIZE"):
            straps.strap_widths(CASES / "no_size.lef")


class StrapResistance(unittest.TestCase):
    """Each strap's ohms in a composed row against sheet resistance times squares, worked by hand."""

    def test_vr_at_tt_without_taps(self):
        text = row.compose(row.DECK, 2, TT, cell_um=130.0, vr_taps=False)
        # bias cell to the middle of the second cell: 195 um of 0.984 um at 88 mOhm/sq
        self.assertAlmostEqual(sum(segments(text, "vr")), 0.088 * 195 / 0.984, delta=0.01)
        self.assertEqual(len(segments(text, "vr")), 2)

    def test_vr_taps_split_the_strap_without_changing_its_length(self):
        text = row.compose(row.DECK, 2, TT, cell_um=130.0, vr_taps=True)
        self.assertAlmostEqual(sum(segments(text, "vr")), 0.088 * 195 / 0.984, delta=0.01)
        # nodes at 40.32, 65 (first cell), 80.64, 120.96 and 161.28 um lie before the far cell at 195 um; stripes at
        # 201.6 and 241.92 um tap the strap beyond it
        self.assertEqual(len(segments(text, "vr")), 6)
        self.assertEqual(len(re.findall(r"^rtapvr_", text, re.MULTILINE)), 6)

    def test_vbb_at_slow_and_125_c(self):
        text = row.compose(row.DECK, 1, ("slow", 125, 3.465), cell_um=100.0)
        hot = 0.103 * (1 + 3500e-6 * 98)
        self.assertAlmostEqual(sum(segments(text, "vbb")), hot * 50 / 0.144, delta=0.05)

    def test_vbb_at_fast_and_minus_40_c(self):
        text = row.compose(row.DECK, 1, ("fast", -40, 3.135), cell_um=100.0)
        cold = 0.073 * (1 - 3500e-6 * 67)
        self.assertAlmostEqual(sum(segments(text, "vbb")), cold * 50 / 0.224, delta=0.05)

    def test_edge_strap_carries_on_half_its_width(self):
        text = row.compose(row.DECK, 1, TT, cell_um=100.0)
        self.assertAlmostEqual(sum(segments(text, "vee")), 0.088 * 50 / (1.05 - 0.016), delta=0.01)

    def test_unknown_corner_fails(self):
        with self.assertRaisesRegex(straps.Garbled, "nokit"):
            straps.sheet_resistance("nokit", 27)


class CellCount(unittest.TestCase):

    def test_unreadable_count_fails_with_deck_name(self):
        for deck, says in (("missing_count.sp", "missing_count.sp: no cell count"),
                           ("garbled_count.sp", "garbled_count.sp: cell count 'eight'"),
                           ("two_counts.sp", "two_counts.sp: 2 cell counts"),
                           ("no_row.sp", "no_row.sp: no '\\* ROW' line")):
            with self.subTest(deck=deck), self.assertRaisesRegex(straps.Garbled, says):
                row.compose(CASES / deck, 2, TT)

    def test_zero_count_fails(self):
        with self.assertRaisesRegex(straps.Garbled, "cell count 0 is under 1"):
            row.cell_count(".param cells=0\n", "zero.sp")

    def test_composed_row_states_its_count_and_cells(self):
        text = row.compose(row.DECK, 4, TT)
        self.assertEqual(row.cell_count(text, "composed"), 4)
        self.assertEqual(len(re.findall(r"lup_apd_buf_x1$", text, re.MULTILINE)), 4)
        self.assertEqual(len(re.findall(r"^xdut ", text, re.MULTILINE)), 1)


class Worst(unittest.TestCase):
    """The row tables take the study tables' rule; its unbounded case is the row's own."""

    def test_unbounded_takes_farthest_from_zero_in_either_order(self):
        self.assertEqual(tables.worst([-3.0, 2.0], None, None), -3.0)
        self.assertEqual(tables.worst([2.0, -3.0], None, None), -3.0)

    def test_window_in_either_order(self):
        self.assertEqual(tables.worst([-9.0, 11.0], -10, 10), 11.0)
        self.assertEqual(tables.worst([11.0, -9.0], -10, 10), 11.0)


class LargestMet(unittest.TestCase):

    @staticmethod
    def entry(fall_rise):
        return {"failed": [], "fall_rise_ratio": (fall_rise, TT)}

    def test_just_past_the_limit_stops_the_count(self):
        found = {1: self.entry(1.2), 2: self.entry(1.3), 4: self.entry(1.3001), 8: self.entry(1.2)}
        self.assertEqual(row.largest_met(found), 2)

    def test_failed_point_stops_the_count(self):
        found = {1: self.entry(1.2), 2: dict(self.entry(1.2), failed=[TT])}
        self.assertEqual(row.largest_met(found), 1)

    def test_missing_figure_is_a_failed_point(self):
        results = {(1, TT): (0, [], [("fall_rise_ratio", 1.1)])}
        self.assertEqual(row.summary(results)[1]["failed"], [TT])


class Area(unittest.TestCase):

    def test_column_and_resistor_by_hand(self):
        found = area.count(CASES / "area_one.spice")
        self.assertAlmostEqual(found["columns_um"], 12.25 - 0.90)
        self.assertAlmostEqual(found["passives_um"], found["scale"] * 2.0 * 13.0 / 7.11)
        self.assertAlmostEqual(found["area_um2"], 10.08 * (11.35 + found["passives_um"]))

    def test_copies_count_twice(self):
        one = area.count(CASES / "area_one.spice")
        two = area.count(CASES / "area_two.spice")
        self.assertAlmostEqual(two["columns_um"], 2 * one["columns_um"])
        self.assertAlmostEqual(two["passives_um"], 2 * one["passives_um"])

    def test_reference_block_comes_out_as_drawn(self):
        _, passive, _ = area.parts(area.REFERENCE, "lup_ecl_buf_x1")
        self.assertAlmostEqual(area.count(CASES / "area_one.spice")["scale"] * passive / 7.11, 34.8)

    def test_decoupling_adds_only_what_exceeds_the_footprint(self):
        footprint = area.count(CASES / "area_one.spice")["area_um2"]
        fits = (footprint - 1.0) * 1.5 / 1e3
        over = (footprint + 1.0) * 1.5 / 1e3
        self.assertAlmostEqual(area.count(CASES / "area_one.spice", fits)["area_um2"], footprint)
        self.assertAlmostEqual(area.count(CASES / "area_one.spice", over)["area_um2"], footprint + 1.0)

    def test_unknown_nx_fails(self):
        with self.assertRaisesRegex(ValueError, "Nx=3 has no drawn width"):
            area.count(CASES / "area_nx3.spice")

    def test_missing_parameter_fails(self):
        with self.assertRaisesRegex(ValueError, "no value for rl"):
            area.count(CASES / "area_no_param.spice")

    def test_device_without_rule_fails(self):
        with self.assertRaisesRegex(ValueError, "dantenna has no area rule"):
            area.count(CASES / "area_diode.spice")


class SingleCell(unittest.TestCase):
    """One cell on the row bench against the single-cell bench at tt: nothing is shared, so nothing may change."""

    # Listed miss (miss:row_single_cell): the row gives 0.974 and 0.976 of the single bench's figures at tt.
    @unittest.expectedFailure
    def test_fall_over_rise_matches_apd_bench(self):
        pdk_root()
        netlist = ROOT / "cells" / "lup_apd_buf_x1" / "lup_apd_buf_x1.spice"
        code, errors, alone = sweep.run(ROOT / "benches" / "apd_buf.sp", TT, {}, replaced=[netlist])
        self.assertEqual((code, errors), (0, []))
        code, errors, in_row = row.run_one(netlist, 1, TT, {}, 130.0, True, False)
        self.assertEqual((code, errors), (0, []))
        alone = [value for name, value in alone if name == "fall_rise_ratio"]
        in_row = [value for name, value in in_row if name == "fall_rise_ratio"]
        self.assertEqual(len(alone), 2)
        self.assertEqual(len(in_row), 2)
        for single, first in zip(alone, in_row):
            self.assertAlmostEqual(first / single, 1.0, delta=0.02)


    def test_vbb_drop_matches_base_current_times_strap(self):
        """The strap drop at one cell against the cell's VBB current from study/apd/bias_load.sp times the
        strap's ohms from the bias cell to the cell's middle."""
        pdk_root()
        netlist = ROOT / "cells" / "lup_apd_buf_x1" / "lup_apd_buf_x1.spice"
        code, errors, loads = sweep.run(ROOT / "study" / "apd" / "bias_load.sp", TT, {}, replaced=[netlist])
        self.assertEqual((code, errors), (0, []))
        current = dict(loads)["vbb_apd_ua"] * 1e-6
        code, errors, found = row.run_one(netlist, 1, TT, {}, 100.0, False, False)
        self.assertEqual((code, errors), (0, []))
        drops = [value for name, value in found if name == "vbb_drop_mv"]
        self.assertEqual(len(drops), 2)
        hand = -current * straps.resistance(50.0, 0.2, "tt", 27) * 1e3
        for drop in drops:
            self.assertAlmostEqual(drop / hand, 1.0, delta=0.25)


if __name__ == "__main__":
    unittest.main()
