#!/usr/bin/env python3
"""Known-answer tests of jitter_estimate.py (python3 -m unittest scripts/test_jitter_estimate.py)."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import jitter_estimate as estimate  # noqa: E402

CASES = Path(__file__).resolve().parent.parent / "tests" / "cases"


def raw_text(names, rows):
    lines = ["Title: * test", "Plotname: Noise Spectral Density Curves", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    lines += [f"\t{index}\t{name}\tvoltage-density" for index, name in enumerate(names)]
    lines.append("Values:")
    for index, row in enumerate(rows):
        lines.append(f" {index}\t{row[0]:.6e}")
        lines += [f"\t{value:.6e}" for value in row[1:]]
    return "\n".join(lines) + "\n"


class Crossings(unittest.TestCase):
    def test_sine_edges(self):
        time = np.linspace(0, 4e-9, 4001)
        wave = 0.6 + 0.5 * np.sin(2 * math.pi * 1e9 * (time - 0.1e-9))
        rising = estimate.crossings(time, wave, 0.6, +1)
        falling = estimate.crossings(time, wave, 0.6, -1)
        self.assertTrue(np.allclose(rising, 0.1e-9 + np.arange(len(rising)) * 1e-9, atol=1e-14))
        self.assertTrue(np.allclose(falling, 0.6e-9 + np.arange(len(falling)) * 1e-9, atol=1e-14))
        self.assertAlmostEqual(estimate.period(rising), 1e-9, delta=1e-15)

    def test_dead_ring_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.period(np.array([1e-9, 2e-9]))


class Kicks(unittest.TestCase):
    def test_known_shifts_both_signs(self):
        cycle = 1e-9
        reference = np.arange(0, 40) * cycle / 2
        kicks = np.array([5.25e-9, 11.75e-9])
        kicked = reference + np.where(reference > kicks[0], 1e-12, 0) + np.where(reference > kicks[1], -3e-12, 0)
        shifts, drift = estimate.kick_shifts(reference, kicked, kicks, cycle)
        self.assertTrue(np.allclose(shifts, [1e-12, -3e-12], atol=1e-18))
        self.assertEqual(drift, 0)

    def test_edge_lost_at_the_end_is_ignored(self):
        reference = np.arange(0, 40) * 0.5e-9
        kicked = reference[:-1] + np.where(reference[:-1] > 5.25e-9, 2e-12, 0)
        shifts, _ = estimate.kick_shifts(reference, kicked, [5.25e-9], 1e-9)
        self.assertAlmostEqual(shifts[0], 2e-12, delta=1e-18)

    def test_edge_missing_inside_fails(self):
        reference = np.arange(0, 40) * 0.5e-9
        kicked = np.delete(reference, 20)
        with self.assertRaises(estimate.EstimateError):
            estimate.kick_shifts(reference, kicked, [5.25e-9], 1e-9)

    def test_isf_sign_and_scale(self):
        # a 1 ps delay from 1 % of q_max in a 1 ns cycle
        gamma = estimate.isf([1e-12], 1e-9, 1e-15, 1e-13)
        self.assertAlmostEqual(gamma[0], -2 * math.pi * 1e-3 * 100, places=9)


class Raw(unittest.TestCase):
    names = ["frequency", "onoise_spectrum", "onoise_n.xdut.xs1.xmns.nsg13_lv_nmos",
             "onoise_n.xdut.xs1.xmns.nsg13_lv_nmos_flicker", "onoise_n.xdut.xs1.xmns.nsg13_lv_nmos_idid",
             "onoise_r.xdut.xr1.nr1", "onoise_r.xdut.xr1.nr1_body thermal noise"]

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".raw", delete=False)
        handle.write(text)
        handle.close()
        return handle.name

    def test_split_white_and_flicker(self):
        rows = [[1e3, 5e-11, 5e-11, 4e-11, 3e-11, 2e-11, 2e-11], [1e6, 3e-11, 3e-11, 0.0, 3e-11, 2e-11, 2e-11]]
        frequency, devices = estimate.device_noise(*estimate.read_raw(self.write(raw_text(self.names, rows))))
        self.assertTrue(np.allclose(frequency, [1e3, 1e6]))
        white, flicker = devices["xdut.xs1.xmns"]
        self.assertTrue(np.allclose(white, [3e-11, 3e-11]))
        self.assertTrue(np.allclose(flicker, [4e-11, 0.0]))
        self.assertTrue(np.allclose(devices["xdut.xr1"][0], [2e-11, 2e-11]))

    def test_truncated_file_fails(self):
        text = raw_text(self.names, [[1e3] + [1e-11] * 6, [1e6] + [1e-11] * 6])
        with self.assertRaises(estimate.EstimateError):
            estimate.read_raw(self.write(text[: len(text) // 2 + 40]))

    def test_garbled_file_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.read_raw(str(CASES / "garbled_number.txt"))

    def test_missing_file_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.read_raw("/nonexistent/noise.raw")


class PhaseNoise(unittest.TestCase):
    def frozen(self, local, shared):
        frequency = np.array([1e5, 1e6, 1e7])
        return [(frequency, {"xdut.xs1.xmns": (np.full(3, w), np.zeros(3)),
                             "xdut.xmnd": (np.zeros(3), f * np.sqrt(1e6 / frequency))})
                for w, f in zip(local, shared)]

    def test_local_white_adds_over_three_stages(self):
        g = np.array([2e13, -2e13])
        frequency, white, flicker, _ = estimate.ring_phase_noise(g, [1, -1], self.frozen([1e-11, 1e-11], [0, 0]))
        expected = 3 * 4e26 * 1e-22 / (2 * (2 * math.pi * frequency) ** 2)
        self.assertTrue(np.allclose(white, expected))
        self.assertTrue(np.allclose(flicker, 0))

    def test_shared_noise_adds_coherently(self):
        g = np.array([2e13, -2e13])
        frozen = self.frozen([0, 0], [1e-11, 1e-11])
        frequency, white, flicker, _ = estimate.ring_phase_noise(g, [1, -1], frozen)
        expected = 9 * (2e13 * 1e-11) ** 2 * (1e6 / frequency) / (2 * (2 * math.pi * frequency) ** 2)
        self.assertTrue(np.allclose(flicker, expected))
        # with the same sign at both phases the ISF averages out
        frequency, white, flicker, _ = estimate.ring_phase_noise(g, [1, 1], frozen)
        self.assertTrue(np.allclose(flicker, 0))

    def test_flicker_corner(self):
        frequency = np.logspace(4, 8, 41)
        white = 1e-10 / frequency ** 2
        flicker = 1e-10 * 2e5 / frequency ** 3
        self.assertAlmostEqual(estimate.flicker_corner(frequency, white, flicker), 2e5, delta=1)


class LoopAndJitter(unittest.TestCase):
    def test_flat_noise_jitter(self):
        # -100 dBc/Hz from 10 kHz to 50 MHz at 1 GHz is 15.9 ps rms
        frequency = np.logspace(4, math.log10(50e6), 400)
        value = estimate.jitter_ps(frequency, np.full(400, 1e-10), 1e9)
        expected = math.sqrt(2 * 1e-10 * (50e6 - 10e3)) / (2 * math.pi * 1e9) * 1e12
        self.assertAlmostEqual(value, expected, delta=1e-3 * expected)

    def test_short_grid_fails(self):
        with self.assertRaises(estimate.EstimateError):
            estimate.jitter_ps(np.array([1e5, 1e6]), np.array([1e-10, 1e-10]), 1e9)

    def test_loop_bandwidth_and_transfers(self):
        loop = estimate.Loop(1e9, 8e3, 24e-12, 0.75e-12, 10, 6.5e-9)
        icp = loop.set_bandwidth(4e6)
        self.assertAlmostEqual(abs(loop.gain(4e6)), 1.0, places=6)
        self.assertGreater(icp, 1e-6)
        self.assertLess(loop.ring_transfer(1e4), 1e-3)
        self.assertAlmostEqual(loop.ring_transfer(1e9), 1.0, delta=0.02)
        in_band = loop.pump_transfer(1e4)
        self.assertAlmostEqual(in_band / (2 * math.pi * 10 / icp) ** 2, 1.0, delta=0.01)
        # more bandwidth for the same filter needs more pump current
        self.assertGreater(estimate.Loop(1e9, 8e3, 24e-12, 0.75e-12, 10, 6.5e-9).set_bandwidth(6e6), icp)
        self.assertTrue(40 < loop.phase_margin() < 80)


if __name__ == "__main__":
    unittest.main()
