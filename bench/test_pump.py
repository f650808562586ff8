import os
import pathlib
import tempfile
import unittest
from unittest import mock

import pump
from common import BenchError

LPF_LOG = "lpf_c_pf = 3.0e+02\n"


def pump_log(cases):
    lines = ["vc_top 1.1", "vc_mid_ve 0.395"]
    lines += [f"pump {ve} {i_s} {q_up} {q_dn} {dv_up} {dv_dn} 800" for ve, i_s, q_up, q_dn, dv_up, dv_dn in cases]
    return "\n".join(lines) + "\n"


# up discharges vctl, so its charge into vctl is negative
GOOD = [(0.2, 5e-6, -2.0e-15, 2.1e-15, 4.8e-4, 4.0e-4),
        (0.4, 10e-6, -2.8e-15, 2.7e-15, 6.0e-4, 5.0e-4),
        (0.6, 20e-6, -3.5e-15, 3.6e-15, 8.0e-4, 6.4e-4)]


class Pump(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.environment = mock.patch.dict(os.environ, {"SIGNOFF_DIR": self.folder.name, "SIGNOFF_VDD": "1.8"})
        self.environment.start()

    def tearDown(self):
        self.environment.stop()
        self.folder.cleanup()

    def table(self, name):
        return (pathlib.Path(self.folder.name) / "tables" / name).read_text()

    def test_tables_and_matching(self):
        # at V_e = 0.4 V the up step is 1.2 times dn, and the dn charge 2.7/2.8 of up
        with mock.patch("builtins.print") as printed:
            pump.pump((pump_log(GOOD), LPF_LOG))
        figures = dict(call.args[0].split(" = ") for call in printed.call_args_list if " = " in call.args[0])
        self.assertAlmostEqual(float(figures["prop_match_pct"]), 20.0, places=1)
        self.assertAlmostEqual(float(figures["int_match_pct"]), 100 * (2.8 / 2.7 - 1), places=1)
        self.assertAlmostEqual(float(figures["q_win_min_fc"]), 2.0, places=3)
        rows = self.table("pump.txt").split("\n")
        self.assertEqual(rows[0], "band ve_v i_s_ua q_up_fc q_dn_fc")
        self.assertEqual(rows[2].split(), ["16", "0.4", "10", "2.8", "2.7"])
        self.assertIn("cf_pf = 300", self.table("filter.txt"))

    def test_matching_in_both_orders(self):
        # dn larger than up reads the same mismatch as up larger than dn by the same ratio
        swapped = [(ve, i_s, -q_dn, -q_up, dv_dn, dv_up) for ve, i_s, q_up, q_dn, dv_up, dv_dn in GOOD]
        with mock.patch("builtins.print") as printed:
            pump.pump((pump_log(swapped), LPF_LOG))
        figures = dict(call.args[0].split(" = ") for call in printed.call_args_list if " = " in call.args[0])
        self.assertAlmostEqual(float(figures["prop_match_pct"]), 100 * (1 / 1.2 - 1) * -1, places=1)

    def test_wrong_sign_fails(self):
        wrong = [(ve, i_s, -q_up, -q_dn, dv_up, dv_dn) for ve, i_s, q_up, q_dn, dv_up, dv_dn in GOOD]
        with self.assertRaises(BenchError):
            pump.pump((pump_log(wrong), LPF_LOG))

    def test_missing_case_fails(self):
        with self.assertRaises(BenchError):
            pump.pump((pump_log(GOOD[:2]), LPF_LOG))

    def test_garbled_number_fails(self):
        with self.assertRaises(BenchError):
            pump.pump((pump_log(GOOD).replace("2.7e-15", "2.7x-15"), LPF_LOG))

    def test_missing_capacitance_fails(self):
        with self.assertRaises(BenchError):
            pump.pump((pump_log(GOOD), "lpf_c_pf failed\n"))

    def test_split_steps(self):
        # a fitted mean of 300 ppm with vprop steps of 0.6 and 0.4 mV splits into 360 and 240 ppm
        tables = pathlib.Path(self.folder.name) / "tables"
        tables.mkdir()
        (tables / "step.txt").write_text("f_mhz band ve_v dtp_ppm dti_ppm drift_ppm\n800 16 0.4 300 18 0\n")
        (tables / "vprop_steps.txt").write_text("dvprop_up_v = 0.0006\ndvprop_dn_v = 0.0004\n")
        pump.split_steps()
        row = self.table("step.txt").split("\n")[1].split()
        self.assertAlmostEqual(float(row[6]), 360, places=6)
        self.assertAlmostEqual(float(row[7]), 240, places=6)

    def test_split_steps_without_vprop_steps_fails(self):
        tables = pathlib.Path(self.folder.name) / "tables"
        tables.mkdir()
        (tables / "step.txt").write_text("f_mhz band ve_v dtp_ppm dti_ppm drift_ppm\n800 16 0.4 300 18 0\n")
        with self.assertRaises(BenchError):
            pump.split_steps()


if __name__ == "__main__":
    unittest.main()
