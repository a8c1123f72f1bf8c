#!/usr/bin/env python3
"""Known-answer tests of the model bench's parsing and fitting (python3 -m unittest scripts/test_model_bench.py)."""

import math
import os
import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model as bench  # noqa: E402
from spice import BenchError, read_wrdata  # noqa: E402

CASES = ROOT / "tests" / "cases" / "modelbench"


def edges_from_phase(phase, stop, step=1e-12):
    """Times where a phase in cycles passes each whole number, by bisection on a fine scan."""
    edges = []
    time = 0.0
    last = phase(0.0)
    while time < stop:
        following = phase(time + step)
        if math.floor(following) > math.floor(last):
            low, high, target = time, time + step, math.floor(following)
            for _ in range(40):
                middle = (low + high) / 2
                low, high = (middle, high) if phase(middle) < target else (low, middle)
            edges.append((low + high) / 2)
        time, last = time + step, following
    return edges


def lagged_step_phase(f0, f1, step_time, tau):
    def phase(time):
        if time < step_time:
            return 0.3 + f0 * time
        elapsed = time - step_time
        return 0.3 + f0 * step_time + f1 * elapsed - (f1 - f0) * tau * (1 - math.exp(-elapsed / tau))
    return phase


class Edges(unittest.TestCase):
    def test_sine_rising_and_falling(self):
        data = read_wrdata(CASES / "wrdata_clock_1ghz.txt", ["v(ring_out)", "v(vctrl)"])
        rising = bench.crossings(data["time"], data["v(ring_out)"], 0.6, +1)
        falling = bench.crossings(data["time"], data["v(ring_out)"], 0.6, -1)
        self.assertEqual(len(rising), 10)
        self.assertAlmostEqual(rising[0], 0.1e-9, delta=2e-12)
        self.assertAlmostEqual(falling[0], 0.6e-9, delta=2e-12)
        frequency, origin = bench.line_fit(rising)
        self.assertAlmostEqual(frequency, 1e9, delta=1e6)
        self.assertAlmostEqual(origin, 0.1e-9, delta=2e-12)

    def test_too_few_edges_fail(self):
        with self.assertRaises(BenchError):
            bench.line_fit([1e-9, 2e-9])

    def test_divider_delay_and_counts(self):
        clock = [index * 1e-9 for index in range(60)]
        fb = [clock[index] + 0.3e-9 for index in (5, 15, 25, 35)]
        self.assertAlmostEqual(bench.divider_delay(clock, fb), 0.3e-9, delta=1e-15)
        self.assertEqual(bench.counts_between(clock, fb), [10, 10, 10])
        wandering = [fb[0], fb[1] + 0.05e-9, fb[2], fb[3]]
        with self.assertRaises(BenchError):
            bench.divider_delay(clock, wandering)

    def test_every_ratio_must_count(self):
        clock = [index * 1e-9 for index in range(200)]
        segments, fb, start = [], [], 0.0
        for ratio in (6, 7, 8):
            release = start + 3.3e-9
            stop = release + (3 * ratio + 4) * 1e-9
            segments.append((ratio, start, release, stop))
            first = math.ceil(release / 1e-9) + 2
            fb += [(first + k * ratio) * 1e-9 + 0.3e-9 for k in range(3)]
            start = stop
        self.assertTrue(bench.segments_count_right(clock, fb, segments))
        slipped = fb[:4] + [fb[4] + 1e-9] + fb[5:]
        self.assertFalse(bench.segments_count_right(clock, slipped, segments))
        self.assertFalse(bench.segments_count_right(clock, fb[:7], segments))

    def test_overlap_of_up_and_dn(self):
        width = bench.overlap([1.00e-9], [1.30e-9], [1.02e-9], [1.31e-9], 0.5e-9)
        self.assertAlmostEqual(width, 0.28e-9, delta=1e-15)
        with self.assertRaises(BenchError):
            bench.overlap([1.0e-9], [1.1e-9], [1.2e-9], [1.3e-9], 0.5e-9)


