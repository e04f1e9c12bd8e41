import re
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from math import log
from pathlib import Path

from kit import ROOT, figures, models, run_ngspice

sys.path.insert(0, str(ROOT / "study" / "apd"))
import sweep

BENCHES = ROOT / "benches"
CASES = ROOT / "tests" / "cases" / "benches"

# benches whose device-voltage loops and delay lines are run here
MEASURING_BENCHES = ("ecl_buf.sp", "apd_buf.sp")
# the row deck carries a copy of the device-voltage loops, so it runs the same cases
LOOP_BENCHES = MEASURING_BENCHES + ("../study/row/row.sp",)
# benches whose cell may hold an isolated p-well
JUNCTION_BENCHES = ("apd_buf.sp", "../study/row/row.sp")

LISTED_BENCHES = ("ecl_buf.sp", "apd_buf.sp")

# FIRST AND LAST LINES OF THE BLOCKS UNDER TEST
VCE_LOOP = ("let vce = vecmax(v($vce_c[1]) - v($vce_e[1]))", 'echo "vce_max_v = $&vce"')
STRESS_LOOP = ("let stress = vecmax(abs(v($mos_d[1]) - v($mos_s[1])))/1.32", 'echo "mos_stress = $&stress"')
JUNCTION_LOOP = ("if $?iso_p", 'echo "iso_forward_v = $&junction"')
DELAYS = ("* settled levels before each edge", 'echo "mean_{$load}f_ps = $&mean_n"')
DELAY_RATIO = ("* mean delay of both outputs at 50 % of their own swing, isolated edges",
               'echo "delay_ratio = $&ratio"')

MOS_LIMIT = 1.32
LOADS = (20, 100)
DELAY_FIGURE = re.compile(r"(rise|fall|mean)_\d+f_ps$")


def bench_lines(bench, first, last):
    lines = (BENCHES / bench).read_text().splitlines()
    stripped = [line.strip() for line in lines]
    if first not in stripped:
        raise AssertionError("benches/%s has no line %r" % (bench, first))
    start = stripped.index(first)
    if last not in stripped[start:]:
        raise AssertionError("benches/%s has no line %r after %r" % (bench, last, first))
    return lines[start:stripped.index(last, start) + 1]


def deck(title, circuit, control):
    return "\n".join([title] + circuit + [".control", "set num_threads=1"] + control
                     + [".endc", ".end"]) + "\n"


def node_list(name, nodes):
    return "set %s = ( %s )" % (name, " ".join(nodes))


def delay_figures(text):
    """The printed delays as (name, value) in order, repeated names kept."""
    found = [item for line in text.splitlines() for item in figures(line).items()]
    return [(name, value) for name, value in found if DELAY_FIGURE.match(name)]


# DEVICE VOLTAGE DECKS

def mos_stress(bench, devices, order=None, bulk_order=None):
    """Figures of the bench's MOS loop over sg13_lv_nmos devices held at (drain, gate, source, bulk) volts."""
    circuit = [".lib %s mos_tt" % (models() / "cornerMOSlv.lib")]
    for name, voltages in devices.items():
        for terminal, value in zip("dgsb", voltages):
            circuit.append("v%s_%s %s_%s 0 %s" % (terminal, name, terminal, name, value))
        circuit.append("x%s d_%s g_%s s_%s b_%s sg13_lv_nmos w=1u l=0.13u" % ((name,) * 5))
    order = order or list(devices)
    control = [node_list("mos_" + terminal, ["%s_%s" % (terminal, name) for name in order])
               for terminal in "dgs"]
    control.append(node_list("mos_b", ["b_%s" % name for name in (bulk_order or order)]))
    control += ["tran 10p 1n"] + bench_lines(bench, *STRESS_LOOP)
    return figures(run_ngspice(deck("mos stress", circuit, control)))


def vce_max(bench, pairs):
    """Figures of the bench's VCE loop over (collector, emitter) nodes of a 3 V ladder, 0.5 V a step,
    and a node p that pulses to 2.5 V halfway through the run."""
    circuit = ["vtop n0 0 3"] + ["r%d n%d n%d 1k" % (step, step, step + 1) for step in range(5)]
    circuit += ["r5 n5 0 1k", "vpeak p 0 pwl(0 0 0.4n 0 0.5n 2.5 0.6n 0)"]
    control = [node_list("vce_c", [collector for collector, _ in pairs]),
               node_list("vce_e", [emitter for _, emitter in pairs]),
               "tran 10p 1n"] + bench_lines(bench, *VCE_LOOP)
    return figures(run_ngspice(deck("vce ladder", circuit, control)))


