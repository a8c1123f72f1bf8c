#!/usr/bin/env python3
"""Known-answer tests of the ring bench's curve and figures (python3 -m unittest scripts/test_ring_curve.py)."""

import math
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import model  # noqa: E402
import ring  # noqa: E402
import ring_curve  # noqa: E402
from spice import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases" / "modelbench"


def held_run(tuning, tau, vdd=1.2, step=5e-12, plan=None):
    """Edges of a ring whose frequency follows tuning(vctrl) through a first-order lag tau, driven
    by the held plan unless another is given."""
    plan = plan or ring_curve.held_plan(vdd)
    times, levels = plan
    time = [index * step for index in range(int(times[-1] / step) + 1)]
    vctrl = [model.interpolate(moment, times, levels) for moment in time]
    edges, state, cycles = [], vctrl[0], 0.0
    for index, moment in enumerate(time):
        state += (vctrl[index] - state) * step / tau
        frequency = tuning(state)
        following = cycles + frequency * step
        if math.floor(following) > math.floor(cycles):
            edges.append(moment + (math.floor(following) - cycles) / frequency)
        cycles = following
    return edges, time, vctrl, plan


def linear(level):
    return 0.4e9 + 0.5e9 * level


def bent(level):
    return 0.3e9 + 0.9e9 * level - 0.2e9 * level ** 2


class HeldCurve(unittest.TestCase):
    def test_linear_ring_and_its_lag(self):
        edges, time, vctrl, plan = held_run(linear, 1.0e-9)
        grid = ring_curve.fine_grid()
        curve, lag = model.ramp_curve(edges, time, vctrl, plan, grid)
        self.assertEqual(plan[1][-5:], [0.32, 1.00, 1.00, 0.20, 0.20])
        for level, frequency in zip(grid, curve):
            self.assertAlmostEqual(frequency / linear(level), 1, delta=0.002)
        self.assertAlmostEqual(lag, 1.0e-9, delta=0.02e-9)

    def test_bent_ring_below_the_up_ramp(self):
        edges, time, vctrl, plan = held_run(bent, 1.4e-9, plan=ring_curve.held_plan(1.2, 0.0, 1.2))
        grid = [0.1, 0.2, 0.3, 0.575, 0.9, 1.2]
        curve, lag = model.ramp_curve(edges, time, vctrl, plan, grid)
        for level, frequency in zip(grid, curve):
            self.assertAlmostEqual(frequency / bent(level), 1, delta=0.002)
        self.assertAlmostEqual(lag, 1.4e-9, delta=0.03e-9)

    def test_model_plan_reads_the_same_curve(self):
        edges, time, vctrl, plan = held_run(bent, 1.4e-9, plan=model.ramp_plan(1.2))
        grid = model.table_grid(1.2)
        curve, lag = model.ramp_curve(edges, time, vctrl, plan, grid)
        for level, frequency in zip(grid, curve):
            self.assertAlmostEqual(frequency / bent(level), 1, delta=0.002)
        self.assertAlmostEqual(lag, 1.4e-9, delta=0.03e-9)

    def test_falling_tuning_fails(self):
        edges, time, vctrl, plan = held_run(lambda level: 1.2e9 - 0.5e9 * level, 1.0e-9)
        with self.assertRaises(BenchError):
            model.ramp_curve(edges, time, vctrl, plan, ring_curve.fine_grid())

    def test_too_few_edges_fail(self):
        edges, time, vctrl, plan = held_run(linear, 1.0e-9)
        with self.assertRaises(BenchError):
            model.ramp_curve(edges[:10], time, vctrl, plan, ring_curve.fine_grid())

    def test_grid_beyond_vdd_fails_before_any_run(self):
        corner = model.Corner(tempfile.gettempdir(), 1.2, 25, "tt")
        with self.assertRaises(BenchError):
            ring_curve.loop_curve(corner, 3, [0.3, 0.6, 1.3])

    def test_fine_grid_covers_w(self):
        grid = ring_curve.fine_grid()
        self.assertEqual(len(grid), 81)
        self.assertAlmostEqual(grid[15], 0.35, delta=1e-12)
        self.assertAlmostEqual(grid[-1], 1.00, delta=1e-12)


def linear_table(grid, slopes, offsets):
    return {band: [offsets[band] + slopes[band] * level for level in grid] for band in range(len(slopes))}