class Lag(unittest.TestCase):
    def check(self, f0, f1):
        tau, step_time = 1.5e-9, 20.3e-9
        edges = edges_from_phase(lagged_step_phase(f0, f1, step_time, tau), 50e-9)
        found = bench.lag_fit(edges, step_time, (5e-9, step_time - 0.3e-9), (step_time + 15e-9, 49e-9))
        self.assertAlmostEqual(found, tau, delta=0.02 * tau)

    def test_step_up(self):
        self.check(1.00e9, 1.05e9)

    def test_step_down(self):
        self.check(1.05e9, 1.00e9)

    def test_no_edges_after_the_step_fail(self):
        edges = [index * 1e-9 for index in range(20)]
        with self.assertRaises(BenchError):
            bench.lag_fit(edges, 20.5e-9, (5e-9, 19e-9), (35e-9, 49e-9))

    def test_no_frequency_step_fails(self):
        edges = [index * 1e-9 for index in range(50)]
        with self.assertRaises(BenchError):
            bench.lag_fit(edges, 20.5e-9, (5e-9, 20e-9), (35e-9, 49e-9))


class Ramp(unittest.TestCase):
    """A ring whose frequency is 0.4 GHz + 0.5 GHz/V of vctrl, seen through a 1.5 ns lag."""

    def ramp_run(self, vdd=1.2, tau=1.5e-9):
        plan = bench.ramp_plan(vdd)
        times, levels = plan
        step = 5e-12
        grid_time = [index * step for index in range(int(times[-1] / step) + 1)]
        vctrl = [bench.interpolate(time, times, levels) for time in grid_time]
        lagged, phase, edges, state, cycles = [], 0.0, [], vctrl[0], 0.0
        for index, time in enumerate(grid_time):
            state += (vctrl[index] - state) * step / tau
            frequency = 0.4e9 + 0.5e9 * state
            following = cycles + frequency * step
            if math.floor(following) > math.floor(cycles):
                edges.append(time + (math.floor(following) - cycles) / frequency)
            cycles = following
        return edges, grid_time, vctrl, plan

    def test_linear_ring(self):
        edges, time, vctrl, plan = self.ramp_run()
        grid = bench.table_grid(1.2, 13)
        table = bench.ramp_table(edges, time, vctrl, plan, grid)
        for level, frequency in zip(grid, table):
            self.assertAlmostEqual(frequency / (0.4e9 + 0.5e9 * level), 1, delta=0.005)

    def test_grid_beyond_the_ramp_fails(self):
        edges, time, vctrl, plan = self.ramp_run()
        with self.assertRaises(BenchError):
            bench.ramp_table(edges, time, vctrl, plan, bench.table_grid(1.3, 13))


class Choices(unittest.TestCase):
    grid = [0.0, 0.3, 0.6, 0.9, 1.2]
    fast = [0.80e9, 0.90e9, 1.05e9, 1.20e9, 1.30e9]
    slow = [0.70e9, 0.80e9, 0.95e9, 1.10e9, 1.20e9]

    def test_lock_point_keeps_the_slowest_band_that_reaches(self):
        for table in ({0: self.fast, 1: self.slow}, {1: self.slow, 0: self.fast}):
            band, vctrl = bench.lock_point(table, self.grid, 1.2, 1.0e9)
            self.assertEqual(band, 0)
            self.assertAlmostEqual(vctrl, 0.6 - 0.3 / 3, delta=1e-9)
            band, vctrl = bench.lock_point(table, self.grid, 1.2, 0.9e9)
            self.assertEqual(band, 1)
            self.assertAlmostEqual(vctrl, 0.5, delta=1e-9)

    def test_lock_point_out_of_range_fails(self):
        with self.assertRaises(BenchError):
            bench.lock_point({0: self.fast}, self.grid, 1.2, 1.4e9)

    def test_worst_magnitude_keeps_sign(self):
        self.assertEqual(bench.worst_magnitude([1e-9, -3e-9, 2e-9]), -3e-9)
        self.assertEqual(bench.worst_magnitude([2e-9, -3e-9, 1e-9][::-1]), -3e-9)
        with self.assertRaises(BenchError):
            bench.worst_magnitude([])

    def test_bisection_finds_each_limit(self):
        limits = {"a": 0.61e-9, "b": 0.23e-9}
        found = bench.bisect_limits(lambda step, trials: {key: trials[key] <= limits[key] for key in trials},
                                    {"a": (0.0, 1.6e-9), "b": (0.0, 1.6e-9)}, 10)
        for key, (passing, failing) in found.items():
            self.assertLessEqual(passing, limits[key])
            self.assertGreater(failing, limits[key])
            self.assertLess(failing - passing, 1.6e-9 / 2 ** 9)

    def test_geometric_bisection(self):
        found = bench.bisect_limits(lambda step, trials: {key: trials[key] <= 2.3e9 for key in trials},
                                    {6: (1e9, 5e9)}, 8, geometric=True)
        passing, failing = found[6]
        self.assertLessEqual(passing, 2.3e9)
        self.assertGreater(failing, 2.3e9)
        self.assertLess(failing / passing, 1.01)


