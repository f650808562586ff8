import os
import pathlib
import tempfile
import unittest
from unittest import mock

import step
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


class Inputs(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name, "SIGNOFF_PROCESS": "tt"})
        patch.start()
        self.addCleanup(patch.stop)

    def test_missing_waveform_fails(self):
        with self.assertRaises(BenchError):
            step.step("ve_800_mv = 386\nve_400_mv = 321\n")

    def test_missing_overdrive_fails(self):
        for mhz in (800, 400):
            (self.folder / f"tb_step_{mhz}.txt").write_text("time v(outp) v(ref) v(up)\n")
        with self.assertRaises(BenchError):
            step.step("ve_800_mv = 386\n")
        self.assertFalse((self.folder / "tables" / "step.txt").exists())

    def test_missing_log_fails(self):
        with self.assertRaises(BenchError):
            step.step()

    def test_bands(self):
        self.assertEqual(step.step_bands(), {800: 16, 400: 0})
        with mock.patch.dict(os.environ, {"SIGNOFF_PROCESS": "ss"}):
            self.assertEqual(step.step_bands(), {800: 31, 400: 0})


if __name__ == "__main__":
    unittest.main()
