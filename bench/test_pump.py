import contextlib
import io
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import pump
from common import BenchError

BANDS = (16, 0, 31)
CONSTANTS = {"cf_pf": 300.0, "vc_mid_ve_mv": 364.0, "preset_src_ua": 150.0, "preset_snk_ua": 120.0,
             "tau_vprop_ns_020": 0.33, "tau_vprop_ns_040": 0.22, "tau_vprop_ns_060": 0.16, "pump_uw_040": 1700.0}


def pump_log(changes=None, constants=None, skip=None):
    """tb_pump's output with up and dn equal in every case unless a case is changed."""
    changes = changes or {}
    lines = [f"{name} = {value}" for name, value in {**CONSTANTS, **(constants or {})}.items() if value is not None]
    for band, overdrive in pump.cases_of(BANDS):
        if (band, overdrive) == skip:
            continue
        row = {"i_s_ua": 40.0, "q_up_fc": 2.0, "q_dn_fc": 2.0, "dvprop_up_mv": 0.6, "dvprop_dn_mv": 0.6,
               "f_ring_mhz": 800.0, **changes.get((band, overdrive), {})}
        lines.append(f"pump {band} {overdrive} " + " ".join(str(row[name]) for name in pump.COLUMNS))
    return "\n".join(lines) + "\n"


class Pumps(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name})
        patch.start()
        self.addCleanup(patch.stop)

    def run_pump(self, log):
        with contextlib.redirect_stdout(io.StringIO()) as out:
            pump.pump(log, BANDS)
        figures = {}
        for line in out.getvalue().splitlines():
            if " = " in line:
                name, value = line.split(" = ")
                figures[name] = float(value)
        return figures

    def constants(self, name):
        lines = (self.folder / "tables" / name).read_text().splitlines()
        return {key: float(value) for key, value in (line.split(" = ") for line in lines)}

    def test_known_mismatch(self):
        # 2.2 fC against 2.0 fC is 10 %, and a 0.6 mV step against 0.5 mV is 20 %
        figures = self.run_pump(pump_log({(0, 0.2): {"q_up_fc": 2.2},
                                          (31, 0.6): {"dvprop_up_mv": 0.6, "dvprop_dn_mv": 0.5}}))
        self.assertAlmostEqual(figures["int_match_pct"], 10.0)
        self.assertAlmostEqual(figures["prop_match_pct"], 20.0)
        self.assertEqual(figures["q_win_min_fc"], 2.0)

    def test_worst_case_in_both_orders(self):
        first = self.run_pump(pump_log({(16, 0.2): {"q_dn_fc": 2.1}, (0, 0.6): {"q_up_fc": 2.3}}))
        second = self.run_pump(pump_log({(16, 0.2): {"q_up_fc": 2.3}, (0, 0.6): {"q_dn_fc": 2.1}}))
        self.assertAlmostEqual(first["int_match_pct"], 15.0)
        self.assertAlmostEqual(second["int_match_pct"], 15.0)

    def test_weaker_preset_direction_in_both_orders(self):
        self.run_pump(pump_log())
        self.assertEqual(self.constants("filter.txt")["preset_ua"], 120.0)
        self.run_pump(pump_log(constants={"preset_src_ua": 120.0, "preset_snk_ua": 150.0}))
        self.assertEqual(self.constants("filter.txt")["preset_ua"], 120.0)

    def test_tables(self):
        figures = self.run_pump(pump_log({(16, 0.4): {"dvprop_up_mv": 0.62, "dvprop_dn_mv": 0.58}}))
        self.assertEqual(figures["dvprop_up_mv"], 0.62)
        self.assertEqual(self.constants("filter.txt"), {"cf_pf": 300.0, "vc_mid_ve_v": 0.364, "preset_ua": 120.0})
        self.assertEqual(self.constants("vprop_steps.txt"), {"dvprop_up_v": 0.00062, "dvprop_dn_v": 0.00058})
        rows = (self.folder / "tables" / "pump.txt").read_text().splitlines()
        self.assertEqual(rows[0], "band ve_v i_s_ua q_up_fc q_dn_fc")
        self.assertEqual(len(rows), 1 + len(pump.cases_of(BANDS)))

    def test_split_of_the_fitted_step(self):
        # the fitted mean of 300 ppm is split 310 to 290 when vprop steps 0.62 mV up and 0.58 mV dn
        self.run_pump(pump_log({(16, 0.4): {"dvprop_up_mv": 0.62, "dvprop_dn_mv": 0.58}}))
        (self.folder / "tables" / "step.txt").write_text(
            "f_mhz band ve_v dtp_ppm dti_ppm drift_ppm\n800 16 0.4 300 18 1\n")
        pump.split_steps()
        rows = (self.folder / "tables" / "step.txt").read_text().splitlines()
        self.assertEqual(rows[0].split()[-2:], ["dtp_up_ppm", "dtp_dn_ppm"])
        self.assertAlmostEqual(float(rows[1].split()[-2]), 310.0)
        self.assertAlmostEqual(float(rows[1].split()[-1]), 290.0)

    def test_wrong_direction_fails(self):
        with self.assertRaises(BenchError):
            self.run_pump(pump_log({(31, 0.4): {"q_dn_fc": -2.0}}))
        with self.assertRaises(BenchError):
            self.run_pump(pump_log({(0, 0.2): {"dvprop_up_mv": 0.0}}))
        with self.assertRaises(BenchError):
            self.run_pump(pump_log(constants={"preset_snk_ua": -5.0}))

    def test_missing_or_garbled_input_fails(self):
        with self.assertRaises(BenchError):
            self.run_pump(pump_log(skip=(0, 0.6)))
        with self.assertRaises(BenchError):
            self.run_pump(pump_log(constants={"cf_pf": None}))
        with self.assertRaises(BenchError):
            self.run_pump(pump_log({(16, 0.2): {"q_up_fc": "nan"}}))
        with self.assertRaises(BenchError):
            self.run_pump(pump_log() + "pump 16 0.2 40 2 2 0.6\n")
        self.assertFalse((self.folder / "tables" / "pump.txt").exists())
        with self.assertRaises(BenchError):
            pump.split_steps()



class Periods(unittest.TestCase):
    def test_periods_from_the_tuning_table(self):
        # 500 MHz at 0.2 V and 1000 MHz at 0.6 V give 750 MHz at 0.4 V
        periods = pump.ring_periods({(5, 0.2): 500.0, (5, 0.6): 1000.0, (6, 0.2): 1.0, (6, 0.6): 2.0}, 5)
        self.assertAlmostEqual(periods[0.2], 2e-9)
        self.assertAlmostEqual(periods[0.4], 1e-6 / 750)
        self.assertAlmostEqual(periods[0.6], 1e-9)

    def test_run_needs_band_and_every_period(self):
        with self.assertRaises(BenchError):
            pump.pump_run(0)
        with self.assertRaises(BenchError):
            pump.pump_run(0, 5, {0.2: 2e-9, 0.6: 1e-9})
        with self.assertRaises(BenchError):
            pump.pump_run(0, 5, {0.2: 2e-9, 0.4: 0.0, 0.6: 1e-9})


if __name__ == "__main__":
    unittest.main()
