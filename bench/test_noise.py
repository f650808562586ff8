import array
import math
import os
import pathlib
import sys
import tempfile
import unittest
from unittest import mock

import noise
from common import BenchError


def sine_wave(frequency, delay, step, stop):
    times = [k * step for k in range(int(stop / step) + 1)]
    return times, [math.sin(2 * math.pi * frequency * (t - delay)) for t in times]


class Crossings(unittest.TestCase):
    def test_rising_and_falling(self):
        # a 1 GHz sine delayed by 0.25 ns rises at 0.25 ns and falls at 0.75 ns in every period
        times, values = sine_wave(1e9, 0.25e-9, 1e-12, 3e-9)
        rising = noise.crossings(times, values, True)
        falling = noise.crossings(times, values, False)
        for k, edge in enumerate(rising):
            self.assertAlmostEqual(edge, (k + 0.25) * 1e-9, delta=1e-15)
        for k, edge in enumerate(falling):
            self.assertAlmostEqual(edge, (k + 0.75) * 1e-9, delta=1e-15)

    def test_lag_of_a_delayed_copy(self):
        # a copy delayed by 0.3 cycle lags by 0.3, and the reference lags the copy by 0.7
        samples = [math.sin(2 * math.pi * k / 200) + 0.2 * math.sin(6 * math.pi * k / 200) for k in range(200)]
        later = [math.sin(2 * math.pi * (k / 200 - 0.3)) + 0.2 * math.sin(6 * math.pi * (k / 200 - 0.3))
                 for k in range(200)]
        self.assertAlmostEqual(noise.delay(samples, later), 0.3, places=9)
        self.assertAlmostEqual(noise.delay(later, samples), 0.7, places=9)


class Kicks(unittest.TestCase):
    def test_known_shifts_of_either_sign(self):
        # edges of a 1.25 ns ring, delayed by +3 ps and then by -5 ps at two kicks, with a 10 fs longer period after
        # the second kick
        period = 1.25e-9
        kicks = [10.3 * period, 16.6 * period]
        edges, time, count = [], 0.0, 0
        while time < 24 * period:
            edges.append(time)
            count += 1
            time = count * period
            if time > kicks[0]:
                time += 3e-12
            if time > kicks[1]:
                time += -5e-12 + (count - 17) * 10e-15
        shifts = noise.kick_shifts(edges, kicks, period, 2)
        self.assertAlmostEqual(shifts[0], 3e-12, delta=1e-16)
        self.assertAlmostEqual(shifts[1], -5e-12, delta=20e-15)

    def test_schedule(self):
        # qkick at 24 distinct phases, 2 qkick at every third of them, the tail at 16
        schedule = noise.kick_schedule()
        small = sorted(phase for kind, phase in schedule if kind == "small")
        large = sorted(phase for kind, phase in schedule if kind == "large")
        tail = sorted(phase for kind, phase in schedule if kind == "tail")
        self.assertEqual(small, [k / 24 for k in range(24)])
        self.assertEqual(large, small[::3])
        self.assertEqual(tail, [k / 16 for k in range(16)])


class Series(unittest.TestCase):
    coefficients = [1.0, 3.0, 0.0, 0.0, -2.0]

    def function(self, phase):
        return 1 + 3 * math.cos(2 * math.pi * phase) - 2 * math.sin(4 * math.pi * phase)

    def test_fit_and_rms(self):
        phases = [(k + 0.1) / 24 for k in range(24)]
        fit = noise.fourier_fit(phases, [self.function(phase) for phase in phases], 5)
        for got, want in zip(fit, self.coefficients + [0.0] * 6):
            self.assertAlmostEqual(got, want, places=9)
        self.assertAlmostEqual(noise.series_rms(fit), math.sqrt(7.5), places=9)

    def test_delay(self):
        later = noise.shifted(self.coefficients, 0.25)
        for phase in (0.0, 0.1, 0.37, 0.8):
            self.assertAlmostEqual(noise.series(later, phase), self.function(phase - 0.25), places=12)

    def test_held_noise(self):
        # sampled and held noise loses sinc^2 at each harmonic
        share = 1 / 16
        want = 1 + 4.5 * (math.sin(math.pi * share) / (math.pi * share)) ** 2 + \
            2 * (math.sin(2 * math.pi * share) / (2 * math.pi * share)) ** 2
        self.assertAlmostEqual(noise.held_square(self.coefficients, share), want, places=12)

    def test_too_few_samples(self):
        with self.assertRaises(BenchError):
            noise.fourier_fit([0.1, 0.2, 0.3], [1.0, 2.0, 3.0], 2)


