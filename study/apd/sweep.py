#!/usr/bin/env python3
"""Run ngspice decks at signoff's corners and breakdown combinations, one thread a run."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
KIT = "ihp-sg13g2"

# CORNERS
# The same as signoff/lupeck.limits.toml; the combinations run at every corner.
CORNERS = {
    "tt": dict(mos="mos_tt", res="res_typ", cap="cap_typ", hbt="hbt_typ", dio="dio_tt", vdd=3.3, temp=27),
    "slow": dict(mos="mos_ss", res="res_wcs", cap="cap_wcs", hbt="hbt_wcs", dio="dio_ss", vdd=3.135, temp=125),
    "fast": dict(mos="mos_ff", res="res_bcs", cap="cap_bcs", hbt="hbt_bcs", dio="dio_ff", vdd=3.465, temp=-40),
}
COMBINATIONS = [(-40, 3.135), (-40, 3.465), (125, 3.135), (125, 3.465)]

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
SUBCKT = re.compile(r"^\s*\.subckt\s+(\S+)", re.IGNORECASE)

# TERMINALS OF THE KIT'S DEVICES
NPN = ("npn13g2",)
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
PASSIVE = ("rppd", "rsil", "rhigh", "cap_cmim")
# An isolbox is the two junctions of an isolated p-well (isosub, NWell, bn): the p-well and the substrate
# against the NWell between them, both of which must stay reverse-biased.
ISOLATION = ("isolbox",)


def joined_lines(text):
    lines = []
    for line in text.splitlines():
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line)
    return lines


def subckt(text, name):
    """Ports and devices of one subcircuit: [(instance, model, nodes)]."""
    ports, devices, inside = None, [], False
    for line in joined_lines(text):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = [word.upper() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            inside = True
        elif words[0].lower() == ".ends" and inside:
            break
        elif inside and words[0][0] in "xX":
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], nodes[-1], [node.upper() for node in nodes[:-1]]))
    if ports is None:
        raise ValueError("no subcircuit %s" % name)
    return ports, devices


def instances(bench, name):
    found = []
    for line in joined_lines(bench):
        words = [word for word in line.split() if "=" not in word]
        if len(words) > 1 and words[0][0] in "xX" and words[-1].lower() == name.lower():
            found.append((words[0], words[1:-1]))
    return found


DUTS = ("xdut", "xse")


def device_lists(cell_text, name, bench):
    """nutmeg lists of every npn13G2's collector and emitter, every MOS's drain, gate, source and bulk, and
    the p and n side of every isolated p-well junction, in the cells under test (xdut and xse, not the drivers)."""
    ports, devices = subckt(cell_text, name)
    lists = {"vce_c": [], "vce_e": [], "mos_d": [], "mos_g": [], "mos_s": [], "mos_b": [], "iso_p": [], "iso_n": []}
    for instance, connections in instances(bench, name):
        if instance.lower() not in DUTS:
            continue
        if len(connections) != len(ports):
            raise ValueError("%s has %d nodes, %s has %d ports" % (instance, len(connections), name, len(ports)))
        outer = dict(zip(ports, connections))

        def net(node):
            found = outer.get(node, ("%s.%s" % (instance, node)).lower())
            if found == "0":
                raise ValueError("%s: terminal on node 0 in %s; give it a named node" % (name, instance))
            return found.lower()

        for device, model, nodes in devices:
            if model.lower() in NPN:
                lists["vce_c"].append(net(nodes[0]))
                lists["vce_e"].append(net(nodes[2]))
            elif model.lower() in MOS:
                lists["mos_d"].append(net(nodes[0]))
                lists["mos_g"].append(net(nodes[1]))
                lists["mos_s"].append(net(nodes[2]))
                lists["mos_b"].append(net(nodes[3]))
            elif model.lower() in ISOLATION:
                lists["iso_p"] += [net(nodes[0]), net(nodes[2])]
                lists["iso_n"] += [net(nodes[1]), net(nodes[1])]
            elif model.lower() not in PASSIVE:
                # A device of another kind has limits of its own, which no bench list holds yet.
                raise ValueError("%s: %s is a %s, which the device lists do not know" % (name, device, model))
    return ["set %s = ( %s )" % (key, " ".join(value)) for key, value in lists.items() if value]


def with_lists(bench, lists):
    """The bench with its DEVICE LISTS block replaced."""
    lines = bench.splitlines()
    start = next(i for i, line in enumerate(lines) if line.strip() == "* DEVICE LISTS")
    end = start + 1
    while end < len(lines) and lines[end].strip().startswith("set "):
        end += 1
    return "\n".join(lines[:start + 1] + lists + lines[end:]) + "\n"


def points(which):
    found = []
    for corner in CORNERS:
        if which in ("all", "corners"):
            found.append((corner, CORNERS[corner]["temp"], CORNERS[corner]["vdd"]))
        if which in ("all", "combinations"):
            found.extend((corner, temp, vdd) for temp, vdd in COMBINATIONS)
    return found


def point_name(point):
    corner, temp, vdd = point
    nominal = CORNERS[corner]
    if temp == nominal["temp"] and vdd == nominal["vdd"]:
        return corner
    return "%s %+d C %.3f V" % (corner, temp, vdd)


def cell_netlists(replaced=()):
    """Every cell's schematic, where a candidate netlist replaces the cell of the same name."""
    names = {}
    for path in replaced:
        for line in path.read_text().splitlines():
            match = SUBCKT.match(line)
            if match:
                names[match.group(1)] = path
    kept = [path for path in sorted((ROOT / "cells").glob("lup_*/lup_*.spice")) if path.stem not in names]
    return kept + list(replaced)


