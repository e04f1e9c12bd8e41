import re
import unittest

import klayout.db as db

from kit import ROOT

BUILD = ROOT / "build"
BOUNDARY = (189, 4)


def built_cells():
    cells = sorted(path.stem for path in (BUILD / "gds").glob("lup_*.gds"))
    if not cells:
        raise RuntimeError("no cell GDS under build/gds; run make first")
    return cells


def read_top(cell):
    layout = db.Layout()
    layout.read(str(BUILD / "gds" / ("%s.gds" % cell)))
    top = layout.cell(cell)
    if top is None:
        raise RuntimeError("%s.gds has no cell %s" % (cell, cell))
    return layout, top


def own_regions(layout, top):
    """The top cell's own polygons per layer, without the device references."""
    regions = {}
    for index in layout.layer_indexes():
        region = db.Region(top.shapes(index))
        if not region.is_empty():
            info = layout.get_info(index)
            regions[(info.layer, info.datatype)] = region.merged()
    return regions


def dumped_regions(text):
    regions = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        words = line.split()
        if len(words) != 6:
            raise ValueError("shapes line %d: expected 6 numbers, got %r" % (number, line))
        layer, datatype, x1, y1, x2, y2 = (int(word) for word in words)
        regions.setdefault((layer, datatype), db.Region()).insert(db.Box(x1, y1, x2, y2))
    return {key: region.merged() for key, region in regions.items()}


def differences(left, right):
    found = []
    for key in sorted(set(left) | set(right)):
        xor = left.get(key, db.Region()) ^ right.get(key, db.Region())
        if not xor.is_empty():
            found.append((key, xor.area()))
    return found


LEF_SIZE = re.compile(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", re.M)
LEF_PIN = re.compile(r"^\s*PIN\s+(\S+)", re.M)


def lef_size(text):
    sizes = LEF_SIZE.findall(text)
    if len(sizes) != 1:
        raise ValueError("expected one SIZE statement, found %d" % len(sizes))
    return float(sizes[0][0]), float(sizes[0][1])


def boundary_size(layout, top):
    index = layout.find_layer(*BOUNDARY)
    if index is None:
        raise ValueError("no prBoundary shape")
    box = db.Region(top.shapes(index)).bbox()
    if box.empty() or box.left != 0 or box.bottom != 0:
        raise ValueError("prBoundary missing or not at the origin: %s" % box)
    return box.width() * layout.dbu, box.height() * layout.dbu


def schematic_ports(cell):
    text = (ROOT / "cells" / cell / ("%s.spice" % cell)).read_text()
    match = re.search(r"^\.subckt\s+%s\s+(.*)$" % re.escape(cell), text, re.M | re.I)
    if not match:
        raise ValueError("no .subckt %s" % cell)
    return set(match.group(1).split())


class ReadBack(unittest.TestCase):

    def test_klayout_reads_lupgen_polygons(self):
        for cell in built_cells():
            with self.subTest(cell=cell):
                layout, top = read_top(cell)
                self.assertAlmostEqual(layout.dbu, 0.001)
                ours = dumped_regions((BUILD / "gds" / ("%s.shapes" % cell)).read_text())
                self.assertTrue(ours, "empty shapes dump")
                self.assertEqual(differences(own_regions(layout, top), ours), [])

    def test_a_moved_rectangle_is_found(self):
        left = dumped_regions("8 0 0 0 100 100\n")
        right = dumped_regions("8 0 0 5 100 105\n")
        self.assertEqual(len(differences(left, right)), 1)
        self.assertEqual(len(differences(left, {})), 1)
        self.assertEqual(len(differences({}, left)), 1)

    def test_garbled_dump_fails(self):
        with self.assertRaises(ValueError):
            dumped_regions("8 0 0 0 100\n")
        with self.assertRaises(ValueError):
            dumped_regions("8 0 0 0 1e2 100\n")


class LefAgainstLayout(unittest.TestCase):

    def test_size_equals_boundary(self):
        for cell in built_cells():
            with self.subTest(cell=cell):
                layout, top = read_top(cell)
                width, height = boundary_size(layout, top)
                lef = (BUILD / "lef" / ("%s.lef" % cell)).read_text()
                self.assertEqual(lef_size(lef), (round(width, 3), round(height, 3)))

    def test_pins_are_the_schematic_ports(self):
        for cell in built_cells():
            with self.subTest(cell=cell):
                lef = (BUILD / "lef" / ("%s.lef" % cell)).read_text()
                self.assertEqual(set(LEF_PIN.findall(lef)), schematic_ports(cell))

    def test_size_parser_refuses_two_sizes_and_none(self):
        with self.assertRaises(ValueError):
            lef_size("SIZE 1 BY 2 ;\nSIZE 1 BY 2 ;\n")
        with self.assertRaises(ValueError):
            lef_size("MACRO x\nEND x\n")

    def test_wider_lef_is_unequal_both_ways(self):
        self.assertNotEqual(lef_size("SIZE 15.84 BY 10.08 ;"), (15.36, 10.08))
        self.assertNotEqual(lef_size("SIZE 15.36 BY 10.08 ;"), (15.84, 10.08))


if __name__ == "__main__":
    unittest.main()