def iso_forward(bench, junctions, text=False):
    """Figures of the bench's junction loop over (p, n) nodes of the 3 V ladder and the pulse p, or all it
    printed; None for no lists at all."""
    circuit = ["vtop n0 0 3"] + ["r%d n%d n%d 1k" % (step, step, step + 1) for step in range(5)]
    circuit += ["r5 n5 0 1k", "vpeak p 0 pwl(0 0 0.4n 0 0.5n 2.5 0.6n 0)"]
    control = []
    if junctions is not None:
        control = [node_list("iso_p", [anode for anode, _ in junctions]),
                   node_list("iso_n", [cathode for _, cathode in junctions])]
    control += ["tran 10p 1n"] + bench_lines(bench, *JUNCTION_LOOP) + ["end"]
    printed = run_ngspice(deck("junction ladder", circuit, control), errors=text)
    return printed if text else figures(printed)


# DELAY DECKS

DRIVE = [".param cload=100f",
         "vd d 0 pulse(0 1 2n 1p 1p 3n 100n)",
         "bdn d_n 0 v = 1 - v(d)"]


def rc_output(node, driver, charge_ohm, discharge_ohm):
    """An ideal RC into cload whose resistance is set by the direction of the edge."""
    return ["b%s 0 %s i = (v(%s) - v(%s))/(v(%s) > v(%s) ? %g : %g)"
            % (node, node, driver, node, driver, node, charge_ohm, discharge_ohm),
            "c%s %s 0 {cload}" % (node, node)]


def rise_and_hold(node, extra=""):
    """An ideal 1 kohm RC rise that starts as d crosses its mid level and never falls."""
    return ["b%s %s 0 v = time < 2.0005n ? 0 : 1 - exp((2.0005n - time)/(1k*cload))%s" % (node, node, extra)]


def delay_run(bench, outputs):
    # a successful find also prints name = value (zl1, zh), so callers keep only the delays
    control = ["foreach load %s" % " ".join(str(load) for load in LOADS),
               "  alterparam cload = {$load}f",
               "  reset",
               "  tran 0.5p 8n 0 1p"] + bench_lines(bench, *DELAYS) + ["end"]
    return run_ngspice(deck("delay of ideal RC outputs", DRIVE + outputs, control))


def rc_delay_ps(ohm, load_ff):
    return ohm * load_ff * 1e-15 * log(2) * 1e12


class MosStress(unittest.TestCase):

    # Drain, gate, source and bulk volts that put one pair at the level and the other two terminals at
    # 0.5 V and level - 0.5 V, so every other pair stays within level - 0.5 V. The bulk sits lowest
    # wherever the pair allows, so that no junction is forward biased by more than 0.5 V.
    WORST = {
        "vgs": lambda level: (level - 0.5, 0, level, 0.5),
        "vgd": lambda level: (level, 0, level - 0.5, 0.5),
        "vds": lambda level: (level, level - 0.5, 0, 0.5),
        "vgb": lambda level: (0.5, level, level - 0.5, 0),
        "vdb": lambda level: (level, level - 0.5, 0.5, 0),
        "vsb": lambda level: (0.5, level - 0.5, level, 0),
    }

    def check_limit(self, pair):
        for bench in LOOP_BENCHES:
            for level in (1.33, 1.31):
                with self.subTest(bench=bench, level=level):
                    printed = mos_stress(bench, {"m": self.WORST[pair](level)})
                    self.assertIn("mos_stress", printed)
                    self.assertAlmostEqual(printed["mos_stress"], level / MOS_LIMIT, delta=1e-4)
                    if level > MOS_LIMIT:
                        self.assertGreater(printed["mos_stress"], 1.0)
                    else:
                        self.assertLess(printed["mos_stress"], 1.0)

    def test_vgs_sets_stress_when_worst(self):
        self.check_limit("vgs")

    def test_vgd_sets_stress_when_worst(self):
        self.check_limit("vgd")

    def test_vds_sets_stress_when_worst(self):
        self.check_limit("vds")

    def test_vgb_sets_stress_when_worst(self):
        self.check_limit("vgb")

    def test_vdb_sets_stress_when_worst(self):
        self.check_limit("vdb")

    def test_vsb_sets_stress_when_worst(self):
        self.check_limit("vsb")

    def test_larger_stress_wins_in_either_order(self):
        """The high device's worst pair is a bulk pair and the low one's a channel pair, and the other way round."""
        for high, low in (("vdb", "vgs"), ("vgd", "vsb"), ("vgb", "vds")):
            devices = {"high": self.WORST[high](1.33), "low": self.WORST[low](1.2)}
            for bench in LOOP_BENCHES:
                for order in (["high", "low"], ["low", "high"]):
                    with self.subTest(bench=bench, high=high, order=order):
                        printed = mos_stress(bench, devices, order)
                        self.assertAlmostEqual(printed["mos_stress"], 1.33 / MOS_LIMIT, delta=1e-4)

    def test_peak_inside_run_counts(self):
        pulse = "pwl(0 0 0.4n 0 0.5n %g 0.6n 0)"
        for terminals in ((pulse % 1.33, 0, 0, 0), (0, 0, 0, pulse % -1.33)):
            for bench in LOOP_BENCHES:
                with self.subTest(bench=bench, terminals=terminals):
                    printed = mos_stress(bench, {"m": terminals})
                    self.assertAlmostEqual(printed["mos_stress"], 1.33 / MOS_LIMIT, delta=1e-4)

    def test_device_not_in_run_gives_no_figure(self):
        """Lists that name no node of the run must not print mos_stress (a 0 would pass any limit)."""
        for bench in LOOP_BENCHES:
            with self.subTest(bench=bench):
                self.assertNotIn("mos_stress", mos_stress(bench, {"m": (1.33, 0.5, 0, 0.5)}, ["gone"]))

    def test_missing_bulk_gives_no_figure(self):
        """A bulk that is not in the run, or a bulk list one short, must remove the figure, even after a device
        that is over the limit."""
        devices = {"high": self.WORST["vds"](1.33), "low": self.WORST["vds"](0.9)}
        for bench in LOOP_BENCHES:
            for bulks in (["high", "gone"], ["high"]):
                with self.subTest(bench=bench, bulks=bulks):
                    self.assertNotIn("mos_stress", mos_stress(bench, devices, ["high", "low"], bulks))


