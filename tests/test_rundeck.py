"""The input checks of `make modulator` and `make testmode` (scripts/rundeck.py): a bad corner, a
non-number or an empty list is refused with the valid choices named, and nothing is run."""
import subprocess
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def make(*words):
    return subprocess.run(["make", "-s", "--no-print-directory", *words], cwd=ROOT, capture_output=True, text=True)


class RefusedInputs(unittest.TestCase):
    def refused(self, words, says):
        before = set((ROOT / "build/make").glob("*")) if (ROOT / "build/make").exists() else set()
        done = make(*words)
        self.assertNotEqual(done.returncode, 0)
        self.assertIn(says, done.stderr)
        self.assertIn("Nothing was run", done.stderr)
        after = set((ROOT / "build/make").glob("*")) if (ROOT / "build/make").exists() else set()
        self.assertEqual(before, after, "a refused input must not start a run")

    def test_unknown_corner(self):
        self.refused(["modulator", "CORNER=nokit"], "is not one of: tt ss ff sf fs")

    def test_vdd_not_a_number(self):
        self.refused(["modulator", "VDD=high"], "VDD='high' is not a number")

    def test_temp_not_a_number(self):
        self.refused(["testmode", "TEMP=hot"], "TEMP='hot' is not a number")

    def test_empty_vcm_list(self):
        self.refused(["testmode", "VCM="], "is not a comma-separated list of numbers")

    def test_vcm_with_empty_item(self):
        self.refused(["testmode", "VCM=0.2,,0.6"], "is not a comma-separated list of numbers")

    def test_vcm_not_a_number(self):
        self.refused(["testmode", "VCM=0.2,abc"], "VCM='abc' is not a number")

    def test_unknown_passive_corner(self):
        self.refused(["modulator", "RES=nokit"], "is not one of: typ wcs bcs")

    def test_drift_needs_a_log(self):
        done = make("drift")
        self.assertNotEqual(done.returncode, 0)
        self.assertIn("give the field log", done.stderr)


if __name__ == "__main__":
    unittest.main()
