import json
import unittest

import klayout.db as db

from kit import KIT, ROOT, pdk_root

GDS = ROOT / "build" / "gds"
TEMPLATE = ROOT / "cells" / "template.sym"

FILLERS = {"lup_fill_1": 0, "lup_fill_2": 0, "lup_fill_4": 1, "lup_fill_8": 2}  # rail via stacks that fit
NARROWEST = "lup_fill_1"

DRAWING = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Via1": (19, 0), "Via2": (29, 0)}
ALLOWED = set(DRAWING.values()) | {(8, 2), (8, 25), (30, 2), (30, 25), (189, 4)}  # pins, labels, boundary
AREA_RULE = {"Metal1": "M1_d", "Metal2": "Mn_d", "Metal3": "Mn_d"}


def nm(text):
    return round(float(text) * 1000)


def template_straps(text):
    """[(net, layer, width, centre y)] in nm, from the tracks and strap statements of a template."""
    tracks, straps = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#")[0].split()
        if not words:
            continue
        if words[0] == "tracks":
            if len(words) != 4:
                raise ValueError("template line %d: expected tracks LAYER PITCH OFFSET" % number)
            tracks[words[1]] = (nm(words[2]), nm(words[3]))
        elif words[0] == "strap":
            if len(words) != 7 or words[4] != "across":
                raise ValueError("template line %d: expected strap NET LAYER WIDTH across Y USE" % number)
            net, layer, width, place = words[1], words[2], nm(words[3]), words[5]
            if place.startswith("r"):
                if layer not in tracks:
                    raise ValueError("template line %d: %s has no tracks" % (number, layer))
                pitch, offset = tracks[layer]
                centre = offset + int(place[1:]) * pitch
            else:
                centre = nm(place)
            straps.append((net, layer, width, centre))
    if not straps:
        raise ValueError("the template has no strap")
    return straps


