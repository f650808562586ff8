import contextlib
import io
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import step
import tuning
from common import BenchError


class Drift(unittest.TestCase):
    def test_known_share(self):
        # 4.5 ppm of drift against an integral step of 18 ppm is a quarter
        self.assertAlmostEqual(step.drift_ratio_pct({"drift_ppm": 4.5, "dti_ppm": 18.0}), 25.0)

    def test_sign_of_the_drift_does_not_matter(self):
        self.assertAlmostEqual(step.drift_ratio_pct({"drift_ppm": -4.5, "dti_ppm": 18.0}), 25.0)

    def test_integral_step_of_the_wrong_sign_fails(self):
        with self.assertRaises(BenchError):
            step.drift_ratio_pct({"drift_ppm": 1.0, "dti_ppm": -18.0})
        with self.assertRaises(BenchError):
            step.drift_ratio_pct({"drift_ppm": 1.0, "dti_ppm": 0.0})


FIT = {"dtp_ppm": 300.0, "ratio_pct": 6.0, "dti_ppm": 18.0, "t0_ps": 1250.0, "drift_ppm": 1.0, "dtp_sign_ok": 1.0,
       "dti_sign_ok": 1.0, "fit_rms_ppm": 3.0}
BANDS = {800: 16, 400: 0}


class Inputs(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name, "SIGNOFF_PROCESS": "tt"})
        patch.start()
        self.addCleanup(patch.stop)
        for mhz in (800, 400):
            (self.folder / f"tb_step_{mhz}.txt").write_text("time v(outp) v(ref) v(up)\n")

    def run_step(self, log):
        # txmeas stands in with a fixed fit, so that only the deck's own output decides
        with mock.patch("step.measure", return_value=dict(FIT)), contextlib.redirect_stdout(io.StringIO()):
            step.step(log, bands=BANDS)

    def test_missing_waveform_fails(self):
        (self.folder / "tb_step_400.txt").unlink()
        with self.assertRaisesRegex(BenchError, "tb_step_400.txt"):
            self.run_step("ve_800_mv = 386\nve_400_mv = 321\n")

    def test_missing_overdrive_fails(self):
        with self.assertRaisesRegex(BenchError, "ve_400_mv"):
            self.run_step("ve_800_mv = 386\n")
        self.assertFalse((self.folder / "tables" / "step.txt").exists())

    def test_overdrive_outside_the_window_fails(self):
        with self.assertRaisesRegex(BenchError, "outside the control window"):
            self.run_step("ve_800_mv = 386\nve_400_mv = 612\n")
        with self.assertRaisesRegex(BenchError, "outside the control window"):
            self.run_step("ve_800_mv = 190\nve_400_mv = 321\n")
        self.assertFalse((self.folder / "tables" / "step.txt").exists())

    def test_table(self):
        self.run_step("ve_800_mv = 386\nve_400_mv = 321\n")
        rows = (self.folder / "tables" / "step.txt").read_text().splitlines()
        self.assertEqual(rows[0], "f_mhz band ve_v dtp_ppm dti_ppm drift_ppm")
        self.assertEqual(rows[1].split()[1:3], ["16", "0.386"])
        self.assertEqual(rows[2].split()[1:3], ["0", "0.321"])

    def test_missing_log_fails(self):
        with self.assertRaises(BenchError):
            step.step(bands=BANDS)

    def test_missing_band_fails(self):
        with self.assertRaisesRegex(BenchError, "band"):
            self.run_step_without_bands()

    def run_step_without_bands(self):
        with mock.patch("step.measure", return_value=dict(FIT)):
            step.step("ve_800_mv = 386\nve_400_mv = 321\n", bands={800: 16})


class Bands(unittest.TestCase):
    # band b runs at 100 + 20*b MHz at V_e = 0.2 V and 300 + 40*b MHz at 0.6 V
    TABLE = {**{(band, 0.2): 100.0 + 20 * band for band in range(32)},
             **{(band, 0.6): 300.0 + 40 * band for band in range(32)}}

    def test_frequency_between_the_points(self):
        self.assertAlmostEqual(tuning.band_frequency(self.TABLE, 10, 0.4), 500.0)
        self.assertAlmostEqual(step.band_overdrive(self.TABLE, 10, 500.0), 0.4)

    def test_search_at_the_preset_level(self):
        # at V_e = 0.4 V band b runs at 200 + 30*b MHz: 800 MHz is band 20 and 400 MHz lies between bands 6 and 7
        bands = step.operating_bands(self.TABLE, 0.4)
        self.assertEqual(bands[800], 20)
        self.assertEqual(bands[400], 7)

    def test_tuning_runs_hold_every_case_once(self):
        cases = tuning.tuning_cases()
        runs = tuning.shares(cases, 8)
        self.assertEqual(len(runs), 8)
        self.assertEqual(sorted(case for run in runs for case in run), cases)

    def test_run_needs_band_and_overdrive(self):
        with self.assertRaises(BenchError):
            step.step_run(0, (800,), {800: 20}, None)


if __name__ == "__main__":
    unittest.main()