class VceMax(unittest.TestCase):

    def test_larger_vce_wins_in_either_order(self):
        pairs = [("n1", "n5"), ("n2", "n3")]
        for bench in LOOP_BENCHES:
            for order in (pairs, pairs[::-1]):
                with self.subTest(bench=bench, order=order):
                    self.assertAlmostEqual(vce_max(bench, order)["vce_max_v"], 2.0, places=6)

    def test_peak_inside_run_counts(self):
        for bench in LOOP_BENCHES:
            with self.subTest(bench=bench):
                self.assertAlmostEqual(vce_max(bench, [("p", "n5")])["vce_max_v"], 2.0, places=6)

    def test_device_not_in_run_gives_no_figure(self):
        """A pair whose node is not in the run must leave vce_max_v unprinted, never 0 or a partial maximum."""
        for bench in LOOP_BENCHES:
            for pairs in ([("gone", "n3")], [("n1", "n5"), ("gone", "n3")]):
                with self.subTest(bench=bench, pairs=pairs):
                    self.assertNotIn("vce_max_v", vce_max(bench, pairs))


class IsolatedWell(unittest.TestCase):
    """Ladder nodes n0 to n5 sit at 3.0 V down to 0.5 V in 0.5 V steps."""

    def test_larger_forward_bias_wins_in_either_order(self):
        for bench in JUNCTION_BENCHES:
            for junctions in ((("n2", "n3"), ("n5", "n0")), (("n5", "n0"), ("n2", "n3"))):
                with self.subTest(bench=bench, junctions=junctions):
                    self.assertAlmostEqual(iso_forward(bench, junctions)["iso_forward_v"], 0.5, delta=1e-6)

    def test_reverse_bias_prints_its_negative_figure(self):
        for bench in JUNCTION_BENCHES:
            with self.subTest(bench=bench):
                self.assertAlmostEqual(iso_forward(bench, [("n3", "n2")])["iso_forward_v"], -0.5, delta=1e-6)

    def test_peak_inside_run_counts(self):
        for bench in JUNCTION_BENCHES:
            with self.subTest(bench=bench):
                self.assertAlmostEqual(iso_forward(bench, [("p", "n1")])["iso_forward_v"], 0.0, delta=1e-6)

    def test_missing_node_gives_no_figure(self):
        for bench in JUNCTION_BENCHES:
            with self.subTest(bench=bench):
                self.assertNotIn("iso_forward_v", iso_forward(bench, [("n5", "n0"), ("gone", "n1")]))

    def test_cell_without_isolbox_prints_nothing_and_no_error(self):
        for bench in JUNCTION_BENCHES:
            with self.subTest(bench=bench):
                printed = iso_forward(bench, None, text=True)
                self.assertNotIn("iso_forward_v", figures(printed))
                self.assertNotRegex(printed, "rror")

    def test_device_lists_give_both_junctions_of_an_isolbox(self):
        cell = (".subckt cell A VCC VSS VR\nXM A A VR VR sg13_lv_nmos w=1u l=1u\n"
                "XISO VR VCC VSS isolbox w=3u l=3u\n.ends cell\n")
        lists = sweep.device_lists(cell, "cell", "xdut a vcc vss vr cell\n")
        self.assertIn("set iso_p = ( vr vss )", lists)
        self.assertIn("set iso_n = ( vcc vcc )", lists)


