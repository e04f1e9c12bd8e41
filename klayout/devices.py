import json
import sys

import pya

LIBRARY = "SG13_dev"


def fail(message):
    sys.stderr.write("devices.py: %s\n" % message)
    sys.exit(1)


# lupgen reads Manhattan polygons only. A slanted shape (the npn13G2's Activ mask and nSD block) is
# written as its bounding box, which only widens what lupgen keeps clear of it.
def polygons_of(region):
    out = []
    for poly in region.each_merged():
        if not poly.is_rectilinear():
            poly = pya.Polygon(poly.bbox())
        pts = []
        for p in poly.to_simple_polygon().each_point():
            pts += [p.x, p.y]
        out.append(pts)
    return out


# lupgen passes every parameter as text. The via_stack PCell compares its counts as numbers, so a
# parameter declared as a number is converted first.
def typed(declaration, value):
    if declaration.type == pya.PCellParameterDeclaration.TypeInt:
        return int(value)
    if declaration.type == pya.PCellParameterDeclaration.TypeDouble:
        return float(value)
    return value


def type_name(declaration):
    return "whole number" if declaration.type == pya.PCellParameterDeclaration.TypeInt else "number"


# TERMINAL MAPS
# Resistor heads are numbered from the PCell origin: head 1 is the one below the body in R0, or the
# left one where a resistor of an even number of segments has both at the bottom. Heads that the
# PCell joins between two segments are not terminals.
def resistor_terminals(layout, cell):
    pin = layout.find_layer(8, 2)
    metal = layout.find_layer(8, 0)
    if pin is None or metal is None:
        return None
    heads = [s.bbox() for s in cell.each_shape(pin)]
    ends = []
    for piece in pya.Region(cell.shapes(metal)).each_merged():
        inside = [head for head in heads if piece.bbox().contains(head.center())]
        if len(inside) == 1:
            ends.append(piece.bbox())
    if len(ends) != 2:
        return None
    ends.sort(key=lambda b: (b.bottom, b.left))
    return {"1": [(8, 0, ends[0])], "2": [(8, 0, ends[1])]}


def cmim_terminals(layout, cell):
    top = layout.find_layer(126, 0)
    bottom = layout.find_layer(67, 0)
    if top is None or bottom is None:
        return None
    plus = [(126, 0, s.bbox()) for s in cell.each_shape(top)]
    minus = [(67, 0, s.bbox()) for s in cell.each_shape(bottom)]
    if len(plus) != 1 or len(minus) != 1:
        return None
    return {"PLUS": plus, "MINUS": minus}


# Each npn13G2 terminal is the drawing shape that holds the pin under the PCell's label of that name.
def npn_terminals(layout, cell):
    text = layout.find_layer(63, 0)
    if text is None:
        return None
    spots = {}
    for shape in cell.each_shape(text):
        if shape.is_text():
            spots.setdefault(shape.text.string, []).append(pya.Point(shape.text.x, shape.text.y))

    terminals = {}
    for name, metal in (("C", 8), ("B", 8), ("E", 10)):
        pin = layout.find_layer(metal, 2)
        drawing = layout.find_layer(metal, 0)
        if pin is None or drawing is None or len(spots.get(name, [])) != 1:
            return None
        spot = spots[name][0]
        pins = [s.bbox() for s in cell.each_shape(pin) if s.is_box() and s.bbox().contains(spot)]
        if len(pins) != 1:
            return None
        holders = [s for s in cell.each_shape(drawing) if pins[0].inside(s.bbox())]
        if len(holders) != 1 or not holders[0].is_box():
            return None
        terminals[name] = [(metal, 0, holders[0].bbox())]
    return terminals


# Source and drain are the Metal1 strips over the diffusion, alternating from the source at the PCell
# origin; the gate is the GatPoly fingers, which the cell joins with a poly via_stack.
def mos_terminals(layout, cell):
    metal = layout.find_layer(8, 0)
    poly = layout.find_layer(5, 0)
    if metal is None or poly is None:
        return None
    strips = sorted((s.bbox() for s in cell.each_shape(metal) if s.is_box()), key=lambda b: b.left)
    fingers = [s.bbox() for s in cell.each_shape(poly) if s.is_box()]
    if len(strips) < 2 or not fingers:
        return None
    return {"S": [(8, 0, b) for b in strips[0::2]],
            "D": [(8, 0, b) for b in strips[1::2]],
            "G": [(5, 0, b) for b in fingers]}


# A GatPoly-to-Metal1 via_stack joins a MOS's gate fingers; its Metal1 is the one terminal.
def via_stack_terminals(layout, cell):
    metal = layout.find_layer(8, 0)
    if metal is None:
        return None
    top = [s.bbox() for s in cell.each_shape(metal)]
    if len(top) != 1:
        return None
    return {"T": [(8, 0, top[0])]}