class Pump(unittest.TestCase):
    def pulses(self, up, dn, leak):
        time = [0.0, bench.PUMP_UP_AT, bench.PUMP_UP_AT + 0.1e-9, bench.PUMP_UP_AT + bench.PUMP_PULSE,
                bench.PUMP_UP_AT + bench.PUMP_PULSE + 0.1e-9, bench.PUMP_DN_AT, bench.PUMP_DN_AT + 0.1e-9,
                bench.PUMP_STOP]
        current = [leak, leak, up, up, leak, leak, -dn, -dn]
        return time, current

    def test_the_run_covers_every_read(self):
        self.assertGreaterEqual(bench.PUMP_STOP, bench.PUMP_DN_AT + bench.PUMP_READ[1])
        self.assertLessEqual(bench.PUMP_UP_AT + bench.PUMP_READ[1], bench.PUMP_DN_AT)
        with mock.patch.dict(os.environ, {"SIGNOFF_HEADER": "header.spice", "SIGNOFF_NETLIST": "cells.spice"}):
            deck = bench.pump_deck(bench.Corner("/tmp", 1.2, 25.0, "tt"), "pump_code0", 0, [0.3, 0.6])
        self.assertEqual(deck.count(f"tran {bench.PUMP_STEP:.4g} {bench.PUMP_STOP:.4g} "), 2)

    def test_known_currents(self):
        up, dn, leak = bench.pump_currents(*self.pulses(48e-6, 47e-6, -2e-9))
        self.assertAlmostEqual(up, 48e-6, delta=1e-12)
        self.assertAlmostEqual(dn, 47e-6, delta=1e-12)
        self.assertAlmostEqual(leak, -2e-9, delta=1e-15)

    def test_reversed_pump_fails(self):
        with self.assertRaises(BenchError):
            bench.pump_currents(*self.pulses(-48e-6, -47e-6, 0.0))

    @staticmethod
    def rises(line, vdd=1.2):
        """Times where a source line's pwl leaves 0 V for vdd."""
        values = [float(word) for word in line.partition("pwl(")[2].rstrip(")").split()]
        points = list(zip(values[::2], values[1::2]))
        return [t0 for (t0, v0), (_, v1) in zip(points, points[1:]) if v0 == 0 and v1 == vdd]

    def test_pulses_through_the_pfd(self):
        ref, fb, enable = bench.pump_sources(1.2, 2e-9, 6e-9, 2e-9)
        self.assertTrue(ref.startswith("vref ref_src 0 pwl(") and fb.startswith("vfb fb_src 0 pwl("))
        self.assertEqual([round(t * 1e12) for t in self.rises(ref)], [2000, 8000])
        self.assertEqual([round(t * 1e12) for t in self.rises(fb)], [4000, 6000])
        self.assertEqual([round(t * 1e12) for t in self.rises(enable)], [round(bench.PUMP_ENABLE_AT * 1e12)])
        self.assertLess(bench.PUMP_ENABLE_AT, bench.PUMP_LEAK_READ[0])

    def test_trim_pulse_is_up_alone(self):
        ref, fb, _ = bench.pump_sources(1.2, 2e-9)
        self.assertEqual([round(t * 1e12) for t in self.rises(ref)], [2000])
        self.assertEqual([round(t * 1e12) for t in self.rises(fb)], [4000])

    def test_idle_holds_the_pfd_reset(self):
        self.assertEqual(bench.pump_sources(1.2), ["vref ref_src 0 dc 0", "vfb fb_src 0 dc 0", "vpfd_en pfd_en_drive 0 dc 0"])

    def test_overlapping_pulses_fail(self):
        with self.assertRaises(BenchError):
            bench.pump_sources(1.2, 2e-9, 4.5e-9, 2e-9)

    def test_decks_place_pfd_pump_alone(self):
        for deck in sorted(bench.DECKS.glob("*.sp")):
            cells = [[word for word in line.split() if "=" not in word][-1]
                     for line in deck.read_text().splitlines() if line.lower().startswith("x")]
            self.assertFalse({"pfd", "pump"} & set(cells), deck.name)

    def test_dump_hold_named_for_the_netlist(self):
        body = (bench.DECKS / "pump_noise.sp").read_text()
        for netlist, dump in ((ROOT / "circuits" / "pfd_pump.spice", "xpfd_pump.xpump.x"),
                              (CASES / "pfd_pump_flat.spice", "xpfd_pump.xpump_x")):
            with mock.patch.dict(os.environ, {"SIGNOFF_NETLIST": str(netlist)}):
                text = bench.inner_nets(body)
            self.assertIn(f"rdump {dump} dump_hold 1", text)
            self.assertIn("rdn high_drive xpfd_pump.dn 1", text)

    def test_average_of_a_ramp(self):
        self.assertAlmostEqual(bench.average([0, 1, 2], [0, 1, 2], 0.5, 1.5), 1.0, delta=1e-12)
        with self.assertRaises(BenchError):
            bench.average([0, 1, 2], [0, 1, 2], 0.5, 2.5)