def header(point, params, replaced=()):
    corner, temp, vdd = point
    models = Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / "models"
    chosen = CORNERS[corner]
    lines = [
        ".lib %s %s" % (models / "cornerMOSlv.lib", chosen["mos"]),
        ".lib %s %s" % (models / "cornerMOShv.lib", chosen["mos"]),
        ".lib %s %s" % (models / "cornerRES.lib", chosen["res"]),
        ".lib %s %s" % (models / "cornerCAP.lib", chosen["cap"]),
        ".lib %s %s" % (models / "cornerHBT.lib", chosen["hbt"]),
        ".lib %s %s" % (models / "cornerDIO.lib", chosen["dio"]),
        ".option seed=1",
        ".temp %g" % temp,
        ".param vdd=%g" % vdd,
    ]
    lines += [".param %s=%s" % item for item in params.items()]
    lines += [".include %s" % path.resolve() for path in cell_netlists(replaced)]
    return lines


def compose(deck, point, params, replaced=()):
    """The deck as signoff composes it: title, models, conditions, cells, then the body."""
    text = deck.read_text()
    for path in replaced:
        for line in path.read_text().splitlines():
            match = SUBCKT.match(line)
            if match and instances(text, match.group(1)) and "* DEVICE LISTS" in text:
                text = with_lists(text, device_lists(path.read_text(), match.group(1), text))
    text = text.splitlines()
    body = []
    for line in text[1:]:
        match = INCLUDE.match(line)
        if match and not os.path.isabs(match.group(1)):
            line = ".include %s" % (deck.parent / match.group(1)).resolve()
        body.append(line)
    # parameters again after the body, so that they win over the defaults of a candidate netlist
    body = [line for line in body if line.strip().lower() != ".end"]
    tail = [".param %s=%s" % item for item in params.items()] + [".end"]
    return "\n".join([text[0]] + header(point, params, replaced) + body + tail) + "\n"


def run(deck, point, params, keep=None, replaced=()):
    with tempfile.TemporaryDirectory(prefix="lupeck_sweep_") as folder:
        shutil.copy(Path(os.environ["PDK_ROOT"]) / KIT / "libs.tech" / "ngspice" / ".spiceinit", folder)
        Path(folder, "run.sp").write_text(compose(deck, point, params, replaced))
        env = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
        done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, env=env,
                              capture_output=True, text=True, timeout=1800)
        log = done.stdout + done.stderr
        if keep:
            keep.mkdir(parents=True, exist_ok=True)
            name = point_name(point).replace(" ", "_")
            (keep / (name + ".sp")).write_text(Path(folder, "run.sp").read_text())
            (keep / (name + ".log")).write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"^Error|rror:|meas.* failed", line)]
    found = []
    for line in done.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            found.append((match.group(1), float(match.group(2))))
    return done.returncode, errors, found


def table(results, figures_wanted):
    names = []
    for _, _, _, found in results:
        for name, _ in found:
            if name not in names and (not figures_wanted or name in figures_wanted):
                names.append(name)
    rows = ["| point | " + " | ".join(names) + " |", "|---" * (len(names) + 1) + "|"]
    for point, code, errors, found in results:
        values = []
        for name in names:
            taken = ["%.4g" % value for key, value in found if key == name]
            values.append(" ".join(taken) if taken else "-")
        mark = "" if code == 0 and not errors else " (error)"
        rows.append("| %s%s | %s |" % (point_name(point), mark, " | ".join(values)))
    return "\n".join(rows)


def write_section(doc, begin, end, text):
    """Replace what stands between the marker lines begin and end of a document with text."""
    content = doc.read_text()
    if begin not in content or end not in content:
        raise ValueError("%s has no section between %r and %r" % (doc, begin, end))
    head, rest = content.split(begin, 1)
    _, tail = rest.split(end, 1)
    doc.write_text(head + begin + "\n\n" + text.strip("\n") + "\n\n" + end + tail)


def extremes(results, figures_wanted):
    """Least and greatest value of each figure over every point, with the point that gave it."""
    found = {}
    for point, code, errors, values in results:
        if code != 0 or errors:
            continue
        for name, value in values:
            if figures_wanted and name not in figures_wanted:
                continue
            low, high = found.get(name, ((value, point), (value, point)))
            found[name] = (min(low, (value, point), key=lambda item: item[0]),
                           max(high, (value, point), key=lambda item: item[0]))
    rows = ["| figure | least | at | greatest | at |", "|---|---|---|---|---|"]
    for name, ((low, low_at), (high, high_at)) in found.items():
        rows.append("| %s | %.4g | %s | %.4g | %s |" % (name, low, point_name(low_at), high, point_name(high_at)))
    return "\n".join(rows)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("deck", type=Path)
    parser.add_argument("--points", default="all", choices=["all", "corners", "combinations", "tt"])
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE, added after vdd")
    parser.add_argument("--figure", action="append", default=[], help="print only these figures")
    parser.add_argument("--keep", type=Path, help="folder for each run's deck and log")
    parser.add_argument("--extremes", action="store_true", help="print each figure's least and greatest value")
    parser.add_argument("--netlist", type=Path, action="append", default=[],
                        help="a candidate netlist that replaces the cell of the same name")
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    params = dict(item.split("=", 1) for item in args.param)
    chosen = [("tt", 27, 3.3)] if args.points == "tt" else points(args.points)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        done = list(pool.map(lambda point: run(args.deck, point, params, args.keep, args.netlist), chosen))

    results = [(point, code, errors, found) for point, (code, errors, found) in zip(chosen, done)]
    print(extremes(results, args.figure) if args.extremes else table(results, args.figure))
    failed = [(point, errors) for point, code, errors, _ in results if code != 0 or errors]
    for point, errors in failed:
        print("%s: %s" % (point_name(point), "; ".join(errors[:3]) or "ngspice failed"), file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
