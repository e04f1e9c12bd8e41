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


# TERMINAL MAPS
# Resistor heads are numbered from the PCell origin: head 1 is the one below the body in R0.
def resistor_terminals(layout, cell):
    pin = layout.find_layer(8, 2)
    if pin is None:
        return None
    heads = sorted((s.bbox() for s in cell.each_shape(pin)), key=lambda b: b.bottom)
    if len(heads) != 2:
        return None
    return {"1": [(8, 0, heads[0])], "2": [(8, 0, heads[1])]}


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


TERMINALS = {
    "npn13G2": npn_terminals,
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
        known = {p.name for p in decl.get_parameters()}
        for key in dev["params"]:
            if key not in known:
                fail("%s: PCell %s has no parameter %s" % (dev["name"], pcell, key))
        if pcell not in TERMINALS:
            fail("%s: no terminal map for PCell %s yet" % (dev["name"], pcell))

        variant = layout.create_cell(pcell, LIBRARY, dev["params"])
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

        box = static.bbox()
        result["devices"].append({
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
        })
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
