import contextlib
import io
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import blocks
import tuning
from common import LOAD_BASE_UNITS, BenchError, values


def tune_log(cases, frequency, top=1.1):
    """A tuning run's log: its vc_top and one line for each (band, V_e)."""
    lines = [f"vc_top {top}"]
    lines += [f"tune {band} {overdrive} {frequency(band, overdrive)}" for band, overdrive in cases]
    return "\n".join(lines) + "\n"


def ring(band, overdrive):
    """A ring shaped as the redesigned one, 640 MHz in band 0 at V_e = 1 V."""
    units = LOAD_BASE_UNITS + band
    return 640.0 * overdrive * units / (tuning.FIXED_UNITS + units) * (tuning.FIXED_UNITS + 4) / 4


class Weights(unittest.TestCase):
    def test_base_of_the_band_code(self):
        self.assertEqual(LOAD_BASE_UNITS, 4)

    def test_known_weights(self):
        # band 31 has 35 units and band 0 has 4, against 71.5 units of fixed capacitance
        self.assertAlmostEqual(tuning.case_weight(31, 0.6) / tuning.case_weight(0, 0.6), (35 / 106.5) / (4 / 75.5))
        self.assertAlmostEqual(tuning.case_weight(10, 0.6) / tuning.case_weight(10, 0.2), 3.0)

    def test_fast_case_runs_alone(self):
        # band 31 at the fast end outweighs the six slowest cases of bands 0 to 3 together
        cases = [(31, 0.6), (0, 0.2), (0, 0.6), (1, 0.2), (1, 0.6), (2, 0.6), (3, 0.6)]
        runs = tuning.shares(cases, 2)
        self.assertIn([(31, 0.6)], runs)
        self.assertEqual(sorted(case for run in runs for case in run), sorted(cases))


class Middle(unittest.TestCase):
    def test_end_bands_at_the_preset_level(self):
        self.assertEqual(tuning.middle_cases(0.3538), [(0, 0.3538), (31, 0.3538)])

    def test_missing_level_fails(self):
        for overdrive in (float("nan"), 0.0, -0.1):
            with self.assertRaises(BenchError):
                tuning.middle_cases(overdrive)

    @mock.patch.dict(os.environ, {"SIGNOFF_VDD": "1.8"})
    def test_deck_sets_the_exact_level(self):
        control = tuning.tuning_control(tuning.middle_cases(0.35380000000000006))
        self.assertIn("let vnow = $top - 0.35380000000000006", control)
        self.assertIn("echo tune 31 0.35380000000000006 $&f", control)


class Table(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name, "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
        patch.start()
        self.addCleanup(patch.stop)
        self.logs = [tune_log(run, ring) for run in tuning.shares(tuning.tuning_cases(), 4)]

    def run_tuning(self, middle_log, top=1.1, middle=0.75):
        output = io.StringIO()
        with contextlib.redirect_stdout(output):
            table = tuning.tuning(self.logs, middle_log, top, middle)
        return table, values(output.getvalue())

    def test_rows_at_the_preset_level(self):
        # V_e = 1.1 - 0.75 V: band 0 at 640*0.35 MHz, band 31 at 35/106.5 of 640*0.35*75.5/4
        overdrive = 1.1 - 0.75
        _, found = self.run_tuning(tune_log(tuning.middle_cases(overdrive), ring))
        self.assertAlmostEqual(found["vco_bottom_mid_mhz"], 224.0, delta=0.1)
        self.assertAlmostEqual(found["vco_top_mid_mhz"], 224.0 * (35 / 106.5) / (4 / 75.5), delta=1)
        self.assertAlmostEqual(found["vco_mid_ve_mv"], 350.0, delta=0.1)

    def test_rows_come_from_the_middle_run(self):
        # a ring 1 % fast at the preset level alone shows in the rows and in the table
        overdrive = 1.1 - 0.75
        table, found = self.run_tuning(tune_log(tuning.middle_cases(overdrive), lambda b, v: 1.01 * ring(b, v)))
        self.assertAlmostEqual(found["vco_bottom_mid_mhz"], 1.01 * 224.0, delta=0.1)
        self.assertAlmostEqual(table[0, overdrive], 1.01 * 224.0, places=6)
        written = (self.folder / "tables" / "tuning.txt").read_text().split("\n")
        self.assertEqual(len([line for line in written if line.strip()]), 1 + 64 + 2)

    def test_missing_middle_case_fails(self):
        log = tune_log(tuning.middle_cases(0.35)[:1], ring)
        with self.assertRaisesRegex(BenchError, "65 of 66"):
            self.run_tuning(log)

    def test_middle_at_another_level_fails(self):
        with self.assertRaisesRegex(BenchError, "frequencies"):
            self.run_tuning(tune_log(tuning.middle_cases(0.4), ring))

    def test_garbled_middle_fails(self):
        log = tune_log(tuning.middle_cases(0.35), ring).replace("tune 31 0.35", "tune 31 0.3x5")
        with self.assertRaises(BenchError):
            self.run_tuning(log)

    def test_other_top_fails(self):
        log = tune_log(tuning.middle_cases(1.1003 - 0.7503), ring)
        with self.assertRaisesRegex(BenchError, "vc_top"):
            self.run_tuning(log, top=1.1003, middle=0.7503)


class Ends(unittest.TestCase):
    def test_middle_run_at_the_preset_level(self):
        with mock.patch("search.preset_level", return_value=(1.2, 0.85)), \
                mock.patch("tuning.middle_run", return_value="tune 0 0.35 400\n") as run:
            top, middle, log = blocks.preset_and_ends()
        self.assertEqual((top, middle, log), (1.2, 0.85, "tune 0 0.35 400\n"))
        run.assert_called_once()
        self.assertAlmostEqual(run.call_args.args[0], 0.35)

    def test_no_preset_level_runs_nothing(self):
        with mock.patch("search.preset_level", side_effect=BenchError("the preset level run printed no levels")), \
                mock.patch("tuning.middle_run") as run:
            with self.assertRaisesRegex(BenchError, "no levels"):
                blocks.preset_and_ends()
        run.assert_not_called()


if __name__ == "__main__":
    unittest.main()
