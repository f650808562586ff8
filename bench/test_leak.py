import contextlib
import io
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import leak
from common import BenchError


def leakage_log(values, charge=((0.2, 1.0, 2.0), (0.4, 2.0, 4.0), (0.6, 3.0, 6.0)), skip=None, tau=None):
    lines = ["vc_top 1.1"]
    lines += [f"charge {overdrive} {up} {down} 1250" for overdrive, up, down in charge]
    tau = tau or {}
    lines += [f"tau {band} {overdrive} {tau.get((band, overdrive), 0.2)}"
              for band in leak.TAU_BANDS for overdrive in (0.2, 0.4, 0.6) if (band, overdrive) != skip]
    for band in leak.BANDS:
        for overdrive in (0.6, 0.4, 0.2):
            if (band, overdrive) == skip:
                continue
            net = values.get((band, overdrive), 0.01)
            lines.append(f"leak {band} {overdrive} {net} {net} 0")
    return "\n".join(lines) + "\n"


class Leakage(unittest.TestCase):
    def test_known_share(self):
        # 10 nA against 1 fC every 20 ns (50 nA) is 20 %
        found = leak.parse_leakage(leakage_log({(16, 0.2): 10.0}))
        charge = leak.parse_charge(leakage_log({}))
        self.assertEqual(found[16, 0.2][0], 10.0)
        share, band, overdrive = leak.worst_share(found, charge)
        self.assertAlmostEqual(share, 20.0)
        self.assertEqual((band, overdrive), (16, 0.2))

    def test_lower_bound_in_other_bands(self):
        # band 6 has 10 load units against band 16's 20, so its window carries at least half the charge, and band
        # 30 at least the whole
        charge = leak.parse_charge(leakage_log({}))
        below = leak.worst_share(leak.parse_leakage(leakage_log({(6, 0.2): 10.0})), charge)
        above = leak.worst_share(leak.parse_leakage(leakage_log({(30, 0.2): 10.0})), charge)
        self.assertAlmostEqual(below[0], 40.0)
        self.assertAlmostEqual(above[0], 20.0)

    def test_scaled_by_the_ring(self):
        # band 6 running at 0.6 of band 16 carries 10/20/0.6 of its charge
        charge = leak.parse_charge(leakage_log({}))
        ring = {6: 300.0, 16: 500.0}
        share = leak.worst_share(leak.parse_leakage(leakage_log({(6, 0.2): 10.0})), charge,
                                 lambda band, overdrive: ring.get(band, 400.0))
        self.assertAlmostEqual(share[0], 20.0 * 0.6 / 0.5)

    def test_stopped_ring_fails(self):
        charge = leak.parse_charge(leakage_log({}))
        with self.assertRaises(BenchError):
            leak.worst_share(leak.parse_leakage(leakage_log({})), charge, lambda band, overdrive: 0.0)

    def test_sign_picks_the_opposing_window(self):
        # a negative leakage is undone by dn windows, which carry twice the charge here
        charge = leak.parse_charge(leakage_log({}))
        rising = leak.worst_share(leak.parse_leakage(leakage_log({(16, 0.4): 20.0})), charge)
        falling = leak.worst_share(leak.parse_leakage(leakage_log({(16, 0.4): -20.0})), charge)
        self.assertAlmostEqual(rising[0], 20.0)
        self.assertAlmostEqual(falling[0], 10.0)

    def test_worst_in_both_orders(self):
        charge = leak.parse_charge(leakage_log({}))
        first = leak.worst_share(leak.parse_leakage(leakage_log({(16, 0.6): 30.0, (30, 0.6): 45.0})), charge)
        second = leak.worst_share(leak.parse_leakage(leakage_log({(16, 0.6): 45.0, (30, 0.6): 30.0})), charge)
        self.assertEqual(first[1], 30)
        self.assertEqual(second[1], 16)
        self.assertAlmostEqual(first[0], second[0])

    def test_missing_case_fails(self):
        with self.assertRaises(BenchError):
            leak.parse_leakage(leakage_log({}, skip=(17, 0.4)))

    def test_garbled_value_fails(self):
        with self.assertRaises(BenchError):
            leak.parse_leakage(leakage_log({}).replace("leak 9 0.4 0.01", "leak 9 0.4 x0.01"))
        with self.assertRaises(BenchError):
            leak.parse_leakage(leakage_log({(9, 0.4): float("nan")}))

    def test_missing_or_bad_charge_fails(self):
        with self.assertRaises(BenchError):
            leak.parse_charge(leakage_log({}, charge=((0.2, 1.0, 2.0), (0.6, 3.0, 6.0))))
        with self.assertRaises(BenchError):
            leak.parse_charge(leakage_log({}, charge=((0.2, 1.0, 2.0), (0.4, -2.0, 4.0), (0.6, 3.0, 6.0))))


class TimeConstant(unittest.TestCase):
    def test_longest_in_both_orders(self):
        first = leak.parse_tau(leakage_log({}, tau={(0, 0.2): 0.55, (31, 0.6): 0.3}))
        second = leak.parse_tau(leakage_log({}, tau={(0, 0.2): 0.3, (31, 0.6): 0.55}))
        self.assertEqual(max(first, key=first.get), (0, 0.2))
        self.assertEqual(max(second, key=second.get), (31, 0.6))

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(BenchError):
            leak.parse_tau(leakage_log({}, skip=(16, 0.4)))
        with self.assertRaises(BenchError):
            leak.parse_tau(leakage_log({}).replace("tau 16 0.4 0.2", "tau 16 0.4 0.2e"))


