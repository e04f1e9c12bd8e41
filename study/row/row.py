#!/usr/bin/env python3
"""Row bench: N APD buffers on one bias cell's straps, every one falling on the same edge."""

import argparse
import os
import re
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "apd"))

import area
import straps
import sweep
import tables

ROOT = sweep.ROOT
DECK = HERE / "row.sp"
FILLER_LEF = ROOT / "lef" / "lup_fill_8.lef"

# ROUTED BLOCK
# Metal4 stripes of VCC, VEE and VR cross the rows every 84 sites.
TAP_PITCH = 40.32
COUNTS = (1, 2, 4, 8, 16)

CELLS = re.compile(r"^\s*\.param\s+cells\s*=\s*(\S+)\s*$", re.IGNORECASE | re.MULTILINE)
INCLUDE = re.compile(r"^(\s*\.include\s+)(\S+)", re.IGNORECASE | re.MULTILINE)

# NETS ON STRAPS
# net, node at the bias cell, Metal4 tap target (None: no taps)
NETS = [
    ("VCC", "vcc_0", "vcc"),
    ("VEE", "vee_0", "0"),
    ("VCS", "vcs_b", None),
    ("VCAS", "vcas_b", None),
    ("VBB", "vbb_b", None),
    ("VR", "vr_b", "vr_m"),
]

# CANDIDATES
# name, netlist, row parameters, VR taps, VBB and VCAS taps; each cell is as long as its area count
CANDIDATES = [
    ("vr_grid", HERE / "vr_grid.spice", {"r_reg": "2", "c_dec": "1f", "c_cell": "1.5p"}, True, True),
    ("vr_grid_decap", HERE / "vr_grid.spice", {"r_reg": "2", "c_dec": "20p", "c_cell": "1.5p"}, True, True),
    ("vee_return", HERE / "vee_return.spice", {}, False, False),
    ("vee_return_taps", HERE / "vee_return.spice", {}, False, True),
]


def cell_count(text, name):
    """The count of cells that a row deck states in its `.param cells=N` line."""
    found = CELLS.findall(text)
    if len(found) != 1:
        raise straps.Garbled("%s: %s" % (name, "no cell count (.param cells=N)" if not found
                                         else "%d cell counts" % len(found)))
    try:
        count = int(found[0])
    except ValueError:
        raise straps.Garbled("%s: cell count %r is not a whole number" % (name, found[0]))
    if count < 1:
        raise straps.Garbled("%s: cell count %d is under 1" % (name, count))
    return count


def positions(cells, cell_um, taps):
    """Each cell's middle, the stripe crossings when tapped, and every strap node's place, in um."""
    middles = [(index + 0.5) * cell_um for index in range(cells)]
    crossings = []
    if taps:
        step = 1
        while step * TAP_PITCH <= cells * cell_um + 1e-9:
            crossings.append(round(step * TAP_PITCH, 6))
            step += 1
    return middles, crossings, sorted(set([0.0] + middles + crossings))


def strap_lines(net, source, tap, widths, cells, cell_um, corner, temp, taps):
    middles, crossings, places = positions(cells, cell_um, taps)
    width = straps.current_width(net, widths[net])
    lower = net.lower()

    def node(place):
        if place == 0.0:
            return source
        if place == middles[-1]:
            return "%s_far" % lower
        return "%s_%g" % (lower, place)

    lines = ["* %s, %g um wide, %s" % (net, widths[net], "tapped every %g um" % TAP_PITCH if taps else "no taps")]
    for index, (left, right) in enumerate(zip(places, places[1:])):
        ohms = straps.resistance(right - left, width, corner, temp)
        lines.append("r%s%d %s %s %.6g" % (lower, index, node(left), node(right), ohms))
    # A supply strap is tapped at the bias cell too, and its taps carry the flipped row's current as well,
    # so this row sees twice their resistance. VR reaches its grid at the bias cell through r_grid.
    shared = net in straps.SHARED
    for place in ([0.0] if taps and shared else []) + crossings:
        lines.append("rtap%s_%g %s %s {%sr_tap}" % (lower, place, node(place), tap, "2*" if shared else ""))
    return lines, [node(place) for place in middles]


