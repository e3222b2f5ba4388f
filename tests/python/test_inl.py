import importlib.util
import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "analysis", "inl.py")
CASES = os.path.join(ROOT, "tests", "cases", "inl", "make_logs.py")


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


inl = load("inl", SCRIPT)
make_logs = load("make_logs", CASES)
LSB = make_logs.LSB
PERIOD = make_logs.PERIOD


def on_phases(errors):
    """An error function from fixed errors in LSB, by phase."""
    return lambda phase, vddl: errors.get(phase, 0.0)


def replace(lines, start, new):
    """The lines with the one line that begins with start replaced, or dropped for None."""
    found = [index for index, line in enumerate(lines) if line.startswith(start + " ") or line == start]
    if len(found) != 1:
        raise AssertionError(f"{len(found)} lines begin with '{start}'")
    changed = list(lines)
    if new is None:
        del changed[found[0]]
    else:
        changed[found[0]] = new
    return changed


def edge_time(lines, run, name):
    return float(next(line.split()[3] for line in lines if line.startswith(f"edge {run} {name} ")))


class Inl(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="inl_")
        self.count = 0

    def tearDown(self):
        self.folder.cleanup()

    def log(self, lines):
        self.count += 1
        return make_logs.write_log(os.path.join(self.folder.name, f"case{self.count}.log"), lines)

    def run_script(self, *arguments, directory=None, python=(sys.executable,)):
        environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
        if directory is not None:
            environment["SIGNOFF_DIR"] = directory
        return subprocess.run([*python, SCRIPT, *arguments], capture_output=True, text=True,
                              env=environment, cwd=ROOT, timeout=60)

    def figures(self, lines):
        result = self.run_script(self.log(lines))
        self.assertEqual(result.returncode, 0, result.stderr)
        values = dict(line.split(" = ") for line in result.stdout.splitlines())
        self.assertEqual(sorted(values), ["dnl_max_lsb", "inl_max_lsb", "inl_worst_phase", "lock_vddl"])
        return {key: float(value) for key, value in values.items()}

    def analysed(self, lines):
        return inl.analyse(self.log(lines))

    def refused(self, lines, says):
        result = self.run_script(self.log(lines))
        self.assertNotEqual(result.returncode, 0)
        self.assertEqual(result.stdout, "")
        self.assertIn(says, result.stderr)

    # figures

    def test_ideal_phases(self):
        lines = make_logs.log_lines()
        self.assertGreater(edge_time(lines, "lo", "p31") - edge_time(lines, "hi", "p31"), LSB)
        result = self.analysed(lines)
        self.assertAlmostEqual(result["lock_vddl"], make_logs.LOCK, delta=1e-9)
        self.assertLess(result["inl_max_lsb"], 1e-6)
        self.assertLess(result["dnl_max_lsb"], 1e-6)
        printed = self.figures(lines)
        self.assertLess(printed["inl_max_lsb"], 1e-6)
        self.assertLess(printed["dnl_max_lsb"], 1e-6)
        self.assertAlmostEqual(printed["lock_vddl"], make_logs.LOCK, delta=1e-6)

    def test_echo_precision(self):
        # echo prints six digits, which rounds edges past 10 ns by up to 0.05 ps
        printed = self.figures(make_logs.log_lines(lock=1.403, digits=6))
        self.assertLess(printed["inl_max_lsb"], 0.005)
        self.assertAlmostEqual(printed["lock_vddl"], 1.403, delta=1e-5)

    def test_step_between_rails(self):
        # The n rail late by delta moves the mean by delta / 2, so every phase is
        # delta / 2 off, early on the p rail and late on the n rail.
        delta = 0.8
        lines = make_logs.log_lines(error=lambda phase, vddl: delta if phase >= 32 else 0.0)
        result = self.analysed(lines)
        for phase, value in enumerate(result["inl"]):
            self.assertAlmostEqual(value, delta / 2 if phase >= 32 else -delta / 2, delta=1e-9)
        self.assertAlmostEqual(result["inl_max_lsb"], delta / 2, delta=1e-9)
        self.assertAlmostEqual(result["dnl"][31], delta, delta=1e-9)
        self.assertAlmostEqual(result["dnl"][63], -delta, delta=1e-9)
        self.assertAlmostEqual(result["dnl_max_lsb"], delta, delta=1e-9)
        printed = self.figures(lines)
        self.assertAlmostEqual(printed["inl_max_lsb"], delta / 2, delta=1e-6)
        self.assertAlmostEqual(printed["dnl_max_lsb"], delta, delta=1e-6)

    def test_either_side_of_the_limit(self):
        # One phase off by e leaves it e * 63/64 from the mean, so e is chosen for a figure
        # 0.01 LSB either side of 1.5.
        for target in (1.49, 1.51):
            with self.subTest(target=target):
                lines = make_logs.log_lines(error=on_phases({21: target * 64 / 63}))
                result = self.analysed(lines)
                self.assertAlmostEqual(result["inl_max_lsb"], target, delta=1e-9)
                self.assertEqual(result["worst"], 21)
                printed = self.figures(lines)
                self.assertAlmostEqual(printed["inl_max_lsb"], target, delta=1e-6)
                if target < 1.5:
                    self.assertLess(printed["inl_max_lsb"], 1.5)
                else:
                    self.assertGreater(printed["inl_max_lsb"], 1.5)

    def test_worst_phase_in_both_orders(self):
        for errors, worst in (({10: 0.9, 40: 0.6}, 10), ({10: 0.6, 40: 0.9}, 40)):
            with self.subTest(errors=errors):
                printed = self.figures(make_logs.log_lines(error=on_phases(errors)))
                self.assertEqual(printed["inl_worst_phase"], worst)
                self.assertAlmostEqual(printed["inl_max_lsb"], 0.9 - 1.5 / 64, delta=1e-6)

    def test_lock_between_runs(self):
        # Phase 7 drifts with VDDL, by 0.5 LSB at the lock, so that its figure is right only
        # at the right VDDL.
        lock = 1.403

        def drift(phase, vddl):
            return 0.5 + 100 * (vddl - lock) if phase == 7 else 0.0

        lines = make_logs.log_lines(lock=lock, error=drift)
        gaps = [edge_time(lines, run, "b16p") - edge_time(lines, run, "b0n") for run in ("lo", "hi")]
        self.assertGreater(gaps[0], 0)
        self.assertLess(gaps[1], 0)
        self.assertGreater(abs(edge_time(lines, "lo", "p7") - edge_time(lines, "hi", "p7")), LSB)

        result = self.analysed(lines)
        self.assertAlmostEqual(result["lock_vddl"], lock, delta=1e-9)
        self.assertAlmostEqual(result["fraction"], 0.65, delta=1e-9)
        expected = make_logs.run_edges(lock, lock, drift)
        for name, time in expected.items():
            self.assertAlmostEqual(result["times"][name], time, delta=1e-6 * LSB, msg=name)
        self.assertEqual(result["worst"], 7)
        self.assertAlmostEqual(result["inl_max_lsb"], 0.5 * 63 / 64, delta=1e-9)

        printed = self.figures(lines)
        self.assertAlmostEqual(printed["lock_vddl"], lock, delta=1e-6)
        self.assertEqual(printed["inl_worst_phase"], 7)

    def test_lock_within_reach_beyond_the_runs(self):
        # 45 % of the 20 mV spacing beyond either run
        for lock in (1.381, 1.419):
            with self.subTest(lock=lock):
                printed = self.figures(make_logs.log_lines(lock=lock))
                self.assertAlmostEqual(printed["lock_vddl"], lock, delta=1e-6)
                self.assertLess(printed["inl_max_lsb"], 1e-6)

    def test_other_lines_ignored(self):
        lines = make_logs.log_lines()
        lines[1:1] = ["rail_skew = 0.25", "  lock not yet", "Warning: p0 edge late", "time = 4e-9"]
        self.assertLess(self.figures(lines)["inl_max_lsb"], 1e-6)

    def test_small_reversal_passes(self):
        # a node up to eight LSB before the one ahead of it is mismatch, not a wrong period
        lines = make_logs.log_lines()
        early = edge_time(lines, "lo", "n4") - 7.8 * LSB
        self.figures(replace(lines, "edge lo n5", f"edge lo n5 {early!r}"))

    def test_signoff_dir(self):
        make_logs.write_log(os.path.join(self.folder.name, "run.log"), make_logs.log_lines())
        result = self.run_script(directory=self.folder.name)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("inl_max_lsb = ", result.stdout)

    def test_standard_library_only(self):
        # without site packages, as a plain python3 may run it
        path = self.log(make_logs.log_lines())
        result = self.run_script(path, python=(sys.executable, "-I", "-S"))
        self.assertEqual(result.returncode, 0, result.stderr)

    # refusals

    def test_missing_log(self):
        result = self.run_script(os.path.join(self.folder.name, "absent.log"))
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("no log at", result.stderr)

    def test_missing_run_log_in_signoff_dir(self):
        result = self.run_script(directory=self.folder.name)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("run.log", result.stderr)

    def test_no_log_named(self):
        result = self.run_script()
        self.assertEqual(result.returncode, 2)
        self.assertEqual(result.stdout, "")
        self.assertIn("usage", result.stderr)

    def test_unreadable_log(self):
        result = self.run_script(self.folder.name)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("cannot read", result.stderr)

    def test_missing_run(self):
        lines = make_logs.log_lines()
        self.refused([line for line in lines if " hi " not in line], "run hi is missing")
        self.refused([line for line in lines if not line.startswith("edge lo")], "run lo in")

    def test_missing_vddl(self):
        self.refused(replace(make_logs.log_lines(), "vddl hi", None), "no vddl line for run hi")

    def test_missing_edge(self):
        for run, name in (("hi", "p17"), ("lo", "n0"), ("lo", "p32"), ("hi", "b0n"), ("lo", "b16p")):
            with self.subTest(name=name):
                self.refused(replace(make_logs.log_lines(), f"edge {run} {name}", None), f"lacks 1 edges: {name}")

    def test_missing_period(self):
        self.refused(replace(make_logs.log_lines(), "period", None), "no period line")

    def test_duplicates(self):
        lines = make_logs.log_lines()
        index = lines.index(next(line for line in lines if line.startswith("edge lo n3 ")))
        self.refused(lines[:index] + [lines[index]] + lines[index:], "second edge lo n3")
        self.refused(lines + ["vddl lo 1.39"], "second vddl for run lo")
        self.refused(lines + ["period 4e-09"], "second period")

    def test_not_a_number(self):
        lines = make_logs.log_lines()
        for start, new in (("edge lo p4", "edge lo p4 1.2e-9x"), ("edge hi n9", "edge hi n9 nan"),
                           ("edge lo b0n", "edge lo b0n inf"), ("vddl hi", "vddl hi 1.41V"),
                           ("period", "period 4ns")):
            with self.subTest(line=new):
                self.refused(replace(lines, start, new), f"'{new.split()[-1]}' is not a finite number")

    def test_period_not_positive(self):
        for value in ("0", "-4e-09"):
            with self.subTest(value=value):
                self.refused(replace(make_logs.log_lines(), "period", f"period {value}"), "is not positive")

    def test_runs_at_one_vddl(self):
        self.refused(make_logs.log_lines(vddl={"lo": 1.40, "hi": 1.40}), "both runs are at vddl")

    def test_lock_out_of_reach(self):
        # 55 % of the spacing beyond either run, and twice the spacing
        for lock in (1.379, 1.421, 1.43):
            with self.subTest(lock=lock):
                self.refused(make_logs.log_lines(lock=lock), "more than 50% of the spacing")

    def test_lock_gap_equal_in_both_runs(self):
        lines = make_logs.log_lines()
        gap = edge_time(lines, "lo", "b16p") - edge_time(lines, "lo", "b0n")
        lines = replace(lines, "edge hi b16p", f"edge hi b16p {edge_time(lines, 'hi', 'b0n') + gap!r}")
        self.refused(lines, "has no crossing")

    def test_edge_of_another_period(self):
        lines = make_logs.log_lines()
        self.refused(replace(lines, "edge hi p20", f"edge hi p20 {edge_time(lines, 'hi', 'p20') - PERIOD!r}"),
                     "run hi: p20 comes")
        early = edge_time(lines, "lo", "n4") - 8.2 * LSB
        self.refused(replace(lines, "edge lo n5", f"edge lo n5 {early!r}"), "run lo: n5 comes 8.2")

    def test_order_at_an_extrapolated_lock(self):
        # Phase 9 is 1 LSB late at lo and 7.5 LSB early at hi, within the allowed reversal
        # in each run, but the lock at 1.418 V takes it 10.9 LSB early, 9.9 LSB ahead of
        # phase 8.
        def swing(phase, vddl):
            return 1.0 - 8.5 * (vddl - 1.39) / 0.02 if phase == 9 else 0.0

        self.refused(make_logs.log_lines(lock=1.418, error=swing), "at the lock vddl: p9 comes")

    def test_unparsed_lines(self):
        for line in ("edge lo p5", "edge lo p5 1e-9 s", "edge mid p5 1e-9", "edge lo p33 1e-9",
                     "edge lo x 1e-9", "vddl lo", "vddl mid 1.4", "period = 4e-09", "period",
                     "Edges found: 3", "  vddl_lock = 1.4"):
            with self.subTest(line=line):
                self.refused(make_logs.log_lines() + [line], "cannot parse")


if __name__ == "__main__":
    unittest.main()