# The npn13G2 substrate tie is the Activ ring around TRANS. The PCell draws no contacts on it, so its
# outer and inner boxes go to lupgen, which draws Cont and Metal1 there (tie statement).
def npn_tie(layout, cell):
    activ = layout.find_layer(1, 0)
    trans = layout.find_layer(26, 0)
    if activ is None or trans is None:
        return None
    marker = pya.Region(cell.shapes(trans)).bbox()
    rings = [p for p in pya.Region(cell.shapes(activ)).each_merged()
             if p.holes() == 1 and p.bbox().contains(marker.p1) and p.bbox().contains(marker.p2)]
    if len(rings) != 1:
        return None
    outer = rings[0].bbox()
    inner = pya.Polygon(list(rings[0].each_point_hole(0))).bbox()
    return {"outer": [outer.left, outer.bottom, outer.right, outer.top],
            "inner": [inner.left, inner.bottom, inner.right, inner.top]}


TERMINALS = {
    "npn13G2": npn_terminals,
    "nmos": mos_terminals,
    "via_stack": via_stack_terminals,
    "rppd": resistor_terminals,
    "rhigh": resistor_terminals,
    "rsil": resistor_terminals,
    "cmim": cmim_terminals,
}


def main():
    for key in ("request", "gds_out", "json_out"):
        if key not in globals():
            fail("missing -rd %s=..." % key)
    try:
        with open(request) as handle:
            req = json.load(handle)
    except (OSError, ValueError) as err:
        fail("cannot read request %s: %s" % (request, err))

    lib = pya.Library.library_by_name(LIBRARY)
    if lib is None:
        fail("the kit's PCell library %s is not loaded; set KLAYOUT_PATH to the kit's KLayout folder" % LIBRARY)

    layout = pya.Layout()
    layout.technology_name = "sg13g2"
    layout.dbu = 0.001
    cell_name = req["cell"]
    result = {"cell": cell_name, "dbu_um": layout.dbu, "devices": []}
    keep = []

    for dev in req["devices"]:
        pcell = dev["pcell"]
        decl = lib.layout().pcell_declaration(pcell)
        if decl is None:
            fail("%s: no PCell %s in %s" % (dev["name"], pcell, LIBRARY))
        known = {p.name: p for p in decl.get_parameters()}
        for key in dev["params"]:
            if key not in known:
                fail("%s: PCell %s has no parameter %s" % (dev["name"], pcell, key))
        if pcell not in TERMINALS:
            fail("%s: no terminal map for PCell %s yet" % (dev["name"], pcell))

        params = {}
        for key, value in dev["params"].items():
            try:
                params[key] = typed(known[key], value)
            except ValueError:
                fail("%s: parameter %s=%s of PCell %s is not a %s" % (dev["name"], key, value, pcell, type_name(known[key])))
        variant = layout.create_cell(pcell, LIBRARY, params)
        if variant is None:
            fail("%s: PCell %s refused its parameters" % (dev["name"], pcell))
        static = layout.cell(layout.convert_cell_to_static(variant.cell_index()))
        static.name = "%s_%s" % (cell_name, dev["name"])
        static.flatten(True)

        terminals = TERMINALS[pcell](layout, static)
        if terminals is None:
            fail("%s: PCell %s did not draw the terminal shapes expected" % (dev["name"], pcell))

        shapes = []
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = pya.Region(static.shapes(index))
            if region.is_empty():
                continue
            shapes.append({"layer": [info.layer, info.datatype], "polygons": polygons_of(region)})

        tie = None
        if pcell == "npn13G2":
            tie = npn_tie(layout, static)
            if tie is None:
                fail("%s: the npn13G2 PCell drew no single substrate-tie ring around TRANS" % dev["name"])

        box = static.bbox()
        entry = {
            "name": dev["name"],
            "pcell": pcell,
            "params": dev["params"],
            "gds_cell": static.name,
            "bbox": [box.left, box.bottom, box.right, box.top],
            "terminals": {
                name: [{"layer": [l, d], "polygons": [[b.left, b.bottom, b.right, b.bottom, b.right, b.top, b.left, b.top]]}
                       for (l, d, b) in parts]
                for name, parts in terminals.items()
            },
            "shapes": shapes,
        }
        if tie:
            entry["tie"] = tie
        result["devices"].append(entry)
        keep.append(static.cell_index())

    options = pya.SaveLayoutOptions()
    options.format = "GDS2"
    options.clear_cells()
    for index in keep:
        options.add_cell(index)
    options.keep_instances = False
    layout.write(gds_out, options)
    with open(json_out, "w") as handle:
        json.dump(result, handle, indent=1)


main()