class TuningFigures(unittest.TestCase):
    grid = ring_curve.fine_grid()

    def test_two_linear_bands(self):
        table = linear_table(self.grid, [1.0e9, 0.6e9], [0.5e9, 0.4e9])
        figures = ring.tuning_figures(table, self.grid, 1.2)
        self.assertAlmostEqual(figures["f_high_ghz"], 1.30, delta=1e-9)
        self.assertAlmostEqual(figures["f_low_ghz"], 0.61, delta=1e-9)
        self.assertAlmostEqual(figures["f_band0_mid_ghz"], 1.075, delta=1e-9)
        self.assertAlmostEqual(figures["f_band15_mid_ghz"], 0.745, delta=1e-9)
        self.assertAlmostEqual(figures["overlap_min_pct"], 100 * (0.88 / 0.85 - 1), delta=1e-6)
        self.assertAlmostEqual(figures["neighbour_margin_min_pct"], 100 * (0.88 / 1.075 - 1) - 3, delta=1e-6)
        self.assertAlmostEqual(figures["kvco_over_f_min"], 0.6 / 0.745, delta=1e-9)
        self.assertAlmostEqual(figures["kvco_over_f_max"], 1.0 / 1.075, delta=1e-9)
        self.assertAlmostEqual(figures["kvco_dev_max_pct"], 0, delta=1e-6)

    def test_worst_band_either_way(self):
        # a 10% step of slope at 0.6 V in one band, 5% in the other
        def kinked(share):
            return [0.5e9 + 1e9 * level + share * 1e9 * max(level - 0.6, 0) for level in self.grid]

        for first, second in ((0.10, 0.05), (0.05, 0.10)):
            table = {0: kinked(first), 1: [value - 0.2e9 for value in kinked(second)]}
            figures = ring.tuning_figures(table, self.grid, 1.2)
            mean = 1 + 0.10 * 0.2 / 0.45
            self.assertAlmostEqual(figures["kvco_dev_max_pct"], 100 * (1.10 / mean - 1), delta=1e-6)

    def test_missing_band_fails(self):
        table = linear_table(self.grid, [1.0e9, 0.8e9, 0.7e9], [0.5e9, 0.4e9, 0.3e9])
        del table[1]
        with self.assertRaises(BenchError):
            ring.tuning_figures(table, self.grid, 1.2)


class TableErrors(unittest.TestCase):
    grid = ring_curve.fine_grid()
    coarse = model.table_grid(1.2)

    def test_worst_band_either_way(self):
        held = linear_table(self.grid, [1.0e9, 0.8e9], [0.5e9, 0.4e9])
        for high, low in ((0, 1), (1, 0)):
            table = {high: [1.02 * (0.5e9 + 1.0e9 * level) if high == 0 else 1.02 * (0.4e9 + 0.8e9 * level)
                            for level in self.coarse],
                     low: [0.995 * (0.5e9 + 1.0e9 * level) if low == 0 else 0.995 * (0.4e9 + 0.8e9 * level)
                           for level in self.coarse]}
            mid, w = ring.table_errors(held, self.grid, table, self.coarse, 1.2)
            self.assertAlmostEqual(mid, 2.0, delta=1e-6)
            self.assertAlmostEqual(w, 2.0, delta=1e-6)

    def test_error_at_the_bottom_of_w_only(self):
        held = linear_table(self.grid, [1.0e9], [0.5e9])
        table = {0: [(0.5e9 + 1.0e9 * level) * (0.95 if level < 0.36 else 1.0) for level in self.coarse]}
        mid, w = ring.table_errors(held, self.grid, table, self.coarse, 1.2)
        self.assertAlmostEqual(mid, 0, delta=1e-9)
        self.assertAlmostEqual(w, 5.0, delta=1e-6)

    def test_band_missing_from_the_model_fails(self):
        held = linear_table(self.grid, [1.0e9, 0.8e9], [0.5e9, 0.4e9])
        with self.assertRaises(BenchError):
            ring.table_errors(held, self.grid, {0: [1e9] * len(self.coarse)}, self.coarse, 1.2)


class OwnTemperature(unittest.TestCase):
    LIMITS = """
[[corner]]
name = "tt"
temp = 25

[[corner]]
name = "slow"
temp = 125
"""

    def check(self, name, temp, text=LIMITS):
        with tempfile.TemporaryDirectory() as folder:
            limits = Path(folder) / "limits.toml"
            limits.write_text(text)
            return ring.at_own_temperature(model.Corner(folder, 1.2, temp, name), limits)

    def test_own_and_other_temperatures(self):
        self.assertTrue(self.check("tt", 25.0))
        self.assertFalse(self.check("tt", -40.0))
        self.assertTrue(self.check("slow", 125.0))
        self.assertFalse(self.check("slow", 25.0))

    def test_unknown_corner_or_garbled_limits_fail(self):
        with self.assertRaises(BenchError):
            self.check("nokit", 25.0)
        with self.assertRaises(BenchError):
            self.check("tt", 25.0, "[[corner]]\nname = \"tt\"\n")
        with self.assertRaises(BenchError):
            self.check("tt", 25.0, "[[corner]\nname = tt")


class Startup(unittest.TestCase):
    def edges(self, early, settled, after):
        edges, time = [], 6e-9
        while time < 400e-9:
            edges.append(time)
            frequency = early if time < 230e-9 else settled if time < 370e-9 else after
            time += 1 / frequency
        return edges

    def test_known_errors(self):
        figures = ring.startup_figures(self.edges(1.002e9, 1.0e9, 0.9995e9))
        self.assertAlmostEqual(figures["startup_error_pct"], 0.2, delta=1e-3)
        self.assertAlmostEqual(figures["bypass_step_pct"], -0.05, delta=1e-3)

    def test_sign_of_the_step(self):
        figures = ring.startup_figures(self.edges(0.998e9, 1.0e9, 1.0008e9))
        self.assertAlmostEqual(figures["startup_error_pct"], 0.2, delta=1e-3)
        self.assertAlmostEqual(figures["bypass_step_pct"], 0.08, delta=1e-3)

    def test_stopped_ring_fails(self):
        edges = [edge for edge in self.edges(1e9, 1e9, 1e9) if edge < 300e-9]
        with self.assertRaises(BenchError):
            ring.startup_figures(edges)

    def test_garbled_or_missing_file_fails(self):
        for name in ("wrdata_garbled.txt", "wrdata_short_row.txt", "no_such_file.txt"):
            with self.assertRaises(BenchError):
                ring.startup_read(CASES / name, 1.2)


if __name__ == "__main__":
    unittest.main()
