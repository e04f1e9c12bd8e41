#!/usr/bin/env python3
"""Area of an APD candidate by count: HBT columns at the drawn pitch, then its passives beside them."""

import argparse
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent / "apd"))

import sweep

# DRAWN FIGURES
# npn13G2 PCell width with its tie ring, by Nx, from the kit's SG13_dev library; neighbouring columns share
# one 0.90 um side of their ties, as lup_ecl_buf_x1 draws them.
NPN_WIDTH = {1: 6.70, 2: 8.55, 4: 12.25}
SHARED_SIDE = 0.90
HEIGHT = 10.08
# Passives beside the columns use the 7.11 um of an HBT column's height, each with 0.5 um around it
# and 1 um heads on a resistor. The rule is scaled so that the reference buffer's passives come out at
# the 34.8 um of row in which lup_ecl_buf_x1 draws its tail MOS and all seven resistors.
REFERENCE = sweep.ROOT / "cells" / "lup_ecl_buf_x1" / "lup_ecl_buf_x1.spice"
REFERENCE_BLOCK_UM = 34.8
USABLE_UM = 7.11
CLEARANCE = 0.5
HEAD = 1.0
MIM_BORDER = 0.6
MIM_FF_PER_UM2 = 1.5

SIZE = re.compile(r"^(w|l|nx|ng|m)=([0-9.eE+-]+)$", re.IGNORECASE)


def sizes(line, params):
    found = {}
    for word in line.split():
        match = SIZE.match(word)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
        elif "={" in word:
            key, name = word.split("={")
            name = name.rstrip("}")
            if name not in params:
                raise ValueError("%s: no value for %s" % (line.split()[0], name))
            found[key.lower()] = float(params[name])
    return found


def parts(netlist, cell):
    """Column length in um, passive area in um2 by the rule, and MIM area in um2 of one cell."""
    text = Path(netlist).read_text()
    params = {}
    for line in sweep.joined_lines(text):
        if line.lower().startswith(".param"):
            for word in line.split()[1:]:
                if "=" in word:
                    key, value = word.split("=", 1)
                    params[key] = value
    lines = {line.split()[0]: line for line in sweep.joined_lines(text) if line[:1] in ("x", "X")}
    _, devices = sweep.subckt(text, cell)

    columns = passive = mim = 0.0
    for name, model, _ in devices:
        size = sizes(lines[name], params)
        kind = model.lower()
        copies = size.get("m", 1)
        if kind == "npn13g2":
            nx = int(size.get("nx", 1))
            if nx not in NPN_WIDTH:
                raise ValueError("%s: Nx=%d has no drawn width" % (name, nx))
            columns += copies * (NPN_WIDTH[nx] - SHARED_SIDE)
        elif kind in ("rppd", "rhigh", "rsil"):
            passive += copies * (size["w"] * 1e6 + 2 * CLEARANCE) * (size["l"] * 1e6 + 2 * HEAD + 2 * CLEARANCE)
        elif kind == "cap_cmim":
            area = copies * (size["w"] * 1e6 + 2 * MIM_BORDER) * (size["l"] * 1e6 + 2 * MIM_BORDER)
            mim += area
            passive += area
        elif kind in ("sg13_lv_nmos", "sg13_lv_pmos"):
            fingers = size.get("ng", 1)
            passive += copies * (size["w"] * 1e6 / fingers + 2 * CLEARANCE) * \
                (fingers * (size["l"] * 1e6 + 0.8) + 2 * CLEARANCE)
        elif kind == "isolbox":
            passive += copies * (size["w"] * 1e6 + 2 * CLEARANCE) * (size["l"] * 1e6 + 2 * CLEARANCE)
        else:
            raise ValueError("%s: %s has no area rule" % (name, model))
    return columns, passive, mim


def count(netlist, decap_pf=0.0):
    """Row length in um of each part and the area in um2, decoupling MIM over the cell included."""
    _, reference, _ = parts(REFERENCE, "lup_ecl_buf_x1")
    scale = REFERENCE_BLOCK_UM / (reference / USABLE_UM)
    columns, passive, mim = parts(netlist, "lup_apd_buf_x1")
    passives = scale * passive / USABLE_UM
    length = columns + passives
    footprint = length * HEIGHT
    decap = decap_pf * 1e3 / MIM_FF_PER_UM2
    # Decoupling MIM sits over the cell; only what does not fit beside the cell's own MIM adds area.
    extra = max(0.0, decap + mim - footprint)
    return {"columns_um": columns, "passives_um": passives, "length_um": length,
            "area_um2": footprint + extra, "mim_um2": mim + decap, "scale": scale}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", type=Path)
    parser.add_argument("--decap-pf", type=float, default=0.0, help="decoupling MIM over each cell")
    args = parser.parse_args()
    try:
        found = count(args.netlist, args.decap_pf)
    except (OSError, ValueError, KeyError) as error:
        sys.exit("area: %s: %s" % (args.netlist, error))
    for key, value in found.items():
        print("%s = %.4g" % (key, value))


if __name__ == "__main__":
    main()
