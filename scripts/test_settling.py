#!/usr/bin/env python3
"""Known-answer tests of the settling run's own measurement code (python3 -m unittest scripts/test_settling.py)."""

import math
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import settling  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "settling"


class LaggedRamp(unittest.TestCase):
    def test_levels_before_during_and_after(self):
        start, duration, low, high, lag = 10e-9, 40e-9, 0.4, 0.6, 1.5e-9
        slope = (high - low) / duration
        self.assertEqual(settling.lagged_ramp(5e-9, start, duration, low, high, lag), low)
        # far into the ramp the output trails the input by exactly the lag
        inside = start + 30e-9
        expected = low + slope * (30e-9 - lag * (1 - math.exp(-30e-9 / lag)))
        self.assertAlmostEqual(settling.lagged_ramp(inside, start, duration, low, high, lag), expected, places=12)
        self.assertAlmostEqual(settling.lagged_ramp(inside, start, duration, low, high, lag),
                               low + slope * (30e-9 - lag), delta=1e-9)
        self.assertAlmostEqual(settling.lagged_ramp(200e-9, start, duration, low, high, lag), high, places=9)

    def test_twice_the_lag_trails_twice_as_far(self):
        args = (10e-9, 40e-9, 0.4, 0.6)
        ramp = 0.4 + 0.2 / 40e-9 * 30e-9
        one = ramp - settling.lagged_ramp(40e-9, *args, 1.5e-9)
        two = ramp - settling.lagged_ramp(40e-9, *args, 3e-9)
        self.assertAlmostEqual(two / one, 2.0, places=3)


class ExpectedRises(unittest.TestCase):
    def test_constant_frequency(self):
        rises = settling.expected_rises(3, 0.1e-12, lambda time: 1e9)
        for got, want in zip(rises, (0.5e-9, 1.5e-9, 2.5e-9)):
            self.assertAlmostEqual(got, want, delta=0.01e-12)

    def test_frequency_rising_in_time(self):
        f0, rate = 1e9, 5e15
        rises = settling.expected_rises(4, 0.1e-12, lambda time: f0 + rate * time)
        for index, got in enumerate(rises):
            phase = index + 0.5
            want = (-f0 + math.sqrt(f0 ** 2 + 2 * rate * phase)) / rate
            self.assertAlmostEqual(got, want, delta=0.01e-12)

    def test_an_oscillator_that_never_runs_fails(self):
        with self.assertRaises(BenchError):
            settling.expected_rises(2, 1e-12, lambda time: 0.0, limit=1000)


class RiseErrors(unittest.TestCase):
    def test_sign_is_measured_minus_expected(self):
        errors = settling.rise_errors([1.1e-9, 1.9e-9, 3.0e-9], [1.0e-9, 2.0e-9])
        self.assertAlmostEqual(errors[0], 0.1e-9, places=15)
        self.assertAlmostEqual(errors[1], -0.1e-9, places=15)
        self.assertEqual(len(errors), 2)

    def test_missing_edges_fail(self):
        with self.assertRaises(BenchError):
            settling.rise_errors([1.0e-9], [1.0e-9, 2.0e-9])


class OscillatorLag(unittest.TestCase):
    def test_an_eighth_of_a_period_is_added(self):
        self.assertAlmostEqual(settling.oscillator_lag(1.5e-9, 1e9), 1.625e-9, places=15)
        self.assertAlmostEqual(settling.oscillator_lag(1.5e-9, 0.5e9), 1.75e-9, places=15)


class OscillatorModel(unittest.TestCase):
    def test_table_is_written_in_order(self):
        text = settling.oscillator_model("ring_model", [0.0, 0.6, 1.2], [0.6e9, 0.9e9, 1.1e9])
        self.assertIn("cntl_array=[0 0.6 1.2]", text)
        self.assertIn("freq_array=[6e+08 9e+08 1.1e+09]", text)

    def test_bad_tables_fail(self):
        for grid, curve in (([0.0, 0.6], [0.6e9, 0.9e9, 1.1e9]), ([0.0, 0.6, 0.6], [0.6e9, 0.9e9, 1.1e9]),
                            ([0.0, 0.6, 1.2], [0.6e9, 0.0, 1.1e9]), ([0.0, 0.6, 1.2], [0.6e9, float("nan"), 1.1e9])):
            with self.assertRaises(BenchError):
                settling.oscillator_model("ring_model", grid, curve)


def pulses(time, edges, vdd=1.2, ramp=50e-12):
    """Levels of a wave that is high between each pair of (rise, fall) times, with linear edges."""
    levels = []
    for moment in time:
        level = 0.0
        for rise, fall in edges:
            up = min(max((moment - rise) / ramp + 0.5, 0.0), 1.0)
            down = min(max((moment - fall) / ramp + 0.5, 0.0), 1.0)
            level += up - down
        levels.append(vdd * level)
    return levels


