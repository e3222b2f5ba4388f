import importlib.util
import math
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "analysis", "ring_resistance.py")
CASES = os.path.join(ROOT, "tests", "cases", "guard_ring", "make_rings.py")
KITS = ("sky130", "sg13g2")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


ring_resistance = load("ring_resistance", SCRIPT)
make_rings = load("make_rings", CASES)


class RingResistance(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        subprocess.run([sys.executable, CASES, cls.folder.name], check=True)

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def run_script(self, *arguments, netlist=None):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_NETLIST"}
        if netlist is not None:
            environment["SIGNOFF_NETLIST"] = netlist
        return subprocess.run([sys.executable, SCRIPT, *arguments], capture_output=True, text=True, env=environment)

    def figures(self, name, kit):
        result = self.run_script(self.path(name), "guard_ring", kit)
        self.assertEqual(result.returncode, 0, result.stderr)
        values = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(sorted(values), ["ring_point_ohm", "ring_resistance_ohm"])
        return {key: float(value) for key, value in values.items()}

    def figure(self, name, kit):
        return self.figures(name, kit)["ring_resistance_ohm"]

    def refused(self, arguments, says, netlist=None):
        result = self.run_script(*arguments, netlist=netlist)
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("ring_resistance_ohm", result.stdout)
        self.assertIn(says, result.stderr)

    def hand(self, kit, width, height):
        # The label sits at the lower left corner and the upper right island is half way round,
        # so the metal1 ring is two halves in parallel. The island adds its cut stack and its
        # tap from the contact to its far edge, half a square.
        table = ring_resistance.KITS[kit]
        drawn = make_rings.KITS[kit]
        ring = drawn["ring"]
        perimeter = 2 * (width + ring) + 2 * (height + ring)
        metal = table["layers"]["metal1"]["sheet"] * (perimeter / 2) / ring / 2
        stack = sum(cut["ohm"] for cut in table["cuts"])
        tap = table["layers"]["tap"]["sheet"] * 0.5
        return metal + stack + tap

    def test_island_ring_matches_hand_calculation(self):
        for kit in KITS:
            width, height = make_rings.ISLAND_RINGS["small"]
            with self.subTest(kit=kit):
                ohm, _, _ = ring_resistance.measure(self.path(f"{kit}_islands_small.gds"), "guard_ring", kit)
                self.assertAlmostEqual(ohm, self.hand(kit, width, height), delta=1e-9 * ohm)
                printed = self.figures(f"{kit}_islands_small.gds", kit)["ring_point_ohm"]
                self.assertAlmostEqual(printed, ohm, delta=1e-5 * ohm)

    def test_spread_tends_to_the_point_figure(self):
        # a current spread over a short enough section sees what a point sees at its worst
        saved = ring_resistance.SECTION
        try:
            for kit in KITS:
                with self.subTest(kit=kit):
                    path = self.path(f"{kit}_intact.gds")
                    ring_resistance.SECTION = 0.005
                    point, _, narrow = ring_resistance.measure(path, "guard_ring", kit)
                    self.assertAlmostEqual(narrow, point, delta=0.01 * point)
                    ring_resistance.SECTION = saved
                    _, _, spread = ring_resistance.measure(path, "guard_ring", kit)
                    self.assertLess(spread, point)
        finally:
            ring_resistance.SECTION = saved

    def test_unequal_rings_in_both_orders(self):
        for kit in KITS:
            names = list(make_rings.ISLAND_RINGS)
            expected = {name: self.hand(kit, *make_rings.ISLAND_RINGS[name]) for name in names}
            self.assertNotAlmostEqual(expected[names[0]], expected[names[1]], places=3)
            for order in (names, names[::-1]):
                with self.subTest(kit=kit, order=order):
                    for name in order:
                        path = self.path(f"{kit}_islands_{name}.gds")
                        ohm, _, _ = ring_resistance.measure(path, "guard_ring", kit)
                        self.assertAlmostEqual(ohm, expected[name], delta=1e-9 * ohm)

    def test_cut_and_half_contacts_raise_the_figure(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                intact = self.figure(f"{kit}_intact.gds", kit)
                self.assertTrue(math.isfinite(intact) and intact > 0)
                self.assertGreater(self.figure(f"{kit}_cut.gds", kit), intact)
                self.assertGreater(self.figure(f"{kit}_half.gds", kit), intact)

    def test_net_argument(self):
        result = self.run_script(self.path("sky130_intact.gds"), "guard_ring", "sky130", "vdd")
        self.assertNotEqual(result.returncode, 0)
        self.assertIn("no label 'vdd'", result.stderr)

    def test_extracted_netlist(self):
        cases = {
            "matching.spice": "* extracted\n.subckt guard_ring\n+ vss\n.ends\n",
            "other_net.spice": ".subckt guard_ring vdd\n.ends\n",
            "other_cell.spice": ".subckt delay_row vss\n.ends\n",
        }
        for name, body in cases.items():
            with open(self.path(name), "w") as handle:
                handle.write(body)
        arguments = [self.path("sky130_intact.gds"), "guard_ring", "sky130"]
        result = self.run_script(*arguments, netlist=self.path("matching.spice"))
        self.assertEqual(result.returncode, 0, result.stderr)
        self.refused(arguments, "has no port vss", netlist=self.path("other_net.spice"))
        self.refused(arguments, "no subcircuit guard_ring", netlist=self.path("other_cell.spice"))
        self.refused(arguments, "cannot read the netlist", netlist=self.path("absent.spice"))

    def test_split_ring_fails(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.refused([self.path(f"{kit}_split.gds"), "guard_ring", kit], "not connected to the label")

    def test_missing_file(self):
        self.refused([self.path("absent.gds"), "guard_ring", "sky130"], "no layout at")

    def test_garbled_file(self):
        self.refused([self.path("garbled.gds"), "guard_ring", "sky130"], "cannot read")

    def test_wrong_top_cell(self):
        self.refused([self.path("sky130_intact.gds"), "delay_row", "sky130"], "no cell 'delay_row'")

    def test_unknown_kit(self):
        self.refused([self.path("sky130_intact.gds"), "guard_ring", "nokit"], "unknown kit 'nokit'")

    def test_no_label(self):
        for kit in KITS:
            with self.subTest(kit=kit):
                self.refused([self.path(f"{kit}_unlabelled.gds"), "guard_ring", kit], "no label 'vss'")


if __name__ == "__main__":
    unittest.main()
