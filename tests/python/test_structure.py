import importlib.util
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CHECK = ROOT / "checks" / "structure.py"
KITS = ("sky130", "sg13g2")

spec = importlib.util.spec_from_file_location("make_cases", ROOT / "tests" / "cases" / "structure" / "make_cases.py")
make_cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(make_cases)


def structure(path, top, kit):
    done = subprocess.run([sys.executable, str(CHECK), str(path), top, kit], capture_output=True, text=True, timeout=120)
    return done.returncode, done.stdout + done.stderr


def violations(output):
    return [line for line in output.splitlines() if line and not line.startswith("structure:")]


class StructureTest(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.scratch = tempfile.TemporaryDirectory(prefix="structure_")
        cls.cases = {kit: make_cases.make_cases(kit, Path(cls.scratch.name) / kit) for kit in KITS}

    @classmethod
    def tearDownClass(cls):
        cls.scratch.cleanup()

    def run_case(self, kit, name, top):
        return structure(self.cases[kit] / f"{name}.gds", top, kit)

    def assertPasses(self, kit, name, top, rows, rings):
        status, output = self.run_case(kit, name, top)
        self.assertEqual(status, 0, output)
        self.assertEqual(violations(output), [], output)
        self.assertIn(f"{rows} row", output.splitlines()[-1])
        self.assertIn(f"{rings} ring", output.splitlines()[-1])

    def assertCaught(self, kit, name, top, *parts):
        """Exactly one violation, holding every part."""
        status, output = self.run_case(kit, name, top)
        self.assertEqual(status, 1, output)
        found = violations(output)
        self.assertEqual(len(found), 1, output)
        for part in parts:
            self.assertIn(part, found[0])
        return found[0], output.splitlines()[-1]

    def test_row_passes(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertPasses(kit, "row", "delay_row", 1, 1)

    def test_nested_rings_pass(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertPasses(kit, "nested_rings", "phase_core", 1, 3)

    def test_row_without_end_dummy(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "no_dummy", "delay_row", "delay_row: the row at y=0.00 ends in t16", "drives pins",
                                  "b16_p", "not in a dummy")

    def test_dummy_tap_buffer_under_a_tap_name(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "dummy_load_renamed", "delay_row", "ends in t17", "drives pins (b17_p)",
                                  "not in a dummy")

    def test_pin_on_dummy_output(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "dummy_output_pin", "delay_row", "ends in t17", "drives pins (end_p)",
                                  "not in a dummy")

    def test_row_without_ring(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "no_ring", "delay_row", "delay_row:", "no closed tap ring")

    def test_ring_with_gap(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "ring_gap", "delay_row", "delay_row:", "no closed tap ring", "is open")

    def test_ring_removed_inside_block_ring(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "no_ring_in_block", "phase_core", "delay_row at (0.00, 0.00)", "no closed tap ring",
                                  "is the ring of phase_core")

    def test_interpolator_ring_removed_inside_block_ring(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "no_interpolator_ring_in_block", "phase_core", "interpolator at (", "no closed tap ring",
                                  "is the ring of phase_core")

    def test_ring_removed_inside_shared_ring(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.assertCaught(kit, "no_ring_beside_block", "chip", "delay_row at (0.00, 0.00)", "no closed tap ring",
                                  "also encloses tap_mux")

    def test_two_row_cells(self):
        for kit in KITS:
            for order in ("good_first", "bad_first"):
                with self.subTest(kit=kit, order=order):
                    line, summary = self.assertCaught(kit, f"two_rows_{order}", "chip", "ends in t16", "not in a dummy")
                    self.assertTrue(line.startswith("delay_row_short: "), line)
                    self.assertIn("2 rows", summary)

    def test_two_rows_in_one_cell(self):
        for kit in KITS:
            for order, bad in (("good_first", 1), ("bad_first", 0)):
                with self.subTest(kit=kit, order=order):
                    line, summary = self.assertCaught(kit, f"one_cell_{order}", "dual_row", "dual_row: the row at y=", "ends in t16")
                    self.assertIn("2 rows", summary)
                    y = float(line.split("y=")[1].split()[0])
                    self.assertEqual(y > 0, bad == 1, line)

    def test_missing_file(self):
        status, output = structure(self.cases["sky130"] / "absent.gds", "delay_row", "sky130")
        self.assertEqual(status, 2, output)
        self.assertIn("no layout file", output)

    def test_wrong_top_cell(self):
        status, output = structure(self.cases["sky130"] / "row.gds", "delay_rows", "sky130")
        self.assertEqual(status, 2, output)
        self.assertIn("has no cell delay_rows", output)

    def test_garbled_file(self):
        status, output = structure(self.cases["sky130"] / "garbled.gds", "delay_row", "sky130")
        self.assertEqual(status, 2, output)
        self.assertIn("cannot read", output)

    def test_unknown_kit(self):
        status, output = structure(self.cases["sky130"] / "row.gds", "delay_row", "nokit")
        self.assertEqual(status, 2, output)
        self.assertIn("unknown kit 'nokit'", output)

    def test_absent_layer(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                status, output = self.run_case(kit, "no_metal1", "delay_row")
                self.assertEqual(status, 2, output)
                self.assertIn("is absent", output)

    def test_nothing_to_check(self):
        status, output = structure(self.cases["sky130"] / "row.gds", "delay_cell", "sky130")
        self.assertEqual(status, 2, output)
        self.assertIn("holds no delay row", output)


if __name__ == "__main__":
    unittest.main()
