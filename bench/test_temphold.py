import unittest

import temphold
from common import LOAD_BASE_UNITS, BenchError


def ring(per_band, per_volt, tops=None):
    """A ring whose frequency is per_band*(LOAD_BASE_UNITS + band)*V_e at each temperature, with V_e = top - vctl."""
    tops = tops or {temphold.COLD: 1.0, temphold.HOT: 1.0}

    def frequency(cases):
        return [per_band[temp]*(LOAD_BASE_UNITS + band)*per_volt(tops[temp] - vctl) for temp, band, vctl in cases]
    return frequency


class BandSearch(unittest.TestCase):
    def test_nearer_band_around_the_target(self):
        # at V_e = 0.4 V the ring runs at 25*(4 + band) MHz hot and 30*(4 + band) MHz cold
        frequency = ring({temphold.COLD: 75.0, temphold.HOT: 62.5}, lambda overdrive: overdrive)
        chosen = temphold.search_bands(frequency, {temphold.COLD: 0.6, temphold.HOT: 0.6})

        # a band exactly on the target is kept, as a count of 64 is
        self.assertEqual(chosen[temphold.HOT, 400], 12)
        self.assertEqual(chosen[temphold.HOT, 800], 28)

        # 390 MHz in band 9 is nearer 400 than band 10's 420, and band 23's 810 nearer 800 than band 22's 780
        self.assertEqual(chosen[temphold.COLD, 400], 9)
        self.assertEqual(chosen[temphold.COLD, 800], 23)

    def test_slow_and_fast_rings(self):
        slow = ring({temphold.COLD: 20.0, temphold.HOT: 20.0}, lambda overdrive: overdrive)
        chosen = temphold.search_bands(slow, {temphold.COLD: 0.6, temphold.HOT: 0.6})
        # 8*(4 + band) stays below 400 MHz in every band
        self.assertEqual(chosen[temphold.COLD, 400], 31)
        fast = ring({temphold.COLD: 1000.0, temphold.HOT: 1000.0}, lambda overdrive: overdrive)
        chosen = temphold.search_bands(fast, {temphold.COLD: 0.6, temphold.HOT: 0.6})
        # 400*(4 + band) is above 800 MHz in band 0
        self.assertEqual(chosen[temphold.COLD, 800], 0)

    def test_frequency_between_bands(self):
        # 15*(4 + band) MHz: band 22 at 390 and band 23 at 405 MHz around 400 MHz
        frequency = ring({temphold.COLD: 37.5, temphold.HOT: 37.5}, lambda overdrive: overdrive)
        chosen = temphold.search_bands(frequency, {temphold.COLD: 0.6, temphold.HOT: 0.6})
        self.assertEqual(chosen[temphold.COLD, 400], 23)

    def test_one_run_a_round(self):
        asked = []
        frequency = ring({temphold.COLD: 37.5, temphold.HOT: 37.5}, lambda overdrive: overdrive)

        def counted(cases):
            asked.append(len(cases))
            return frequency(cases)

        temphold.search_bands(counted, {temphold.COLD: 0.6, temphold.HOT: 0.6})
        self.assertEqual(asked, [4] * 5)

    def test_stalled_ring_fails(self):
        with self.assertRaises(BenchError):
            temphold.search_bands(lambda cases: [0.0] * len(cases), {temphold.COLD: 0.6, temphold.HOT: 0.6})


class Hold(unittest.TestCase):
    def test_linear_ring(self):
        # 62.5*(4 + band)*V_e gives 400 MHz in band 12 and 800 MHz in band 28, both at V_e = 0.4 V
        frequency = ring({temphold.COLD: 62.5, temphold.HOT: 62.5}, lambda overdrive: overdrive)
        held = temphold.hold_overdrives(frequency, {temphold.COLD: 1.0, temphold.HOT: 1.0},
                                        [(temphold.HOT, 12, 400), (temphold.COLD, 28, 800)])
        self.assertAlmostEqual(held[temphold.HOT, 12, 400], 0.4, places=6)
        self.assertAlmostEqual(held[temphold.COLD, 28, 800], 0.4, places=6)

    def test_curved_ring(self):
        frequency = ring({temphold.COLD: 50.0, temphold.HOT: 50.0}, lambda overdrive: 0.4*(overdrive/0.4)**1.3)
        held = temphold.hold_overdrives(frequency, {temphold.COLD: 1.0, temphold.HOT: 1.0}, [(temphold.HOT, 16, 500)])
        expected = 0.4*(500/400)**(1/1.3)
        self.assertAlmostEqual(held[temphold.HOT, 16, 500], expected, delta=expected*temphold.TOLERANCE)

    def test_beyond_the_simulated_range(self):
        # 400 MHz in band 16 needs V_e = 1.0 V, beyond the last simulated point of 0.8 V
        tops = {temphold.COLD: 1.5, temphold.HOT: 1.5}
        frequency = ring({temphold.COLD: 20.0, temphold.HOT: 20.0}, lambda overdrive: overdrive, tops)
        held = temphold.hold_overdrives(frequency, tops, [(temphold.HOT, 16, 400)])
        self.assertAlmostEqual(held[temphold.HOT, 16, 400], 1.0, places=6)
        self.assertAlmostEqual(temphold.margin_mv(held[temphold.HOT, 16, 400]), -400)

    def test_flat_ring_fails(self):
        with self.assertRaises(BenchError):
            temphold.hold_overdrives(lambda cases: [500.0]*len(cases), {temphold.COLD: 1.0, temphold.HOT: 1.0},
                                     [(temphold.HOT, 4, 400)])


class Margin(unittest.TestCase):
    def test_known_margins(self):
        self.assertAlmostEqual(temphold.margin_mv(0.25), 50)
        self.assertAlmostEqual(temphold.margin_mv(0.58), 20)
        self.assertAlmostEqual(temphold.margin_mv(0.65), -50)

    def test_worst_in_both_orders(self):
        first = temphold.worst_hold({(temphold.HOT, 3, 400): 0.45, (temphold.COLD, 20, 800): 0.23})
        second = temphold.worst_hold({(temphold.HOT, 3, 400): 0.23, (temphold.COLD, 20, 800): 0.45})
        self.assertEqual(first[0], (temphold.COLD, 20, 800))
        self.assertEqual(second[0], (temphold.HOT, 3, 400))


class Parsing(unittest.TestCase):
    def test_levels(self):
        levels = temphold.parse_levels("level -40 0.95 0.65\nlevel 125 1.2 0.75\n")
        self.assertEqual(levels[temphold.COLD], (0.95, 0.65))
        self.assertEqual(levels[temphold.HOT], (1.2, 0.75))

    def test_missing_or_garbled_levels_fail(self):
        with self.assertRaises(BenchError):
            temphold.parse_levels("level -40 0.95 0.65\n")
        with self.assertRaises(BenchError):
            temphold.parse_levels("level -40 0.95 0.65\nlevel 125 1.2 x\n")
        with self.assertRaises(BenchError):
            temphold.parse_levels("level -40 0.95 1.05\nlevel 125 1.2 0.75\n")

    def test_frequencies(self):
        self.assertEqual(temphold.parse_frequencies("freq 1 410.5\nfreq 0 399\n", 2), [399.0, 410.5])
        with self.assertRaises(BenchError):
            temphold.parse_frequencies("freq 0 399\n", 2)
        with self.assertRaises(BenchError):
            temphold.parse_frequencies("freq 0 399\nfreq 1 nan\n", 2)
        with self.assertRaises(BenchError):
            temphold.parse_frequencies("freq 0 399\nfreq 1 4x1\n", 2)


if __name__ == "__main__":
    unittest.main()
