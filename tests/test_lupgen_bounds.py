import re
import subprocess
import tempfile
import unittest
from pathlib import Path

from kit import ROOT

CELL = "lup_term100"
LUPGEN = ROOT / "build" / "lupgen" / "lupgen"
DEVICES = ROOT / "build" / "devices"


def build(sym, out):
    command = [str(LUPGEN), "build", str(sym), "--devices", str(DEVICES / ("%s.json" % CELL)),
               "--device-gds", str(DEVICES / ("%s.gds" % CELL)), "--gds", str(out / "cell.gds"),
               "--lef", str(out / "cell.lef"), "--access", str(out / "cell.txt")]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


class EditedCell(unittest.TestCase):
    """lup_term100 with one via array stretched far past the cell, as a random edit once did."""

    def refused(self, net):
        text = (ROOT / "cells" / CELL / ("%s.sym" % CELL)).read_text().splitlines()
        pattern = re.compile(r"^via %s Metal1 Metal2 \S+ array 11 1$" % net)
        lines = [number for number, line in enumerate(text, 1) if pattern.match(line)]
        self.assertEqual(len(lines), 1, "no single via array of %s in %s.sym" % (net, CELL))
        line = lines[0]
        text[line - 1] = text[line - 1].replace("array 11 1", "array 11 99999")
        with tempfile.TemporaryDirectory(prefix="lupeck_bounds_") as folder:
            out = Path(folder)
            sym = out / ("%s.sym" % CELL)
            sym.write_text("\n".join(text) + "\n")
            done = build(sym, out)
            self.assertNotEqual(done.returncode, 0)
            self.assertTrue(done.stderr.startswith("lupgen: %s:%d: via array of 11 by 99999" % (sym, line)),
                            done.stderr)
            self.assertIn("crosses the top edge of the cell at 10.08", done.stderr)
            self.assertEqual(sorted(path.name for path in out.iterdir()), [sym.name])

    def test_array_of_a(self):
        self.refused("A")

    def test_array_of_a_n(self):
        self.refused("A_N")

    def test_cell_as_drawn(self):
        with tempfile.TemporaryDirectory(prefix="lupeck_bounds_") as folder:
            done = build(ROOT / "cells" / CELL / ("%s.sym" % CELL), Path(folder))
            self.assertEqual(done.returncode, 0, done.stderr)


if __name__ == "__main__":
    unittest.main()
