import argparse
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TITLE = re.compile(r"# pin access of (\S+): Via2 on Metal2 and Metal3 tracks, 2 points a pin")
NUMBER = re.compile(r"(-?)(\d+)\.(\d{3})")
REACHED = 2                             # access points a pin needs for the block router


class Garbled(Exception):
    pass


# REPORT
def nanometres(word):
    match = NUMBER.fullmatch(word)
    if not match:
        return None
    value = int(match.group(2)) * 1000 + int(match.group(3))
    return -value if match.group(1) else value


def pin_line(words):
    """(net, rectangle, points) of one pin line in nm, or a reason why it is garbled."""
    if len(words) < 8 or words[0] != "pin" or words[6] != "points":
        return "expected 'pin NET X1 Y1 X2 Y2 points N X,Y ...'"
    rectangle = tuple(nanometres(word) for word in words[2:6])
    if None in rectangle:
        return "the rectangle needs four numbers with three decimals"
    if rectangle[0] >= rectangle[2] or rectangle[1] >= rectangle[3]:
        return "the rectangle is empty or reversed"
    if not words[7].isdigit():
        return "the point count %r is not a whole number" % words[7]
    if len(words) - 8 != int(words[7]):
        return "%s points announced, %d given" % (words[7], len(words) - 8)
    points = []
    for word in words[8:]:
        parts = word.split(",")
        point = tuple(nanometres(part) for part in parts)
        if len(parts) != 2 or None in point:
            return "the point %r is not X,Y with three decimals" % word
        points.append(point)
    if points != sorted(set(points)):
        return "the points are not sorted by x then y, or repeat"
    return words[1], rectangle, tuple(points)


def read_report(path):
    """The cell named in a pin-access report and its pins as (net, rectangle, points) in nm."""
    try:
        lines = Path(path).read_text().split("\n")
    except OSError as error:
        raise Garbled("%s: cannot read the report (%s)" % (path, error.strerror))
    if lines[-1] == "":
        lines.pop()
    if not lines or not TITLE.fullmatch(lines[0]):
        raise Garbled("%s:1: expected the title line '# pin access of CELL: ...'" % path)
    pins, seen = [], set()
    for number, line in enumerate(lines[1:], 2):
        found = pin_line(line.split())
        if isinstance(found, str):
            raise Garbled("%s:%d: %s" % (path, number, found))
        if found[:2] in seen:
            raise Garbled("%s:%d: pin %s is listed twice on one rectangle" % (path, number, found[0]))
        seen.add(found[:2])
        pins.append(found)
    return TITLE.fullmatch(lines[0]).group(1), pins


def micrometres(rectangle):
    return " ".join("%.3f" % (value / 1000) for value in rectangle)


# LIBRARY
def drawn_cells(config):
    """Cells of the library with a layout, and those listed with layout = ""."""
    try:
        settings = tomllib.loads(Path(config).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise Garbled("%s: cannot read the configuration (%s)" % (config, error))
    library = settings.get("library", {})
    cells = library.get("cells")
    if not isinstance(cells, list) or not cells:
        raise Garbled("%s: [library] lists no cells" % config)
    layouts = {entry.get("name"): entry["layout"] for entry in settings.get("cell", []) if "layout" in entry}
    default = library.get("layout", "")
    drawn = [cell for cell in cells if layouts.get(cell, default)]
    return drawn, [cell for cell in cells if cell not in drawn]


def template_straps(template):
    try:
        lines = Path(template).read_text().splitlines()
    except OSError as error:
        raise Garbled("%s: cannot read the template (%s)" % (template, error.strerror))
    return {words[1] for words in (line.split("#", 1)[0].split() for line in lines)
            if len(words) > 1 and words[0] == "strap"}


def subcircuit_ports(netlist):
    """{cell: ports} of every .subckt in a SPICE netlist, continuation lines joined."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise Garbled("%s: cannot read the netlist (%s)" % (netlist, error.strerror))
    text = re.sub(r"\n[ \t]*\+", " ", text)
    ports = {}
    for line in text.splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports[words[1]] = {word for word in words[2:] if "=" not in word}
    return ports


def check_ports(cell, pins, ports, straps, report):
    """Every pin is a port of the cell, and every port but the template straps has a pin."""
    nets = {net for net, _, _ in pins}
    strays = sorted(nets - ports)
    if strays:
        raise Garbled("%s: pin %s is no port of %s" % (report, ", ".join(strays), cell))
    bare = sorted(ports - straps - nets)
    if bare:
        raise Garbled("%s: port %s of %s has no pin in the report" % (report, ", ".join(bare), cell))


# COUNT
def tally(reports):
    """Signal pins, pins with at least REACHED access points, and the misses as (cell, net, rectangle, count)."""
    total, reached, misses = 0, 0, []
    for cell, pins in reports:
        for net, rectangle, points in pins:
            total += 1
            if len(points) >= REACHED:
                reached += 1
            else:
                misses.append((cell, net, rectangle, len(points)))
    return total, reached, misses


def gather(cells, folder, netlist=None, template=None):
    reports = []
    ports = subcircuit_ports(netlist) if netlist else None
    straps = template_straps(template) if netlist else set()
    for cell in cells:
        path = Path(folder) / ("%s.txt" % cell)
        if not path.exists():
            raise Garbled("%s: no pin-access report for %s; lupgen writes it with --access" % (path, cell))
        named, pins = read_report(path)
        if named != cell:
            raise Garbled("%s: the report is for %s, not %s" % (path, named, cell))
        if ports is not None:
            if cell not in ports:
                raise Garbled("%s holds no .subckt %s; list the cell in the pin_access bench" % (netlist, cell))
            check_ports(cell, pins, ports[cell], straps, path)
        reports.append((cell, pins))
    return reports


def main(argv=None):
    parser = argparse.ArgumentParser(prog="pin_access.py")
    parser.add_argument("config", nargs="?", default=str(ROOT / "signoff" / "lupeck.toml"))
    parser.add_argument("--access", default=str(ROOT / "build" / "access"))
    parser.add_argument("--netlist", help="SPICE netlist whose .subckt ports the pins are held to")
    parser.add_argument("--template", default=str(ROOT / "cells" / "template.sym"))
    options = parser.parse_args(argv)
    try:
        cells, skipped = drawn_cells(options.config)
        for cell in skipped:
            sys.stderr.write("skipped: %s has no layout\n" % cell)
        total, reached, misses = tally(gather(cells, options.access, options.netlist, options.template))
        if total == 0:
            raise Garbled("no signal pin in the reports of %s" % ", ".join(cells))
    except Garbled as error:
        sys.stderr.write("pin_access: %s\n" % error)
        return 1
    for cell, net, rectangle, count in misses:
        sys.stderr.write("miss: %s pin %s at %s has %d access point%s\n"
                         % (cell, net, micrometres(rectangle), count, "" if count == 1 else "s"))
    print("fraction = %.6g" % (reached / total))
    print("misses = %d" % len(misses))
    return 0


if __name__ == "__main__":
    sys.exit(main())
