import argparse
import json
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "study" / "apd"))

from sweep import FIGURE                # one pattern for a printed figure

CURRENT = re.compile(r"iterm_[a-z0-9_]+_(peak|avg)_ma")
LENGTH = re.compile(r"([+-]?)(\d*)(?:\.(\d*))?")
SLACK = 1e-9                            # relative, so that a current exactly at its limit passes
KIT = "ihp-sg13g2"

# LIMITS
# wire: least width (um), width up to which the flat current holds (um), flat current (mA), mA per um above
WIRE = {
    "Metal1": (0.16, 0.36, 0.36, 1.0),
    "Metal2": (0.20, 0.30, 0.60, 2.0),
    "Metal3": (0.20, 0.30, 0.60, 2.0),
    "Metal4": (0.20, 0.30, 0.60, 2.0),
    "Metal5": (0.20, 0.30, 0.60, 2.0),
    "TopMetal1": (0.0, 0.0, 0.0, 15.0),
}
CUT = {"Cont": 0.3, "Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4}   # mA per cut
STACK = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1")
BETWEEN = ("Via1", "Via2", "Via3", "Via4", "TopVia1")                      # cut above each STACK layer
ROUTER = ("Metal1", 0.21)               # the router's narrowest wire

# KIT LAYERS AND RULES
METAL = {(8, 0): "Metal1", (10, 0): "Metal2", (30, 0): "Metal3", (50, 0): "Metal4", (67, 0): "Metal5",
         (126, 0): "TopMetal1"}
# per cut above a STACK layer: size, space, array space, array count, and the (side, end cap) enclosure
# by the metal below and by the metal above
CUT_RULES = (("V1_a", "V1_b", "V1_b1", "V1_b1_nr", ("V1_c", "V1_c1"), ("Mn_c", "Mn_c1")),
             ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
             ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
             ("Vn_a", "Vn_b", "Vn_b1", "Vn_b1_nr", ("Vn_c", "Vn_c1"), ("Mn_c", "Mn_c1")),
             ("TV1_a", "TV1_b", None, None, ("TV1_c", "TV1_c"), ("TV1_d", "TV1_d")))
AREAS = ("M1_d", "Mn_d")                # in um2, read in nm2
# per STACK layer: least width, space, least area
METAL_RULES = (("M1_a", "M1_b", "M1_d"), ("Mn_a", "Mn_b", "Mn_d"), ("Mn_a", "Mn_b", "Mn_d"),
               ("Mn_a", "Mn_b", "Mn_d"), ("Mn_a", "Mn_b", "Mn_d"), ("TM1_a", "TM1_b", None))

# CONTACT ROWS
# terminal metal (GDS layer) -> cut layer under it, its GDS layer and its cut size in nm
CONTACT = {(8, 0): ("Cont", (6, 0), 160), (10, 0): ("Via1", (19, 0), 190)}

# DEVICE KINDS
BIPOLAR = ("npn13G2", "npn13G2L", "npn13G2V")
RESISTORS = ("rppd", "rhigh", "rsil")
MOS = ("nmos", "pmos", "nmosHV", "pmosHV", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SILENT = ("cmim", "via_stack")          # no DC current through their terminals
ORIENTATIONS = {"R0": lambda x, y: (x, y), "R90": lambda x, y: (-y, x), "R180": lambda x, y: (-x, -y),
                "R270": lambda x, y: (y, -x), "MX": lambda x, y: (x, -y), "MY": lambda x, y: (-x, y)}

CELL_STATEMENTS = ("cell", "width", "device", "strap", "via", "ring", "tie", "pin", "keepout", "route", "end")
TEMPLATE_STATEMENTS = ("site", "tracks", "strap", "railvia", "reserve", "tap", "end")


class Unreadable(Exception):
    pass


# SYMBOLIC LAYOUT
def statements(path, allowed):
    """(line number, words) of every statement of a .sym file, which must close with end."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise Unreadable("%s: cannot read the symbolic layout (%s)" % (path, error.strerror))
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if not words:
            continue
        if words[0] not in allowed:
            raise Unreadable("%s:%d: unknown statement %s" % (path, number, words[0]))
        found.append((number, words))
    if not found or found[-1][1] != ["end"]:
        raise Unreadable("%s: the file does not close with end, so it is truncated" % path)
    return found


def nanometres(word, where, what):
    """A length in um, as lupgen reads it, in whole nm."""
    match = LENGTH.fullmatch(word)
    whole, fraction = (match.group(2), match.group(3) or "") if match else ("", "")
    if not match or not whole + fraction or len(whole) > 9 or fraction[3:].strip("0"):
        raise Unreadable("%s: the %s %r is not a length in um on the 1 nm grid" % (where, what, word))
    value = int(whole or "0") * 1000 + int((fraction[:3] + "000")[:3])
    return -value if match.group(1) == "-" else value


def positive(word, where, what):
    value = nanometres(word, where, what)
    if value <= 0:
        raise Unreadable("%s: the %s %r is not positive" % (where, what, word))
    return value


def count(word, where, what):
    if not word.isdigit() or int(word) < 1:
        raise Unreadable("%s: the %s %r is not a whole number of at least 1" % (where, what, word))
    return int(word)


def track(template, layer, number, where):
    if layer not in template["tracks"]:
        raise Unreadable("%s: the template has no tracks %s" % (where, layer))
    pitch, offset = template["tracks"][layer]
    return offset + number * pitch


def coordinate(word, axis, template, where):
    """A number, sN, cN or rN, with an optional +D or -D, in nm."""
    split = min((word.index(sign, 1) for sign in "+-" if sign in word[1:]), default=len(word))
    base, offset = word[:split], word[split:]
    if base[:1] in ("s", "c", "r") and base[1:].isdigit():
        number = int(base[1:])
        if (base[0] == "r") != (axis == "y"):
            raise Unreadable("%s: %s is not %s coordinate" % (where, word, "a y" if axis == "y" else "an x"))
        if base[0] == "s":
            value = number * template["site"]
        elif base[0] == "c":
            value = track(template, "Metal2", number, where)
        else:
            value = track(template, "Metal1" if "Metal1" in template["tracks"] else "Metal3", number, where)
    else:
        value = nanometres(base, where, "coordinate")
    if offset:
        if len(offset) < 2 or not (offset[1].isdigit() or offset[1] == "."):
            raise Unreadable("%s: the coordinate %r is garbled" % (where, word))
        delta = nanometres(offset[1:], where, "offset")
        value += delta if offset[0] == "+" else -delta
    return value


def point(word, template, where):
    parts = word.split(",")
    if len(parts) != 2:
        raise Unreadable("%s: the point %r is not X,Y" % (where, word))
    return coordinate(parts[0], "x", template, where), coordinate(parts[1], "y", template, where)


def metal(layer, where):
    if layer not in STACK:
        raise Unreadable("%s: layer %s is not a metal from Metal1 to TopMetal1" % (where, layer))
    return layer


def stack(lower, upper, where):
    for layer in (lower, upper):
        if layer not in STACK:
            raise Unreadable("%s: layer %s has no via limit in the current-density table" % (where, layer))
    if STACK.index(lower) >= STACK.index(upper):
        raise Unreadable("%s: %s is not under %s" % (where, lower, upper))


def read_template(path):
    template = {"path": path, "site": 0, "height": 0, "tracks": {}, "straps": [], "railvias": []}
    for line, words in statements(path, TEMPLATE_STATEMENTS):
        where = "%s:%d" % (path, line)
        kind = words[0]
        if kind == "site":
            if len(words) != 4:
                raise Unreadable("%s: expected 'site NAME WIDTH HEIGHT'" % where)
            template["site"] = positive(words[2], where, "site width")
            template["height"] = positive(words[3], where, "site height")
        elif kind == "tracks":
            if len(words) != 4:
                raise Unreadable("%s: expected 'tracks LAYER PITCH OFFSET'" % where)
            template["tracks"][metal(words[1], where)] = (positive(words[2], where, "pitch"),
                                                          nanometres(words[3], where, "offset"))
        elif kind == "strap":
            if len(words) != 7 or words[4] != "across":
                raise Unreadable("%s: expected 'strap NET LAYER WIDTH across Y USE'" % where)
            template["straps"].append((words[1], metal(words[2], where), positive(words[3], where, "width"),
                                       coordinate(words[5], "y", template, where)))
        elif kind == "railvia":
            if len(words) not in (9, 11) or words[5] != "every" or words[7] != "from" or \
                    (len(words) == 11 and (words[9] != "extend" or words[10] not in ("up", "down"))):
                raise Unreadable("%s: expected 'railvia NET LOWER UPPER Y every N from K [extend up|down]'" % where)
            stack(words[2], words[3], where)
            start = words[8]
            if not start.isdigit():
                raise Unreadable("%s: the first track %r is not a whole number" % (where, start))
            template["railvias"].append({"net": words[1], "lower": words[2], "upper": words[3],
                                         "y": coordinate(words[4], "y", template, where),
                                         "every": count(words[6], where, "track step"), "from": int(start),
                                         "extend": words[10] if len(words) == 11 else "", "where": where})
    if not template["site"]:
        raise Unreadable("%s: the template has no site" % path)
    return template


def read_cell(path, cell, template):
    layout = {"width": 0, "devices": [], "straps": [], "vias": [], "pins": [], "routed": {}}
    for line, words in statements(path, CELL_STATEMENTS):
        where = "%s:%d" % (path, line)
        kind, rest = words[0], words[1:]
        if kind == "cell" and rest != [cell]:
            raise Unreadable("%s: the file is for %s, not %s" % (where, " ".join(rest), cell))
        elif kind == "width":
            if len(rest) != 1:
                raise Unreadable("%s: expected 'width N'" % where)
            layout["width"] = count(rest[0], where, "width") * template["site"]
        elif kind == "device":
            if "pins" not in rest or len(rest) < 5 or rest[2] != "at":
                raise Unreadable("%s: expected 'device NAME PCELL at X,Y ORIENT ... pins TERM=NET ...'" % where)
            if rest[4] not in ORIENTATIONS:
                raise Unreadable("%s: the orientation %r is not one of %s" % (where, rest[4], " ".join(ORIENTATIONS)))
            pins = {}
            for pair in rest[rest.index("pins") + 1:]:
                terminal, _, net = pair.partition("=")
                if not terminal or not net or terminal in pins:
                    raise Unreadable("%s: the pin %r is not a fresh TERM=NET" % (where, pair))
                pins[terminal] = net
            layout["devices"].append({"name": rest[0], "pcell": rest[1], "pins": pins, "line": line,
                                      "at": point(rest[3], template, where), "orient": rest[4]})
        elif kind == "strap":
            if len(rest) < 5:
                raise Unreadable("%s: expected 'strap NET LAYER WIDTH P1 P2 ...'" % where)
            layout["straps"].append({"net": rest[0], "layer": metal(rest[1], where), "line": line,
                                     "width": positive(rest[2], where, "width"),
                                     "points": [point(word, template, where) for word in rest[3:]]})
        elif kind == "via":
            if len(rest) < 4:
                raise Unreadable("%s: expected 'via NET LOWER UPPER P [array COLS ROWS [DX DY]]'" % where)
            stack(rest[1], rest[2], where)
            via = {"net": rest[0], "lower": rest[1], "upper": rest[2], "at": point(rest[3], template, where),
                   "columns": 1, "rows": 1, "pitch": None, "line": line}
            options = rest[4:]
            if "extend" in options:
                at = options.index("extend")
                if len(options) != at + 2 or options[at + 1] not in ("up", "down", "left", "right"):
                    raise Unreadable("%s: expected extend up, down, left or right at the end" % where)
                options = options[:at]
            if options:
                if options[0] != "array" or len(options) not in (3, 5):
                    raise Unreadable("%s: expected 'array COLS ROWS [DX DY]'" % where)
                via["columns"] = count(options[1], where, "column count")
                via["rows"] = count(options[2], where, "row count")
                if len(options) == 5:
                    via["pitch"] = (nanometres(options[3], where, "DX"), nanometres(options[4], where, "DY"))
            layout["vias"].append(via)
        elif kind == "pin":
            if len(rest) not in (4, 5):
                raise Unreadable("%s: expected 'pin NET LAYER P1 P2'" % where)
            first, second = point(rest[2], template, where), point(rest[3], template, where)
            layout["pins"].append({"net": rest[0], "layer": metal(rest[1], where), "line": line,
                                   "rect": box(first[0], first[1], second[0], second[1])})
        elif kind == "route":
            if not rest:
                raise Unreadable("%s: route names no net" % where)
            for net in rest:
                layout["routed"][net] = line
    if not layout["width"]:
        raise Unreadable("%s: the cell has no width" % path)
    return layout


# KIT RULES
def read_rules(pdk_root, kit):
    """Rule values in nm (counts as they are) from the kit's DRC JSON, with the PyCell JSON for missing keys."""
    if not pdk_root:
        raise Unreadable("no --pdk-root given and PDK_ROOT is not set, so the via rules cannot be read")
    name = kit.split("-", 1)[-1]
    klayout = Path(pdk_root) / kit / "libs.tech" / "klayout"
    tables = []
    for path, key in ((klayout / "tech" / "drc" / "rule_decks" / ("%s_tech_default.json" % name), "drc_rules"),
                      (klayout / "python" / ("%s_pycell_lib" % name) / ("%s_tech.json" % name), "techParams")):
        try:
            tables.append(json.loads(path.read_text())[key])
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise Unreadable("%s: cannot read the rule table %s (%s)" % (path, key, error))
    keys = {"grid"}
    for level in CUT_RULES:
        keys.update(key for key in level[:4] if key)
        keys.update(level[4] + level[5])
    for level in METAL_RULES:
        keys.update(key for key in level if key)
    rules = {}
    for key in sorted(keys):
        value = next((table[key] for table in tables if isinstance(table.get(key), (int, float))), None)
        if value is None:
            raise Unreadable("%s: no rule %s in the kit's rule tables" % (klayout, key))
        scale = 1 if key.endswith("_nr") else 1000000 if key in AREAS else 1000
        rules[key] = int(round(value * scale))
    return rules


# RECTANGLES
def box(x1, y1, x2, y2):
    return (min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def bloated(rect, dx, dy):
    return (rect[0] - dx, rect[1] - dy, rect[2] + dx, rect[3] + dy)


def bounding(a, b):
    return (min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))


def joins(a, b):
    """Overlap, or a common edge of some length; a common corner alone does not join."""
    across = min(a[2], b[2]) - max(a[0], b[0])
    up = min(a[3], b[3]) - max(a[1], b[1])
    return across >= 0 and up >= 0 and (across > 0 or up > 0)


def union_area(rects):
    xs = sorted({x for rect in rects for x in (rect[0], rect[2])})
    ys = sorted({y for rect in rects for y in (rect[1], rect[3])})
    area = 0
    for x1, x2 in zip(xs, xs[1:]):
        for y1, y2 in zip(ys, ys[1:]):
            if any(r[0] <= x1 and x2 <= r[2] and r[1] <= y1 and y2 <= r[3] for r in rects):
                area += (x2 - x1) * (y2 - y1)
    return area


def covered(rect, rects):
    """True where the rectangles together cover rect."""
    left = [rect]
    for other in rects:
        pieces = []
        for piece in left:
            if not (other[0] < piece[2] and piece[0] < other[2] and other[1] < piece[3] and piece[1] < other[3]):
                pieces.append(piece)
                continue
            x1, y1, x2, y2 = piece
            if x1 < other[0]:
                pieces.append((x1, y1, other[0], y2))
            if other[2] < x2:
                pieces.append((other[2], y1, x2, y2))
            low, high = max(x1, other[0]), min(x2, other[2])
            if y1 < other[1]:
                pieces.append((low, y1, high, other[1]))
            if other[3] < y2:
                pieces.append((low, other[3], high, y2))
        left = pieces
    return not left


def rectangles(points):
    """A Manhattan polygon (flat x, y list) cut into rectangles by horizontal slabs."""
    xs, ys = points[0::2], points[1::2]
    upright = []
    for i in range(len(xs)):
        x1, y1, x2, y2 = xs[i - 1], ys[i - 1], xs[i], ys[i]
        if x1 != x2 and y1 != y2:
            raise ValueError("a polygon is not Manhattan")
        if x1 == x2 and y1 != y2:
            upright.append((x1, min(y1, y2), max(y1, y2)))
    levels = sorted(set(ys))
    found = []
    for low, high in zip(levels, levels[1:]):
        crossings = sorted(x for x, bottom, top in upright if bottom <= low and high <= top)
        found.extend((a, low, b, high) for a, b in zip(crossings[0::2], crossings[1::2]) if a < b)
    return found


def placed(points, orient, at):
    """Device points moved as lupgen places a PCell: orientation about the origin, then the offset."""
    turn = ORIENTATIONS[orient]
    moved = []
    for x, y in zip(points[0::2], points[1::2]):
        x, y = turn(x, y)
        moved += [x + at[0], y + at[1]]
    return moved


# DRAWN SHAPES
def strap_rects(strap, where):
    """Segments as lupgen draws them: flush ends, inner corners extended by half the width."""
    points, width = strap["points"], strap["width"]
    low, high = width // 2, width - width // 2
    rects = []
    for i, (a, b) in enumerate(zip(points, points[1:])):
        if (a[0] != b[0] and a[1] != b[1]) or a == b:
            raise Unreadable("%s: strap segment %d is not a horizontal or vertical run" % (where, i + 1))
        start = low if i > 0 else 0
        end = high if i + 2 < len(points) else 0
        if a[1] == b[1]:
            forward = a[0] < b[0]
            rects.append((min(a[0], b[0]) - (start if forward else end), a[1] - low,
                          max(a[0], b[0]) + (end if forward else start), a[1] + high))
        else:
            forward = a[1] < b[1]
            rects.append((a[0] - low, min(a[1], b[1]) - (start if forward else end),
                          a[0] + high, max(a[1], b[1]) + (end if forward else start)))
    return rects


def cut_boxes(via, rules, where):
    """{cut level: extent of the array's cuts}, with lupgen's pitch where the statement gives none."""
    low, high = STACK.index(via["lower"]), STACK.index(via["upper"])
    columns, rows = via["columns"], via["rows"]
    pitch = 0
    for level in range(low, high):
        size, space, array_space, array_count = CUT_RULES[level][:4]
        gap = rules[space]
        if array_space and columns > rules[array_count] and rows > rules[array_count]:
            gap = max(gap, rules[array_space])
        pitch = max(pitch, rules[size] + gap)
    dx, dy = via["pitch"] or (pitch, pitch)
    boxes = {}
    for level in range(low, high):
        size, space = rules[CUT_RULES[level][0]], rules[CUT_RULES[level][1]]
        for steps, step, axis in ((columns, dx, "DX"), (rows, dy, "DY")):
            if steps > 1 and step < size + space:
                raise Unreadable("%s: %s %.3f um leaves less than the %s space between cuts"
                                 % (where, axis, step / 1000, BETWEEN[level]))
        half = size // 2
        x, y = via["at"]
        boxes[level] = (x - half, y - half, x + (columns - 1) * dx + half, y + (rows - 1) * dy + half)
    return boxes


def stack_shapes(boxes):
    """Each metal that an array touches, taken as the extent of its cuts on that metal."""
    shapes = []
    for layer in range(min(boxes), max(boxes) + 2):
        near = [boxes[level] for level in (layer - 1, layer) if level in boxes]
        extent = near[0] if len(near) == 1 else bounding(near[0], near[1])
        shapes.append((STACK[layer], extent))
    return shapes


def ceil_div(value, divisor):
    return -(-value // divisor)


def round_up(value, grid):
    return ceil_div(value, grid) * grid


def half_up(value, grid):
    return round_up(ceil_div(value, 2), grid)


def enclosures(layer, boxes, rules):
    """(cut extent, side, end cap) of each cut level that meets a metal, by that metal's rules."""
    found = []
    for level in (layer - 1, layer):
        if level in boxes:
            side, end = CUT_RULES[level][5] if level == layer - 1 else CUT_RULES[level][4]
            found.append((boxes[level], rules[side], max(rules[side], rules[end])))
    return found


def nominal_pad(layer, boxes, rules):
    """lupgen's least pad: the end cap along the layer's preferred direction, at least the least width."""
    horizontal = layer % 2 == 0
    rect = None
    for extent, side, end in enclosures(layer, boxes, rules):
        part = bloated(extent, end if horizontal else side, side if horizontal else end)
        rect = part if rect is None else bounding(rect, part)
    least = rules[METAL_RULES[layer][0]]
    grow_x = half_up(least - (rect[2] - rect[0]), rules["grid"]) if rect[2] - rect[0] < least else 0
    grow_y = half_up(least - (rect[3] - rect[1]), rules["grid"]) if rect[3] - rect[1] < least else 0
    return bloated(rect, grow_x, grow_y)


def lengthened_pad(layer, boxes, extend, rules):
    """A pad lengthened to the least area, one way where extend names a direction along the layer."""
    horizontal = layer % 2 == 0
    grid, least_area = rules["grid"], rules[METAL_RULES[layer][2]]
    if extend not in (("left", "right") if horizontal else ("up", "down")):
        rect = nominal_pad(layer, boxes, rules)
        cross = rect[3] - rect[1] if horizontal else rect[2] - rect[0]
        length = rect[2] - rect[0] if horizontal else rect[3] - rect[1]
        needed = ceil_div(least_area, cross)
        if needed <= length:
            return rect
        grow = half_up(needed - length, grid)
        return bloated(rect, grow, 0) if horizontal else bloated(rect, 0, grow)
    forward = extend in ("right", "up")
    low = high = fixed = far = None
    for extent, side, end in enclosures(layer, boxes, rules):
        a1, a2 = (extent[1], extent[3]) if horizontal else (extent[0], extent[2])     # across
        l1, l2 = (extent[0], extent[2]) if horizontal else (extent[1], extent[3])     # along
        start, stop = (l1 - side, l2 + end) if forward else (l2 + side, l1 - end)
        if low is None:
            low, high, fixed, far = a1 - end, a2 + end, start, stop
        else:
            low, high = min(low, a1 - end), max(high, a2 + end)
            fixed = min(fixed, start) if forward else max(fixed, start)
            far = max(far, stop) if forward else min(far, stop)
    least = rules[METAL_RULES[layer][0]]
    if high - low < least:
        grow = half_up(least - (high - low), grid)
        low, high = low - grow, high + grow
    length = max(abs(far - fixed), round_up(ceil_div(least_area, high - low), grid))
    other = fixed + length if forward else fixed - length
    return box(fixed, low, other, high) if horizontal else box(low, fixed, high, other)


def edge_margin(rules, key):
    return half_up(rules[key], rules["grid"])


def rail_vias(template, width, metal_shapes, rules):
    """{net: [(layer, rect)]} of the template's rail vias in a cell, with lupgen's pads.

    The area that decides whether a pad is lengthened leaves out the cell's own via pads."""
    found = {}
    for rail in template["railvias"]:
        low, high = STACK.index(rail["lower"]), STACK.index(rail["upper"])
        reach = 0
        for layer in range(low, high + 1):
            probe = {}
            for level in range(max(low, layer - 1), min(high - 1, layer) + 1):
                half = rules[CUT_RULES[level][0]] // 2
                probe[level] = (-half, -half, half, half)
                reach = max(reach, half + edge_margin(rules, CUT_RULES[level][1]))
            reach = max(reach, nominal_pad(layer, probe, rules)[2] + edge_margin(rules, METAL_RULES[layer][1]))
        number = rail["from"]
        while True:
            x = track(template, "Metal2", number, rail["where"])
            number += rail["every"]
            if x - reach >= width:
                break
            if x - reach < 0 or x + reach > width:
                continue
            via = {"lower": rail["lower"], "upper": rail["upper"], "at": (x, rail["y"]), "columns": 1, "rows": 1,
                   "pitch": None}
            boxes = cut_boxes(via, rules, rail["where"])
            shapes = found.setdefault(rail["net"], [])
            for layer in range(low, high + 1):
                own = [rect for name, rect in metal_shapes.get(rail["net"], []) if name == STACK[layer]]
                reached = enclosures(layer, boxes, rules)
                shapes.extend((STACK[layer], extent) for extent, _, _ in reached)
                if all(covered(bloated(extent, end, side), own) or covered(bloated(extent, side, end), own)
                       for extent, side, end in reached):
                    continue
                pad = nominal_pad(layer, boxes, rules)
                piece, grown = [pad], True
                while grown:
                    grown = False
                    for rect in own:
                        if rect not in piece and any(joins(rect, other) for other in piece):
                            piece.append(rect)
                            grown = True
                area = METAL_RULES[layer][2]
                if area and union_area(piece) < rules[area]:
                    pad = lengthened_pad(layer, boxes, rail["extend"], rules)
                shapes.append((STACK[layer], pad))
    return found


# DEVICE SHAPES
def polygon(points):
    if len(points) < 6 or len(points) % 2 or not all(isinstance(value, int) for value in points):
        raise ValueError("a polygon is not a flat list of integer x, y pairs")
    xs, ys = points[0::2], points[1::2]
    area = abs(sum(xs[i] * ys[i - 1] - xs[i - 1] * ys[i] for i in range(len(xs)))) / 2
    if area <= 0:
        raise ValueError("a polygon has no area")
    return (min(xs), min(ys), max(xs), max(ys)), area


def read_devices(path, cell):
    """{name: (pcell, {terminal: [(layer, [box], [points])]}, {layer: [(box, area)]})} in nm."""
    try:
        data = json.loads(Path(path).read_text())
    except OSError as error:
        raise Unreadable("%s: cannot read the device file (%s)" % (path, error.strerror))
    except ValueError as error:
        raise Unreadable("%s: not JSON (%s)" % (path, error))
    try:
        if data["cell"] != cell:
            raise Unreadable("%s: the device file is for %s, not %s" % (path, data["cell"], cell))
        devices = {}
        for device in data["devices"]:
            terminals = {}
            for name, parts in device["terminals"].items():
                terminals[name] = []
                for part in parts:
                    layer = tuple(part["layer"])
                    boxes = [polygon(points)[0] for points in part["polygons"]]
                    if layer in METAL:
                        for points in part["polygons"]:
                            rectangles(points)
                    terminals[name].append((layer, boxes, [list(points) for points in part["polygons"]]))
            shapes = {}
            for group in device["shapes"]:
                shapes.setdefault(tuple(group["layer"]), []).extend(polygon(points) for points in group["polygons"])
            devices[device["name"]] = (device["pcell"], terminals, shapes)
    except (KeyError, TypeError, ValueError, AttributeError) as error:
        raise Unreadable("%s: not a device file of klayout/devices.py (%s)" % (path, error))
    return devices


def overlaps(a, b):
    return a[0] < b[2] and b[0] < a[2] and a[1] < b[3] and b[1] < a[3]


def contact_rows(device, terminal, devices, path):
    """(cut layer, cuts) under each metal of a terminal; a bar counts as its area over one cut."""
    _, terminals, shapes = devices[device]
    rows = []
    for layer, boxes, _ in terminals[terminal]:
        if layer not in CONTACT:
            raise Unreadable("%s: terminal %s of %s is on layer %d/%d, which has no contact rule"
                             % (path, terminal, device, layer[0], layer[1]))
        name, cut_layer, size = CONTACT[layer]
        under = [area for box_, area in shapes.get(cut_layer, []) if any(overlaps(box_, metal) for metal in boxes)]
        if not under:
            raise Unreadable("%s: no %s under terminal %s of %s" % (path, name, terminal, device))
        rows.append((name, sum(under) / (size * size)))
    return rows


# CURRENTS
def read_currents(path):
    """{name: largest magnitude} of every iterm_ figure in a log, in mA."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Unreadable("%s: cannot read the currents (%s)" % (path, error.strerror))
    currents = {}
    for line_number, line in enumerate(lines, 1):
        if not line.strip().lower().startswith("iterm_"):
            continue
        match = FIGURE.match(line)
        name = match.group(1).lower() if match else ""
        value = abs(float(match.group(2))) if match else math.nan
        if not CURRENT.fullmatch(name) or not math.isfinite(value):
            raise Unreadable("%s:%d: garbled current line %r" % (path, line_number, line.strip()))
        currents[name] = max(currents.get(name, 0.0), value)
    if not currents:
        raise Unreadable("%s: no iterm_ line, so no device current to hold the cell to" % path)
    return currents


def terminal_current(device, pcell, terminal, currents, where, path):
    """(peak, average) of one terminal in mA, or None where the terminal carries no DC current."""
    if pcell in SILENT or (pcell in MOS and terminal.upper() == "G"):
        return None
    if pcell in BIPOLAR:
        stem = "iterm_%s_%s" % (device.lower(), terminal.lower())
    elif pcell in RESISTORS or pcell in MOS:
        stem = "iterm_%s" % device.lower()
    else:
        raise Unreadable("%s: no current is named for PCell %s (%s)" % (where, pcell, device))
    found = []
    for kind in ("peak", "avg"):
        name = "%s_%s_ma" % (stem, kind)
        if name not in currents:
            raise Unreadable("%s: no %s for terminal %s of %s (%s)" % (path, name, terminal, device, where))
        found.append(currents[name])
    return tuple(found)


# CAPACITY
def wire_capacity(layer, width, where):
    if layer not in WIRE:
        raise Unreadable("%s: layer %s has no wire limit in the current-density table" % (where, layer))
    least, knee, flat, slope = WIRE[layer]
    if width < least - SLACK:
        raise Unreadable("%s: %s %.3g um is under the table's least width, %.3g um" % (where, layer, width, least))
    return flat if width <= knee + SLACK else slope * width


def via_capacity(lower, upper, cuts, where):
    """Capacity of the least cut level of a via stack, and that level's name."""
    stack(lower, upper, where)
    low, high = STACK.index(lower), STACK.index(upper)
    least = min(BETWEEN[low:high], key=lambda level: CUT[level])
    return cuts * CUT[least], least


# NET GRAPH
class Net:
    """The drawn shapes of one net as nodes, joined where they overlap on one layer.

    Node 0 is the port where the net has one (its template straps, rail vias and pins together)."""

    def __init__(self, port, parts, items, routed, port_weight=(0.0, 0.0)):
        self.routed, self.port_weight = routed, port_weight
        self.shapes, self.terminals, self.items = [], [], []
        self.port = 0 if port else None
        for shapes in ([port] if port else []):
            self.add(shapes, None, None)
        for key, shapes in parts:
            self.add(shapes, key, None)
        for index, shapes in items:
            self.add(shapes, None, index)
        self.near = [set() for _ in self.shapes]
        for a in range(len(self.shapes)):
            for b in range(a):
                if any(la == lb and joins(ra, rb) for la, ra in self.shapes[a] for lb, rb in self.shapes[b]):
                    self.near[a].add(b)
                    self.near[b].add(a)

    def add(self, shapes, terminal, item):
        self.shapes.append(shapes)
        self.terminals.append(terminal)
        self.items.append(item)

    def pieces(self, removed=()):
        """Piece number of every node, None for the removed ones."""
        piece = [None] * len(self.shapes)
        number = 0
        for start in range(len(self.shapes)):
            if start in removed or piece[start] is not None:
                continue
            piece[start] = number
            todo = [start]
            while todo:
                node = todo.pop()
                for other in self.near[node]:
                    if other not in removed and piece[other] is None:
                        piece[other] = number
                        todo.append(other)
            number += 1
        return piece

    def weight(self, nodes, currents):
        """(peak, average) sum of the terminals among nodes, each terminal once, and the port's."""
        keys = {self.terminals[node] for node in nodes if self.terminals[node] in currents}
        peak = sum(currents[key][0] for key in keys)
        average = sum(currents[key][1] for key in keys)
        if self.port is not None and self.port in nodes:
            peak += self.port_weight[0]
            average += self.port_weight[1]
        return peak, average

    def groups(self, piece, wanted):
        return [[node for node, number in enumerate(piece) if number == value] for value in sorted(wanted)]

    def blocks(self):
        """Biconnected blocks of the node graph as node sets (Hopcroft and Tarjan, without recursion)."""
        order = [None] * len(self.shapes)
        low = [0] * len(self.shapes)
        found, edges, counter = [], [], 0
        for root in range(len(self.shapes)):
            if order[root] is not None:
                continue
            order[root] = low[root] = counter
            counter += 1
            walk = [(root, None, iter(sorted(self.near[root])))]
            while walk:
                node, parent, onward = walk[-1]
                for other in onward:
                    if order[other] is None:
                        order[other] = low[other] = counter
                        counter += 1
                        edges.append((node, other))
                        walk.append((other, node, iter(sorted(self.near[other]))))
                        break
                    if other != parent and order[other] < order[node]:
                        edges.append((node, other))
                        low[node] = min(low[node], order[other])
                else:
                    walk.pop()
                    if walk:
                        above = walk[-1][0]
                        low[above] = min(low[above], low[node])
                        if low[node] >= order[above]:
                            block = set()
                            while True:
                                edge = edges.pop()
                                block.update(edge)
                                if edge == (above, node):
                                    break
                            found.append(block)
        return found


def bridge(sums):
    """Most current that can pass between parts of the given (peak, average) sums.

    The parts that inject it and the parts that take it are apart, so either side holds at most
    half of the whole, and one side lacks the largest part."""
    if not sums:
        return 0.0, 0.0
    return tuple(min(sum(values) / 2, sum(values) - max(values)) for values in zip(*sums))


def least(*bounds):
    return tuple(min(values) for values in zip(*bounds))


def item_bound(net, node, blocks, currents):
    """(peak, average) bound of the item at node, from what it joins."""
    # Region: the item, every loop through it, and the shape it meets where it meets only one, since
    # it may lie along that shape. Each part left outside touches the region at one node, so the
    # parts outside and the terminals inside are the region's only sources.
    region = {node} | (net.near[node] if len(net.near[node]) == 1 else set())
    for block in blocks:
        if node in block and len(block) > 2:
            region |= block
    outside = net.pieces(region)
    parts = [net.weight(group, currents) for group in net.groups(outside, set(outside) - {None})]
    inside = {}
    for other in region - {node}:
        inside.setdefault(net.terminals[other] or other, []).append(other)
    parts += [net.weight(group, currents) for group in inside.values()]
    bound = bridge(parts)

    # half the piece (a routed net is one piece)
    whole = net.pieces()
    piece = range(len(whole)) if net.routed else [other for other in range(len(whole)) if whole[other] == whole[node]]
    bound = least(bound, tuple(value / 2 for value in net.weight(piece, currents)))

    # A path of current passes the port once, so a path through the item starts or ends in a part
    # that the item touches apart from the port. The router could join those parts elsewhere.
    touched = net.near[node] - {net.port}
    if net.port is not None and touched and not net.routed:
        cut = net.pieces({node, net.port})
        parts = [net.weight(group, currents) for group in net.groups(cut, {cut[other] for other in touched})]
        bound = least(bound, tuple(sum(values) for values in zip(*parts)))
    return bound


def route_bound(net, currents):
    """The router's wires form a tree between the net's pieces."""
    whole = net.pieces()
    return bridge([net.weight(group, currents) for group in net.groups(whole, set(whole))])


# ITEMS
def net_graphs(layout, template, devices, currents_by_terminal, rules, sym):
    """{net: Net} for every net with a strap, a via or a route statement."""
    short = Path(sym).name
    width = layout["width"]
    drawn = {}
    items = {}
    for index, strap in enumerate(layout["straps"]):
        where = "%s:%d" % (sym, strap["line"])
        shapes = [(strap["layer"], rect) for rect in strap_rects(strap, where)]
        items.setdefault(strap["net"], []).append((("strap", index), shapes))
        drawn.setdefault(strap["net"], []).extend(shapes)
    for index, via in enumerate(layout["vias"]):
        shapes = stack_shapes(cut_boxes(via, rules, "%s:%d" % (sym, via["line"])))
        items.setdefault(via["net"], []).append((("via", index), shapes))
    parts = {}
    for device in layout["devices"]:
        _, terminals, _ = devices[device["name"]]
        for terminal, net in device["pins"].items():
            for layer, _, polygons in terminals[terminal]:
                if layer not in METAL:
                    continue
                for points in polygons:
                    shapes = [(METAL[layer], rect) for rect in rectangles(placed(points, device["orient"], device["at"]))]
                    parts.setdefault(net, []).append(((device["name"], terminal), shapes))
                    drawn.setdefault(net, []).extend(shapes)
    ports = {}
    for net, layer, strap_width, y in template["straps"]:
        low = y - strap_width // 2
        ports.setdefault(net, []).append((layer, (0, low, width, low + strap_width)))
    for pin in layout["pins"]:
        ports.setdefault(pin["net"], []).append((pin["layer"], pin["rect"]))
    for net, shapes in ports.items():
        drawn.setdefault(net, []).extend(shapes)
    for net, shapes in rail_vias(template, width, drawn, rules).items():
        if net in ports:
            ports[net].extend(shapes)

    graphs = {}
    for net in sorted(set(items) | set(layout["routed"])):
        # The port carries at most what the net's terminals draw together (KCL).
        keys = {key for key, _ in parts.get(net, []) if key in currents_by_terminal}
        port_weight = tuple(sum(currents_by_terminal[key][kind] for key in keys) for kind in (0, 1))
        graph = Net(ports.get(net), parts.get(net, []), items.get(net, []), net in layout["routed"], port_weight)
        if not graph.routed:
            whole = graph.pieces()
            carrying = {whole[node] for node, key in enumerate(graph.terminals) if key in currents_by_terminal}
            if graph.port is not None and carrying:
                carrying.add(whole[graph.port])
            if len(carrying) > 1:
                found = []
                for group in graph.groups(whole, carrying):
                    names = sorted({"%s.%s" % graph.terminals[node] for node in group if graph.terminals[node]})
                    names += ["port"] if graph.port in group else []
                    found.append(" ".join(names) or "metal")
                raise Unreadable("%s: net %s falls apart into %d pieces that carry current (%s); lupgen joins "
                                 "every net that it does not route, so a join by a pad, ring or tie is missing here"
                                 % (short, net, len(found), "; ".join(found)))
        graphs[net] = graph
    return graphs


def held_items(layout, template, devices, currents, paths, rules):
    """(net, item, where, capacity, peak, average) of every held item, currents in mA."""
    sym, devices_path, currents_path = paths
    short = Path(sym).name
    items = []
    flowing = {}
    for device in layout["devices"]:
        name, pcell, line = device["name"], device["pcell"], device["line"]
        where = "%s:%d" % (short, line)
        if name not in devices:
            raise Unreadable("%s: no device %s, which %s places" % (devices_path, name, where))
        if devices[name][0] != pcell:
            raise Unreadable("%s: %s is a %s there and a %s in %s" % (devices_path, name, devices[name][0], pcell, where))
        for terminal, net in device["pins"].items():
            if terminal not in devices[name][1]:
                raise Unreadable("%s: %s has no terminal %s (%s)" % (devices_path, name, terminal, where))
            current = terminal_current(name, pcell, terminal, currents, "%s:%d" % (sym, line), currents_path)
            if current is None:
                continue
            flowing[(name, terminal)] = current
            for cut, cuts in contact_rows(name, terminal, devices, devices_path):
                items.append((net, "contact %s.%s %s %.4g cuts" % (name, terminal, cut, cuts), where,
                              cuts * CUT[cut], current[0], current[1]))

    graphs = net_graphs(layout, template, devices, flowing, rules, sym)
    bounds = {}
    for graph in graphs.values():
        blocks = graph.blocks()
        for node, item in enumerate(graph.items):
            if item is not None:
                bounds[item] = item_bound(graph, node, blocks, flowing)

    for index, strap in enumerate(layout["straps"]):
        line = strap["line"]
        width = strap["width"] / 1000
        capacity = wire_capacity(strap["layer"], width, "%s:%d" % (sym, line))
        items.append((strap["net"], "strap %s %.3g um" % (strap["layer"], width), "%s:%d" % (short, line), capacity)
                     + bounds[("strap", index)])
    for index, via in enumerate(layout["vias"]):
        cuts = via["columns"] * via["rows"]
        capacity, level = via_capacity(via["lower"], via["upper"], cuts, "%s:%d" % (sym, via["line"]))
        text = "via %s %d cut%s, %s to %s" % (level, cuts, "" if cuts == 1 else "s", via["lower"], via["upper"])
        items.append((via["net"], text, "%s:%d" % (short, via["line"]), capacity) + bounds[("via", index)])
    layer, width = ROUTER
    for net, line in sorted(layout["routed"].items()):
        capacity = wire_capacity(layer, width, "%s:%d" % (sym, line))
        items.append((net, "route %s %.3g um" % (layer, width), "%s:%d" % (short, line), capacity)
                     + route_bound(graphs[net], flowing))
    return items


def ratio(item):
    return max(item[4], item[5]) / item[3]


def describe(item):
    net, text, where, capacity, peak, average = item
    return "net %s %s (%s) peak %.4g mA, average %.4g mA, capacity %.4g mA" % (net, text, where, peak, average, capacity)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="current_density.py")
    parser.add_argument("cell")
    parser.add_argument("--currents", help="log with the iterm_ figures (default $SIGNOFF_DIR/run.log)")
    parser.add_argument("--sym")
    parser.add_argument("--template", default=str(ROOT / "cells" / "template.sym"))
    parser.add_argument("--devices")
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT"))
    parser.add_argument("--kit", default=KIT)
    options = parser.parse_args(argv)
    cell = options.cell
    sym = options.sym or str(ROOT / "cells" / cell / ("%s.sym" % cell))
    devices_path = options.devices or str(ROOT / "build" / "devices" / ("%s.json" % cell))
    try:
        currents_path = options.currents
        if currents_path is None:
            if not os.environ.get("SIGNOFF_DIR"):
                raise Unreadable("no --currents given and SIGNOFF_DIR is not set")
            currents_path = os.path.join(os.environ["SIGNOFF_DIR"], "run.log")
        template = read_template(options.template)
        layout = read_cell(sym, cell, template)
        devices = read_devices(devices_path, cell)
        currents = read_currents(currents_path)
        rules = read_rules(options.pdk_root, options.kit)
        items = held_items(layout, template, devices, currents, (sym, devices_path, currents_path), rules)
        if not items:
            raise Unreadable("%s: nothing to hold, no device terminal, strap, via or routed net" % sym)
    except Unreadable as error:
        sys.stderr.write("current_density: %s\n" % error)
        return 1

    worst = max(items, key=ratio)
    for item in items:
        if ratio(item) > 1 + SLACK:
            sys.stderr.write("over: %s\n" % describe(item))
    sys.stderr.write("worst: %s\n" % describe(worst))
    print("current_density = %.6g" % ratio(worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