class PhaseNoise(unittest.TestCase):
    def test_fm_level(self):
        # 1 GHz/V on 1e-16 V^2/Hz gives 1e2 Hz^2/Hz of frequency noise, half of it over (1 MHz)^2 in each sideband
        level, _ = noise.fm_source(1e9, [1e5, 1e6, 1e7], [1e-16] * 3, [0.0] * 3)
        self.assertAlmostEqual(level, 10 * math.log10(5e-11), places=9)

    def test_ring_level(self):
        # a timing diffusion of c = 1e-15 s gives f0^2 c / f^2 at 800 MHz and 1 MHz
        self.assertAlmostEqual(noise.ring_level(800e6, 2e-15), 10 * math.log10(6.4e-10), places=9)

    def test_corner_inside_and_beyond_the_sweep(self):
        frequencies = [1e5, 1e6, 1e7]
        white = [1e-20] * 3
        self.assertAlmostEqual(noise.corner(frequencies, white, [1e-20 * 2e6 / f for f in frequencies]), 2e6,
                               delta=1)
        self.assertAlmostEqual(noise.corner(frequencies, white, [1e-20 * 5e4 / f for f in frequencies]), 5e4,
                               delta=0.01)
        self.assertAlmostEqual(noise.corner(frequencies, white, [1e-20 * 3e7 / f for f in frequencies]), 3e7,
                               delta=1)
        self.assertEqual(noise.corner(frequencies, white, [0.0] * 3), 0.0)

    def test_flicker_that_rises_fails(self):
        with self.assertRaises(BenchError):
            noise.corner([1e5, 1e6, 1e7], [1e-20] * 3, [1e-22, 1e-21, 1e-20 / 2])

    def test_signed_root(self):
        # S = 4, H = -3 and G = 2 or -2, with scale 1.5
        self.assertAlmostEqual(noise.signed_root(4 * 9, 4 * 4, 4 * (-3 + 1.5 * 2) ** 2, 1.5), -6.0, places=12)
        self.assertAlmostEqual(noise.signed_root(4 * 9, 4 * 4, 4 * (-3 - 1.5 * 2) ** 2, 1.5), 6.0, places=12)
        self.assertEqual(noise.signed_root(4.0, 0.0, 4.0, 1.5), 0.0)

    def test_period_variance(self):
        # periods alternating 1 ps either side of 1.25 ns have a variance of (1 ps)^2, corrected for one mean
        edges = [0.0]
        for k in range(100):
            edges.append(edges[-1] + 1.25e-9 + (1e-12 if k % 2 else -1e-12))
        self.assertAlmostEqual(noise.period_variance(edges, 1.25e-9), 1e-24 * 100 / 99, delta=1e-30)

    def test_split_noise(self):
        vectors = {"frequency": [1e5, 1e6], "onoise_spectrum": [5.0, 3.0], "onoise.m.x1.m1": [4.0, 2.0],
                   "onoise.m.x1.m1.1overf": [3.0, 1.0], "onoise_r.x2_1overf": [0.5, 0.5], "inoise_spectrum": [9, 9]}
        frequencies, white, flicker = noise.split_noise(vectors)
        self.assertEqual(flicker, [3.5, 1.5])
        self.assertEqual(white, [1.5, 1.5])

    def test_lost_flicker_fails(self):
        # a plot without 1/f vectors, one whose transistor lists channel noise alone, and one with zero flicker
        plain = {"frequency": [1e5, 1e6], "onoise_spectrum": [5.0, 3.0], "onoise.m.x1.m1": [4.0, 2.0],
                 "onoise.m.x1.m1.id": [4.0, 2.0]}
        partial = {**plain, "onoise_r.x2_1overf": [0.5, 0.5]}
        silent = {**plain, "onoise.m.x1.m1.1overf": [0.0, 0.0]}
        for vectors in (plain, partial, silent):
            with self.assertRaises(BenchError):
                noise.split_noise(vectors)