class Delays(unittest.TestCase):

    def test_delays_match_rc_ln2(self):
        """z rises through 1 kohm and falls through 3 kohm, z_n falls through 4 kohm and rises through 2 kohm."""
        outputs = rc_output("z", "d", 1e3, 3e3) + rc_output("z_n", "d_n", 2e3, 4e3)
        ohms = [("rise", 1e3), ("fall", 3e3), ("mean", 2e3), ("rise", 2e3), ("fall", 4e3), ("mean", 3e3)]
        expected = [("%s_%df_ps" % (kind, load), rc_delay_ps(ohm, load)) for load in LOADS for kind, ohm in ohms]
        for bench in MEASURING_BENCHES:
            with self.subTest(bench=bench):
                printed = delay_figures(delay_run(bench, outputs))
                self.assertEqual([name for name, _ in printed], [name for name, _ in expected])
                for (name, value), (_, hand) in zip(printed, expected):
                    self.assertAlmostEqual(value, hand, delta=0.01 * hand, msg=name)

    def test_stuck_outputs_give_no_delay(self):
        for bench in MEASURING_BENCHES:
            with self.subTest(bench=bench):
                self.assertEqual(delay_figures(delay_run(bench, ["vz z 0 0.4", "vzn z_n 0 0.6"])), [])

    def test_missing_fall_gives_no_fall_or_mean(self):
        for bench in MEASURING_BENCHES:
            with self.subTest(bench=bench):
                printed = delay_figures(delay_run(bench, rise_and_hold("z") + ["vzn z_n 0 0.6"]))
                self.assertEqual([name for name, _ in printed], ["rise_%df_ps" % load for load in LOADS])
                for (name, value), load in zip(printed, LOADS):
                    self.assertAlmostEqual(value, rc_delay_ps(1e3, load), delta=0.01 * rc_delay_ps(1e3, load))

    def test_small_droop_is_not_taken_as_a_fall(self):
        """An output that stays high and only droops 1 mV after the driver's fall must give no fall or mean."""
        droop = " - 1m/(1 + exp((5.03n - time)/5p))"
        for bench in MEASURING_BENCHES:
            with self.subTest(bench=bench):
                printed = delay_figures(delay_run(bench, rise_and_hold("z", droop) + ["vzn z_n 0 0.6"]))
                self.assertEqual([name for name, _ in printed], ["rise_%df_ps" % load for load in LOADS], printed)

    def test_apd_vs_ecl_delay_ratio_matches_rc(self):
        """Four apd edges of 1, 3, 2 and 4 kohm against four ecl edges of 1 kohm give 2.5."""
        outputs = (rc_output("z", "d", 1e3, 3e3) + rc_output("z_n", "d_n", 2e3, 4e3)
                   + rc_output("y", "d", 1e3, 1e3) + rc_output("y_n", "d_n", 1e3, 1e3))
        control = ["tran 0.5p 8n 0 1p"] + bench_lines("apd_vs_ecl.sp", *DELAY_RATIO)
        printed = figures(run_ngspice(deck("delay ratio of ideal RC outputs", DRIVE + outputs, control)))
        self.assertAlmostEqual(printed["delay_ratio"], 2.5, delta=0.01 * 2.5)


# SWEEP RUNNER

PROBE_CELL = """\
.subckt lup_probe A Z VCC VSS VEE VCS
XQ1 VCC A E VSS npn13G2 Nx=1
XR1 E VEE VSS rppd w=0.5e-6 l=1e-6 b=0 m=1
XM1 Z VCS E VSS sg13_lv_nmos w=1e-6 l=0.13e-6
.ends lup_probe
"""

TT = ("tt", 27, 3.3)
FAST = ("fast", -40, 3.465)


def extreme_rows(results):
    rows = {}
    for line in sweep.extremes(results, []).splitlines()[2:]:
        name, low, low_at, high, high_at = [cell.strip() for cell in line.strip("|").split("|")]
        rows[name] = (float(low), low_at, float(high), high_at)
    return rows


