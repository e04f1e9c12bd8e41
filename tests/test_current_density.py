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

        Q1 (C 1.0, B 0.01, E 1.01), R1 (1.0 on both heads), M1 (1.01 on D and S, gate zero), C1 (none).
        Net sums: OUT = Q1.C + R1.1 = 2.0 and is a pin, so its bound is 2.0; TAIL = Q1.E + M1.D = 2.02
        and is internal, so its bound is 1.01; IN = 0.01 on a pin.

        | item | current | capacity | ratio |
        |---|---|---|---|
        | contact Q1.C, 1.60 x 0.16 um Cont bar = 10 cuts | 1.0 | 3.0 | 0.3333 |
        | contact Q1.E, 4 Via1 cuts | 1.01 | 1.6 | 0.6313 |
        | contact M1.D and M1.S, 4 Cont cuts each | 1.01 | 1.2 | 0.8417 |
        | strap TAIL Metal1 1.20 um | 1.01 | 1.2 | 0.8417 |
        | strap OUT Metal2 1.20 um | 2.0 | 2.4 | 0.8333 |
        | via TAIL Metal1 to Metal3, 2 x 1 cuts, Via1 and Via2 at 0.4 mA | 1.01 | 0.8 | 1.2625 |
        | route IN, Metal1 0.21 um | 0.01 | 0.36 | 0.0278 |

        The figure is 1.01 / 0.8 = 1.2625, and the via is the one item over its limit.
        """
        code, out, err = run("hand.sym", CASES / "hand.txt")
        self.assertEqual(code, 0, err)
        self.assertAlmostEqual(figures(out)["current_density"], 1.2625, places=9)
        self.assertEqual(len(over_lines(err)), 1)
        self.assertIn("net TAIL via Via1 2 cuts, Metal1 to Metal3 (hand.sym:10) peak 1.01 mA, average 0.808 mA, "
                      "capacity 0.8 mA", over_lines(err)[0])

        layout = density.read_cell(CASES / "hand.sym", "t_density")
        devices = density.read_devices(CASES / "devices.json", "t_density")
        currents = density.read_currents(CASES / "hand.txt")
        straps = density.template_straps(CASES / "template.sym")
        items = density.held_items(layout, straps, devices, currents, (CASES / "hand.sym", "devices", "currents"))
        ratios = {item[1]: density.ratio(item) for item in items}
        expected = {"contact Q1.C Cont 10 cuts": 1.0 / 3.0, "contact Q1.E Via1 4 cuts": 1.01 / 1.6,
                    "contact M1.D Cont 4 cuts": 1.01 / 1.2, "strap Metal1 1.2 um": 1.01 / 1.2,
                    "strap Metal2 1.2 um": 2.0 / 2.4, "route Metal1 0.21 um": 0.01 / 0.36}
        for text, value in expected.items():
            with self.subTest(item=text):
                self.assertAlmostEqual(ratios[text], value, places=9)
        self.assertFalse(any(text.startswith("contact M1.G") or text.startswith("contact C1") for text in ratios))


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
                 ("no_cut.sym", CASES / "devices.json", "devices.json: no Cont under terminal 2 of R9")]
        for sym, devices, message in cases:
            with self.subTest(sym=sym, devices=devices.name):
                currents = CASES / ("no_cut.txt" if sym == "no_cut.sym" else "half.txt")
                code, out, err = run(sym, currents, devices)
                self.assertNotEqual(code, 0)
                self.assertIn(message, err)
                self.assertNotIn("current_density", figures(out))


class KitDevices(unittest.TestCase):
    def test_contact_rows_of_the_kit_pcells(self):
        """The rows that the check reads from the kit's own npn13G2 and rppd: the emitter plate's eight
        Via1 cuts, and the Cont bars of the collector (1.65 x 0.16 um), base (1.52 x 0.16 um) and
        resistor heads (0.36 x 0.16 um for w = 0.5 um)."""
        request = {"cell": "t_density", "devices": [{"name": "Q1", "pcell": "npn13G2", "params": {"Nx": "1"}},
                                                    {"name": "R1", "pcell": "rppd", "params": {"w": "0.5u", "l": "2u"}}]}
        with tempfile.TemporaryDirectory(prefix="lupeck_density_") as folder:
            request_path = Path(folder) / "request.json"
            json_path = Path(folder) / "devices.json"
            request_path.write_text(json.dumps(request))
            # the kit's PyCell library writes a fixed file in the temporary folder as it loads
            env = dict(os.environ, KLAYOUT_PATH=str(pdk_root() / KIT / "libs.tech" / "klayout"), TMPDIR=folder)
            done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "devices.py"),
                                   "-rd", "request=%s" % request_path, "-rd", "gds_out=%s" % (Path(folder) / "d.gds"),
                                   "-rd", "json_out=%s" % json_path], env=env, capture_output=True, text=True)
            self.assertEqual(done.returncode, 0, done.stdout + done.stderr)
            devices = density.read_devices(json_path, "t_density")
        rows = {(device, terminal): density.contact_rows(device, terminal, devices, "kit")
                for device, terminal in (("Q1", "C"), ("Q1", "B"), ("Q1", "E"), ("R1", "1"), ("R1", "2"))}
        expected = {("Q1", "C"): ("Cont", 1.65 * 0.16 / 0.0256), ("Q1", "B"): ("Cont", 1.52 * 0.16 / 0.0256),
                    ("Q1", "E"): ("Via1", 8), ("R1", "1"): ("Cont", 2.25), ("R1", "2"): ("Cont", 2.25)}
        for key, (cut, cuts) in expected.items():
            with self.subTest(terminal=key):
                self.assertEqual(len(rows[key]), 1)
                self.assertEqual(rows[key][0][0], cut)
                self.assertAlmostEqual(rows[key][0][1], cuts, places=6)


if __name__ == "__main__":
    unittest.main()
