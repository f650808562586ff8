import contextlib
import io
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import bbpd
from common import BenchError

FIGURES = {"sign_p10ps": 1, "sign_m10ps": 0, "sign_p100ps": 1, "sign_m100ps": 0, "t_resolve_p3ps_ns": 0.557,
           "t_resolve_m3ps_ns": 0.536, "offset_ps": -5.55, "hysteresis_ps": 0}


def detector_log(**changes):
    figures = {**FIGURES, **changes}
    return "".join(f"{name} = {value}\n" for name, value in figures.items() if value is not None)


class Detector(unittest.TestCase):
    def setUp(self):
        folder = tempfile.TemporaryDirectory()
        self.addCleanup(folder.cleanup)
        self.folder = pathlib.Path(folder.name)
        patch = mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder.name})
        patch.start()
        self.addCleanup(patch.stop)

    def table(self, log):
        with contextlib.redirect_stdout(io.StringIO()) as out:
            bbpd.bbpd(log)
        table = dict(line.split(" = ") for line in (self.folder / "tables/bbpd.txt").read_text().splitlines())
        return {name: float(value) for name, value in table.items()}, out.getvalue()

    def test_known_offset_and_delay(self):
        table, out = self.table(detector_log())
        self.assertEqual(table, {"offset_ps": -5.55, "delay_ns": 0.557})
        self.assertIn("bbpd_offset_ps = -5.55\n", out)

    def test_slower_decision_in_both_orders(self):
        swapped, _ = self.table(detector_log(t_resolve_p3ps_ns=0.536, t_resolve_m3ps_ns=0.557))
        self.assertEqual(swapped["delay_ns"], 0.557)

    def test_wrong_sign_fails(self):
        with self.assertRaises(BenchError):
            self.table(detector_log(sign_m10ps=1))

    def test_offset_at_the_end_of_the_search_fails(self):
        with self.assertRaises(BenchError):
            self.table(detector_log(offset_ps=9.9994))

    def test_missing_or_garbled_figure_fails(self):
        with self.assertRaises(BenchError):
            self.table(detector_log(offset_ps=None))
        with self.assertRaises(BenchError):
            self.table(detector_log(t_resolve_m3ps_ns="0.5x"))
        self.assertFalse((self.folder / "tables/bbpd.txt").exists())


if __name__ == "__main__":
    unittest.main()
