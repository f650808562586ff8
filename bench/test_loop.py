import os
import pathlib
import tempfile
import unittest
from unittest import mock

import loop
from common import BenchError


def fit_log(frequencies=(500.0, 650.0, 800.0, 960.0, 1130.0), shares=(805.0, 795.0, 815.0, 785.0)):
    """A fit run's log: 800 MHz at V_e = 0.4 V, 1500 MHz/V there, a quarter of it through vprop."""
    lines = ["vc_top 1.1"]
    lines += [f"tune 16 {ve} {f}" for ve, f in zip((0.2, 0.3, 0.4, 0.5, 0.6), frequencies)]
    lines += [f"share {name} {f}" for name, f in zip(("prop_plus", "prop_minus", "ctl_plus", "ctl_minus"), shares)]
    lines += ["load cprop_ff 220", "load cctl_ff 530"]
    return "\n".join(lines) + "\n"


class Tables(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name, "SIGNOFF_PROCESS": "tt",
                                             "SIGNOFF_VDD": "1.8", "SIGNOFF_TEMP": "27"})
        patch.start()
        self.addCleanup(patch.stop)

    def test_share_and_loads(self):
        fitted = loop.fit_ring(16, fit_log())
        self.assertAlmostEqual(fitted["phi"], 0.25)
        self.assertAlmostEqual(fitted["cvprop"], 220e-15)
        self.assertAlmostEqual(fitted["f3"], 800e6)
        table = (self.folder / "tables" / "tuning.txt").read_text().split("\n")
        self.assertEqual(table[0], "band ve_v f_mhz")
        self.assertEqual(len([line for line in table[1:] if line]), 5)

    def test_share_follows_vprop_not_vctl(self):
        # swapping the two sensitivities gives three quarters, not a quarter
        fitted = loop.fit_ring(16, fit_log(shares=(815.0, 785.0, 805.0, 795.0)))
        self.assertAlmostEqual(fitted["phi"], 0.75)

    def test_ring_slowing_with_vprop_fails(self):
        with self.assertRaises(BenchError):
            loop.fit_ring(16, fit_log(shares=(795.0, 805.0, 815.0, 785.0)))

    def test_falling_tuning_fails(self):
        with self.assertRaises(BenchError):
            loop.fit_ring(16, fit_log(frequencies=(500.0, 650.0, 800.0, 790.0, 1130.0)))

    def test_missing_point_fails(self):
        log = "\n".join(line for line in fit_log().split("\n") if not line.startswith("tune 16 0.5"))
        with self.assertRaises(BenchError):
            loop.fit_ring(16, log)

    def test_other_band_is_not_read(self):
        with self.assertRaises(BenchError):
            loop.fit_ring(5, fit_log())

    def test_target_between_points(self):
        fitted = loop.fit_ring(16, fit_log())
        ve, slope = loop.fitted_ve(fitted, 725e6)
        self.assertAlmostEqual(ve, 0.35)
        self.assertAlmostEqual(slope, 1.5e9, delta=1)
        ve, slope = loop.fitted_ve(fitted, 880e6)
        self.assertAlmostEqual(ve, 0.45)
        self.assertAlmostEqual(slope, 1.6e9, delta=1)

    def test_ring_steps(self):
        # 800 MHz sits on the point at 0.4 V, where the segment above it holds (1.6 GHz/V), as in the fitted ring:
        # phi*slope*dvprop/f = 0.25*1.6e9*0.64e-3/800e6 = 320 ppm, slope*q/(C_f*f) = 1.6e9*2.4e-15/(300e-12*800e6)
        fitted = loop.fit_ring(16, fit_log())
        tables = self.folder / "tables"
        (tables / "vprop_steps.txt").write_text("dvprop_up_v = 0.00068\ndvprop_dn_v = 0.0006\n")
        (tables / "filter.txt").write_text("cf_pf = 300\nvc_mid_ve_v = 0.4\npreset_ua = 80\n")
        (tables / "pump.txt").write_text("band ve_v i_s_ua q_up_fc q_dn_fc\n16 0.2 20 1.5 1.5\n16 0.4 40 2.3 2.5\n"
                                         "16 0.6 80 3.5 3.5\n")
        loop.ring_steps(16, fitted)
        header, row = (tables / "step.txt").read_text().split("\n")[:2]
        values = dict(zip(header.split(), map(float, row.split())))
        self.assertAlmostEqual(values["dtp_ppm"], 320.0, places=6)
        self.assertAlmostEqual(values["dti_ppm"], 16.0, places=6)
        self.assertAlmostEqual(values["dtp_up_ppm"], 340.0, places=6)
        self.assertAlmostEqual(values["dtp_dn_ppm"], 300.0, places=6)

    def test_dn_weight_between_points(self):
        (self.folder / "tables").mkdir(exist_ok=True)
        (self.folder / "tables" / "pump.txt").write_text("band ve_v i_s_ua q_up_fc q_dn_fc\n19 0.2 20 2 1.8\n"
                                                         "19 0.4 40 3 2.8\n5 0.3 30 1 1\n")
        self.assertAlmostEqual(loop.dn_weight(19, 0.3), 2.3 / 2.5)
        self.assertAlmostEqual(loop.dn_weight(19, 0.5), 2.8 / 3)
        with self.assertRaises(BenchError):
            loop.dn_weight(5, 0.3)

    def test_second_trim_from_the_scaled_fit(self):
        # a ring 2 % fast everywhere needs the V_e at which the fitted ring gives 800/1.02 MHz
        fitted = loop.fit_ring(16, fit_log())
        vstart = loop.scaled_step(fitted)(fitted["vc_top"] - 0.4, 816e6)
        self.assertAlmostEqual(fitted["vc_top"] - vstart, 0.4 - (800 - 800 / 1.02) / 1500)

    def test_ring_steps_need_the_band(self):
        fitted = loop.fit_ring(16, fit_log())
        tables = self.folder / "tables"
        (tables / "vprop_steps.txt").write_text("dvprop_up_v = 0.00064\ndvprop_dn_v = 0.00064\n")
        (tables / "filter.txt").write_text("cf_pf = 300\nvc_mid_ve_v = 0.4\npreset_ua = 80\n")
        (tables / "pump.txt").write_text("band ve_v i_s_ua q_up_fc q_dn_fc\n0 0.4 40 2.4 2.4\n")
        with self.assertRaises(BenchError):
            loop.ring_steps(16, fitted)


if __name__ == "__main__":
    unittest.main()
