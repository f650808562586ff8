import pathlib
import tempfile
import unittest

import pullin
from common import BenchError

PERIOD = 20e-9


def square(time, edges, width=1e-9, high=1.8):
    """A pulse train that is high for width after each edge, sampled at time."""
    return [high if any(0 <= t - edge < width for edge in edges) else 0.0 for t in time]


class Sign(unittest.TestCase):
    def test_negative_offset_starts_fast(self):
        self.assertEqual(pullin.start_sign(-5.55), 1)

    def test_positive_offset_starts_slow(self):
        self.assertEqual(pullin.start_sign(0.46), -1)
        self.assertEqual(pullin.start_sign(1.36), -1)


class Lock(unittest.TestCase):
    def test_pull_in_then_dither(self):
        errors = [900e-12 - 60e-12 * k for k in range(15)] + [(-1) ** k * 20e-12 for k in range(30)]
        first, falls, point = pullin.lock_track(errors, 48e-12)
        self.assertEqual(first, 15)
        self.assertEqual(falls, 0)
        self.assertAlmostEqual(point, 0.0)

    def test_each_return_beyond_width_is_a_fall(self):
        errors = [0.0] * 12 + [100e-12] + [0.0] * 5 + [100e-12, 100e-12] + [0.0] * 10
        first, falls, _ = pullin.lock_track(errors, 48e-12)
        self.assertEqual(first, 0)
        self.assertEqual(falls, 2)

    def test_turning_point_is_not_lock(self):
        # a slow turn far from the end holds for ten cycles but not near the lock point
        errors = [800e-12 - 2e-12 * (k - 10) ** 2 for k in range(21)] + [-40e-12 * k for k in range(20)]
        first, _, _ = pullin.lock_track(errors, 48e-12)
        self.assertIsNone(first)

    def test_short_run_fails(self):
        with self.assertRaises(BenchError):
            pullin.lock_track([0.0] * 9, 48e-12)

    def test_end_balance(self):
        self.assertEqual(pullin.end_balance([1] * 20 + [1, -1] * 5), 0.0)
        self.assertEqual(pullin.end_balance([-1] * 12), -1.0)
        self.assertAlmostEqual(pullin.end_balance([1, 1, -1, 1, -1, 1, 1, -1, 1, 1]), 0.4)
        with self.assertRaises(BenchError):
            pullin.end_balance([1] * 9)


class Timing(unittest.TestCase):
    def test_length_follows_the_model(self):
        self.assertAlmostEqual(pullin.run_length(1.2e-6, PERIOD), 1.25 * 1.2e-6 + pullin.HOLD_CYCLES * PERIOD)

    def test_length_bounds(self):
        self.assertAlmostEqual(pullin.run_length(0.1e-6, PERIOD), pullin.SHORTEST_CYCLES * PERIOD)
        self.assertAlmostEqual(pullin.run_length(5e-6, PERIOD), pullin.LONGEST)

    def test_ref_placed_on_an_edge(self):
        frequency = 800e6 * 1.0035
        delay = 60e-12
        tref = pullin.place_ref(frequency, delay, 16, 180e-12, 80e-9, 80e-9)
        self.assertGreaterEqual(tref, 80e-9)
        first = tref + pullin.REF_DELAY + 80e-9
        cycles = (first + 180e-12 - delay) * frequency / 16
        self.assertAlmostEqual(cycles, round(cycles), places=6)
        self.assertLess(tref - 80e-9, 16 / frequency)


class Waves(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)

    def test_errors_and_signs(self):
        time = [25e-12 + k * 50e-12 for k in range(2600)]
        refs = [10e-9 + k * PERIOD for k in range(6)]
        lags = [300e-12, 200e-12, 100e-12, -50e-12, 50e-12, -100e-12]
        ref = square(time, refs)
        fb = square(time, [edge + lag for edge, lag in zip(refs, lags)])
        up = [1.8 if any(edge < t <= edge + PERIOD for edge, lag in zip(refs, lags) if lag > 0) else 0.0
              for t in time]
        edges, errors, signs = pullin.decisions(time, ref, fb, up, 0.9, 5e-9, PERIOD)
        self.assertEqual(len(edges), 6)
        for error, lag in zip(errors, lags):
            self.assertAlmostEqual(error, lag, delta=1e-14)
        self.assertEqual(signs, [1, 1, 1, -1, 1, -1])

    def test_read_wave(self):
        path = self.folder / "run.txt"
        path.write_text("time v(ref) v(fb) v(up)\n0 0 1.8 0\n1e-9 1.8 0 0\n")
        time, fb = pullin.read_wave(path, ("v(fb)",))
        self.assertEqual(time, [0.0, 1e-9])
        self.assertEqual(fb, [1.8, 0.0])

    def test_missing_column_fails(self):
        path = self.folder / "run.txt"
        path.write_text("time v(ref)\n0 0\n1e-9 1.8\n")
        with self.assertRaises(BenchError):
            pullin.read_wave(path, ("v(fb)",))

    def test_garbled_row_fails(self):
        path = self.folder / "run.txt"
        path.write_text("time v(fb)\n0 0\n1e-9 x\n")
        with self.assertRaises(BenchError):
            pullin.read_wave(path, ("v(fb)",))


if __name__ == "__main__":
    unittest.main()
