import hashlib
import json
import os
import shutil
import subprocess
import tempfile
import unittest

import klayout.db as db

from kit import KIT, ROOT, pdk_root

CONFIG = "signoff/cases.toml"
CELL = "lup_route20"
CASES = "build/cases"
PLANTED = "build/cases/planted"


def drc_passed(report, cell):
    """True when signoff's drc has a passing item for CELL and no other item of it."""
    try:
        items = report["checks"]["drc"]["items"]
        mine = [item for item in items if item["name"] == cell or item["name"].startswith(cell + "/")]
        statuses = {item["name"]: item["status"] for item in mine}
    except (KeyError, TypeError) as err:
        raise ValueError("report has no readable drc items: %r" % err)
    if not mine:
        raise ValueError("drc has no item for %s" % cell)
    return statuses == {cell: "pass"}


def run_drc(cases, out):
    if shutil.which("signoff") is None:
        raise RuntimeError("signoff is not on PATH")
    report = ROOT / out / "report.json"
    command = ["signoff", "run", CONFIG, "--only", "drc", "-j", "2", "-D", "cases=" + cases, "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if not report.exists():
        raise RuntimeError("signoff wrote no report.json:\n" + done.stdout + done.stderr)
    return json.loads(report.read_text()), done.stdout


def digest(path):
    return hashlib.sha256(path.read_bytes()).hexdigest()


def built_case():
    path = ROOT / CASES / ("%s.gds" % CELL)
    if not path.exists():
        raise RuntimeError("%s is not built; run make cases first" % path)
    return path


def run_devices(request):
    with tempfile.TemporaryDirectory(prefix="lupeck_devices_") as folder:
        # the kit's PyCell library writes a fixed file in the temporary folder as it loads
        env = dict(os.environ, KLAYOUT_PATH=str(pdk_root() / KIT / "libs.tech" / "klayout"), TMPDIR=folder)
        request_path = os.path.join(folder, "request.json")
        json_path = os.path.join(folder, "devices.json")
        with open(request_path, "w") as handle:
            json.dump(request, handle)
        done = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "klayout" / "devices.py"),
                               "-rd", "request=" + request_path,
                               "-rd", "gds_out=" + os.path.join(folder, "devices.gds"),
                               "-rd", "json_out=" + json_path],
                              env=env, capture_output=True, text=True)
        if done.returncode != 0:
            raise RuntimeError("devices.py failed:\n" + done.stdout + done.stderr)
        with open(json_path) as handle:
            return json.load(handle)


def terminal_box(device, name):
    parts = device["terminals"][name]
    if len(parts) != 1 or len(parts[0]["polygons"]) != 1:
        raise ValueError("terminal %s is not one rectangle" % name)
    xs = parts[0]["polygons"][0][0::2]
    ys = parts[0]["polygons"][0][1::2]
    return tuple(parts[0]["layer"]), (min(xs), min(ys), max(xs), max(ys))


class CaseDrc(unittest.TestCase):

    def test_case_passes_the_kit_drc(self):
        gds = built_case()
        report, printed = run_drc(CASES, "build/signoff/cases")
        self.assertEqual(report["inputs"].get("%s/%s.gds" % (CASES, CELL)), digest(gds))
        self.assertTrue(drc_passed(report, CELL), printed)

    def test_planted_spacing_error_fails(self):
        # a 0.21 um wire 0.10 um above Q1's collector bar, where a router might put one
        layout = db.Layout()
        layout.read(str(built_case()))
        top = layout.cell(CELL)
        top.shapes(layout.layer(8, 0)).insert(db.Box(3000, 6150, 5000, 6360))
        (ROOT / PLANTED).mkdir(parents=True, exist_ok=True)
        layout.write(str(ROOT / PLANTED / ("%s.gds" % CELL)))
        report, printed = run_drc(PLANTED, "build/signoff/cases_planted")
        self.assertFalse(drc_passed(report, CELL), printed)


class ReportReading(unittest.TestCase):

    def report(self, *items):
        return {"checks": {"drc": {"status": "pass", "items": [{"name": n, "status": s} for n, s in items]}}}

    def test_pass(self):
        self.assertTrue(drc_passed(self.report((CELL, "pass")), CELL))

    def test_failed_rule(self):
        self.assertFalse(drc_passed(self.report((CELL + "/M1.b", "fail")), CELL))
        self.assertFalse(drc_passed(self.report((CELL, "pass"), (CELL + "/M1.b", "fail")), CELL))
        self.assertFalse(drc_passed(self.report((CELL + "/M1.b", "fail"), (CELL, "pass")), CELL))

    def test_error_item(self):
        self.assertFalse(drc_passed(self.report((CELL, "error")), CELL))

    def test_other_cells_do_not_count(self):
        with self.assertRaises(ValueError):
            drc_passed(self.report(("lup_term100", "pass"), (CELL + "0", "pass")), CELL)
        self.assertTrue(drc_passed(self.report((CELL + "0", "fail"), (CELL, "pass")), CELL))

    def test_missing_or_garbled_report(self):
        for report in ({}, {"checks": {}}, {"checks": {"drc": {}}}, [], {"checks": {"drc": {"items": [{}]}}}):
            with self.subTest(report=report):
                with self.assertRaises(ValueError):
                    drc_passed(report, CELL)


class NpnTerminals(unittest.TestCase):

    def test_default_npn(self):
        device = run_devices({"cell": "t", "devices": [{"name": "Q1", "pcell": "npn13G2", "params": {}}]})["devices"][0]
        self.assertEqual(terminal_box(device, "C"), ((8, 0), (-925, 1010, 925, 1250)))
        self.assertEqual(terminal_box(device, "B"), ((8, 0), (-975, -1260, 975, -1020)))
        self.assertEqual(terminal_box(device, "E"), ((10, 0), (-925, -785, 925, 770)))

    def test_wider_npn(self):
        devices = run_devices({"cell": "t", "devices": [
            {"name": "Q1", "pcell": "npn13G2", "params": {"Nx": "1"}},
            {"name": "Q2", "pcell": "npn13G2", "params": {"Nx": "2"}}]})["devices"]
        for name in ("C", "B", "E"):
            with self.subTest(terminal=name):
                narrow = terminal_box(devices[0], name)[1]
                wide = terminal_box(devices[1], name)[1]
                self.assertEqual(wide[0], narrow[0])
                self.assertEqual(wide[2] - narrow[2], 1850)

    def test_slanted_shapes_become_boxes(self):
        device = run_devices({"cell": "t", "devices": [{"name": "Q1", "pcell": "npn13G2", "params": {}}]})["devices"][0]
        for shape in device["shapes"]:
            for polygon in shape["polygons"]:
                points = list(zip(polygon[0::2], polygon[1::2]))
                for a, b in zip(points, points[1:] + points[:1]):
                    self.assertTrue(a[0] == b[0] or a[1] == b[1], "slanted edge on %s" % shape["layer"])

    def test_unknown_parameter_fails(self):
        with self.assertRaises(RuntimeError):
            run_devices({"cell": "t", "devices": [{"name": "Q1", "pcell": "npn13G2", "params": {"Nz": "2"}}]})


if __name__ == "__main__":
    unittest.main()