def row_block(cells, cell_um, corner, temp, vr_taps, bias_taps, widths):
    lines, nodes = [], {}
    for net, source, tap in NETS:
        taps = (net in ("VCC", "VEE")) or (net == "VR" and vr_taps) or (net in ("VBB", "VCAS") and bias_taps)
        target = tap if tap else source
        found, nodes[net] = strap_lines(net, source, target, widths, cells, cell_um, corner, temp, taps)
        lines += found

    lines.append("* cells and their drivers")
    for index in range(cells):
        far = index == cells - 1
        name = "xdut" if far else "xcell%d" % (index + 1)
        d, d_n, z, z_n = ("d", "d_n", "z", "z_n") if far else \
            ("d%d" % (index + 1), "dn%d" % (index + 1), "z%d" % (index + 1), "zn%d" % (index + 1))
        bias = [nodes[net][index] for net in ("VCC",)] + ["vss"] + \
            [nodes[net][index] for net in ("VEE", "VCS", "VCAS", "VBB", "VR")]
        lines.append("xdrv%d in in_n %s %s vcc 0 0 vcs_b vcas_b vbb_b vr_b lup_ecl_buf_x1" % (index + 1, d, d_n))
        lines.append("%s %s %s %s %s %s lup_apd_buf_x1" % (name, d, d_n, z, z_n, " ".join(bias)))
        lines.append("cz%d %s 0 100f" % (index + 1, z))
        lines.append("czn%d %s 0 100f" % (index + 1, z_n))
        lines.append("cvr%d %s %s {c_cell}" % (index + 1, nodes["VR"][index], nodes["VEE"][index]))
    return lines


def compose(deck, cells, point, cell_um=130.0, vr_taps=True, bias_taps=False, lef=FILLER_LEF):
    """The row deck for one count and point, with absolute includes, ready for sweep.run."""
    text = Path(deck).read_text()
    cell_count(text, Path(deck).name)
    if "* ROW" not in text.splitlines():
        raise straps.Garbled("%s: no '* ROW' line to put the cells under" % Path(deck).name)
    corner, temp, _ = point
    block = row_block(cells, cell_um, corner, temp, vr_taps, bias_taps, straps.strap_widths(lef))
    text = CELLS.sub(".param cells=%d" % cells, text)
    text = INCLUDE.sub(lambda match: match.group(1) + str((Path(deck).parent / match.group(2)).resolve())
                       if not os.path.isabs(match.group(2)) else match.group(0), text)
    lines = text.splitlines()
    at = lines.index("* ROW")
    return "\n".join(lines[:at + 1] + block + lines[at + 1:]) + "\n"


def run_one(netlist, cells, point, params, cell_um, vr_taps, bias_taps, keep=None):
    with tempfile.TemporaryDirectory(prefix="lupeck_row_") as folder:
        deck = Path(folder) / ("row_%d.sp" % cells)
        deck.write_text(compose(DECK, cells, point, cell_um, vr_taps, bias_taps))
        return sweep.run(deck, point, params, keep, [Path(netlist)])


# FIGURES AT THE FARTHEST CELL
# figure, least, greatest
FIGURES = [
    ("fall_rise_ratio", None, 1.3),
    ("q2_static_ua", None, 150),
    ("pulldown_ratio", 4, None),
    ("swing_mv", 250, None),
    ("itail_ua", 900, 1100),
    ("vr_error_mv", -10, 10),
    ("vr_bump_mv", None, None),
    ("vbb_drop_mv", None, None),
    ("vcas_drop_mv", None, None),
    ("vbb_error_mv", -20, 20),
    ("vee_diff_mv", -2, 2),
    ("vce_max_v", None, 1.4),
    ("mos_stress", None, 1.0),
]


def summary(results):
    """{count: {figure: (worst value, its point)}} over every point, with the points whose run failed."""
    found = {}
    for count in sorted({count for count, _ in results}):
        entry, taken = {"failed": []}, {}
        for (run_count, point), (code, errors, values) in results.items():
            if run_count != count:
                continue
            if code != 0 or errors:
                entry["failed"].append(point)
                continue
            for figure, _, _ in FIGURES:
                mine = [(value, point) for name, value in values if name == figure]
                if not mine:
                    entry["failed"].append(point)
                taken.setdefault(figure, []).extend(mine)
        for figure, least, greatest in FIGURES:
            if taken.get(figure):
                value = tables.worst([value for value, _ in taken[figure]], least, greatest)
                entry[figure] = next(item for item in taken[figure] if item[0] == value)
        entry["failed"] = list(dict.fromkeys(entry["failed"]))
        found[count] = entry
    return found


