"""benches/modseg.py's joining and measuring of segments, on made-up vectors with known answers
(no simulation): the join that keeps each segment up to the next one's
start, interpolation and the trapezoidal mean as ngspice's meas reads them, and the failures that
must not pass silently (a missing vector, a run that does not reach the end, a short data line);
the state-corrected mean and the wrong-cycle check (reviews D1, D2, D9) on an ideal second-order
loop with a known input, with wrong cycles planted in copies of its x1, and the per-segment check
that sends a segment with a wrong cycle a level up."""
import importlib.util
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("modseg", ROOT / "benches/modseg.py")
modseg = importlib.util.module_from_spec(spec)
spec.loader.exec_module(modseg)
T = modseg.T


class Join(unittest.TestCase):
    def piece(self, start, times, values):
        return {"time": [t - start for t in times], "v": list(values)}

    def test_each_segment_up_to_the_next_start(self):
        end = modseg.TEND
        first = self.piece(0.0, [0.0, 1e-6, 2e-6, 3e-6], [0, 1, 2, 30])     # stopped after 3 us
        second = self.piece(2e-6, [2e-6, 2.5e-6, end], [2, 2.5, 7])           # started from 2 us
        joined = modseg.join([(0.0, 2e-6, first), (2e-6, float("inf"), second)])
        self.assertEqual(joined["time"], [0.0, 1e-6, 2e-6, 2.5e-6, end])
        self.assertEqual(joined["v"], [0, 1, 2, 2.5, 7])

    def test_a_discarded_segment_leaves_nothing(self):
        end = modseg.TEND
        stopped = self.piece(0.0, [0.0, 1e-6], [5, 5])
        whole = self.piece(0.0, [0.0, end], [1, 1])
        joined = modseg.join([(0.0, 0.0, stopped), (0.0, float("inf"), whole)])
        self.assertEqual(joined["v"], [1, 1])

    def test_short_of_the_end_fails(self):
        with self.assertRaises(modseg.RunFailed):
            modseg.join([(0.0, float("inf"), self.piece(0.0, [0.0, 1e-6], [0, 1]))])


class Measures(unittest.TestCase):
    data = {"time": [0.0, 1.0, 3.0], "v": [0.0, 2.0, 6.0]}

    def test_interpolation(self):
        self.assertAlmostEqual(modseg.at(self.data, "v", 0.5), 1.0)
        self.assertAlmostEqual(modseg.at(self.data, "v", 2.0), 4.0)

    def test_outside_fails(self):
        with self.assertRaises(modseg.RunFailed):
            modseg.at(self.data, "v", 4.0)

    def test_missing_vector_fails(self):
        with self.assertRaises(modseg.RunFailed):
            modseg.at(self.data, "w", 1.0)

    def test_trapezoidal_mean(self):
        # v = 2 t: its mean over [0.5, 2.5] is 3
        self.assertAlmostEqual(modseg.average(self.data, self.data["v"], 0.5, 2.5), 3.0)


