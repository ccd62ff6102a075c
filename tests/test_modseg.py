"""benches/modseg.py's joining and measuring of segments, on made-up vectors with known answers
(no simulation): the join that keeps each segment up to the next one's
start, interpolation and the trapezoidal mean as ngspice's meas reads them, and the failures that
must not pass silently (a missing vector, a run that does not reach the end, a short data line)."""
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