class Sweep(unittest.TestCase):

    def test_subckt_joins_continuations_and_drops_parameters(self):
        text = ("* two cells\n"
                ".subckt lup_other P Q\nXQ9 P Q P 0 npn13G2\n.ends lup_other\n"
                ".subckt lup_probe A Z\n+ VCC VSS w=1e-6\n"
                "XQ1 VCC A\n+ E VSS npn13G2 Nx=1\n"
                "XM1 Z A E VSS sg13_lv_nmos w=1e-6\n+ l=0.13e-6 ng=2\n"
                ".ends lup_probe\n")
        ports, devices = sweep.subckt(text, "lup_probe")
        self.assertEqual(ports, ["A", "Z", "VCC", "VSS"])
        self.assertEqual(devices, [("XQ1", "npn13G2", ["VCC", "A", "E", "VSS"]),
                                   ("XM1", "sg13_lv_nmos", ["Z", "A", "E", "VSS"])])

    def test_device_lists_map_ports_for_xdut_and_xse_only(self):
        # xdrv has Z on node 0, which would be refused if drivers were listed
        bench = ("probe bench\n"
                 "xdrv in 0 vcc 0 vee vcs lup_probe\n"
                 "xdut d z vcc_dut vss_dut vee vcs lup_probe\n"
                 "xse s y vcc_se vss_se vee vcs lup_probe m=1\n"
                 "xspare p q vcc 0 vee vcs lup_probe\n")
        self.assertEqual(sweep.device_lists(PROBE_CELL, "lup_probe", bench), [
            "set vce_c = ( vcc_dut vcc_se )",
            "set vce_e = ( xdut.e xse.e )",
            "set mos_d = ( z y )",
            "set mos_g = ( vcs vcs )",
            "set mos_s = ( xdut.e xse.e )",
            "set mos_b = ( vss_dut vss_se )",
        ])

    def test_device_lists_refuse_terminal_on_node_zero(self):
        for dut in ("xdut d 0 vcc_dut vss vee vcs lup_probe", "xdut d z vcc_dut 0 vee vcs lup_probe"):
            with self.subTest(dut=dut):
                with self.assertRaises(ValueError):
                    sweep.device_lists(PROBE_CELL, "lup_probe", "probe bench\n%s\n" % dut)

    def test_device_lists_refuse_unknown_device(self):
        cell = PROBE_CELL.replace("sg13_lv_nmos", "sg13_hv_nmos")
        with self.assertRaises(ValueError):
            sweep.device_lists(cell, "lup_probe", "probe bench\nxdut d z vcc_dut vss vee vcs lup_probe\n")

    def test_device_lists_refuse_wrong_node_count(self):
        with self.assertRaises(ValueError):
            sweep.device_lists(PROBE_CELL, "lup_probe", "probe bench\nxdut d z vcc_dut 0 vee lup_probe\n")

    def test_extremes_in_either_order(self):
        results = [(TT, 0, [], [("delay_ps", 12.5), ("swing_mv", 300.0)]),
                   (FAST, 0, [], [("delay_ps", 9.5), ("swing_mv", 310.0)])]
        for order in (results, results[::-1]):
            with self.subTest(first=order[0][0][0]):
                rows = extreme_rows(order)
                self.assertEqual(rows["delay_ps"], (9.5, "fast", 12.5, "tt"))
                self.assertEqual(rows["swing_mv"], (300.0, "tt", 310.0, "fast"))

    def test_run_ignores_garbled_figure_lines(self):
        code, _, found = sweep.run(CASES / "garbled.sp", TT, {})
        self.assertEqual(code, 0)
        self.assertEqual(found, [("kept_v", 1.5)])


# COVERAGE OF THE COMMITTED DEVICE LISTS

def committed_lists(lines):
    start = [line.strip() for line in lines].index("* DEVICE LISTS") + 1
    found = []
    while start < len(lines) and lines[start].strip().startswith("set "):
        found.append(" ".join(lines[start].split()))
        start += 1
    return found


def dut_cell(lines):
    for line in sweep.joined_lines("\n".join(lines)):
        words = [word for word in line.split() if "=" not in word]
        if words and words[0].lower() == "xdut":
            return words[-1]
    return None


def schematic(cell):
    return ROOT / "cells" / cell / (cell + ".spice")


