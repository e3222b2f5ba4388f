import os
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
SCRIPT = os.path.join(ROOT, "checks", "misses.py")

PENDING = """brief:rtl:lock_fsm  not written yet

miss:rtl:n10_relock_kept  21 cycles against 20
miss:rtl:n8_fallback_up  84 cycles against 80
"""


class Misses(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory(prefix="misses_")

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, text):
        path = os.path.join(self.folder.name, name)
        with open(path, "w") as handle:
            handle.write(text)
        return path

    def run_script(self, pending_text, *result_texts, pending_name="pending"):
        pending = self.write(pending_name, pending_text) if pending_text is not None else os.path.join(self.folder.name, "none")
        paths = [self.write(f"results{i}.txt", text) for i, text in enumerate(result_texts)]
        return subprocess.run([sys.executable, SCRIPT, pending, "rtl", *paths], capture_output=True, text=True,
                              timeout=60)

    def test_listed_failures_pass(self):
        result = self.run_script(PENDING, "PASS n10_cold_lock\nFAIL n10_relock_kept 21\nstat x\nexit 1\n",
                                 "FAIL n8_fallback_up 84\nPASS n8_cold_lock\nexit 1\n")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("MISS n10_relock_kept: 21 cycles against 20", result.stdout)
        self.assertIn("MISS n8_fallback_up", result.stdout)

    def test_unlisted_failure_fails(self):
        result = self.run_script(PENDING, "FAIL n10_relock_kept\nFAIL n8_fallback_up\nFAIL n10_cold_lock\nexit 1\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("FAIL n10_cold_lock is not listed", result.stderr)

    def test_stale_miss_fails(self):
        result = self.run_script(PENDING, "PASS n10_relock_kept\nFAIL n8_fallback_up\nexit 1\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("n10_relock_kept is listed but the case passes", result.stderr)

    def test_listed_case_that_never_ran_fails(self):
        result = self.run_script(PENDING, "FAIL n10_relock_kept\nPASS n10_cold_lock\nexit 1\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("n8_fallback_up is listed but no case of that name ran", result.stderr)

    def test_clean_run_with_no_misses(self):
        result = self.run_script("brief:rtl:lock_fsm  not written yet\n", "PASS a\nPASS b\nexit 0\n")
        self.assertEqual(result.returncode, 0, result.stderr)

    def test_exit_without_fail_line_fails(self):
        result = self.run_script("", "PASS a\nexit 2\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("printed no FAIL line", result.stderr)

    def test_missing_exit_line_fails(self):
        result = self.run_script("", "PASS a\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("no exit line", result.stderr)

    def test_no_results_fail(self):
        for text in ("", "exit 0\n", "garbled\nexit 0\n"):
            with self.subTest(text=text):
                result = self.run_script("", text)
                self.assertEqual(result.returncode, 1)

    def test_case_both_passed_and_failed(self):
        result = self.run_script("", "PASS a\nFAIL a\nexit 1\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("both passed and failed", result.stderr)

    def test_missing_files_fail(self):
        result = self.run_script(None, "PASS a\nexit 0\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("cannot read the pending list", result.stderr)
        pending = self.write("pending", "")
        result = subprocess.run([sys.executable, SCRIPT, pending, "rtl", os.path.join(self.folder.name, "absent.txt")],
                                capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 1)

    def test_miss_row_without_reason_fails(self):
        result = self.run_script("miss:rtl:n10_relock_kept\n", "FAIL n10_relock_kept\nexit 1\n")
        self.assertEqual(result.returncode, 1)
        self.assertIn("needs a case name and a reason", result.stderr)

    def test_usage(self):
        result = subprocess.run([sys.executable, SCRIPT, "pending"], capture_output=True, text=True, timeout=60)
        self.assertEqual(result.returncode, 2)


if __name__ == "__main__":
    unittest.main()