def largest_met(found):
    """The largest count at which every bounded figure at the farthest cell is met at every point."""
    met = 0
    for count in sorted(found):
        entry = found[count]
        if entry.get("failed"):
            break
        if any(tables.misses(entry[figure][0], least, greatest) for figure, least, greatest in FIGURES
               if figure in entry):
            break
        met = count
    return met


def table(found):
    lines = ["| cells | " + " | ".join(figure for figure, _, _ in FIGURES) + " | worst fall over rise at |",
             "|---" * (len(FIGURES) + 2) + "|"]
    for count in sorted(found):
        entry = found[count]
        cells = []
        for figure, least, greatest in FIGURES:
            if figure not in entry:
                cells.append("no value")
                continue
            cells.append(tables.cell_text(entry[figure][0], least, greatest))
        at = sweep.point_name(entry["fall_rise_ratio"][1]) if "fall_rise_ratio" in entry else ""
        if entry.get("failed"):
            at += " (no value at %s)" % ", ".join(sweep.point_name(point) for point in entry["failed"])
        lines.append("| %d | %s | %s |" % (count, " | ".join(cells), at))
    return "\n".join(lines)


def measure(netlist, counts, chosen, params, cell_um, vr_taps, bias_taps, jobs, keep=None):
    runs = [(count, point) for count in counts for point in chosen]

    def one(run):
        count, point = run
        folder = keep / ("n%d" % count) if keep else None
        return run, run_one(netlist, count, point, params, cell_um, vr_taps, bias_taps, folder)

    # the largest rows first, so that they do not finish last on one core
    runs.sort(key=lambda run: -run[0])
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return dict(pool.map(one, runs))


# Each candidate's table stands between markers of its own, so that one candidate can be run again alone.
BEGIN = "<!-- %s: table from study/row/row.py: begin -->"
END = "<!-- %s: table from study/row/row.py: end -->"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", type=Path, help="a candidate netlist, in place of the listed candidates")
    parser.add_argument("--only", action="append", default=[], help="listed candidates to run")
    parser.add_argument("--cells", type=int, nargs="+", default=list(COUNTS))
    parser.add_argument("--points", default="all", choices=["all", "corners", "tt", "hot"])
    parser.add_argument("--cell-um", type=float, help="cell length in um; default: the netlist's area count")
    parser.add_argument("--param", action="append", default=[], help="NAME=VALUE for the row deck or netlist")
    parser.add_argument("--no-vr-taps", action="store_true")
    parser.add_argument("--bias-taps", action="store_true", help="tap VBB and VCAS from Metal4 too")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--keep", type=Path, help="folder for each run's deck and log")
    parser.add_argument("--doc", type=Path, help="rewrite the generated section of this document")
    args = parser.parse_args()

    if "PDK_ROOT" not in os.environ:
        sys.exit("PDK_ROOT is not set")
    chosen = {"all": sweep.points("all"), "corners": sweep.points("corners"), "tt": [("tt", 27, 3.3)],
              "hot": [("tt", 27, 3.3), ("fast", 125, 3.465)]}[args.points]
    chosen = list(dict.fromkeys(chosen))
    extra = dict(item.split("=", 1) for item in args.param)

    if args.netlist:
        candidates = [("given", args.netlist, extra, not args.no_vr_taps, args.bias_taps)]
    else:
        candidates = [(name, netlist, dict(params, **extra), vr_taps, bias_taps)
                      for name, netlist, params, vr_taps, bias_taps in CANDIDATES
                      if not args.only or name in args.only]

    failed = False
    for name, netlist, params, vr_taps, bias_taps in candidates:
        length = args.cell_um or round(area.count(netlist)["length_um"], 1)
        results = measure(netlist, args.cells, chosen, params, length, vr_taps, bias_taps, args.jobs,
                          args.keep / name if args.keep else None)
        found = summary(results)
        failed |= any(entry.get("failed") for entry in found.values())
        given = ", ".join("%s = %s" % item for item in params.items()) or "the deck's defaults"
        taps = ", ".join(text for text, flag in (("VR", vr_taps), ("VBB and VCAS", bias_taps)) if flag)
        text = ("Netlist `%s`, cells %g um long, row parameters: %s; Metal4 taps on VCC and VEE%s. "
                "Largest count met at the farthest cell at every point run: %d.\n\n%s"
                % (Path(netlist).resolve().relative_to(ROOT), length, given, ", " + taps if taps else "",
                   largest_met(found), table(found)))
        if args.doc:
            sweep.write_section(args.doc, BEGIN % name, END % name, text)
        else:
            print("#### %s\n\n%s\n" % (name, text))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