class PumpTable(unittest.TestCase):
    def write(self, text):
        folder = tempfile.mkdtemp()
        path = pathlib.Path(folder) / "pump.txt"
        path.write_text(text)
        return path

    def test_bands_with_every_point(self):
        path = self.write("band ve_v i_s_ua q_up_fc q_dn_fc\n"
                          "0 0.2 1 9 9\n16 0.2 4 1.5 1.6\n31 0.2 8 7 7\n"
                          "16 0.4 8 2.5 2.6\n16 0.6 12 3.5 3.6\n")
        charge = leak.read_pump_table(path)
        self.assertEqual(list(charge), [16])
        self.assertEqual(charge[16][0.2], (1.5, 1.6))
        self.assertEqual(charge[16][0.6], (3.5, 3.6))

    def test_share_from_the_nearest_band(self):
        # band 2 takes at least 6/8 of band 4's 1 fC (50 nA) and band 20 band 16's 2 fC (100 nA), 10 nA of leakage
        # each
        path = self.write("band ve_v i_s_ua q_up_fc q_dn_fc\n"
                          + "".join(f"{band} {ve} 4 {q} {q}\n" for band, q in ((4, 1.0), (16, 2.0))
                                    for ve in (0.2, 0.4, 0.6)))
        charge = leak.read_pump_table(path)
        low = leak.worst_share(leak.parse_leakage(leakage_log({(2, 0.2): 10.0})), charge)
        high = leak.worst_share(leak.parse_leakage(leakage_log({(20, 0.2): 10.0})), charge)
        self.assertAlmostEqual(low[0], 20.0 * 8 / 6)
        self.assertAlmostEqual(high[0], 10.0)

    def test_missing_point_or_column_fails(self):
        with self.assertRaises(BenchError):
            leak.read_pump_table(self.write("band ve_v i_s_ua q_up_fc q_dn_fc\n16 0.2 4 1.5 1.6\n16 0.6 12 3.5 3.6\n"))
        with self.assertRaises(BenchError):
            leak.read_pump_table(self.write("band ve_v i_s_ua q_up_fc\n16 0.2 4 1.5\n16 0.4 8 2.5\n16 0.6 12 3.5\n"))
        with self.assertRaises(BenchError):
            leak.read_pump_table(self.write("band ve_v i_s_ua q_up_fc q_dn_fc\n16 0.2 4 1.5\n"))
        with self.assertRaises(BenchError):
            leak.read_pump_table(self.write(""))


class Report(unittest.TestCase):
    def test_table_and_figures(self):
        folder = tempfile.mkdtemp()
        environment = {"SIGNOFF_DIR": folder}
        printed = io.StringIO()
        with mock.patch.dict(os.environ, environment), contextlib.redirect_stdout(printed):
            leak.leak(leakage_log({(16, 0.2): -4.0, (20, 0.6): 12.0}))
        lines = (pathlib.Path(folder) / "tables" / "leak.txt").read_text().split("\n")
        self.assertEqual(lines[0], "band ve_v leak_na")
        self.assertIn("20 0.6 12", lines)
        self.assertEqual(len([line for line in lines[1:] if line]), 96)
        self.assertIn("leak_max_na = 12", printed.getvalue())
        # 12 nA against 3 fC every 20 ns (150 nA) is 8 %, and 4 nA against 2 fC (100 nA) is 4 %
        self.assertIn("leak_pct = 8", printed.getvalue())
        self.assertIn("tau_vprop_max_ns = 0.2", printed.getvalue())

    def write_tables(self, folder, tuning=True):
        tables = pathlib.Path(folder) / "tables"
        tables.mkdir()
        (tables / "pump.txt").write_text("band ve_v i_s_ua q_up_fc q_dn_fc\n"
                                         + "".join(f"10 {ve} 4 {5 * ve} {5 * ve}\n" for ve in (0.2, 0.4, 0.6)))
        if tuning:
            # f = 1000*V_e*s/(71.5 + s) MHz with s = 4 + band
            (tables / "tuning.txt").write_text("band ve_v f_mhz\n" + "".join(
                f"{band} {ve} {1000 * ve * (4 + band) / (75.5 + band)}\n" for band in range(32) for ve in (0.2, 0.6)))

    def test_share_scaled_by_the_tuning_table(self):
        # band 0 carries 1 fC at V_e = 0.2 V in band 10, scaled by (4/14)*(f10/f0) = 75.5/85.5; 10 nA against
        # 44.15 nA is 22.6 %
        folder = tempfile.mkdtemp()
        self.write_tables(folder)
        printed = io.StringIO()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), contextlib.redirect_stdout(printed):
            leak.leak(leakage_log({(0, 0.2): 10.0}, charge=()))
        self.assertIn("by the tuning table", printed.getvalue())
        self.assertIn(f"leak_pct = {10 / (50 * 75.5 / 85.5) * 100:.4g}", printed.getvalue())

    def test_pump_table_without_tuning_fails(self):
        folder = tempfile.mkdtemp()
        self.write_tables(folder, tuning=False)
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), contextlib.redirect_stdout(io.StringIO()):
            with self.assertRaisesRegex(BenchError, "tuning.txt"):
                leak.leak(leakage_log({}, charge=()))

    def test_no_charge_anywhere_fails(self):
        # the benches run tb_leak without its own charge, so the pump table must be there
        folder = tempfile.mkdtemp()
        with mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), contextlib.redirect_stdout(io.StringIO()):
            with self.assertRaisesRegex(BenchError, "tables/pump.txt"):
                leak.leak(leakage_log({}, charge=()))


if __name__ == "__main__":
    unittest.main()
