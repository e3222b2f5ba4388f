import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "lib" / "rhigh_implants.py"


def write_case(path, cells):
    """cells: name -> {(layer, datatype): [(x1, y1, x2, y2) in nm]}"""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("top")
    for name, layers in cells.items():
        cell = layout.create_cell(name)
        for (number, datatype), boxes in layers.items():
            for box in boxes:
                cell.shapes(layout.layer(number, datatype)).insert(db.Box(*box))
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans()))
    layout.write(str(path))


def region(path, cell_name, layer):
    layout = db.Layout()
    layout.read(str(path))
    cell = layout.cell(cell_name)
    index = layout.find_layer(*layer)
    if index is None:
        return db.Region()
    return db.Region(cell.shapes(index)).merged()


def run(path):
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True, timeout=60)
    return done.returncode, done.stdout + done.stderr


BODY = (0, 0, 500, 7350)
PSD_BOX = (-180, -360, 680, 7710)


class RhighImplantsTest(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory(prefix="rhigh_")
        self.dir = Path(self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def test_copies_psd_onto_nsd_and_extblock(self):
        path = self.dir / "good.gds"
        write_case(path, {"rhigh_A": {(128, 0): [BODY], (14, 0): [PSD_BOX], (5, 0): [BODY]},
                          "other": {(14, 0): [(0, 0, 100, 100)]}})
        status, output = run(path)
        self.assertEqual(status, 0, output)
        self.assertIn("1 rhigh cells", output)
        psd = region(path, "rhigh_A", (14, 0))
        for layer in ((7, 0), (111, 0)):
            self.assertTrue((region(path, "rhigh_A", layer) ^ psd).is_empty(), layer)
            self.assertTrue(region(path, "other", layer).is_empty(), layer)

    def test_psd_short_of_the_body_fails(self):
        path = self.dir / "short.gds"
        write_case(path, {"rhigh_A": {(128, 0): [BODY], (14, 0): [(0, 0, 500, 7000)]}})
        status, output = run(path)
        self.assertEqual(status, 1, output)
        self.assertIn("does not cover", output)

    def test_rhigh_without_polyres_fails(self):
        path = self.dir / "nobody.gds"
        write_case(path, {"rhigh_A": {(14, 0): [PSD_BOX]}})
        status, output = run(path)
        self.assertEqual(status, 1, output)
        self.assertIn("no PolyRes", output)

    def test_layers_already_present_fail(self):
        path = self.dir / "twice.gds"
        write_case(path, {"rhigh_A": {(128, 0): [BODY], (14, 0): [PSD_BOX], (111, 0): [PSD_BOX]}})
        status, output = run(path)
        self.assertEqual(status, 1, output)
        self.assertIn("already holds", output)

    def test_missing_and_garbled_files_fail(self):
        status, output = run(self.dir / "absent.gds")
        self.assertEqual(status, 1, output)
        garbled = self.dir / "garbled.gds"
        garbled.write_bytes(b"not a gds stream")
        status, output = run(garbled)
        self.assertNotEqual(status, 0, output)


if __name__ == "__main__":
    unittest.main()
