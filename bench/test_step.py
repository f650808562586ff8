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


def bench_folder(test):
    """A temporary folder that the bench takes as its run folder for the length of one test."""
    folder = tempfile.TemporaryDirectory()
    test.addCleanup(folder.cleanup)
    patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name, "SIGNOFF_PROCESS": "tt"})
    patch.start()
    test.addCleanup(patch.stop)
    return pathlib.Path(folder.name)


class Inputs(unittest.TestCase):
    def setUp(self):
        self.folder = bench_folder(self)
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


HELD_LOG = "vctl_hold_mv = 388.2\nve_hold_mv = 600\ntper_hold_ps = 1084.4\n"


class Held(unittest.TestCase):
    def setUp(self):
        self.folder = bench_folder(self)
        (self.folder / "tb_step_b31_ve060.txt").write_text("time v(outp) v(ref) v(up)\n")

    def held_step(self, log, fit=FIT):
        output = io.StringIO()
        with mock.patch("step.measure", return_value=dict(fit)), contextlib.redirect_stdout(output):
            row = step.held_step(31, 0.6, log)
        return row, output.getvalue()

    def test_labels_match_the_deck(self):
        # the deck writes tb_step_b{band}_ve0{round(100*V_e)}.txt
        self.assertEqual([step.case_label(*case) for case in step.END_CASES],
                         ["b0_ve020", "b0_ve060", "b31_ve020", "b31_ve060"])

    def test_figures_carry_the_label(self):
        row, printed = self.held_step(HELD_LOG)
        self.assertIn("ratio_pct_b31_ve060 = 6", printed)
        self.assertIn("dtp_ppm_b31_ve060 = 300", printed)
        self.assertEqual(row[:2], (31, 0.6))
        self.assertAlmostEqual(row[2], 800.0)

    def test_missing_waveform_fails(self):
        (self.folder / "tb_step_b31_ve060.txt").unlink()
        with self.assertRaisesRegex(BenchError, "tb_step_b31_ve060.txt"):
            self.held_step(HELD_LOG)

    def test_missing_period_fails(self):
        with self.assertRaisesRegex(BenchError, "tper_hold_ps"):
            self.held_step("vctl_hold_mv = 388.2\nve_hold_mv = 600\n")

    def test_other_overdrive_fails(self):
        with self.assertRaisesRegex(BenchError, "held V_e"):
            self.held_step(HELD_LOG.replace("ve_hold_mv = 600", "ve_hold_mv = 400"))

    def test_unfitted_case_prints_nothing(self):
        fit = {name: value for name, value in FIT.items() if name != "ratio_pct"}
        output = io.StringIO()
        with mock.patch("step.measure", return_value=fit), contextlib.redirect_stdout(output):
            with self.assertRaisesRegex(BenchError, "ratio_pct"):
                step.held_step(31, 0.6, HELD_LOG)
        self.assertEqual(output.getvalue(), "")


if __name__ == "__main__":
    unittest.main()