class OperatingPoint(unittest.TestCase):
    def found(self, trials, band, vfin):
        return {(0, "vc_top"): [1.1], (800, "trial"): [[b, f * 1e6] for b, f in trials], (800, "band"): [band],
                (800, "vfin"): [vfin]}

    def test_nearer_band_above(self):
        # band 23 kept at 790 MHz, band 24 refused at 803 MHz, which is nearer, so ctrl ends on 24
        trials = [(16, 700), (24, 803), (20, 760), (22, 780), (23, 790)]
        self.assertEqual(noise.operating_point(self.found(trials, 24, 0.7), 800)[0], 24)
        with self.assertRaises(BenchError):
            noise.operating_point(self.found(trials, 23, 0.7), 800)

    def test_window(self):
        trials = [(16, 700), (24, 780), (28, 790), (30, 795), (31, 798)]
        band, ve = noise.operating_point(self.found(trials, 31, 0.7), 800)
        self.assertEqual(band, 31)
        self.assertAlmostEqual(ve, 0.4, places=12)
        for vfin in (0.45, 0.95):
            with self.assertRaises(BenchError):
                noise.operating_point(self.found(trials, 31, vfin), 800)


class Files(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.path = pathlib.Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_columns(self):
        (self.path / "good.txt").write_text("time vd\n0 -1\n1e-12 1\n2e-12 -1\n")
        self.assertEqual(noise.read_columns(self.path / "good.txt")["vd"], [-1.0, 1.0, -1.0])
        (self.path / "short.txt").write_text("time vd\n0 -1\n1e-12\n2e-12 -1\n")
        (self.path / "garbled.txt").write_text("time vd\n0 -1\n1e-12 x\n2e-12 -1\n")
        for name in ("short.txt", "garbled.txt", "missing.txt"):
            with self.assertRaises(BenchError):
                noise.read_columns(self.path / name)

    def test_rawfile(self):
        text = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 2\nNo. Points: 2\n"
                "Variables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage^2-density\nValues:\n"
                " 0\t1e5\n\t2e-16\n\n 1\t1e6\n\t1e-16\n")
        (self.path / "good.raw").write_text(text)
        self.assertEqual(noise.read_raw(self.path / "good.raw")["onoise_spectrum"], [2e-16, 1e-16])
        (self.path / "short.raw").write_text(text.replace("\t1e-16\n", ""))
        (self.path / "garbled.raw").write_text(text.replace("1e-16", "n/a"))
        for name in ("short.raw", "garbled.raw", "missing.raw"):
            with self.assertRaises(BenchError):
                noise.read_raw(self.path / name)

    def test_binary_rawfile(self):
        values = array.array("d", [1e5, 2e-16, 3e-17, 1e6, 1e-16, 2e-17])
        if sys.byteorder != "little":
            values.byteswap()
        head = ("Title: t\nPlotname: Noise Spectral Density Curves\nFlags: real\nNo. Variables: 3\nNo. Points: 2\n"
                "Variables:\n\t0\tfrequency\tfrequency grid=3\n\t1\tonoise_spectrum\tvoltage^2-density\n"
                "\t2\tonoise.m.x1.m1.1overf\tvoltage^2-density\nBinary:\n")
        (self.path / "good.raw").write_bytes(head.encode() + values.tobytes())
        vectors = noise.read_raw(self.path / "good.raw")
        self.assertEqual(vectors["frequency"], [1e5, 1e6])
        self.assertEqual(vectors["onoise.m.x1.m1.1overf"], [3e-17, 2e-17])
        (self.path / "short.raw").write_bytes(head.encode() + values.tobytes()[:-8])
        with self.assertRaises(BenchError):
            noise.read_raw(self.path / "short.raw")

    def test_results(self):
        log = 'noise 800 f0 8.0e+08\n"noise 800 gains 1 2 3 4 5 6"\nnoise 800 search 0.6 7e8\nnoise 800 search 0.61 8e8\n'
        found = noise.results(log)
        self.assertEqual(noise.need(found, 800, "f0"), 8e8)
        self.assertEqual(noise.need(found, 800, "gains", 6), [1, 2, 3, 4, 5, 6])
        self.assertEqual(len(found[800, "search"]), 2)
        with self.assertRaises(BenchError):
            noise.need(found, 400, "f0")
        with self.assertRaises(BenchError):
            noise.need(found, 800, "gains", 4)
        with self.assertRaises(BenchError):
            noise.results("noise 800 f0 nan\n")
        with self.assertRaises(BenchError):
            noise.results("noise 800 f0 8e8x\n")

    def test_devices_of_the_vco(self):
        netlist = (".subckt inv a y vdd vss\nxn y a vss vss sky130_fd_pr__nfet_01v8 l=0.15 w=1\n"
                   "xp y a vdd vdd sky130_fd_pr__pfet_01v8_lvt l=0.15 w=2   $ comment\n.ends\n"
                   ".subckt vco a y vdd vss\nx1 a b vdd vss inv\nx2 b y vdd vss inv\nc1 y vss 1f\n.ends\n")
        (self.path / "cells.spice").write_text(netlist)
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(self.path / "cells.spice")}):
            self.assertEqual(noise.ring_devices(), ["onoise.m.xvco.x1.xn.msky130_fd_pr__nfet_01v8",
                                                    "onoise.m.xvco.x1.xp.msky130_fd_pr__pfet_01v8_lvt",
                                                    "onoise.m.xvco.x2.xn.msky130_fd_pr__nfet_01v8",
                                                    "onoise.m.xvco.x2.xp.msky130_fd_pr__pfet_01v8_lvt"])
        (self.path / "empty.spice").write_text(".subckt lpf a b\nc1 a b 1p\n.ends\n")
        with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(self.path / "empty.spice")}):
            with self.assertRaises(BenchError):
                noise.ring_devices()


    def test_parts_of_a_flat_ring(self):
        outputs = [("p1", "n1"), ("p2", "n2"), ("p3", "n3"), ("outp", "outn")]
        inputs = [("outn", "outp")] + outputs[:3]
        lines = [".subckt vco vctl outp outn vdd vss"]
        for k, ((outp, outn), (inp, inn)) in enumerate(zip(outputs, inputs)):
            tail = f"xstage{k + 1}_tail"
            lines += [f"X{4 * k} {outn} {inp} {tail} vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=16",
                      f"X{4 * k + 1} {tail} {inn} {outp} vss sky130_fd_pr__nfet_01v8 l=0.15 w=2 m=16",
                      f"X{4 * k + 2} vdd vctl {outp} vdd sky130_fd_pr__pfet_01v8_lvt l=0.35 w=0.42 m=3",
                      f"X{4 * k + 3} vss vbn {tail} vss sky130_fd_pr__nfet_01v8 l=0.5 w=3 m=4"]
        lines += ["X20 vbn vbn vss vss sky130_fd_pr__nfet_01v8 l=0.5 w=3", ".ends"]
        (self.path / "flat.spice").write_text("\n".join(lines) + "\n")
        noise.PARTS.clear()
        try:
            with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(self.path / "flat.spice")}):
                self.assertEqual(noise.tail_nodes(), tuple(f"xvco.xstage{k}_tail" for k in range(1, 5)))
                self.assertEqual(noise.check_devices(), {
                    "load": ["onoise.m.xvco.x2.msky130_fd_pr__pfet_01v8_lvt"],
                    "input": ["onoise.m.xvco.x1.msky130_fd_pr__nfet_01v8"],
                    "tail": ["onoise.m.xvco.x3.msky130_fd_pr__nfet_01v8"]})
                self.assertEqual(noise.device_group("onoise.m.xvco.x20.msky130_fd_pr__nfet_01v8"),
                                 "band switches and bias")
                self.assertEqual(noise.device_group("onoise.m.xvco.x12.msky130_fd_pr__nfet_01v8"), "input pairs")
        finally:
            noise.PARTS.clear()

if __name__ == "__main__":
    unittest.main()