def listed_and_generated(test, bench, text, cell_text=None):
    """The DEVICE LISTS of a bench's text, and the lists made from its xdut cell's schematic."""
    lines = text.splitlines()
    test.assertIn("* DEVICE LISTS", [line.strip() for line in lines], bench)
    cell = dut_cell(lines)
    test.assertIsNotNone(cell, "benches/%s has no xdut instance" % bench)
    if cell_text is None:
        if not schematic(cell).exists():
            test.fail("benches/%s instantiates %s as xdut, but cells/%s/%s.spice is missing, "
                      "so its DEVICE LISTS cannot be checked" % (bench, cell, cell, cell))
        cell_text = schematic(cell).read_text()
    return committed_lists(lines), sweep.device_lists(cell_text, cell, text)


def without_entry(text, names, index):
    """The bench's text with entry index removed from each of the named lists."""
    lines = []
    for line in text.splitlines():
        words = line.split()
        if len(words) > 4 and words[0] == "set" and words[1] in names:
            nodes = words[4:-1]
            del nodes[index]
            line = node_list(words[1], nodes)
        lines.append(line)
    return "\n".join(lines) + "\n"


VCE_LISTS = ("vce_c", "vce_e")
MOS_LISTS = ("mos_d", "mos_g", "mos_s", "mos_b")


class Coverage(unittest.TestCase):

    def test_device_lists_match_cell_netlists(self):
        for bench in LISTED_BENCHES:
            with self.subTest(bench=bench):
                listed, generated = listed_and_generated(self, bench, (BENCHES / bench).read_text())
                self.assertEqual(listed, generated)

    def test_every_cell_with_active_devices_has_listed_bench(self):
        duts = {dut_cell((BENCHES / bench).read_text().splitlines()) for bench in LISTED_BENCHES}
        for netlist in sorted((ROOT / "cells").glob("lup_*/lup_*.spice")):
            _, devices = sweep.subckt(netlist.read_text(), netlist.stem)
            active = [device for device, model, _ in devices if model.lower() in sweep.NPN + sweep.MOS]
            if active:
                with self.subTest(cell=netlist.stem):
                    self.assertIn(netlist.stem, duts, "%s holds %s, and no bench in LISTED_BENCHES lists them"
                                  % (netlist.stem, " ".join(active)))

    def test_comparison_catches_device_missing_from_lists(self):
        """Every device's entries, and every MOS's bulk alone, taken out of a copy of the bench text."""
        for bench in LISTED_BENCHES:
            text = (BENCHES / bench).read_text()
            listed, _ = listed_and_generated(self, bench, text)
            counts = {line.split()[1]: len(line.split()) - 5 for line in listed}
            for names in (VCE_LISTS, MOS_LISTS, ("mos_b",)):
                self.assertIn(names[0], counts, "benches/%s has no %s list" % (bench, names[0]))
                for index in range(counts[names[0]]):
                    with self.subTest(bench=bench, lists=names, index=index):
                        listed, generated = listed_and_generated(self, bench, without_entry(text, names, index))
                        self.assertNotEqual(listed, generated)

    def test_comparison_catches_device_added_to_cell(self):
        for bench in LISTED_BENCHES:
            text = (BENCHES / bench).read_text()
            cell = dut_cell(text.splitlines())
            for device in ("XQNEW VCC VCC VEE VSS npn13G2 Nx=1",
                           "XMNEW VEE VCS VEE VSS sg13_lv_nmos w=1e-6 l=0.13e-6 ng=1 m=1"):
                with self.subTest(bench=bench, device=device):
                    cell_text = schematic(cell).read_text().replace(".ends", device + "\n.ends", 1)
                    listed, generated = listed_and_generated(self, bench, text, cell_text)
                    self.assertNotEqual(listed, generated)


# DEVICE CURRENTS OF THE REFERENCE BENCH

CURRENT_BENCH = "ecl_buf.sp"
CURRENT_LOOPS = ("* terminal currents of xdut in mA: the peak over the whole run, the average from 0.5 ns to the end",
                 'echo "iterm_{$dev}_avg_ma = $&average"')
TERMINALS = "cbe"

# RF of lup_ecl_buf_x1 (two rppd segments of 0.5 x 3.96 um) at tt, by hand from the kit's ngspice resistor
# models: sheet resistance rsh_rppd of res_typ, and at each end of each segment the head resistance
# rzspec/w of subcircuit rppd. The model widens the body by 6 nm in the subcircuit (weff) and 6 nm more in
# the card (xw).
RPPD_SHEET = 260.0          # ohm per square
RPPD_HEAD = 35e-6           # ohm m
RPPD_WIDENING = 0.012e-6    # m
RF_WIDTH = 0.5e-6
RF_LENGTH = 7.92e-6
RF_SEGMENTS = 2

