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
SLACK = 1e-9                            # relative, so that a current exactly at its limit passes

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

# CONTACT ROWS
# terminal metal (GDS layer) -> cut layer under it, its GDS layer and its cut size in nm
CONTACT = {(8, 0): ("Cont", (6, 0), 160), (10, 0): ("Via1", (19, 0), 190)}

# DEVICE KINDS
BIPOLAR = ("npn13G2", "npn13G2L", "npn13G2V")
RESISTORS = ("rppd", "rhigh", "rsil")
MOS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
SILENT = ("cmim", "via_stack")          # no DC current through their terminals

CELL_STATEMENTS = ("cell", "width", "device", "strap", "via", "ring", "pin", "keepout", "route", "end")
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


def number(word, path, line, what):
    try:
        value = float(word)
    except ValueError:
        value = math.nan
    if not math.isfinite(value) or value <= 0:
        raise Unreadable("%s:%d: the %s %r is not a positive number" % (path, line, what, word))
    return value


def count(word, path, line, what):
    if not word.isdigit() or int(word) < 1:
        raise Unreadable("%s:%d: the %s %r is not a whole number of at least 1" % (path, line, what, word))
    return int(word)


def read_cell(path, cell):
    layout = {"devices": [], "straps": [], "vias": [], "pins": set(), "routed": {}}
    for line, words in statements(path, CELL_STATEMENTS):
        kind, rest = words[0], words[1:]
        if kind == "cell" and rest != [cell]:
            raise Unreadable("%s:%d: the file is for %s, not %s" % (path, line, " ".join(rest), cell))
        elif kind == "device":
            if "pins" not in rest or len(rest) < 2:
                raise Unreadable("%s:%d: expected 'device NAME PCELL at X,Y ORIENT ... pins TERM=NET ...'" % (path, line))
            pins = {}
            for pair in rest[rest.index("pins") + 1:]:
                terminal, _, net = pair.partition("=")
                if not terminal or not net or terminal in pins:
                    raise Unreadable("%s:%d: the pin %r is not a fresh TERM=NET" % (path, line, pair))
                pins[terminal] = net
            layout["devices"].append((rest[0], rest[1], pins, line))
        elif kind == "strap":
            if len(rest) < 5:
                raise Unreadable("%s:%d: expected 'strap NET LAYER WIDTH P1 P2 ...'" % (path, line))
            width = number(rest[2], path, line, "width")
            layout["straps"].append((rest[0], rest[1], width, line))
        elif kind == "via":
            if len(rest) < 4:
                raise Unreadable("%s:%d: expected 'via NET LOWER UPPER P [array COLS ROWS]'" % (path, line))
            columns, rows = 1, 1
            if "array" in rest:
                at = rest.index("array")
                if len(rest) < at + 3:
                    raise Unreadable("%s:%d: array needs COLS and ROWS" % (path, line))
                columns = count(rest[at + 1], path, line, "column count")
                rows = count(rest[at + 2], path, line, "row count")
            layout["vias"].append((rest[0], rest[1], rest[2], columns * rows, line))
        elif kind == "pin":
            if len(rest) < 4:
                raise Unreadable("%s:%d: expected 'pin NET LAYER P1 P2'" % (path, line))
            layout["pins"].add(rest[0])
        elif kind == "route":
            if not rest:
                raise Unreadable("%s:%d: route names no net" % (path, line))
            for net in rest:
                layout["routed"][net] = line
    return layout


def template_straps(path):
    nets = set()
    for line, words in statements(path, TEMPLATE_STATEMENTS):
        if words[0] == "strap":
            if len(words) != 7 or words[4] != "across":
                raise Unreadable("%s:%d: expected 'strap NET LAYER WIDTH across Y USE'" % (path, line))
            nets.add(words[1])
    return nets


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
    """{name: (pcell, {terminal: [(layer, [box])]}, {layer: [(box, area)]})} in nm."""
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
                terminals[name] = [(tuple(part["layer"]), [polygon(points)[0] for points in part["polygons"]])
                                   for part in parts]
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
    for layer, boxes in terminals[terminal]:
        if layer not in CONTACT:
            raise Unreadable("%s: terminal %s of %s is on layer %d/%d, which has no contact rule"
                             % (path, terminal, device, layer[0], layer[1]))
        name, cut_layer, size = CONTACT[layer]
        under = [area for box, area in shapes.get(cut_layer, []) if any(overlaps(box, metal) for metal in boxes)]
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
    for layer in (lower, upper):
        if layer not in STACK:
            raise Unreadable("%s: layer %s has no via limit in the current-density table" % (where, layer))
    low, high = STACK.index(lower), STACK.index(upper)
    if low >= high:
        raise Unreadable("%s: %s is not under %s" % (where, lower, upper))
    least = min(BETWEEN[low:high], key=lambda level: CUT[level])
    return cuts * CUT[least], least


# ITEMS
def held_items(layout, straps, devices, currents, paths):
    """(net, item, where, capacity, peak, average) of every held item, currents in mA."""
    sym, devices_path, currents_path = paths
    short = Path(sym).name
    items = []
    sums = {}
    for name, pcell, pins, line in layout["devices"]:
        where = "%s:%d" % (short, line)
        if name not in devices:
            raise Unreadable("%s: no device %s, which %s places" % (devices_path, name, where))
        if devices[name][0] != pcell:
            raise Unreadable("%s: %s is a %s there and a %s in %s" % (devices_path, name, devices[name][0], pcell, where))
        for terminal, net in pins.items():
            if terminal not in devices[name][1]:
                raise Unreadable("%s: %s has no terminal %s (%s)" % (devices_path, name, terminal, where))
            current = terminal_current(name, pcell, terminal, currents, "%s:%d" % (sym, line), currents_path)
            if current is None:
                continue
            peak, average = sums.get(net, (0.0, 0.0))
            sums[net] = (peak + current[0], average + current[1])
            for cut, cuts in contact_rows(name, terminal, devices, devices_path):
                items.append((net, "contact %s.%s %s %.4g cuts" % (name, terminal, cut, cuts), where,
                              cuts * CUT[cut], current[0], current[1]))

    # NET BOUNDS
    # A port's own current is at most the sum of its devices', so its cuts may carry the full sum.
    ports = layout["pins"] | straps

    def bound(net):
        peak, average = sums.get(net, (0.0, 0.0))
        share = 1.0 if net in ports else 0.5
        return peak * share, average * share

    for net, layer, width, line in layout["straps"]:
        capacity = wire_capacity(layer, width, "%s:%d" % (sym, line))
        items.append((net, "strap %s %.3g um" % (layer, width), "%s:%d" % (short, line), capacity) + bound(net))
    for net, lower, upper, cuts, line in layout["vias"]:
        capacity, least = via_capacity(lower, upper, cuts, "%s:%d" % (sym, line))
        text = "via %s %d cut%s, %s to %s" % (least, cuts, "" if cuts == 1 else "s", lower, upper)
        items.append((net, text, "%s:%d" % (short, line), capacity) + bound(net))
    layer, width = ROUTER
    for net, line in sorted(layout["routed"].items()):
        capacity = wire_capacity(layer, width, "%s:%d" % (sym, line))
        items.append((net, "route %s %.3g um" % (layer, width), "%s:%d" % (short, line), capacity) + bound(net))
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
        layout = read_cell(sym, cell)
        straps = template_straps(options.template)
        devices = read_devices(devices_path, cell)
        currents = read_currents(currents_path)
        items = held_items(layout, straps, devices, currents, (sym, devices_path, currents_path))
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
