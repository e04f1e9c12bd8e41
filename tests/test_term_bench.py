import unittest

from kit import ROOT, figures, models, run_ngspice

# SG13G2 Process Specification, section 2.8 (Rppd), target values
SHEET_OHM = 260.0
CONTACT_OHM_UM = 35.0


def drawn_resistors(netlist):
    sizes = {}
    for line in netlist.splitlines():
        words = line.split()
        if len(words) > 4 and words[0].upper().startswith("XR") and words[4] == "rppd":
            params = dict(word.split("=", 1) for word in words[5:] if "=" in word)
            sizes[words[0]] = (float(params["w"]) * 1e6, float(params["l"]) * 1e6)
    return sizes


def hand_rdiff(sizes):
    return sum(SHEET_OHM * length / width + 2 * CONTACT_OHM_UM / width for width, length in sizes.values())


def bench_deck(corner_lines, vdd, temp):
    bench = (ROOT / "benches" / "term.sp").read_text().splitlines()
    cell = (ROOT / "cells" / "lup_term100" / "lup_term100.spice").read_text()
    return "\n".join([bench[0], ".param vdd=%g" % vdd, ".temp %g" % temp] + corner_lines
                     + [cell] + bench[1:]) + "\n"


class TermBench(unittest.TestCase):

    def test_rdiff_matches_hand_calculation_at_tt(self):
        netlist = (ROOT / "cells" / "lup_term100" / "lup_term100.spice").read_text()
        sizes = drawn_resistors(netlist)
        self.assertEqual(sorted(sizes), ["XRA", "XRB"])
        hand = hand_rdiff(sizes)
        lines = [".lib %s res_typ" % (models() / "cornerRES.lib"),
                 ".lib %s cap_typ" % (models() / "cornerCAP.lib")]
        printed = figures(run_ngspice(bench_deck(lines, 3.3, 27)))
        self.assertIn("rdiff_ohm", printed)
        # 3 % is far inside a factor of 2 and still covers the model's 6 nm width bias
        self.assertAlmostEqual(printed["rdiff_ohm"], hand, delta=0.03 * hand)

    def test_hand_calculation_of_one_resistor(self):
        self.assertAlmostEqual(hand_rdiff({"XR": (5.0, 0.69)}), 260 * 0.138 + 14.0, places=6)

    def test_garbled_netlist_finds_no_resistor(self):
        self.assertEqual(drawn_resistors("XRA CT A VSS rpp w=5e-6 l=0.69e-6\n"), {})

    def test_missing_figure_is_not_a_zero(self):
        self.assertNotIn("rdiff_ohm", figures("rdiff_ohm = nan\nrdiff_ohm =\n"))


if __name__ == "__main__":
    unittest.main()
