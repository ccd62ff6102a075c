"""Known answers of rtl/tester_read.py (the production tester's reading through rtl/sinc3.sv).

Bit files are made up here. For a 256-bit window repeated periodically, every valid sinc3 word is
65536 times the window's sum of +-1, so a window with k ones reads 65536 (2k - 256) =
2^24 (2k - 256) / 256, and offset_uv = that / 2^24 * 0.5 V * 1e6. Needs Icarus (iverilog, vvp)
on PATH: without it these tests fail, they are not skipped.
"""
import os
import random
import re
import subprocess
import sys
import tempfile
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
SCRIPT = os.path.join(ROOT, "rtl", "tester_read.py")


def run(bits_text):
    with tempfile.TemporaryDirectory() as tmp:
        path = os.path.join(tmp, "bits.txt")
        with open(path, "w") as f:
            f.write(bits_text)
        return subprocess.run([sys.executable, SCRIPT, path], capture_output=True, text=True)


def figures(out):
    return {k: float(v) for k, v in re.findall(r"^(\w+) = (-?[\d.]+)$", out, re.M)}


def window(ones, seed):
    b = ["1"] * ones + ["0"] * (256 - ones)
    random.Random(seed).shuffle(b)
    return "\n".join(b) + "\n"


class KnownAnswers(unittest.TestCase):
    def check(self, text, word, offset_uv):
        r = run(text)
        self.assertEqual(r.returncode, 0, r.stderr)
        f = figures(r.stdout)
        self.assertEqual(f["word"], word)
        self.assertAlmostEqual(f["offset_uv"], offset_uv, places=3)
        self.assertIn("repeated periodically", r.stdout)

    def test_160_ones_quarter_scale(self):
        # mean (160 - 96) / 256 = 0.25 FS -> 0.125 V
        self.check(window(160, 1), 4194304, 125000.0)

    def test_160_ones_other_order(self):
        # the order of the bits in the window does not change a periodic input's word: all the
        # ones first, then all the zeros
        self.check("1\n" * 160 + "0\n" * 96, 4194304, 125000.0)

    def test_all_ones_full_scale(self):
        self.check("1\n" * 256, 16777216, 500000.0)

    def test_all_zeros_negative_full_scale(self):
        self.check("0\n" * 256, -16777216, -500000.0)

    def test_half_ones_zero(self):
        self.check("1\n0\n" * 128, 0, 0.0)

    def test_129_ones_one_step(self):
        # one bit over half: 2/256 FS = 3906.25 uV, the window's resolution
        self.check(window(129, 3), 131072, 3906.25)

    def test_negative_offset(self):
        # 100 ones: (100 - 156) / 256 = -0.21875 FS -> -109375 uV
        self.check(window(100, 4), -3670016, -109375.0)

    def test_comments_and_blank_lines_skipped(self):
        self.check("# cycles 33-288\n\n" + window(160, 5), 4194304, 125000.0)


class Rejects(unittest.TestCase):
    def test_short_file(self):
        r = run("1\n" * 255)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("255 bits", r.stderr)

    def test_long_file(self):
        r = run("1\n" * 288)
        self.assertNotEqual(r.returncode, 0)

    def test_bad_character(self):
        r = run("1\n" * 100 + "x\n" + "0\n" * 155)
        self.assertNotEqual(r.returncode, 0)
        self.assertIn("not a 0 or 1", r.stderr)

    def test_missing_file(self):
        r = subprocess.run([sys.executable, SCRIPT, os.path.join(ROOT, "no_such_bits.txt")],
                           capture_output=True, text=True)
        self.assertNotEqual(r.returncode, 0)


if __name__ == "__main__":
    unittest.main()
