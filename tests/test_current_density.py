import importlib.util
import json
import os
import shutil
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

from kit import KIT, ROOT, figures, pdk_root

SCRIPT = ROOT / "benches" / "current_density.py"
CASES = ROOT / "tests" / "cases" / "current_density"

spec = importlib.util.spec_from_file_location("bench_current_density", SCRIPT)
density = importlib.util.module_from_spec(spec)
spec.loader.exec_module(density)


def run(sym, currents=None, devices=CASES / "devices.json", environment=None):
    command = [sys.executable, str(SCRIPT), "t_density", "--sym", str(CASES / sym),
               "--template", str(CASES / "template.sym"), "--devices", str(devices)]
    if currents is not None:
        command += ["--currents", str(currents)]
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    env.update(environment or {})
    done = subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)
    return done.returncode, done.stdout, done.stderr


def over_lines(stderr):
    return [line for line in stderr.splitlines() if line.startswith("over: ")]


def held(sym, currents, contacts=False):
    """Items of a case from the functions that the script runs, by their line; with contacts, a list."""
    template = density.read_template(CASES / "template.sym")
    layout = density.read_cell(CASES / sym, "t_density", template)
    devices = density.read_devices(CASES / "devices.json", "t_density")
    items = density.held_items(layout, template, devices, density.read_currents(CASES / currents),
                               (CASES / sym, CASES / "devices.json", CASES / currents),
                               density.read_rules(str(pdk_root()), KIT))
    return items if contacts else {item[2]: item for item in items if not item[1].startswith("contact")}


def device_file(request, folder):
    """The device file that klayout/devices.py writes for a request, in folder."""
    request_path = Path(folder) / "request.json"
    json_path = Path(folder) / "devices.json"
    request_path.write_text(json.dumps(request))
    # the kit's PyCell library writes a fixed file in the temporary folder as it loads
    env = dict(os.environ, KLAYOUT_PATH=str(pdk_root() / KIT / "libs.tech" / "klayout"), TMPDIR=folder)
    done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "devices.py"),
                           "-rd", "request=%s" % request_path, "-rd", "gds_out=%s" % (Path(folder) / "d.gds"),
                           "-rd", "json_out=%s" % json_path], env=env, capture_output=True, text=True)
    if done.returncode != 0:
        raise RuntimeError("klayout/devices.py failed:\n" + done.stdout + done.stderr)
    return json_path


class Limits(unittest.TestCase):
    def test_wire_table(self):
        cases = [("Metal1", 0.16, 0.36), ("Metal1", 0.36, 0.36), ("Metal1", 0.50, 0.50),
                 ("Metal2", 0.20, 0.60), ("Metal2", 0.30, 0.60), ("Metal2", 0.40, 0.80),
                 ("Metal5", 0.25, 0.60), ("Metal5", 2.10, 4.20), ("TopMetal1", 1.64, 24.6)]
        for layer, width, capacity in cases:
            with self.subTest(layer=layer, width=width):
                self.assertAlmostEqual(density.wire_capacity(layer, width, "case"), capacity, places=9)

    def test_wire_outside_the_table_fails(self):
        for layer, width in (("Metal1", 0.15), ("Metal3", 0.19), ("TopMetal2", 3.0), ("Metal9", 1.0)):
            with self.subTest(layer=layer, width=width):
                with self.assertRaises(density.Unreadable):
                    density.wire_capacity(layer, width, "case")

    def test_via_stack_takes_its_least_level(self):
        cases = [("Metal1", "Metal2", 3, 1.2, "Via1"), ("Metal5", "TopMetal1", 2, 2.8, "TopVia1"),
                 ("Metal4", "TopMetal1", 1, 0.4, "Via4"), ("Metal1", "TopMetal1", 4, 1.6, "Via1")]
        for lower, upper, cuts, capacity, least in cases:
            with self.subTest(lower=lower, upper=upper):
                found = density.via_capacity(lower, upper, cuts, "case")
                self.assertAlmostEqual(found[0], capacity, places=9)
                self.assertEqual(found[1], least)

    def test_via_upside_down_or_off_the_table_fails(self):
        for lower, upper in (("Metal2", "Metal1"), ("Metal1", "Metal1"), ("TopMetal1", "TopMetal2")):
            with self.subTest(lower=lower, upper=upper):
                with self.assertRaises(density.Unreadable):
                    density.via_capacity(lower, upper, 1, "case")


