import unittest

from common import BenchError
from search import Search, search_band, search_bands


def ring(base=300.0, step=25.0):
    """A ring whose band b runs at base + step*b MHz."""
    return lambda band: base + step * band


class BandSearch(unittest.TestCase):
    def test_nearer_of_the_two_bands_around_the_target(self):
        # 800 MHz lies between band 19 (775) and band 20 (800), and 810 between 20 and 21 (825)
        self.assertEqual(search_band(ring(), 800.0), 20)
        self.assertEqual(search_band(ring(), 805.0), 20)
        self.assertEqual(search_band(ring(), 815.0), 21)

    def test_kept_band_when_it_is_nearer(self):
        self.assertEqual(search_band(ring(), 780.0), 19)

    def test_trials_follow_the_binary_search(self):
        search = Search(800.0)
        trials = []
        while search.trial() is not None:
            trials.append(search.trial())
            search.record(ring()(search.trial()))
        self.assertEqual(trials, [16, 24, 20, 22, 21])

    def test_ends_of_the_code(self):
        self.assertEqual(search_band(ring(), 100.0), 0)
        self.assertEqual(search_band(ring(), 5000.0), 31)

    def test_a_faster_ring_takes_a_lower_band(self):
        self.assertGreater(search_band(ring(300.0), 600.0), search_band(ring(400.0), 600.0))

    def test_rounds_serve_several_searches(self):
        asked = []

        def frequencies(trials):
            asked.append(dict(trials))
            return {key: ring()(band) for key, band in trials.items()}

        chosen = search_bands(frequencies, {"low": 400.0, "high": 800.0})
        self.assertEqual(chosen, {"low": 4, "high": 20})
        self.assertEqual(len(asked), 5)

    def test_a_stalled_ring_fails(self):
        with self.assertRaises(BenchError):
            search_band(lambda band: 0.0, 800.0)

    def test_no_result_before_the_end(self):
        search = Search(800.0)
        search.record(900.0)
        with self.assertRaises(BenchError):
            search.result()


if __name__ == "__main__":
    unittest.main()
