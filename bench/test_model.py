import contextlib
import io
import os
import pathlib
import tempfile
import unittest
from unittest import mock

import model
from common import BenchError


def fake_txloop(folder, stdout, stderr="", code=0):
    """A stand-in for txloop that prints the given text and exits with the given code."""
    path = pathlib.Path(folder) / "txloop"
    path.write_text(f"#!/bin/sh\ncat <<'END'\n{stdout}END\ncat >&2 <<'END'\n{stderr}END\nexit {code}\n")
    os.chmod(path, 0o755)
    return path


class Lock(unittest.TestCase):
    def run_lock(self, stdout, stderr="", code=0):
        with tempfile.TemporaryDirectory() as folder:
            with mock.patch.object(model, "TXLOOP", fake_txloop(folder, stdout, stderr, code)):
                printed = io.StringIO()
                with contextlib.redirect_stdout(printed):
                    try:
                        figures = model.model_lock("tables")
                    except BenchError as error:
                        return printed.getvalue(), error
                return printed.getvalue(), figures

    def test_locked(self):
        printed, figures = self.run_lock("lock_case_us_n8_s1_p0 = 12.5\nlock_us = 12.5\n")
        self.assertEqual(figures["lock_us"], 12.5)
        self.assertIn("lock_us = 12.5\n", printed)

    def test_unlocked_case_is_a_failed_figure(self):
        # a loop that never locks is a measured failure, so the bench goes on to its other figures
        printed, figures = self.run_lock("lock_case_us_n16_s1_p0 = failed\nlock_us = failed\n",
                                         "txloop: lock case n16_p0: locked never rose within 100 us\n")
        self.assertIsNone(figures["lock_us"])
        self.assertIn("lock_us = failed\n", printed)
        self.assertIn("never rose", printed)

    def test_stopped_run_is_an_error(self):
        printed, error = self.run_lock("lock_us = failed\n", "txloop: lock case n8_s1_p0: cannot open tuning.txt\n", 1)
        self.assertIsInstance(error, BenchError)
        self.assertIn("cannot open", str(error))

    def test_garbled_figure_is_an_error(self):
        printed, error = self.run_lock("lock_us = soon\n")
        self.assertIsInstance(error, BenchError)


if __name__ == "__main__":
    unittest.main()