class ReadData(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = Path(folder) / "seg.txt"
        path.write_text(text)
        return path

    def test_repeated_time_columns(self):
        path = self.write(" time v time w\n 0 1 0 2\n 1e-9 3 1e-9 4\n")
        self.assertEqual(modseg.read_data(path), {"time": [0.0, 1e-9], "v": [1.0, 3.0], "w": [2.0, 4.0]})

    def test_short_line_fails(self):
        with self.assertRaises(modseg.RunFailed):
            modseg.read_data(self.write(" time v\n 0 1\n 1e-9\n"))


if __name__ == "__main__":
    unittest.main()


def ideal_loop(u, cycles, x1=0.0, x2=0.0):
    """A second-order loop with the first integrator's update x1 <- x1 + A1 (u - y), the decision
    y of cycle k driving the update of cycle k + 1 (y = -1 before the first decision): the bits of
    cycles 1..cycles (0/1, index 0 the held D = 0) and x1 at the end of cycles 0..cycles."""
    a1 = modseg.A1
    y, bits, ends = -1, [0], [x1]
    for _ in range(cycles):
        x1_held = x1
        x1 = x1 + a1 * (u - y)
        x2 = x2 + 0.5 * x1_held - 0.25 * y
        y = 1 if x2 > 0 else -1
        bits.append(1 if y > 0 else 0)
        ends.append(x1)
    return bits, ends


class CorrectedMean(unittest.TestCase):
    """The state-corrected mean (review D1, D2) on an ideal loop with a known input."""

    def test_returns_the_input(self):
        for u in (0.25, 0.0, -0.1234, 0.0037):
            bits, x1 = ideal_loop(u, 288)
            got = modseg.corrected_mean(bits[32:288], x1[32], x1[288])
            self.assertAlmostEqual(got, u, places=12)

    def test_misaligned_window_is_off(self):
        # the bits of cycles 33-288 (the window of the locked mean) with the same x1 ends are not
        # the bits that drove those updates: off by a bit's 2/256 wherever bits 32 and 288 differ
        bits, x1 = ideal_loop(0.25, 288)
        got = modseg.corrected_mean(bits[33:289], x1[32], x1[288])
        self.assertAlmostEqual(abs(got - 0.25), abs(bits[288] - bits[32]) * 2 / 256, places=12)


class WrongCycles(unittest.TestCase):
    def test_clean_loop_has_none(self):
        bits, x1 = ideal_loop(0.25, 100)
        self.assertEqual(modseg.wrong_cycles(bits, x1, 0.25), [])

    def test_a_dac_that_took_the_other_reference(self):
        bits, x1 = ideal_loop(0.25, 100)
        flipped = 1 if bits[40] else -1                       # the decision of cycle 40 ...
        x1 = x1[:41] + [v + 2 * modseg.A1 * flipped for v in x1[41:]]   # ... taken the other way in 41
        self.assertEqual(modseg.wrong_cycles(bits, x1, 0.25), [41])

    def test_half_a_step_is_wrong_too(self):
        bits, x1 = ideal_loop(0.0, 50)
        x1 = x1[:21] + [v + modseg.A1 for v in x1[21:]]       # a half-set latch: half the swing
        self.assertEqual(modseg.wrong_cycles(bits, x1, 0.0), [21])


def loop_vectors(bits, x1, start=0.0, stop=None):
    """Saved vectors of a made-up run: in cycle k ([(8 + k) T, (9 + k) T)) BS holds bit k and x1
    its value after cycle k's update, from 1 ns after the cycle starts to 1 ns before it ends;
    time relative to `start`, points from start to stop."""
    data = {"time": [], "vdd": [], "bs": [], "xdut.x1p": [], "xdut.x1n": []}
    for k in range(len(bits)):
        for t in ((8 + k) * T + 1e-9, (9 + k) * T - 1e-9):
            if t < start or (stop is not None and t > stop):
                continue
            data["time"].append(t - start)
            data["vdd"].append(1.2)
            data["bs"].append(1.2 * bits[k])
            data["xdut.x1p"].append(0.6 + x1[k] / 2)
            data["xdut.x1n"].append(0.6 - x1[k] / 2)
    return data


class CheckSegment(unittest.TestCase):
    """The per-segment check that sends a segment with a wrong cycle a level up (review D9)."""

    def setUp(self):
        self.bits, x1 = ideal_loop(0.25, 60)
        self.mid = 30.25 * T                                   # a checkpoint: cycle 22 holds it
        self.x1 = x1

    def run_check(self, x1):
        first = loop_vectors(self.bits, x1, 0.0, self.mid)
        second = loop_vectors(self.bits, x1, self.mid)
        return modseg.check_segment([(0.0, self.mid, first)], second, self.mid, 0.25)

    def test_clean_run_passes(self):
        self.assertEqual(self.run_check(self.x1), [])

    def test_wrong_cycle_in_this_segment(self):
        x1 = self.x1[:40] + [v + 2 * modseg.A1 for v in self.x1[40:]]
        self.assertEqual(self.run_check(x1), [40])

    def test_the_cycle_that_holds_the_start_is_judged_here(self):
        x1 = self.x1[:22] + [v + 2 * modseg.A1 for v in self.x1[22:]]
        self.assertEqual(self.run_check(x1), [22])

    def test_earlier_segment_is_not_judged_again(self):
        x1 = self.x1[:10] + [v + 2 * modseg.A1 for v in self.x1[10:]]
        self.assertEqual(self.run_check(x1), [])