def strap_region(straps, layer, cell_width):
    region = db.Region()
    for _, on, width, centre in straps:
        if on == layer:
            region.insert(db.Box(0, centre - width // 2, cell_width, centre + width // 2))
    return region.merged()


def kit_rule(key):
    path = pdk_root() / KIT / "libs.tech" / "klayout" / "tech" / "drc" / "rule_decks" / "sg13g2_tech_default.json"
    rules = json.loads(path.read_text())["drc_rules"]
    if key not in rules:
        raise ValueError("%s has no rule %s" % (path.name, key))
    return rules[key]


def read_filler(cell):
    path = GDS / ("%s.gds" % cell)
    if not path.is_file():
        raise RuntimeError("no %s; run make first" % path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.cell(cell)
    if top is None:
        raise RuntimeError("%s has no cell %s" % (path.name, cell))
    return layout, top


def boundary_width(layout, top):
    index = layout.find_layer(189, 4)
    if index is None:
        raise ValueError("%s has no prBoundary" % top.name)
    box = db.Region(top.shapes(index)).bbox()
    if box.empty() or box.left != 0:
        raise ValueError("%s: prBoundary missing or not at x = 0" % top.name)
    return box.width()


def drawn(layout, top, layer):
    index = layout.find_layer(*DRAWING[layer])
    return db.Region() if index is None else db.Region(top.shapes(index)).merged()


def in_row(regions_and_widths):
    """The regions laid side by side from x = 0, as abutting cells are."""
    row, x = db.Region(), 0
    for region, width in regions_and_widths:
        row += region.moved(x, 0)
        x += width
    return row.merged()


def small_pieces(region, least_nm2):
    return [polygon for polygon in region.merged().each() if polygon.area() < least_nm2]


class FillerShapes(unittest.TestCase):

    def setUp(self):
        self.straps = template_straps(TEMPLATE.read_text())

    def test_no_device(self):
        for cell in FILLERS:
            with self.subTest(cell=cell):
                layout, top = read_filler(cell)
                self.assertEqual(top.child_cells(), 0)
                used = {(layout.get_info(index).layer, layout.get_info(index).datatype)
                        for index in layout.layer_indexes() if not top.shapes(index).is_empty()}
                self.assertEqual(used - ALLOWED, set())

    def test_exactly_the_template_straps(self):
        for cell in FILLERS:
            with self.subTest(cell=cell):
                layout, top = read_filler(cell)
                width = boundary_width(layout, top)
                for layer in ("Metal1", "Metal3"):
                    expected = strap_region(self.straps, layer, width)
                    self.assertTrue((drawn(layout, top, layer) ^ expected).is_empty(), layer)

    def test_rail_vias_where_they_fit(self):
        vcc = [strap for strap in self.straps if strap[0] == "VCC"]
        landing = {"Via1": strap_region(vcc, "Metal1", 10 ** 6), "Via2": strap_region(vcc, "Metal3", 10 ** 6)}
        for cell, stacks in FILLERS.items():
            with self.subTest(cell=cell):
                layout, top = read_filler(cell)
                pads = drawn(layout, top, "Metal2")
                self.assertEqual(pads.count(), stacks)
                for via in ("Via1", "Via2"):
                    cuts = drawn(layout, top, via)
                    self.assertEqual(cuts.count(), stacks, via)
                    self.assertTrue((cuts - pads).is_empty(), via)
                    self.assertTrue((cuts - landing[via]).is_empty(), via)

    # Stands in for drc on lup_fill_1, which signoff lays alone (signoff/pending, tool row).
    def test_metal_area_beside_the_narrowest_neighbour(self):
        neighbour_layout, neighbour_top = read_filler(NARROWEST)
        neighbour_width = boundary_width(neighbour_layout, neighbour_top)
        for cell in FILLERS:
            layout, top = read_filler(cell)
            width = boundary_width(layout, top)
            for layer, key in AREA_RULE.items():
                with self.subTest(cell=cell, layer=layer):
                    least = round(kit_rule(key) * 1e6)
                    row = in_row([(drawn(layout, top, layer), width),
                                  (drawn(neighbour_layout, neighbour_top, layer), neighbour_width)])
                    self.assertEqual(small_pieces(row, least), [])


class AreaInRow(unittest.TestCase):

    # one site of a 0.20 um strap: 0.096 um2 alone, 0.192 um2 beside another
    SITE = db.Region(db.Box(0, 1370, 480, 1570))

    def test_limit(self):
        alone = in_row([(self.SITE, 480)])
        pair = in_row([(self.SITE, 480), (self.SITE, 480)])
        self.assertEqual(len(small_pieces(alone, 96000)), 0)
        self.assertEqual(len(small_pieces(alone, 96001)), 1)
        self.assertEqual(len(small_pieces(pair, 192000)), 0)
        self.assertEqual(len(small_pieces(pair, 192001)), 1)

    def test_gap_keeps_pieces_apart(self):
        spaced = in_row([(self.SITE, 500), (self.SITE, 480)])
        self.assertEqual(len(small_pieces(spaced, 144000)), 2)

    def test_missing_filler_fails(self):
        with self.assertRaises(RuntimeError):
            read_filler("lup_fill_3")

    def test_kit_rule(self):
        self.assertAlmostEqual(kit_rule("Mn_d"), 0.144)
        with self.assertRaises(ValueError):
            kit_rule("Mn_dd")


class TemplateReader(unittest.TestCase):

    def test_row_template(self):
        straps = template_straps(TEMPLATE.read_text())
        self.assertIn(("VCS", "Metal3", 200, 1470), straps)
        self.assertIn(("VCC", "Metal1", 620, 10080), straps)
        self.assertEqual(len(straps), 8)

    def test_garbled_template_fails(self):
        tracks = "tracks Metal3 0.42 0.21\n"
        for text in (tracks + "strap VCS Metal3 0.20 across r3\n",
                     tracks + "strap VCS Metal3 0.20 along r3 signal\n",
                     tracks + "strap VCS Metal3 wide across r3 signal\n",
                     "strap VCS Metal3 0.20 across r3 signal\n",
                     tracks + "strap VCS Metal3 0.20 across rx signal\n",
                     tracks):
            with self.subTest(text=text):
                with self.assertRaises(ValueError):
                    template_straps(text)


if __name__ == "__main__":
    unittest.main()