# Edges of the bench's stimulus and the window of its averages, in ns
RISE_AT, FALL_AT, AVERAGE_FROM, RUN_END = 2.0, 5.0, 0.5, 8.0

# terminal of each other device whose current the copy of the cell senses, by its position in the
# instance line: the one on the node where the bench takes its KCL sum
SENSED = {"rl": 1, "rln": 1, "rf": 0, "rfn": 0, "rls": 0, "rlsn": 0, "rt": 0, "mt": 0}


def drawn_name(device):
    """A resistor that the layout draws in segments is one device there and in the bench: rf1 and rf2 are rf."""
    base = device.rstrip("0123456789")
    return base if base != device and base in SENSED else device


def bench_list(text, name):
    for line in text.splitlines():
        words = line.split()
        if words[:3] == ["set", name, "="]:
            return words[4:-1]
    raise AssertionError("the bench has no list %s" % name)


def printed_currents(text):
    """Names of every current that the bench prints, as the device and terminal part."""
    names = ["%s_%s" % (device, terminal) for device in bench_list(text, "hbt") for terminal in TERMINALS]
    return names + bench_list(text, "kcl")


def by_name(found):
    values = {}
    for name, value in found:
        values.setdefault(name, []).append(value)
    return values


def sensed_cell(cell_text):
    """The cell with a 0 V source in series with every terminal whose current the bench prints."""
    lines, probes = [], []
    for line in cell_text.splitlines():
        words = line.split()
        if words and words[0][0] in "xX":
            device = words[0][1:].lower()
            if "npn13G2" in words:
                positions = [(index, "%s_%s" % (device, terminal)) for index, terminal in enumerate(TERMINALS)]
            elif drawn_name(device) != device and not device.endswith("1"):
                positions = []  # the first segment carries the same current
            else:
                positions = [(SENSED[drawn_name(device)], drawn_name(device))]
            for index, probe in positions:
                lines.append("vsense_%s %s sense_%s 0" % (probe, words[1 + index], probe))
                words[1 + index] = "sense_" + probe
                probes.append(probe)
            line = " ".join(words)
        lines.append(line)
    return "\n".join(lines) + "\n", probes


def sense_lines(probes):
    return ["  foreach probe %s" % " ".join(probes),
            "    unlet sense sense_avg peak average",
            "    let sense = i(v.xdut.vsense_{$probe})",
            "    meas tran sense_avg avg sense from=%gn to=%gn" % (AVERAGE_FROM, RUN_END),
            "    let peak = vecmax(abs(sense))*1e3",
            "    let average = abs(sense_avg)*1e3",
            '    echo "sense_{$probe}_peak_ma = $&peak"',
            '    echo "sense_{$probe}_avg_ma = $&average"',
            "  end"]


def run_sensed():
    """The bench at tt on a copy of lup_ecl_buf_x1 with sense sources, printing their currents as well."""
    text = (BENCHES / CURRENT_BENCH).read_text()
    cell = dut_cell(text.splitlines())
    copy, probes = sensed_cell(schematic(cell).read_text())
    closing = "\nend\n.endc"
    if text.count(closing) != 1:
        raise AssertionError("benches/%s does not close its load loop just before .endc" % CURRENT_BENCH)
    text = text.replace(closing, "\n" + "\n".join(sense_lines(probes)) + closing)
    text = text.replace(".include bias_ideal.inc", ".include %s" % (BENCHES / "bias_ideal.inc"))
    with tempfile.TemporaryDirectory(prefix="lupeck_sense_") as folder:
        Path(folder, CURRENT_BENCH).write_text(text)
        Path(folder, cell + ".spice").write_text(copy)
        return sweep.run(Path(folder, CURRENT_BENCH), TT, {}, replaced=[Path(folder, cell + ".spice")])