class Noise(unittest.TestCase):
    def test_white_and_corner(self):
        frequency = [10 ** (3 + index / 10) for index in range(51)]
        density = [4e-23 * (1 + 2e5 / f) for f in frequency]
        white, corner = bench.fit_white_flicker(frequency, density)
        self.assertAlmostEqual(white / 4e-23, 1, delta=1e-6)
        self.assertAlmostEqual(corner / 2e5, 1, delta=1e-6)

    def test_nan_density_fails(self):
        frequency = [10 ** (3 + index / 10) for index in range(51)]
        density = [4e-23] * 50 + [math.nan]
        with self.assertRaises(BenchError):
            bench.fit_white_flicker(frequency, density)


class Files(unittest.TestCase):
    def test_parameter_text(self):
        text = bench.parameter_text({"corner": "tt", "vdd_v": 1.2, "ring.vctrl_v": [0.0, 0.6, 1.2],
                                     "pump.leak_a": -5.5e-10}, "test")
        self.assertEqual(text, "# test\ncorner = tt\nvdd_v = 1.2\nring.vctrl_v = 0 0.6 1.2\npump.leak_a = -5.5e-10\n")

    def test_bad_values_are_refused(self):
        for value in (math.nan, [], [1.0, math.inf], "two words", None):
            with self.assertRaises(BenchError):
                bench.parameter_text({"lpf.r_ohm": value}, "test")

    def test_table_lengths(self):
        parameters = {"ring.vctrl_v": [0, 1], "pump.vout_v": [0.3, 0.8], "ring.band0.f_hz": [1, 2],
                      "ring.band1.f_hz": [1, 2, 3], "pump.code0.up_a": [1, 2], "pump.code0.dn_a": [1, 2]}
        with self.assertRaises(BenchError):
            bench.check_table(parameters, bands=2, codes=1)
        parameters["ring.band1.f_hz"] = [1, 2]
        bench.check_table(parameters, bands=2, codes=1)

    def block_results(self):
        levels = bench.pump_grid()
        return {
            "pump": (levels, {code: [10e-6 * (code + 1)] * len(levels) for code in range(bench.CODES)},
                     {code: [11e-6 * (code + 1)] * len(levels) for code in range(bench.CODES)}, -5e-12),
            "trim": [(2e-12, 3e-5, 4e3, 1e-10 * (code + 1)) for code in range(bench.CODES)],
            "release": -1.5e-3,
            "reset": 195e-12,
            "window": 1.35e-9,
            "filter": (8620.0, 20e-12, 0.7e-12, 0.1e-12),
            "taps": {"low": 0.4, "mid": 0.575, "high": 0.75},
            "widths": ([-1e-10, 0.0, 1e-10], [0.2e-9, 0.25e-9, 0.35e-9], [0.35e-9, 0.25e-9, 0.2e-9]),
        }

    def test_assembled_parameters(self):
        corner = bench.Corner("/nowhere", 1.2, 27.0, "tt")
        grid = bench.table_grid(corner.vdd)
        table = {band: [1e9 - 4e7 * band + 1e8 * level for level in grid] for band in range(bench.BANDS)}
        parameters = bench.assemble_parameters(corner, grid, table, 0.9e-9, 311e-12, 3.4e9, self.block_results())
        bench.check_table(parameters)
        keys = list(parameters)
        self.assertEqual(keys[:6], ["corner", "vdd_v", "temp_c", "fref_hz", "ring.vctrl_v", "ring.band0.f_hz"])
        self.assertEqual(keys[-1], "pfd.dn_width_s")
        self.assertEqual(parameters["ring.band15.f_hz"], table[15])
        self.assertEqual(parameters["pump.code7.up_a"][0], 80e-6)
        self.assertEqual(parameters["pump.code7.dn_a"][0], 88e-6)
        self.assertEqual(parameters["pump.code2.trim_lag_s"], 3e-10)
        self.assertEqual(parameters["pump.leak_a"], -5e-12)
        self.assertEqual((parameters["div.delay_s"], parameters["div.f_max_hz"]), (311e-12, 3.4e9))
        self.assertEqual((parameters["lpf.r_ohm"], parameters["lpf.c2_f"]), (8620.0, 0.7e-12))
        self.assertEqual(parameters["preset.release_step_v"], -1.5e-3)
        self.assertEqual(parameters["pfd.up_width_s"], [0.2e-9, 0.25e-9, 0.35e-9])

    def test_assembly_without_a_block_fails(self):
        corner = bench.Corner("/nowhere", 1.2, 27.0, "tt")
        grid = bench.table_grid(corner.vdd)
        table = {band: [1e9] * len(grid) for band in range(bench.BANDS)}
        results = self.block_results()
        del results["taps"]
        with self.assertRaises(KeyError):
            bench.assemble_parameters(corner, grid, table, 0.9e-9, 311e-12, 3.4e9, results)

    def test_model_figures(self):
        figures = bench.parse_figures((CASES / "model_figures.txt").read_text())
        self.assertEqual(figures["lock_time_us"], 3.87)
        self.assertEqual(len(figures), 7)

    def test_bad_model_output_fails(self):
        for name in ("model_figures_garbled.txt", "model_figures_nan.txt", "model_figures_missing.txt"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                bench.parse_figures((CASES / name).read_text())
        with self.assertRaises(BenchError):
            bench.parse_figures("jitter_ps = 1\njitter_ps = 2\n", required=())

    def test_bad_wrdata_fails(self):
        for name in ("wrdata_garbled.txt", "wrdata_short_row.txt", "wrdata_nan.txt", "wrdata_no_names.txt",
                     "missing.txt"):
            with self.subTest(name=name), self.assertRaises(BenchError):
                read_wrdata(CASES / name, ["v(ring_out)"])
        with self.assertRaises(BenchError):
            read_wrdata(CASES / "wrdata_clock_1ghz.txt", ["v(fb)"])


class Trim(unittest.TestCase):
    """A dump node answering one up pulse through the fitted equation, with known C, P, I and lag."""

    @staticmethod
    def pulse_answer(capacitance, proportional, integral, lag, current=26e-6, width=2e-9, stop=60e-9, step=5e-12):
        time, out, dump = [], [], []
        level = area = extra = 0.0
        for index in range(int(stop / step) + 1):
            now = index * step
            on = 2e-9 <= now < 2e-9 + width
            leaving = current + extra if on else 0.0
            time.append(now)
            out.append(leaving)
            dump.append(0.575 + level)
            level += step * ((0.0 if on else extra) - (current if on else 0.0)) / capacitance
            area += step * level
            drive = -(proportional * level + integral * area)
            extra = drive + (extra - drive) * math.exp(-step / lag)
        return time, out, dump

    def test_known_loop(self):
        capacitance, proportional, integral, lag = bench.fit_trim(*self.pulse_answer(1.9e-12, 176e-6, 1925, 4.85e-9))
        self.assertAlmostEqual(capacitance / 1.9e-12, 1, delta=0.02)
        self.assertAlmostEqual(proportional / 176e-6, 1, delta=0.05)
        self.assertAlmostEqual(integral / 1925, 1, delta=0.05)
        self.assertAlmostEqual(lag / 4.85e-9, 1, delta=0.1)

    def test_twice_the_capacitance(self):
        capacitance, *_ = bench.fit_trim(*self.pulse_answer(3.8e-12, 176e-6, 1925, 4.85e-9))
        self.assertAlmostEqual(capacitance / 3.8e-12, 1, delta=0.02)

    def test_still_dump_node_fails(self):
        time, out, dump = self.pulse_answer(1.9e-12, 176e-6, 1925, 4.85e-9)
        with self.assertRaises(BenchError):
            bench.fit_trim(time, out, [0.575] * len(dump))

    def test_dump_node_rising_on_an_up_pulse_fails(self):
        time, out, dump = self.pulse_answer(1.9e-12, 176e-6, 1925, 4.85e-9)
        with self.assertRaises(BenchError):
            bench.fit_trim(time, out, [2 * 0.575 - value for value in dump])


class PfdWidths(unittest.TestCase):
    """up and dn as trapezoids with 10 ps edges, cycle k at 2 ns + k 10 ns, fb skewed by skews[k]."""

    def waves(self, skews, stretch):
        points = {"up": [(0.0, 0.0)], "dn": [(0.0, 0.0)]}
        for index, skew in enumerate(skews):
            ref = 2e-9 + index * 1e-8
            fb = ref + skew
            clear = max(ref, fb) + 200e-12
            rises = {"up": ref, "dn": fb}
            falls = {"up": clear + (stretch if skew > 0 else 0.0), "dn": clear + (stretch if skew < 0 else 0.0)}
            for name in ("up", "dn"):
                points[name] += [(rises[name], 0.0), (rises[name] + 10e-12, 1.2),
                                 (falls[name], 1.2), (falls[name] + 10e-12, 0.0)]
        time = [index * 5e-12 for index in range(int((2e-9 + len(skews) * 1e-8) / 5e-12))]
        return time, {name: [bench.interpolate(at, *zip(*pts)) if pts[0][0] <= at <= pts[-1][0] else 0.0
                             for at in time] for name, pts in points.items()}

    def test_leading_output_stretched(self):
        skews = (0.0, 100e-12, -100e-12, 300e-12, -300e-12)
        time, waves = self.waves(skews, 40e-12)
        found, up, dn = bench.pulse_widths(time, waves["up"], waves["dn"], 0.6, skews)
        self.assertEqual(found, sorted(skews))
        expected_up = {-300e-12: 200e-12, -100e-12: 200e-12, 0.0: 200e-12, 100e-12: 340e-12, 300e-12: 540e-12}
        expected_dn = {-300e-12: 540e-12, -100e-12: 340e-12, 0.0: 200e-12, 100e-12: 200e-12, 300e-12: 200e-12}
        for skew, width in zip(found, up):
            self.assertAlmostEqual(width, expected_up[skew], delta=0.5e-12)
        for skew, width in zip(found, dn):
            self.assertAlmostEqual(width, expected_dn[skew], delta=0.5e-12)
        self.assertAlmostEqual(bench.pfd_stretch(found, up, dn, 100e-12), 40e-12, delta=0.5e-12)

    def test_unequal_stretch_both_orders(self):
        skews = (100e-12, -100e-12)
        time, waves = self.waves(skews, 40e-12)
        found, up, dn = bench.pulse_widths(time, waves["up"], waves["dn"], 0.6, skews)
        # a 10 ps longer up pulse at +100 ps raises the mean stretch by 5 ps, either side given first
        up_late = [up[0], up[1] + 10e-12]
        self.assertAlmostEqual(bench.pfd_stretch(found, up_late, dn, 100e-12), 45e-12, delta=0.5e-12)
        reversed_found, reversed_up, reversed_dn = found[::-1], up_late[::-1], dn[::-1]
        self.assertAlmostEqual(bench.pfd_stretch(reversed_found, reversed_up, reversed_dn, 100e-12), 45e-12, delta=0.5e-12)

    def test_swapped_outputs_fail(self):
        skews = (0.0, 100e-12)
        time, waves = self.waves(skews, 0.0)
        with self.assertRaises(BenchError):
            bench.pulse_widths(time, waves["dn"], waves["up"], 0.6, skews)

    def test_missing_pulse_fails(self):
        skews = (0.0, 100e-12, -100e-12)
        time, waves = self.waves(skews, 0.0)
        flat = [0.0 if at > 21e-9 else value for at, value in zip(time, waves["dn"])]
        with self.assertRaises(BenchError):
            bench.pulse_widths(time, waves["up"], flat, 0.6, skews)

    def test_one_sided_stretch_fails(self):
        with self.assertRaises(BenchError):
            bench.pfd_stretch([0.0, 100e-12], [200e-12, 300e-12], [200e-12, 200e-12], 100e-12)

if __name__ == "__main__":
    unittest.main()
