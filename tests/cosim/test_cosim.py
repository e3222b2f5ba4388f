import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cosim  # noqa: E402

SCRIPT = Path(__file__).resolve().parent / "cosim.py"
STIMULUS = Path(__file__).resolve().parent / "stimulus_n10.txt"


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = self.path / name
        path.write_text(text)
        return path


class Compare(Files):
    def test_equal_tables_agree(self):
        table = [(0, 512, 0), (1, 755, 0), (2, 755, 1)]
        self.assertEqual(cosim.compare(table, list(table)), [])

    def test_code_difference_either_order(self):
        first = [(0, 512, 0), (1, 755, 0)]
        second = [(0, 512, 0), (1, 754, 0)]
        self.assertEqual(len(cosim.compare(first, second)), 1)
        self.assertEqual(len(cosim.compare(second, first)), 1)

    def test_locked_difference(self):
        self.assertTrue(cosim.compare([(0, 512, 1)], [(0, 512, 0)]))

    def test_length_difference_either_order(self):
        short = [(0, 512, 0)]
        long = [(0, 512, 0), (1, 512, 0)]
        self.assertTrue(cosim.compare(short, long))
        self.assertTrue(cosim.compare(long, short))

    def test_empty_table_fails(self):
        self.assertTrue(cosim.compare([], [(0, 512, 0)]))
        self.assertTrue(cosim.compare([(0, 512, 0)], []))

    def test_command_exit_codes(self):
        same = self.write("same.txt", "0 512 0\n1 755 1\n")
        other = self.write("other.txt", "0 512 0\n1 755 0\n")
        garbled = self.write("garbled.txt", "0 512 0\n1 seven 0\n")
        run = lambda *args: subprocess.run([sys.executable, str(SCRIPT), "compare", *args],
                                           capture_output=True).returncode
        self.assertEqual(run(str(same), str(same)), 0)
        self.assertEqual(run(str(same), str(other)), 1)
        self.assertEqual(run(str(same), str(garbled)), 2)
        self.assertEqual(run(str(same), str(self.path / "missing.txt")), 2)


class Tables(Files):
    def test_garbled_line(self):
        with self.assertRaises(cosim.CosimError):
            cosim.read_table(self.write("t.txt", "0 512 0\n1 512\n"))

    def test_missing_edge(self):
        with self.assertRaises(cosim.CosimError):
            cosim.read_table(self.write("t.txt", "0 512 0\n2 512 0\n"))

    def spice_rows(self, edges, tref=4e-9, code=512.0, locked=0.0):
        rows = []
        for index in range(4 * edges + 6):
            time = index * tref / 4
            rows.append(f"{time:e} {code:e} {time:e} {locked:e} {time:e} 1.0\n")
        return rows

    def stimulus(self, cycles):
        text = STIMULUS.read_text()
        return self.write("s.txt", "\n".join(
            f"cycles = {cycles}" if line.startswith("cycles") else line
            for line in text.splitlines()))

    def test_spice_table_reads_edges(self):
        stimulus = self.stimulus(3)
        wrdata = self.write("w.txt", "".join(self.spice_rows(3)))
        self.assertEqual(cosim.spice_table(wrdata, stimulus), [(0, 512, 0), (1, 512, 0), (2, 512, 0)])

    def test_spice_table_too_short(self):
        stimulus = self.stimulus(5)
        wrdata = self.write("w.txt", "".join(self.spice_rows(3)))
        with self.assertRaises(cosim.CosimError):
            cosim.spice_table(wrdata, stimulus)

    def test_spice_code_between_levels(self):
        stimulus = self.stimulus(3)
        wrdata = self.write("w.txt", "".join(self.spice_rows(3, code=511.5)))
        with self.assertRaises(cosim.CosimError):
            cosim.spice_table(wrdata, stimulus)

    def test_spice_wrong_columns(self):
        stimulus = self.stimulus(3)
        rows = self.spice_rows(3)
        rows[5] = "1e-9 512 1e-9 0\n"
        with self.assertRaises(cosim.CosimError):
            cosim.spice_table(self.write("w.txt", "".join(rows)), stimulus)

    def test_spice_time_off_grid(self):
        stimulus = self.stimulus(3)
        rows = self.spice_rows(3, tref=2e-9)
        with self.assertRaises(cosim.CosimError):
            cosim.spice_table(self.write("w.txt", "".join(rows)), stimulus)


class Stimulus(Files):
    def test_reads_the_stimulus(self):
        values = cosim.read_stimulus(STIMULUS)
        self.assertEqual(values["n"], 10)
        self.assertIsInstance(values["cycles"], int)

    def test_missing_key(self):
        text = "\n".join(line for line in STIMULUS.read_text().splitlines()
                         if not line.startswith("lock2"))
        with self.assertRaises(cosim.CosimError):
            cosim.read_stimulus(self.write("s.txt", text))

    def test_garbled_value(self):
        text = STIMULUS.read_text().replace("tau = 1.5", "tau = fast")
        with self.assertRaises(cosim.CosimError):
            cosim.read_stimulus(self.write("s.txt", text))

    def test_preload_too_wide(self):
        text = STIMULUS.read_text().replace("preload = 766", "preload = 1024")
        with self.assertRaises(cosim.CosimError):
            cosim.read_stimulus(self.write("s.txt", text))


class Ports(Files):
    def test_vectors_msb_first(self):
        ports = [("clk", 0, 0), ("preload_code", 3, 0)]
        self.assertEqual(cosim.nodes(ports, ("clk", "preload_code"), {"preload_code": "p"}),
                         ["clk", "p3", "p2", "p1", "p0"])

    def test_unexpected_port(self):
        with self.assertRaises(cosim.CosimError):
            cosim.nodes([("clk", 0, 0), ("spare", 0, 0)], ("clk", "pd"), {})

    def test_header_without_ports(self):
        with self.assertRaises(cosim.CosimError):
            cosim.read_ports(self.write("inputs.h", "/* Generated code: do not edit. */\n"))


if __name__ == "__main__":
    unittest.main()