class DeviceCurrents(unittest.TestCase):

    @classmethod
    def setUpClass(cls):
        with ThreadPoolExecutor(max_workers=2) as pool:
            plain = pool.submit(sweep.run, BENCHES / CURRENT_BENCH, TT, {})
            sensed = pool.submit(run_sensed)
            cls.plain, cls.sensed = plain.result(), sensed.result()

    def printed(self, run):
        code, errors, found = run
        self.assertEqual((code, errors), (0, []))
        return by_name(found)

    def test_every_device_of_the_cell_is_printed(self):
        text = (BENCHES / CURRENT_BENCH).read_text()
        cell = dut_cell(text.splitlines())
        _, devices = sweep.subckt(schematic(cell).read_text(), cell)
        self.assertEqual(sorted(bench_list(text, "hbt") + bench_list(text, "kcl")),
                         sorted({drawn_name(device[1:].lower()) for device, _, _ in devices}))

    def test_each_current_printed_once_per_load(self):
        values = self.printed(self.plain)
        names = printed_currents((BENCHES / CURRENT_BENCH).read_text())
        expected = ["iterm_%s_%s_ma" % (name, kind) for name in names for kind in ("peak", "avg")]
        self.assertEqual(sorted(name for name in values if name.startswith("iterm_")), sorted(expected))
        for name in expected:
            self.assertEqual(len(values[name]), len(LOADS), name)

    def test_rf_average_matches_hand_calculation(self):
        """V(z) sits at VOL until the rise, at VOH until the fall and at VOL again to the end of the run."""
        values = self.printed(self.plain)
        ohm = RPPD_SHEET * RF_LENGTH / (RF_WIDTH + RPPD_WIDENING) + 2 * RF_SEGMENTS * RPPD_HEAD / RF_WIDTH
        spans = (RISE_AT - AVERAGE_FROM, FALL_AT - RISE_AT, RUN_END - FALL_AT)
        for device, levels in (("rf", ("zl1", "zh", "zl2")), ("rfn", ("znh1", "znl", "znh2"))):
            for load in range(len(LOADS)):
                with self.subTest(device=device, load=LOADS[load]):
                    volts = sum(values[level][load] * span for level, span in zip(levels, spans))
                    hand = volts / (RUN_END - AVERAGE_FROM) / ohm * 1e3
                    self.assertGreater(hand, 0.4)
                    self.assertLess(hand, 0.7)
                    self.assertAlmostEqual(values["iterm_%s_avg_ma" % device][load], hand, delta=0.01 * hand)

    def test_averages_match_sense_sources(self):
        values, sensed = self.printed(self.plain), self.printed(self.sensed)
        for name in printed_currents((BENCHES / CURRENT_BENCH).read_text()):
            for printed, sense in zip(values["iterm_%s_avg_ma" % name], sensed["sense_%s_avg_ma" % name]):
                with self.subTest(current=name, sense=sense):
                    self.assertAlmostEqual(printed, sense, delta=0.01 * sense + 1e-5)

    def test_peaks_match_sense_sources(self):
        """Emitter and MT peaks within 1 %. The VBIC probes leave part of the charge current out of ic and ib,
        and RT is given MT's charge current too, so every other peak is only held within 40 %."""
        values, sensed = self.printed(self.plain), self.printed(self.sensed)
        for name in printed_currents((BENCHES / CURRENT_BENCH).read_text()):
            tolerance = 0.01 if name.endswith("_e") or name == "mt" else 0.4
            for printed, sense in zip(values["iterm_%s_peak_ma" % name], sensed["sense_%s_peak_ma" % name]):
                with self.subTest(current=name, sense=sense):
                    self.assertAlmostEqual(printed, sense, delta=tolerance * sense)

    def test_missing_device_gives_no_figure(self):
        """Only QLS exists, so the bench's loops must print its currents and nothing for any other device."""
        text = (BENCHES / CURRENT_BENCH).read_text()
        circuit = [".lib %s hbt_typ" % (models() / "cornerHBT.lib"),
                   ".subckt lup_part c b e", "XQLS c b e 0 npn13G2 Nx=1", ".ends lup_part",
                   "vcc vcc 0 2", "vb b 0 pwl(0 0.8 2n 0.8 2.02n 0.9)", "re e 0 1k",
                   "xdut vcc b e lup_part"]
        control = [line for line in text.splitlines() if line.startswith(("set hbt", "set kcl"))]
        control += ["save all @q.xdut.xqls.qnpn13g2[ic] @q.xdut.xqls.qnpn13g2[ib] @q.xdut.xqls.qnpn13g2[ie]",
                    "tran 1p 8n"] + bench_lines(CURRENT_BENCH, *CURRENT_LOOPS) + ["end"]
        printed = figures(run_ngspice(deck("one npn13G2 of the cell", circuit, control)))
        self.assertEqual(sorted(name for name in printed if name.startswith("iterm_")),
                         sorted("iterm_qls_%s_%s_ma" % (terminal, kind) for terminal in TERMINALS
                                for kind in ("peak", "avg")))
        self.assertAlmostEqual(printed["iterm_qls_e_avg_ma"],
                               printed["iterm_qls_c_avg_ma"] + printed["iterm_qls_b_avg_ma"],
                               delta=0.01 * printed["iterm_qls_e_avg_ma"])


if __name__ == "__main__":
    unittest.main()
