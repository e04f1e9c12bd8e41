#!/usr/bin/env python3
"""Tables of the APD study: every APD row for each candidate at each corner and combination."""

import argparse
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import sweep

HERE = Path(__file__).resolve().parent
BENCHES = sweep.ROOT / "benches"

# CANDIDATES
# A stage that returns Q2 to VR pays 6 uA a cell of the regulator's standing current.
SHARE = "6e-6"
# name, netlist, parameters for the stand-in and the benches, rounds
CANDIDATES = [
    ("load_cap", HERE / "load_cap.spice", {"vr_kind": "1", "vr_share": SHARE}, "round 1"),
    ("copy_mirror", HERE / "copy_mirror.spice", {"vr_share": SHARE}, "round 1"),
    ("vee_cascode", HERE / "vee_cascode.spice", {}, "rounds 1 to 3"),
    ("follower_cap", HERE / "follower_cap.spice", {"vr_kind": "1", "vr_share": SHARE}, "round 2"),
    ("clamp", HERE / "clamp.spice", {"vr_share": SHARE}, "round 3"),
    ("clamp_fast", HERE / "clamp_fast.spice", {"vr_share": SHARE}, "round 4"),
    ("vr_grid", sweep.ROOT / "study" / "row" / "vr_grid.spice", {"vr_share": SHARE}, "round 5"),
    ("vee_return", sweep.ROOT / "study" / "row" / "vee_return.spice", {}, "round 5"),
]

# ROWS
# row, bench, figure, least, greatest, whether it runs at the combinations
ROWS = [
    ("apd_swing", "apd_buf", "swing_mv", 250, None, False),
    ("apd_vce", "apd_buf", "vce_max_v", None, 1.4, True),
    ("apd_tail", "apd_buf", "itail_ua", 900, 1100, True),
    ("apd_q2_static", "apd_buf", "q2_static_ua", None, 150, True),
    ("apd_pulldown_ratio", "apd_buf", "pulldown_ratio", 4, None, True),
    ("apd_fall_rise", "apd_buf", "fall_rise_ratio", None, 1.3, True),
    ("equal_tail", "apd_vs_ecl", "tail_mismatch_pct", None, 2, False),
    ("apd_supply_ratio", "apd_vs_ecl", "supply_ratio", None, 0.75, False),
    ("apd_delay_ratio", "apd_vs_ecl", "delay_ratio", None, 1.0, False),
    ("apd_clock_delay_ratio", "apd_vs_ecl", "clock_delay_ratio", None, 1.0, False),
    ("apd_mos_stress", "apd_buf", "mos_stress", None, 1.0, True),
    ("apd_tail_se", "apd_buf", "itail_se_ua", 900, 1100, True),
    ("apd_swing_se", "apd_buf", "swing_se_mv", 250, None, True),
    ("apd_vbb_error", "apd_buf", "vbb_error_mv", -20, 20, True),
    ("apd_fall_rise_se", "apd_buf", "se_fall_rise_ratio", None, 1.3, True),
]

BEGIN = "<!-- tables from study/apd/tables.py: begin -->"
END = "<!-- tables from study/apd/tables.py: end -->"


def unique_points():
    seen, found = set(), []
    for point in sweep.points("all"):
        key = (point[1], point[2], point[0])
        if key not in seen:
            seen.add(key)
            found.append(point)
    return found


def worst(values, least, greatest):
    """The value nearest to failing, or past it: the least for a floor, the greatest for a ceiling, the
    farthest from the middle for a window, and the farthest from zero where nothing bounds it."""
    if least is not None and greatest is not None:
        middle = (least + greatest) / 2
        return max(values, key=lambda value: abs(value - middle))
    if least is not None:
        return min(values)
    if greatest is not None:
        return max(values)
    return max(values, key=abs)


def misses(value, least, greatest):
    return (least is not None and value < least) or (greatest is not None and value > greatest)


def cell_text(value, least, greatest):
    text = "%.4g" % value
    return "**%s**" % text if misses(value, least, greatest) else text


def measure(netlist, params, jobs):
    runs = [("apd_buf", point) for point in unique_points()]
    runs += [("apd_vs_ecl", point) for point in sweep.points("corners")]

    def one(run):
        bench, point = run
        code, errors, found = sweep.run(BENCHES / ("%s.sp" % bench), point, params, replaced=[netlist])
        return run, code, errors, found

    with ThreadPoolExecutor(max_workers=jobs) as pool:
        return list(pool.map(one, runs))


def table(results):
    header = "| point | " + " | ".join(row[0] for row in ROWS) + " |"
    lines = [header, "|---" * (len(ROWS) + 1) + "|"]
    for point in unique_points():
        nominal = sweep.point_name(point) in sweep.CORNERS
        cells = []
        for name, bench, figure, least, greatest, combinations in ROWS:
            if not (nominal or combinations):
                cells.append("")
                continue
            found = [(code, errors, values) for (b, p), code, errors, values in results
                     if b == bench and p == point]
            if not found:
                cells.append("")
                continue
            code, errors, values = found[0]
            taken = [value for key, value in values if key == figure]
            if code != 0 or errors or not taken:
                cells.append("no value")
            else:
                cells.append(cell_text(worst(taken, least, greatest), least, greatest))
        lines.append("| %s | %s |" % (sweep.point_name(point), " | ".join(cells)))
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--doc", type=Path, help="rewrite the generated section of this document")
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--only", action="append", default=[], help="candidate names to run")
    args = parser.parse_args()

    sections = []
    for name, netlist, params, rounds in CANDIDATES:
        if args.only and name not in args.only:
            continue
        results = measure(netlist, params, args.jobs)
        given = ", ".join("%s = %s" % item for item in params.items()) or "none"
        sections.append("#### %s (%s)\n\nNetlist `%s`, parameters of the stand-in and benches: %s.\n\n%s\n"
                        % (name, rounds, netlist.relative_to(sweep.ROOT), given, table(results)))
    text = "\n".join(sections)

    if args.doc:
        try:
            sweep.write_section(args.doc, BEGIN, END, text)
        except (ValueError, OSError) as error:
            sys.exit("tables: %s" % error)
    else:
        print(text)


if __name__ == "__main__":
    main()