class Items(unittest.TestCase):
    def test_strap_just_under_its_capacity(self):
        # net N is internal, so it is bounded by half of 2 x 0.799 mA against 0.8 mA on 0.40 um of Metal2
        code, out, err = run("strap.sym", CASES / "strap_under.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 0.799 / 0.8, places=5)
        self.assertEqual(over_lines(err), [])

    def test_strap_just_over_its_capacity(self):
        code, out, err = run("strap.sym", CASES / "strap_over.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 0.801 / 0.8, places=5)
        self.assertEqual(len(over_lines(err)), 1)
        self.assertIn("net N strap Metal2 0.4 um (strap.sym:8)", over_lines(err)[0])
        self.assertIn("peak 0.801 mA", over_lines(err)[0])
        self.assertIn("capacity 0.8 mA", over_lines(err)[0])

    def test_via_array_one_cut_short(self):
        # 1.0 mA needs three Via1 cuts of 0.4 mA
        code, out, err = run("via_full.sym", CASES / "one.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 1.0 / 1.2, places=5)
        self.assertEqual(over_lines(err), [])

        code, out, err = run("via_short.sym", CASES / "one.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 1.0 / 0.8, places=5)
        self.assertEqual(len(over_lines(err)), 1)
        self.assertIn("net N via Via1 2 cuts, Metal1 to Metal2 (via_short.sym:7)", over_lines(err)[0])

    def test_worst_of_two_nets_in_both_orders(self):
        # P at 0.72 mA and Q at 0.40 mA on equal straps, then swapped; statement order swapped as well
        for sym in ("worst_pq.sym", "worst_qp.sym"):
            for currents, worst, other in (("worst_p.txt", "P", "Q"), ("worst_q.txt", "Q", "P")):
                with self.subTest(sym=sym, currents=currents):
                    code, out, err = run(sym, CASES / currents)
                    self.assertEqual(code, 0, err)
                    self.assertAlmostEqual(figures(out)["current_density"], 0.72 / 0.8, places=5)
                    line = [line for line in err.splitlines() if line.startswith("worst: ")]
                    self.assertEqual(len(line), 1)
                    self.assertIn("net %s strap" % worst, line[0])
                    self.assertNotIn("net %s " % other, line[0])

    def test_port_net_carries_the_full_sum(self):
        # two 0.5 mA terminals: half the sum inside the cell, the full sum on a pin or a template strap net
        code, out, err = run("strap.sym", CASES / "half.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 0.5 / 0.8, places=5)
        for sym in ("port.sym", "port_template.sym"):
            with self.subTest(sym=sym):
                code, out, err = run(sym, CASES / "half.txt")
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures(out)["current_density"], 1.0 / 0.8, places=5)
                self.assertEqual(len(over_lines(err)), 1)

    def test_routed_net_held_to_the_narrowest_wire(self):
        code, out, err = run("route.sym", CASES / "route_at.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 1.0, places=9)
        self.assertEqual(over_lines(err), [])

        code, out, err = run("route.sym", CASES / "route_over.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 0.37 / 0.36, places=5)
        self.assertIn("net N route Metal1 0.21 um (route.sym:7)", over_lines(err)[0])

    def test_repeated_current_takes_the_largest_magnitude(self):
        # r1 is printed as 0.3, -0.79 and 0.5 mA
        code, out, err = run("strap.sym", CASES / "repeated.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 0.79 / 0.8, places=5)

    def test_hand_calculation(self):
        """hand.sym with hand.txt, peak currents in mA (averages are 0.8 of each):

        Q1 (C 1.0, B 0.01, E 1.01), R1 (1.0 on both heads), M1 (1.01 on D and S, gate zero, placed R180),
        C1 (none). TAIL joins M1.D to Q1.E through the 1.20 um Metal1 strap and then the via, so each is a
        bridge between 1.01 and 1.01 and carries 1.01. OUT joins Q1.C and R1.1, each through its own four
        Via1 cuts, to the 1.20 um Metal2 strap that also meets the pin: the strap is a bridge between 1.0,
        1.0 and the port's 2.0 and carries 2.0, and each via is a bridge between its own 1.0 and the rest
        (3.0) and carries 1.0. IN has two pieces, Q1.B and its pin, which the router joins: 0.01.

        | item | current | capacity | ratio |
        |---|---|---|---|
        | contact Q1.C, 1.60 x 0.16 um Cont bar = 10 cuts | 1.0 | 3.0 | 0.3333 |
        | contact Q1.E, 4 Via1 cuts | 1.01 | 1.6 | 0.6313 |
        | contact M1.D and M1.S, 4 Cont cuts each | 1.01 | 1.2 | 0.8417 |
        | strap TAIL Metal1 1.20 um | 1.01 | 1.2 | 0.8417 |
        | via TAIL Metal1 to Metal3, 2 x 1 cuts, Via1 and Via2 at 0.4 mA | 1.01 | 0.8 | 1.2625 |
        | via OUT Metal1 to Metal2 on Q1.C and on R1.1, 4 cuts each | 1.0 | 1.6 | 0.625 |
        | strap OUT Metal2 1.20 um | 2.0 | 2.4 | 0.8333 |
        | route IN, Metal1 0.21 um | 0.01 | 0.36 | 0.0278 |

        The figure is 1.01 / 0.8 = 1.2625, and the TAIL via is the one item over its limit.
        """
        code, out, err = run("hand.sym", CASES / "hand.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 1.2625, places=9)
        self.assertEqual(len(over_lines(err)), 1)
        self.assertIn("net TAIL via Via1 2 cuts, Metal1 to Metal3 (hand.sym:10) peak 1.01 mA, average 0.808 mA, "
                      "capacity 0.8 mA", over_lines(err)[0])

        items = held("hand.sym", "hand.txt", contacts=True)
        ratios = {(item[1], item[2]): density.ratio(item) for item in items}
        expected = {("contact Q1.C Cont 10 cuts", "hand.sym:4"): 1.0 / 3.0,
                    ("contact Q1.E Via1 4 cuts", "hand.sym:4"): 1.01 / 1.6,
                    ("contact M1.D Cont 4 cuts", "hand.sym:6"): 1.01 / 1.2,
                    ("strap Metal1 1.2 um", "hand.sym:9"): 1.01 / 1.2,
                    ("via Via1 2 cuts, Metal1 to Metal3", "hand.sym:10"): 1.01 / 0.8,
                    ("via Via1 4 cuts, Metal1 to Metal2", "hand.sym:11"): 1.0 / 1.6,
                    ("via Via1 4 cuts, Metal1 to Metal2", "hand.sym:12"): 1.0 / 1.6,
                    ("strap Metal2 1.2 um", "hand.sym:13"): 2.0 / 2.4,
                    ("route Metal1 0.21 um", "hand.sym:17"): 0.01 / 0.36}
        for key, value in expected.items():
            with self.subTest(item=key):
                self.assertAlmostEqual(ratios[key], value, places=9)
        self.assertFalse(any(text.startswith("contact M1.G") or text.startswith("contact C1") for text, _ in ratios))


class Bounds(unittest.TestCase):
    def assertBound(self, item, peak, average):
        self.assertAlmostEqual(item[4], peak, places=9, msg=item)
        self.assertAlmostEqual(item[5], average, places=9, msg=item)

    def test_stub_to_a_light_branch(self):
        # R1 1.0 and R2 1.01 on the main strap, R3 0.01 on a 0.2 um stub; the net sums to 2.02
        items = held("stub.sym", "stub.txt")
        self.assertBound(items["stub.sym:12"], 0.01, 0.01)
        self.assertBound(items["stub.sym:13"], 0.01, 0.01)
        self.assertBound(items["stub.sym:9"], 1.01, 0.81)
        code, out, err = run("stub.sym", CASES / "stub.txt")
        self.assertEqual(code, 0, err)
        self.assertEqual(over_lines(err), [])
        self.assertAlmostEqual(figures(out)["current_density"], 1.01 / 1.2, places=5)

    def test_piece_without_terminal_carries_nothing(self):
        items = held("idle.sym", "one.txt")
        self.assertBound(items["idle.sym:11"], 0.0, 0.0)
        self.assertBound(items["idle.sym:8"], 1.0, 0.9)

    def test_three_way_split(self):
        # the strap meets branches a, b, c: min((a + b + c) / 2, a + b + c - max) against 0.6 mA
        for currents, bound in (("split_small.txt", 0.5), ("split_small_swapped.txt", 0.5), ("split_even.txt", 0.8)):
            with self.subTest(currents=currents):
                items = held("split.sym", currents)
                self.assertBound(items["split.sym:9"], bound, bound)
                code, out, err = run("split.sym", CASES / currents)
                self.assertEqual(code, 0, err)
                self.assertAlmostEqual(figures(out)["current_density"], bound / 0.6, places=5)
                self.assertEqual(len(over_lines(err)), 1 if bound > 0.6 else 0)

    def test_peak_and_average_apart(self):
        # peaks 1.0, 0.3, 0.3 give 0.6; averages 0.2, 0.3, 0.6 give 0.5, where the largest branch is another one
        items = held("split.sym", "split_apart.txt")
        self.assertBound(items["split.sym:9"], 0.6, 0.5)
        code, out, err = run("split.sym", CASES / "split_apart.txt")
        self.assertEqual(code, 0, err)
        self.assertIn("net N strap Metal2 0.3 um (split.sym:9) peak 0.6 mA, average 0.5 mA, capacity 0.6 mA", err)
        self.assertAlmostEqual(figures(out)["current_density"], 1.0, places=9)

    def test_doubled_strap_falls_back_to_the_piece(self):
        # each of two parallel straps may carry all of R1's 1.0 mA, half the piece's 2.0, not nothing
        items = held("doubled.sym", "one.txt")
        self.assertBound(items["doubled.sym:10"], 1.0, 0.9)
        self.assertBound(items["doubled.sym:11"], 1.0, 0.9)
        code, out, err = run("doubled.sym", CASES / "one.txt")
        self.assertEqual(code, 0, err)
        self.assertEqual(len(over_lines(err)), 2)
        self.assertAlmostEqual(figures(out)["current_density"], 1.0 / 0.6, places=5)

    def test_loop_behind_one_node_is_held_to_what_enters_it(self):
        # heavy terminals H1 and H2 (1.0 each) meet at node 1; a light one (0.1) hangs behind two parallel
        # shapes 2 and 3 that join nodes 1 and 4: the parallel shapes carry 0.1, not half the piece (1.05)
        rect = (0, 0, 10, 10)
        parts = [(("H1", "1"), [("Metal1", (0, 0, 10, 10))]), (("H2", "1"), [("Metal1", (0, 0, 10, 10))]),
                 (("L", "1"), [("Metal2", (100, 0, 110, 10))])]
        items = [("one", [("Metal1", rect), ("Metal2", rect)]),
                 ("two", [("Metal2", (0, 0, 100, 4))]), ("three", [("Metal2", (0, 6, 100, 10))]),
                 ("four", [("Metal2", (95, 0, 105, 10))])]
        net = density.Net(None, parts, items, False)
        currents = {("H1", "1"): (1.0, 1.0), ("H2", "1"): (1.0, 1.0), ("L", "1"): (0.1, 0.1)}
        blocks = net.blocks()
        found = {net.items[node]: density.item_bound(net, node, blocks, currents)
                 for node in range(len(net.items)) if net.items[node]}
        for name in ("two", "three", "four"):
            with self.subTest(item=name):
                self.assertAlmostEqual(found[name][0], 0.1, places=9)
        self.assertAlmostEqual(found["one"][0], 1.05, places=9)

    def test_tap_to_a_template_strap(self):
        # each tap carries its own resistor's current, not the 1.2 mA that the VEE port may carry
        for currents, left, right in (("tap_heavy_left.txt", 1.0, 0.2), ("tap_heavy_right.txt", 0.2, 1.0)):
            with self.subTest(currents=currents):
                items = held("tap.sym", currents)
                for line, bound in ((8, left), (9, left), (10, left), (11, right), (12, right), (13, right)):
                    self.assertBound(items["tap.sym:%d" % line], bound, bound)

    def test_parallel_taps_held_to_their_terminal(self):
        # three taps from R1 (0.5) to the VEE strap, whose port may carry 1.5 with R2's 1.0
        items = held("taps.sym", "taps.txt")
        for line in range(8, 17):
            with self.subTest(line=line):
                self.assertBound(items["taps.sym:%d" % line], 0.5, 0.5)
        for line in range(17, 20):
            with self.subTest(line=line):
                self.assertBound(items["taps.sym:%d" % line], 1.0, 1.0)

    def test_port_on_either_side_of_a_bridge(self):
        # R1 0.3 and R2 0.5: the strap carries the current of the side without the pin
        for sym, bound in (("port_left.sym", 0.5), ("port_right.sym", 0.3)):
            with self.subTest(sym=sym):
                items = held(sym, "port_side.txt")
                self.assertBound(items["%s:8" % sym], bound, bound)

    def test_routed_net_takes_the_bound_of_its_pieces(self):
        # R1 1.0 and R2 1.01 drawn in one piece, R3 0.01 in another that the router joins to it
        items = held("routed.sym", "stub.txt")
        self.assertBound(items["routed.sym:15"], 0.01, 0.01)
        self.assertBound(items["routed.sym:9"], 1.01, 0.81)
        self.assertBound(items["routed.sym:12"], 0.01, 0.01)
        self.assertBound(items["routed.sym:13"], 0.01, 0.01)


class Geometry(unittest.TestCase):
    def setUp(self):
        self.template = density.read_template(CASES / "template.sym")
        self.rules = density.read_rules(str(pdk_root()), KIT)

    def test_coordinate_forms(self):
        cases = [("1.44", "x", 1440), ("-0.5", "x", -500), ("s3", "x", 1440), ("c2", "x", 1200),
                 ("r18", "y", 7770), ("r10+0.05", "y", 4460), ("c2-0.10", "x", 1100), ("s0+.005", "x", 5),
                 ("2.50-1", "y", 1500)]
        for word, axis, value in cases:
            with self.subTest(word=word):
                self.assertEqual(density.coordinate(word, axis, self.template, "case"), value)

    def test_garbled_coordinate_fails(self):
        for word, axis in (("r3", "x"), ("c2", "y"), ("1.0001", "x"), ("c2+", "x"), ("c2+x", "x"),
                           ("s", "x"), ("1e3", "x"), ("", "x"), ("r10+-1", "y")):
            with self.subTest(word=word, axis=axis):
                with self.assertRaises(density.Unreadable):
                    density.coordinate(word, axis, self.template, "case")

    def test_strap_corners(self):
        # flush ends, and the inner corner filled by half the width on both segments
        strap = {"points": [(1000, 1000), (3000, 1000), (3000, 2000)], "width": 400}
        self.assertEqual(density.strap_rects(strap, "case"), [(1000, 800, 3200, 1200), (2800, 800, 3200, 2000)])
        strap = {"points": [(3000, 2000), (3000, 1000), (1000, 1000)], "width": 300}
        self.assertEqual(density.strap_rects(strap, "case"), [(2850, 850, 3150, 2000), (1000, 850, 3150, 1150)])

    def test_via_array_extents(self):
        def shapes(lower, upper, columns, rows, pitch=None):
            via = {"lower": lower, "upper": upper, "at": (1000, 2000), "columns": columns, "rows": rows, "pitch": pitch}
            return density.stack_shapes(density.cut_boxes(via, self.rules, "case"))
        # 0.19 um cuts at 0.41 um; over three by three the array space 0.29 um gives 0.48 um
        self.assertEqual(shapes("Metal1", "Metal2", 3, 1),
                         [("Metal1", (905, 1905, 1915, 2095)), ("Metal2", (905, 1905, 1915, 2095))])
        self.assertEqual(shapes("Metal2", "Metal3", 4, 4)[0], ("Metal2", (905, 1905, 2535, 3535)))
        self.assertEqual(shapes("Metal1", "Metal2", 2, 2, (500, 600))[0], ("Metal1", (905, 1905, 1595, 2695)))
        # a stack's middle metal takes both levels, and TopVia1 is 0.42 um
        stack = shapes("Metal4", "TopMetal1", 1, 1)
        self.assertEqual([layer for layer, _ in stack], ["Metal4", "Metal5", "TopMetal1"])
        self.assertEqual(stack[1][1], (790, 1790, 1210, 2210))

    def test_orientations(self):
        # a head of 1.7 x 0.3 um at (0, 2.0) in the PCell, placed at (5.0, 4.0)
        head = [0, 2000, 1700, 2000, 1700, 2300, 0, 2300]
        cases = {"R0": (5000, 6000, 6700, 6300), "R90": (2700, 4000, 3000, 5700),
                 "R180": (3300, 1700, 5000, 2000), "R270": (7000, 2300, 7300, 4000),
                 "MX": (5000, 1700, 6700, 2000), "MY": (3300, 6000, 5000, 6300)}
        for orient, expected in cases.items():
            with self.subTest(orient=orient):
                self.assertEqual(density.rectangles(density.placed(head, orient, (5000, 4000))), [expected])

    def test_polygon_cut_into_rectangles(self):
        ell = [0, 0, 300, 0, 300, 100, 100, 100, 100, 400, 0, 400]
        self.assertEqual(density.rectangles(ell), [(0, 0, 300, 100), (0, 100, 100, 400)])
        with self.assertRaises(ValueError):
            density.rectangles([0, 0, 300, 100, 0, 100])

    def test_rail_via_pads(self):
        """The row template's VCC rail vias, against the Cell template note: a stack on every fourth
        Metal2 track from track 2 where it keeps the margins, none under four sites, and a Metal2 pad
        0.29 um wide and 0.50 um tall that reaches down from 0.105 um under the top edge."""
        template = density.read_template(ROOT / "cells" / "template.sym")
        for sites, tracks in ((1, []), (2, []), (4, [2]), (8, [2, 6]), (12, [2, 6, 10])):
            with self.subTest(sites=sites):
                found = density.rail_vias(template, sites * 480, {}, self.rules).get("VCC", [])
                pads = [rect for layer, rect in found if layer == "Metal2" and rect[3] - rect[1] > 300]
                self.assertEqual(pads, [(240 + 480 * n - 145, 9475, 240 + 480 * n + 145, 9975) for n in tracks])


class Inputs(unittest.TestCase):
    def test_currents_default_to_the_run_log(self):
        with tempfile.TemporaryDirectory(prefix="lupeck_density_") as folder:
            shutil.copy(CASES / "half.txt", Path(folder) / "run.log")
            code, out, err = run("strap.sym", environment={"SIGNOFF_DIR": folder})
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 0.5 / 0.8, places=5)

    def test_no_current_file_fails(self):
        code, out, err = run("strap.sym")
        self.assertNotEqual(code, 0)
        self.assertIn("SIGNOFF_DIR", err)
        self.assertNotIn("current_density", figures(out))

        with tempfile.TemporaryDirectory(prefix="lupeck_density_") as folder:
            code, out, err = run("strap.sym", environment={"SIGNOFF_DIR": folder})
        self.assertNotEqual(code, 0)
        self.assertIn("run.log", err)
        self.assertNotIn("current_density", figures(out))

    def test_garbled_current_line_fails(self):
        for name, line in (("garbled.txt", ":9:"), ("garbled_name.txt", ":10:")):
            with self.subTest(name=name):
                code, out, err = run("strap.sym", CASES / name)
                self.assertNotEqual(code, 0)
                self.assertIn(name + line, err)
                self.assertNotIn("current_density", figures(out))

    def test_log_without_currents_fails(self):
        code, out, err = run("strap.sym", CASES / "template.sym")
        self.assertNotEqual(code, 0)
        self.assertIn("no iterm_ line", err)

    def test_terminal_without_current_fails(self):
        code, out, err = run("strap.sym", CASES / "missing.txt")
        self.assertNotEqual(code, 0)
        self.assertIn("missing.txt: no iterm_r2_avg_ma for terminal 1 of R2", err)
        self.assertNotIn("current_density", figures(out))

    def test_unreadable_layout_fails(self):
        cases = [("absent.sym", CASES / "devices.json", "absent.sym"),
                 ("truncated.sym", CASES / "devices.json", "truncated.sym"),
                 ("layer.sym", CASES / "devices.json", "layer.sym:7: layer Metal9"),
                 ("strap.sym", CASES / "absent.json", "absent.json"),
                 ("strap.sym", CASES / "half.txt", "half.txt: not JSON"),
                 ("no_cut.sym", CASES / "devices.json", "devices.json: no Cont under terminal 2 of R9"),
                 ("apart.sym", CASES / "devices.json", "apart.sym: net N falls apart into 2 pieces"),
                 ("orient.sym", CASES / "devices.json", "orient.sym:4: the orientation 'R45'"),
                 ("point.sym", CASES / "devices.json", "point.sym:7: the coordinate 'c8+x' is garbled")]
        for sym, devices, message in cases:
            with self.subTest(sym=sym, devices=devices.name):
                currents = CASES / ("no_cut.txt" if sym == "no_cut.sym" else "half.txt")
                code, out, err = run(sym, currents, devices)
                self.assertNotEqual(code, 0)
                self.assertIn(message, err)
                self.assertNotIn("current_density", figures(out))


    def test_no_kit_rules_fails(self):
        for environment, message in (({"PDK_ROOT": ""}, "PDK_ROOT is not set"),
                                     ({"PDK_ROOT": str(CASES)}, "cannot read the rule table")):
            with self.subTest(environment=environment):
                code, out, err = run("strap.sym", CASES / "half.txt", environment=environment)
                self.assertNotEqual(code, 0)
                self.assertIn(message, err)
                self.assertNotIn("current_density", figures(out))

    def test_slanted_device_polygon_fails(self):
        data = json.loads((CASES / "devices.json").read_text())
        data["devices"][0]["terminals"]["1"][0]["polygons"] = [[0, 0, 1700, 0, 0, 300]]
        with tempfile.TemporaryDirectory(prefix="lupeck_density_") as folder:
            path = Path(folder) / "devices.json"
            path.write_text(json.dumps(data))
            code, out, err = run("strap.sym", CASES / "half.txt", path)
        self.assertNotEqual(code, 0)
        self.assertIn("a polygon is not Manhattan", err)
        self.assertNotIn("current_density", figures(out))


class KitDevices(unittest.TestCase):
    def test_contact_rows_of_the_kit_pcells(self):
        """The rows that the check reads from the kit's own npn13G2 and rppd: the emitter plate's eight
        Via1 cuts, and the Cont bars of the collector (1.65 x 0.16 um), base (1.52 x 0.16 um) and
        resistor heads (0.36 x 0.16 um for w = 0.5 um)."""
        request = {"cell": "t_density", "devices": [{"name": "Q1", "pcell": "npn13G2", "params": {"Nx": "1"}},
                                                    {"name": "R1", "pcell": "rppd", "params": {"w": "0.5u", "l": "2u"}}]}
        with tempfile.TemporaryDirectory(prefix="lupeck_density_") as folder:
            devices = density.read_devices(device_file(request, folder), "t_density")
        rows = {(device, terminal): density.contact_rows(device, terminal, devices, "kit")
                for device, terminal in (("Q1", "C"), ("Q1", "B"), ("Q1", "E"), ("R1", "1"), ("R1", "2"))}
        expected = {("Q1", "C"): ("Cont", 1.65 * 0.16 / 0.0256), ("Q1", "B"): ("Cont", 1.52 * 0.16 / 0.0256),
                    ("Q1", "E"): ("Via1", 8), ("R1", "1"): ("Cont", 2.25), ("R1", "2"): ("Cont", 2.25)}
        for key, (cut, cuts) in expected.items():
            with self.subTest(terminal=key):
                self.assertEqual(len(rows[key]), 1)
                self.assertEqual(rows[key][0][0], cut)
                self.assertAlmostEqual(rows[key][0][1], cuts, places=6)


    def test_centre_tap_of_lup_term100(self):
        """lup_term100 as drawn, with RA and RB at 3 mA and RH at 5 uA: CT's 4.96 um block carries
        3.0025 mA (half of 6.005), and its route, Metal2 strap and Via2 to C1 only RH's current."""
        request = {"cell": "lup_term100", "devices": [
            {"name": "RB", "pcell": "rppd", "params": {"w": "5u", "l": "0.67u"}},
            {"name": "RA", "pcell": "rppd", "params": {"w": "5u", "l": "0.67u"}},
            {"name": "RH", "pcell": "rhigh", "params": {"w": "0.5u", "l": "3u"}},
            {"name": "C1", "pcell": "cmim", "params": {"w": "11.1u", "l": "7.7u"}}]}
        sym = ROOT / "cells" / "lup_term100" / "lup_term100.sym"
        with tempfile.TemporaryDirectory(prefix="lupeck_density_") as folder:
            json_path = device_file(request, folder)
            command = [sys.executable, str(SCRIPT), "lup_term100", "--sym", str(sym), "--devices", str(json_path),
                       "--currents", str(CASES / "term100.txt")]
            done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
            template = density.read_template(ROOT / "cells" / "template.sym")
            layout = density.read_cell(sym, "lup_term100", template)
            items = density.held_items(layout, template, density.read_devices(json_path, "lup_term100"),
                                       density.read_currents(CASES / "term100.txt"), (sym, json_path, "currents"),
                                       density.read_rules(str(pdk_root()), KIT))
        self.assertEqual(done.returncode, 0, done.stderr)
        self.assertEqual(over_lines(done.stderr), [])
        found = {item[2]: item[4] for item in items if not item[1].startswith("contact")}
        expected = {"lup_term100.sym:18": 3.0025, "lup_term100.sym:19": 0.005, "lup_term100.sym:20": 0.005,
                    "lup_term100.sym:29": 0.005}
        for where, peak in expected.items():
            with self.subTest(item=where):
                self.assertAlmostEqual(found[where], peak, places=9)


if __name__ == "__main__":
    unittest.main()
