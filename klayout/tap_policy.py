import argparse
import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
from pin_access import Refused, kit_paths, nanometres, open_cell, read_layers, read_table

ROOT = Path(__file__).resolve().parent.parent
TIE_NET = "VSS"
CONDUCTORS = ("Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5",
              "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = tuple(name for name in CONDUCTORS if "Metal" in name)
DEVICE_LAYERS = ("Activ", "pSD", "Cont", "TRANS", "EmWind")


def um(value):
    """Length in nm as um, with two decimals, or three where the last one is not zero."""
    text = "%.3f" % (value / 1000.0)
    return text[:-1] if text.endswith("0") else text


def counted(number, noun):
    return "%d %s%s" % (number, noun, "" if number == 1 else "s")


# INPUTS
def read_pitch(path):
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise Refused("%s: cannot read the template (%s)" % (path, error.strerror))
    pitch = None
    for number, line in enumerate(lines, 1):
        words = line.split("#", 1)[0].split()
        if not words or words[0] != "tap":
            continue
        where = "%s:%d" % (path, number)
        values = dict(zip(words[2::2], words[3::2]))
        if len(words) < 2 or len(words) % 2 or "pitch" not in values:
            raise Refused("%s: expected 'tap KIND ... pitch P ...'" % where)
        if pitch is not None:
            raise Refused("%s: a second tap statement" % where)
        try:
            value = float(values["pitch"])
        except ValueError:
            raise Refused("%s: the tap pitch must be a number" % where)
        if value <= 0:
            raise Refused("%s: the tap pitch must be positive" % where)
        pitch = nanometres(value, "tap pitch")
    if pitch is None:
        raise Refused("%s: no tap statement" % path)
    return pitch


def read_enclosure(drc_path):
    value = read_table(drc_path, "drc_rules").get("Cnt_c")
    if value is None:
        raise Refused("%s: no rule Cnt_c" % drc_path)
    return nanometres(value, "Cnt_c")


def layer_keys(lyp_path):
    layers = read_layers(lyp_path)
    wanted = ["%s.drawing" % name for name in DEVICE_LAYERS + CONDUCTORS]
    wanted += ["%s.%s" % (metal, purpose) for metal in METALS for purpose in ("pin", "text")]
    missing = [name for name in wanted if name not in layers]
    if missing:
        raise Refused("%s: no layer %s" % (lyp_path, ", ".join(missing)))
    return layers


# RING GEOMETRY
class Frame:
    """A rectangular Activ ring, its sides and corner squares in nm."""

    def __init__(self, name, outer, inner):
        self.name, self.outer, self.inner = name, outer, inner

    def sides(self):
        o, i = self.outer, self.inner
        return (("left", db.Box(o.left, o.bottom, i.left, o.top), "y", ("lower left", "upper left")),
                ("right", db.Box(i.right, o.bottom, o.right, o.top), "y", ("lower right", "upper right")),
                ("bottom", db.Box(o.left, o.bottom, o.right, i.bottom), "x", ("lower left", "lower right")),
                ("top", db.Box(o.left, i.top, o.right, o.top), "x", ("upper left", "upper right")))

    def corner(self, which):
        o, i = self.outer, self.inner
        low, high = which.split()
        x = (o.left, i.left) if high == "left" else (i.right, o.right)
        y = (o.bottom, i.bottom) if low == "lower" else (i.top, o.top)
        return db.Box(x[0], y[0], x[1], y[1])


def hole_boxes(polygon):
    return [db.Polygon(list(polygon.each_point_hole(index))).bbox() for index in range(polygon.holes())]


def rectangular_frame(polygon):
    """Outer and inner boxes of a polygon that is a rectangle with one rectangular hole, else None."""
    if polygon.holes() != 1:
        return None
    outer = polygon.bbox()
    hole = db.Polygon(list(polygon.each_point_hole(0)))
    inner = hole.bbox()
    if hole.area() != inner.area() or polygon.area() != outer.area() - inner.area():
        return None
    return outer, inner


def hbt_frames(layout, top, layers):
    """Substrate ties of the npn13G2 cells placed anywhere under the top cell, as frames or failures."""
    trans_index = layout.layer(*layers["TRANS.drawing"])
    emwind_index = layout.layer(*layers["EmWind.drawing"])
    activ_index = layout.layer(*layers["Activ.drawing"])
    frames, failures = [], []

    for shape in top.shapes(trans_index).each():
        box = shape.bbox()
        failures.append("TRANS at (%s, %s) is drawn in the top cell, outside any device cell, so its "
                        "substrate tie cannot be found" % (um(box.left), um(box.bottom)))

    prefix = top.name + "_"
    walk = db.RecursiveInstanceIterator(layout, top)
    while not walk.at_end():
        cell = walk.inst_cell()
        if not cell.shapes(trans_index).is_empty() and not cell.bbox_per_layer(emwind_index).empty():
            name = cell.name[len(prefix):] if cell.name.startswith(prefix) else cell.name
            place = walk.trans() * walk.inst_trans()
            trans = db.Region(cell.shapes(trans_index)).transformed(place).bbox()
            activ = db.Region(db.RecursiveShapeIterator(layout, cell, activ_index)).merged().transformed(place)
            around = [polygon for polygon in activ.each()
                      if any(trans.inside(hole) for hole in hole_boxes(polygon))]
            frame = rectangular_frame(around[0]) if around else None
            if not around:
                failures.append("%s substrate tie: no Activ ring around TRANS" % name)
            elif frame is None:
                failures.append("%s substrate tie: the Activ around TRANS is not a rectangle with one "
                                "rectangular hole" % name)
            else:
                frames.append(Frame("%s substrate tie" % name, *frame))
        walk.next()
    return frames, failures


def ring_frames(layout, top, layers):
    """Rings that lupgen draws: Activ polygons with a hole among the top cell's own shapes, inside pSD."""
    activ = db.Region(top.shapes(layout.layer(*layers["Activ.drawing"]))).merged()
    psd = db.Region(db.RecursiveShapeIterator(layout, top, layout.layer(*layers["pSD.drawing"])))
    frames, failures = [], []
    for polygon in activ.each():
        if not polygon.holes():
            continue
        corner = polygon.bbox().p1
        name = "ring at (%s, %s)" % (um(corner.x), um(corner.y))
        frame = rectangular_frame(polygon)
        if frame is None:
            failures.append("%s: its Activ is not a rectangle with one rectangular hole" % name)
            continue
        if not (db.Region(polygon) - psd).is_empty():
            failures.append("%s: its Activ is not inside pSD" % name)
        frames.append(Frame(name, *frame))
    return frames, failures


# NETS
class Nets:
    """Connectivity from Metal1 up to TopMetal2 on the flattened cell, and the labels on each net."""

    def __init__(self, layout, top, layers):
        self.extractor = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.metal, self.pin = {}, {}
        below = None
        for name in CONDUCTORS:
            region = self.extractor.make_polygon_layer(layout.layer(*layers["%s.drawing" % name]), name)
            self.extractor.connect(region)
            if below is not None:
                self.extractor.connect(below, region)
            below = region
            if name in METALS:
                pin = self.extractor.make_polygon_layer(layout.layer(*layers["%s.pin" % name]), name + ".pin")
                self.extractor.connect(region, pin)
                self.metal[name], self.pin[name] = region, pin
        self.extractor.extract_netlist()

        self.labels = {}
        for name in METALS:
            for shape in top.shapes(layout.layer(*layers["%s.text" % name])).each():
                if not shape.is_text():
                    continue
                at = shape.text.trans.disp.to_p()
                net = self.extractor.probe_net(self.metal[name], at) or self.extractor.probe_net(self.pin[name], at)
                if net is not None:
                    self.labels.setdefault(net.cluster_id, set()).add(shape.text_string)

    def metal1_labels(self, point):
        net = self.extractor.probe_net(self.metal["Metal1"], point)
        return None if net is None else (net.cluster_id, frozenset(self.labels.get(net.cluster_id, ())))


def net_text(labels):
    if not labels:
        return "a net without a label"
    if len(labels) == 1:
        return "net %s" % next(iter(labels))
    return "a net labelled %s" % " and ".join(sorted(labels))


# SIDES
def side_failures(frame, contacts, metal1, nets, pitch, enclosure):
    failures = []
    for side, box, axis, corners in frame.sides():
        where = "%s, %s side: " % (frame.name, side)
        inside = [contact for contact in contacts if contact.enlarged(enclosure, enclosure).inside(box)]
        if not inside:
            failures.append(where + "no contacts on its Activ")
            continue
        centres = [contact.center() for contact in inside]

        for corner in corners:
            square = frame.corner(corner)
            if not any(square.contains(centre) for centre in centres):
                failures.append(where + "no contact in the %s corner" % corner)

        along = sorted(centre.x if axis == "x" else centre.y for centre in centres)
        widest = max((b - a for a, b in zip(along, along[1:])), default=0)
        if widest > pitch:
            failures.append(where + "contacts %s um apart, over the tap pitch %s um" % (um(widest), um(pitch)))

        covered = [contact for contact in inside if (db.Region(contact) - metal1).is_empty()]
        if len(covered) < len(inside):
            failures.append(where + "%d of %d contacts without Metal1 over them" % (len(inside) - len(covered), len(inside)))

        wrong, unread = {}, 0
        for contact in covered:
            found = nets.metal1_labels(contact.center())
            if found is None:
                unread += 1
            elif found[1] != {TIE_NET}:
                wrong[found[0]] = found[1]
        if unread:
            failures.append(where + "%d of %d contacts on Metal1 whose net could not be traced" % (unread, len(covered)))
        if wrong:
            texts = sorted(net_text(labels) for labels in wrong.values())
            failures.append(where + "Metal1 on %s, not %s" % (" and ".join(texts), TIE_NET))
    return failures


# CELL
def check_cell(gds, pitch, enclosure, layers):
    """Returns the cell name, a summary line and the failures, each without the cell name."""
    layout, top = open_cell(gds)

    # Device cells and the top cell's own rings are read before the cell is flattened.
    ties, failures = hbt_frames(layout, top, layers)
    rings, ring_failures = ring_frames(layout, top, layers)
    failures += ring_failures
    if not ties and not rings and not failures:
        return top.name, "no HBT and no ring", []

    top.flatten(True)
    contacts = [polygon.bbox() for polygon in db.Region(top.shapes(layout.layer(*layers["Cont.drawing"]))).merged().each()]
    metal1 = db.Region(top.shapes(layout.layer(*layers["Metal1.drawing"]))).merged()
    nets = Nets(layout, top, layers)
    for frame in ties + rings:
        failures += side_failures(frame, contacts, metal1, nets, pitch, enclosure)

    summary = "%s and %s pass, with contacts in every corner, at most %s um apart, under Metal1 on %s" % (
        counted(len(ties), "HBT"), counted(len(rings), "ring"), um(pitch), TIE_NET)
    return top.name, summary, failures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tap_policy.py")
    parser.add_argument("gds", nargs="+")
    parser.add_argument("--template", default=str(ROOT / "cells" / "template.sym"))
    parser.add_argument("--pdk-root", default=os.environ.get("PDK_ROOT", ""))
    options = parser.parse_args(argv)
    try:
        pitch = read_pitch(options.template)
        drc_path, _, lyp_path = kit_paths(options.pdk_root)
        enclosure = read_enclosure(drc_path)
        layers = layer_keys(lyp_path)
    except Refused as error:
        sys.stderr.write("tap_policy.py: %s\n" % error)
        return 1

    failed = False
    for gds in options.gds:
        try:
            cell, summary, failures = check_cell(gds, pitch, enclosure, layers)
        except Refused as error:
            sys.stderr.write("tap_policy.py: %s\n" % error)
            failed = True
            continue
        for failure in failures:
            sys.stderr.write("%s: %s\n" % (cell, failure))
        if failures:
            failed = True
        else:
            sys.stdout.write("%s: %s\n" % (cell, summary))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