def clock_window_waves(shift=0.0, droop=0.05, reset=(78e-9, 79e-9)):
    """fb every 10 ns, the windowed clock at 1 GHz for 5 of every 10 ns, qb sagging by droop
    through each held stretch, and rstc high over reset with qb pulled down there."""
    time = [index * 5e-12 for index in range(20001)]
    fb = [(10e-9 * cycle + 3e-9, 10e-9 * cycle + 5e-9) for cycle in range(10)]
    clock = [(10e-9 * cycle + 0.5e-9 * tick + 1.25e-9, 10e-9 * cycle + 0.5e-9 * tick + 1.5e-9)
             for cycle in range(10) for tick in range(0, 10, 2)]
    qb = []
    for moment in time:
        into = moment % 10e-9
        level = 1.2 - droop * (into - 6e-9) / 4e-9 if into > 6e-9 else 1.2
        qb.append(0.5 if reset[0] <= moment <= reset[1] else level)
    return {"time": time, "v(fb_free)": pulses(time, fb),
            "v(fb_window)": pulses(time, [(rise + shift, fall) for rise, fall in fb]),
            "v(clock_window)": pulses(time, clock), "v(xwindow.xfb_out.fbo)": qb,
            "v(rstc)": pulses(time, [reset])}


class RingInput(unittest.TestCase):
    def test_devices_from_the_ring(self):
        text = settling.ring_input_subckt(ROOT / "circuits" / "ring.spice")
        lines = text.splitlines()
        self.assertEqual(lines[0], ".subckt ring_input vdd vss vctrl iref_ring pd bypass")
        self.assertEqual(lines[-1], ".ends")
        self.assertEqual([line.split()[0] for line in lines[1:-1]], list(settling.RING_INPUT_DEVICES))
        follower = next(line for line in lines if line.startswith("xm1 "))
        self.assertEqual(follower.split()[1:5], ["vd1", "vctrl", "vs", "vss"])
        # the static lines' bypass switches load the bypass pin as on the chip
        switch = next(line for line in lines if line.startswith("xbspn "))
        self.assertEqual(switch.split()[1:5], ["pstat", "bypass", "pstat_raw", "vss"])

    def test_missing_or_doubled_devices_fail(self):
        for name in ("ring_missing_devices.spice", "ring_device_twice.spice", "ring_elsewhere.spice", "absent.spice"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                settling.ring_input_subckt(CASES / name)


class ClockWindow(unittest.TestCase):
    def test_edge_difference(self):
        figures = settling.clock_window_figures(clock_window_waves(shift=0.6e-12), 1.2, minimum_edges=5)
        self.assertAlmostEqual(figures["window_fb_error_ps"], 0.6, delta=0.01)
        figures = settling.clock_window_figures(clock_window_waves(shift=-0.9e-12), 1.2, minimum_edges=5)
        self.assertAlmostEqual(figures["window_fb_error_ps"], 0.9, delta=0.01)

    def test_droop_read_in_held_stretches_only(self):
        figures = settling.clock_window_figures(clock_window_waves(droop=0.05), 1.2, minimum_edges=5)
        self.assertAlmostEqual(figures["window_qb_droop_mv"], 50.0, delta=1.0)
        self.assertAlmostEqual(figures["window_fb_rise_mv"], 0.0, delta=0.01)
        figures = settling.clock_window_figures(clock_window_waves(droop=0.1), 1.2, minimum_edges=5)
        self.assertAlmostEqual(figures["window_qb_droop_mv"], 100.0, delta=1.0)

    def test_moved_edges_and_droop_fail(self):
        with self.assertRaises(BenchError):
            settling.clock_window_figures(clock_window_waves(shift=1.5e-12), 1.2, minimum_edges=5)
        with self.assertRaises(BenchError):
            settling.clock_window_figures(clock_window_waves(droop=0.2), 1.2, minimum_edges=5)

    def test_missing_edges_fail(self):
        waves = clock_window_waves()
        waves["v(fb_window)"] = [0.0] * len(waves["time"])
        with self.assertRaises(BenchError):
            settling.clock_window_figures(waves, 1.2, minimum_edges=5)
        with self.assertRaises(BenchError):
            settling.clock_window_figures(clock_window_waves(), 1.2, minimum_edges=20)

    def test_a_clock_never_held_fails(self):
        waves = clock_window_waves()
        waves["v(clock_window)"] = pulses(waves["time"], [(0.5e-9 * tick + 0.25e-9, 0.5e-9 * tick + 0.5e-9)
                                                          for tick in range(0, 200, 2)])
        with self.assertRaises(BenchError):
            settling.clock_window_figures(waves, 1.2, minimum_edges=5)


class Sequences(unittest.TestCase):
    def test_known_sequence(self):
        rows = settling.read_wrdata_sequence(CASES / "phase_error.txt")
        self.assertEqual(len(rows), 3)
        self.assertEqual(rows[0], (1.0e-07, -3.5e-10))
        self.assertEqual(rows[2][1], -5.0e-11)

    def test_bad_sequences_fail(self):
        for name in ("phase_error_garbled.txt", "phase_error_no_names.txt", "phase_error_empty.txt", "absent.txt"):
            with self.assertRaises(BenchError, msg=name):
                settling.read_wrdata_sequence(CASES / name)


class CpuSeconds(unittest.TestCase):
    def test_only_the_named_runs_count(self):
        self.assertAlmostEqual(settling.cpu_seconds(CASES, ["settling_ring_input", "settling_loop"]), 301.75)

    def test_a_missing_run_fails(self):
        with self.assertRaises(BenchError):
            settling.cpu_seconds(CASES, ["settling_loop", "settling_ten_cycles"])
        with self.assertRaises(BenchError):
            settling.cpu_seconds(CASES / "absent", ["settling_loop"])

    def test_a_garbled_record_fails(self):
        with self.assertRaises(BenchError):
            settling.cpu_seconds(CASES / "garbled", ["settling_loop"])


if __name__ == "__main__":
    unittest.main()
