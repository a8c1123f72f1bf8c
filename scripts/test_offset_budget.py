#!/usr/bin/env python3
"""Known-answer tests of the offset budget's arithmetic and parsing (python3 -m unittest scripts/test_offset_budget.py)."""

import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import offset as bench  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "offset"


def charge(skew, zero, current=26.5e-6, gain=1.05):
    return gain * current * (skew - zero)


def ramp_edges(f0, rate, t_bypass, kvco, step, t_step, stop):
    """Rising edges of a clock at f0 that ramps by rate (Hz/s) after t_bypass and steps by kvco * step
    at t_step, found by stepping its phase in 1 ps steps."""
    edges, phase, time, dt = [], 0.0, 0.0, 1e-12
    while time < stop:
        frequency = f0 + rate * max(0.0, time - t_bypass) + (kvco * step if time >= t_step else 0.0)
        following = phase + frequency * dt
        if int(following) > int(phase):
            edges.append(time + (int(following) - phase) / frequency)
        phase, time = following, time + dt
    return edges


class ZeroSkew(unittest.TestCase):
    def test_known_zero(self):
        lag = (10e-12, charge(10e-12, -7e-12))
        lead = (-10e-12, charge(-10e-12, -7e-12))
        self.assertAlmostEqual(bench.zero_skew(lag, lead) * 1e12, -7.0, places=6)

    def test_zero_on_the_lag_side(self):
        lag = (12e-12, charge(12e-12, 3e-12))
        lead = (-9e-12, charge(-9e-12, 3e-12))
        self.assertAlmostEqual(bench.zero_skew(lag, lead) * 1e12, 3.0, places=6)

    def test_swapped_pair_fails(self):
        lag = (10e-12, charge(10e-12, 0))
        lead = (-10e-12, charge(-10e-12, 0))
        with self.assertRaises(BenchError):
            bench.zero_skew(lead, lag)

    def test_inverted_charge_fails(self):
        with self.assertRaises(BenchError):
            bench.zero_skew((10e-12, -1e-16), (-10e-12, 1e-16))

    def test_gain(self):
        lag = (10e-12, charge(10e-12, 2e-12, gain=1.4))
        lead = (-10e-12, charge(-10e-12, 2e-12, gain=1.4))
        self.assertAlmostEqual(bench.gain(lag, lead, 26.5e-6), 1.4, places=9)


class Currents(unittest.TestCase):
    def test_current_into_vctrl_makes_fb_lead(self):
        # 10 nA for 10 ns against 26.5 uA is 3.774 ps, and fb must lead
        self.assertAlmostEqual(bench.leak_ps(10e-9, 26.5e-6, 1.0), -3.7736, places=3)
        self.assertAlmostEqual(bench.leak_ps(-10e-9, 26.5e-6, 2.0), 1.8868, places=3)

    def test_dead_pump_fails(self):
        with self.assertRaises(BenchError):
            bench.leak_ps(1e-9, 0.0, 1.0)


class Drift(unittest.TestCase):
    def test_rate_and_gain(self):
        edges = ramp_edges(1.0e9, 2e12, 370e-9, 1.0e9, 0.01, 1470e-9, 1540e-9)
        found = bench.drift(edges)
        self.assertAlmostEqual(found["drift_rate"] / 2e12, 1.0, places=2)
        self.assertAlmostEqual(found["kvco"] / 1.0e9, 1.0, places=2)

    def test_falling_frequency(self):
        edges = ramp_edges(0.8e9, -1e12, 370e-9, 0.5e9, 0.01, 1470e-9, 1540e-9)
        found = bench.drift(edges)
        self.assertAlmostEqual(found["drift_rate"] / -1e12, 1.0, places=2)
        self.assertAlmostEqual(found["kvco"] / 0.5e9, 1.0, places=2)

    def test_missing_edges_fail(self):
        edges = ramp_edges(1.0e9, 0, 370e-9, 1.0e9, 0.01, 1470e-9, 1000e-9)
        with self.assertRaises(BenchError):
            bench.drift(edges)


class Parsing(unittest.TestCase):
    def test_edges(self):
        cycles, pump = bench.parse_edges((CASES / "edges.log").read_text())
        self.assertEqual(pump, (2.65e-5, 2.65e-5))
        self.assertEqual(cycles["b"][3][:2], (-1.0e-11, -2.0e-16))

    def test_garbled(self):
        with self.assertRaises(BenchError):
            bench.parse_edges((CASES / "edges_garbled.log").read_text())

    def test_missing_cycle(self):
        with self.assertRaises(BenchError):
            bench.parse_edges((CASES / "edges_missing_cycle.log").read_text())

    def test_no_pump(self):
        with self.assertRaises(BenchError):
            bench.parse_edges((CASES / "edges_no_pump.log").read_text())

    def test_leakage_missing(self):
        with self.assertRaises(BenchError):
            bench.parse_leakage("leak known 6.39e-07\nleak pump 1e-12\n")


class Budget(unittest.TestCase):
    def test_known_budget(self):
        cycles, pump = bench.parse_edges((CASES / "edges.log").read_text())
        leaks = {"known": 0, "pump": 0, "ring": 2e-9, "preset": 0, "c1": 22e-12, "c2": 1e-12}
        # the ring speeds up by 100 ppm/us at 1 GHz with 1 GHz/V, so vctrl falls 0.1 mV/us
        ring = {"f_after_bypass_ghz": 1.0, "f_hold_ghz": 1.0, "drift_rate": 1e11, "kvco": 1e9}
        found = bench.budget(cycles, pump, leaks, ring, -20.0, cycles)
        self.assertAlmostEqual(found["spe_bench_ps"], -0.7143, places=3)
        self.assertAlmostEqual(found["spe_bench_steady_ps"], -1.0345, places=3)
        self.assertAlmostEqual(found["spe_loop_ps"], -2.9825, places=3)
        self.assertAlmostEqual(found["pfd_gain"], 0.57 / 0.53, places=6)
        self.assertAlmostEqual(found["term_numerics_ps"], 0.0, places=9)
        gain = 0.57 / 0.53
        self.assertAlmostEqual(found["term_ring_ps"], -2e-9 * 10e-9 / (26.5e-6 * gain) * 1e12, places=6)
        self.assertAlmostEqual(found["term_drift_ps"], -23e-12 * 100 * 10e-9 / (26.5e-6 * gain) * 1e12, places=6)
        self.assertLess(found["term_drift_ps"], 0)
        total = found["spe_loop_ps"] + found["term_ring_ps"] + found["term_drift_ps"]
        self.assertAlmostEqual(found["budget_ps"], total, places=9)
        self.assertAlmostEqual(found["difference_ps"], -20.0 - total, places=9)


if __name__ == "__main__":
    unittest.main()
