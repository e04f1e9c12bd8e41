import argparse
import json
import os
import re
import sys
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parent.parent
KIT = "ihp-sg13g2"
TITLE = "# pin access of %s: Via2 on Metal2 and Metal3 tracks, 2 points a pin"
PIN_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")
RULE_KEYS = ("Vn_a", "Vn_b", "Vn_c", "Vn_c1", "Mn_b", "Mn_c", "Mn_c1", "Mn_e", "Mn_e_w")


class Refused(Exception):
    pass


def nanometres(value, what):
    scaled = value * 1000.0
    if abs(scaled - round(scaled)) > 1e-6:
        raise Refused("%s = %g um is not on the 1 nm database unit" % (what, value))
    return int(round(scaled))


def micrometres(value):
    sign = "-" if value < 0 else ""
    return "%s%d.%03d" % (sign, abs(value) // 1000, abs(value) % 1000)


# KIT FILES
def kit_paths(pdk_root):
    if not pdk_root:
        raise Refused("no PDK root: give --pdk-root or set PDK_ROOT")
    klayout = Path(pdk_root) / KIT / "libs.tech" / "klayout"
    name = KIT.split("-", 1)[1]
    return (klayout / "tech" / "drc" / "rule_decks" / ("%s_tech_default.json" % name),
            klayout / "python" / ("%s_pycell_lib" % name) / ("%s_tech.json" % name),
            klayout / "tech" / ("%s.lyp" % name))


def read_table(path, object_name):
    try:
        document = json.loads(Path(path).read_text())
    except OSError as error:
        raise Refused("%s: cannot read the rule file (%s)" % (path, error.strerror))
    except ValueError as error:
        raise Refused("%s: not valid JSON: %s" % (path, error))
    table = document.get(object_name) if isinstance(document, dict) else None
    if not isinstance(table, dict):
        raise Refused("%s: no object %s" % (path, object_name))
    return {key: value for key, value in table.items()
            if isinstance(value, (int, float)) and not isinstance(value, bool)}


def read_rules(drc_path, pycell_path):
    """Rule values in nm. Keys missing from the DRC deck's JSON (Mn_c1) come from the PyCell JSON."""
    drc = read_table(drc_path, "drc_rules")
    pycell = read_table(pycell_path, "techParams") if Path(pycell_path).exists() else {}
    rules = {}
    for key in RULE_KEYS:
        value = drc.get(key, pycell.get(key))
        if value is None:
            raise Refused("%s: no rule %s (nor in %s)" % (drc_path, key, pycell_path))
        rules[key] = nanometres(value, key)
        if rules[key] <= 0:
            raise Refused("%s: rule %s must be positive" % (drc_path, key))
    if rules["Vn_a"] % 2 or rules["Mn_e_w"] % 2:
        raise Refused("%s: Vn_a and Mn_e_w must be an even number of nm, so that a cut and the "
                      "wide-metal opening stay on the database grid" % drc_path)
    return rules


def read_layers(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Refused("%s: cannot read the layer file (%s)" % (path, error.strerror))
    entry = re.compile(r"<name>\s*([^<\s]+)\s*</name>\s*<source>\s*(\d+)/(\d+)[^<]*</source>")
    layers = {name: (int(layer), int(datatype)) for name, layer, datatype in entry.findall(text)}
    wanted = ["Metal2.drawing", "Metal3.drawing", "Via2.drawing"]
    wanted += ["%s.%s" % (metal, purpose) for metal in PIN_METALS for purpose in ("pin", "text")]
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise Refused("%s: no layer %s" % (path, ", ".join(missing)))
    return layers


# TEMPLATE
def read_template(path):
    """Track pitches and offsets in nm for Metal2 and Metal3, and the nets of the template straps."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Refused("%s: cannot read the template (%s)" % (path, error.strerror))
    tracks, straps = {}, set()
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        where = "%s:%d" % (path, number)
        if words[0] == "tracks":
            if len(words) != 4:
                raise Refused("%s: expected 'tracks LAYER PITCH OFFSET'" % where)
            try:
                pitch, offset = float(words[2]), float(words[3])
            except ValueError:
                raise Refused("%s: pitch and offset must be numbers" % where)
            if pitch <= 0 or offset < 0:
                raise Refused("%s: the pitch must be positive and the offset not negative" % where)
            if words[1] in tracks:
                raise Refused("%s: a second tracks statement for %s" % (where, words[1]))
            tracks[words[1]] = (nanometres(pitch, "pitch"), nanometres(offset, "offset"))
        elif words[0] == "strap":
            if len(words) < 2:
                raise Refused("%s: a strap without a net" % where)
            straps.add(words[1])
    for layer in ("Metal2", "Metal3"):
        if layer not in tracks:
            raise Refused("%s: no tracks statement for %s" % (path, layer))
    return tracks, straps


# LAYOUT
def open_cell(path):
    if not Path(path).is_file():
        raise Refused("%s: no such GDS file" % path)
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise Refused("%s: cannot read the GDS (%s)" % (path, str(error).splitlines()[0]))
    tops = list(layout.top_cells())
    if len(tops) != 1:
        raise Refused("%s: expected one top cell, found %d" % (path, len(tops)))
    if abs(layout.dbu - 0.001) > 1e-9:
        raise Refused("%s: database unit %g um, expected 0.001 um" % (path, layout.dbu))
    return layout, tops[0]


def own_pins(layout, top, layers, path):
    """Every pin rectangle of the top cell's own shapes, as (layer name, net, box)."""
    pins = []
    for metal in PIN_METALS:
        pin_index = layout.find_layer(*layers["%s.pin" % metal])
        if pin_index is None:
            continue
        text_index = layout.find_layer(*layers["%s.text" % metal])
        labels = []
        if text_index is not None:
            labels = [(shape.text_string, shape.text.trans.disp.to_p())
                      for shape in top.shapes(text_index).each() if shape.is_text()]
        for shape in top.shapes(pin_index).each():
            if shape.is_text():
                continue
            polygon = shape.polygon
            box = polygon.bbox()
            if not polygon.is_box() or box.empty():
                raise Refused("%s: a %s.pin shape is not a rectangle: %s" % (path, metal, polygon))
            nets = sorted({net for net, point in labels if box.contains(point)})
            if not nets:
                raise Refused("%s: the %s pin %s has no %s.text label" % (path, metal, box, metal))
            if len(nets) > 1:
                raise Refused("%s: the %s pin %s has labels %s" % (path, metal, box, " and ".join(nets)))
            pins.append((metal, nets[0], box))
    return pins


def flat_region(layout, top, key):
    index = layout.find_layer(*key)
    if index is None:
        return db.Region()
    return db.Region(top.shapes(index)).merged()


# GEOMETRY
def segment_distance_below(point, start, end, limit):
    """True when the point lies closer than limit to the segment, in exact integers."""
    along = (end.x - start.x, end.y - start.y)
    offset = (point.x - start.x, point.y - start.y)
    dot = along[0] * offset[0] + along[1] * offset[1]
    length2 = along[0] ** 2 + along[1] ** 2
    if dot <= 0 or length2 == 0:
        return offset[0] ** 2 + offset[1] ** 2 < limit ** 2
    if dot >= length2:
        return (point.x - end.x) ** 2 + (point.y - end.y) ** 2 < limit ** 2
    cross = along[0] * offset[1] - along[1] * offset[0]
    return cross ** 2 < limit ** 2 * length2


def box_distance_below(box, point, limit):
    dx = max(box.left - point.x, 0, point.x - box.right)
    dy = max(box.bottom - point.y, 0, point.y - box.top)
    return dx * dx + dy * dy < limit ** 2


def closer_than(box, region, limit):
    """True when any polygon of the region overlaps the box or comes closer than limit (Euclidean)."""
    near = region.interacting(db.Region(box.enlarged(limit, limit)))
    if near.is_empty():
        return False
    if not (near & db.Region(box)).is_empty():
        return True

    # Apart, a rectangle and a polygon are nearest at a vertex of one and an edge of the other.
    corners = [db.Point(box.left, box.bottom), db.Point(box.left, box.top),
               db.Point(box.right, box.top), db.Point(box.right, box.bottom)]
    for polygon in near.each():
        for edge in polygon.each_edge():
            if box_distance_below(box, edge.p1, limit):
                return True
            if any(segment_distance_below(corner, edge.p1, edge.p2, limit) for corner in corners):
                return True
    return False


def opened(region, width):
    return region.sized(-width // 2).sized(width // 2)


def track_range(low, high, pitch, offset):
    first = -((offset - low) // pitch)
    last = (high - offset) // pitch
    return [offset + pitch * n for n in range(first, last + 1)]


# COUNT
def access_points(box, metal2, metal3, via2, tracks, rules):
    cut = rules["Vn_a"] // 2
    xs = track_range(box.left + cut, box.right - cut, *tracks["Metal2"])
    ys = track_range(box.bottom + cut, box.top - cut, *tracks["Metal3"])

    pin = db.Region(box)
    foreign2 = metal2.not_interacting(pin)
    wide2 = opened(foreign2, rules["Mn_e_w"])
    wide3 = opened(metal3, rules["Mn_e_w"])

    pad2 = (cut + rules["Vn_c"], cut + rules["Vn_c1"])
    pad3 = (cut + rules["Mn_c1"], cut + rules["Mn_c"])
    points = []
    for x in xs:
        for y in ys:
            via = db.Box(x - cut, y - cut, x + cut, y + cut)
            if closer_than(via, via2, rules["Vn_b"]):
                continue
            lower = db.Box(x - pad2[0], y - pad2[1], x + pad2[0], y + pad2[1])
            if closer_than(lower, foreign2, rules["Mn_b"]) or closer_than(lower, wide2, rules["Mn_e"]):
                continue
            upper = db.Box(x - pad3[0], y - pad3[1], x + pad3[0], y + pad3[1])
            if closer_than(upper, metal3, rules["Mn_b"]) or closer_than(upper, wide3, rules["Mn_e"]):
                continue
            points.append((x, y))
    return sorted(points)


def count_cell(gds, template, pdk_root):
    drc_path, pycell_path, lyp_path = kit_paths(pdk_root)
    rules = read_rules(drc_path, pycell_path)
    layers = read_layers(lyp_path)
    tracks, strap_nets = read_template(template)
    layout, top = open_cell(gds)

    # Pins come from the top cell alone, before the devices are flattened into it.
    pins = own_pins(layout, top, layers, gds)
    top.flatten(True)
    metal2 = flat_region(layout, top, layers["Metal2.drawing"])
    metal3 = flat_region(layout, top, layers["Metal3.drawing"])
    via2 = flat_region(layout, top, layers["Via2.drawing"])

    rows = []
    for metal, net, box in pins:
        if metal == "Metal2":
            rows.append((net, box, access_points(box, metal2, metal3, via2, tracks, rules)))
        elif net not in strap_nets:
            rows.append((net, box, []))
    rows.sort(key=lambda row: (row[0], row[1].left, row[1].bottom, row[1].right, row[1].top))
    return top.name, rows


def report_text(cell, rows):
    lines = [TITLE % cell]
    for net, box, points in rows:
        words = ["pin", net] + [micrometres(value) for value in (box.left, box.bottom, box.right, box.top)]
        words += ["points", str(len(points))]
        words += ["%s,%s" % (micrometres(x), micrometres(y)) for x, y in points]
        lines.append(" ".join(words))
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pin_access.py")
    parser.add_argument("gds")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--template", default=str(ROOT / "cells" / "template.sym"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    options = parser.parse_args(argv)
    try:
        cell, rows = count_cell(options.gds, options.template, options.pdk_root)
        Path(options.output).write_text(report_text(cell, rows))
    except (Refused, OSError) as error:
        sys.stderr.write("pin_access.py: %s\n" % error)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
