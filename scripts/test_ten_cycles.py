#!/usr/bin/env python3
"""Known-answer tests of the ten-cycle run's phase arithmetic (python3 -m unittest scripts/test_ten_cycles.py)."""

import sys
import unittest
from pathlib import Path
from unittest import mock

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "loop"))
import ten_cycles  # noqa: E402
from spice import BenchError  # noqa: E402

PS = 1e-12
OFFSET = 40 * PS


def sequence(lead_pull=-12 * PS, lag_pull=+10 * PS, drift=3 * PS):
    """Errors of a run whose fb drifts by drift a cycle and whose pump moves fb by the given pull in
    each offset phase's first cycle, with the reference moved as the chip run moves it."""
    starts = dict(ten_cycles.PHASES)
    errors, error = [], 5 * PS
    for edge in range(ten_cycles.CYCLES):
        if edge == starts["lead"]:
            error += OFFSET
        if edge == starts["lag"]:
            error -= 2 * OFFSET
        errors.append(error)
        error += drift
        if edge == starts["lead"]:
            error += lead_pull
        if edge == starts["lag"]:
            error += lag_pull
    moves = ten_cycles.reference_moves(OFFSET)
    phase_of = [max((start, phase) for phase, start in ten_cycles.PHASES if start <= edge)[1]
                for edge in range(ten_cycles.CYCLES)]
    times = [300e-9 + edge * ten_cycles.T_REF + moves[phase] for edge, phase in enumerate(phase_of)]
    return times, errors


class Moves(unittest.TestCase):
    def test_lead_is_earlier_and_lag_later(self):
        moves = ten_cycles.reference_moves(OFFSET)
        self.assertEqual(moves["zero"], 0.0)
        self.assertAlmostEqual(moves["lead"], -OFFSET)
        self.assertAlmostEqual(moves["lag"], +OFFSET)

    def test_phases_fit_the_run(self):
        edges = [edge for _, edge in ten_cycles.PHASES]
        self.assertEqual(edges, sorted(edges))
        self.assertGreaterEqual(edges[1], 2)
        self.assertLess(edges[-1] + 1, ten_cycles.CYCLES)
        self.assertLessEqual(ten_cycles.LAST_CYCLES[1], (ten_cycles.CYCLES - 0.5) * ten_cycles.T_REF)
        self.assertGreater(ten_cycles.LAST_CYCLES[0], dict(ten_cycles.PHASES)["lag"] * ten_cycles.T_REF)


class PhaseFigures(unittest.TestCase):
    def test_known_corrections(self):
        found = ten_cycles.phase_figures(*sequence(), OFFSET)
        self.assertAlmostEqual(found["lead"]["correction"] / PS, -12, places=6)
        self.assertAlmostEqual(found["lag"]["correction"] / PS, +10, places=6)
        self.assertAlmostEqual(found["zero"]["first"] / PS, 5, places=6)
        self.assertAlmostEqual(found["lead"]["first"] / PS, 5 + 3 * 3 + 40, places=6)
        self.assertTrue(found["sign_ok"])

    def test_pump_of_the_wrong_sign_fails(self):
        self.assertFalse(ten_cycles.phase_figures(*sequence(lead_pull=+12 * PS, lag_pull=-10 * PS), OFFSET)["sign_ok"])
        self.assertFalse(ten_cycles.phase_figures(*sequence(lead_pull=+12 * PS), OFFSET)["sign_ok"])
        self.assertFalse(ten_cycles.phase_figures(*sequence(lag_pull=-10 * PS), OFFSET)["sign_ok"])

    def test_drift_is_taken_out(self):
        # a drift larger than the pull would hide the correction if it were not subtracted
        found = ten_cycles.phase_figures(*sequence(drift=20 * PS), OFFSET)
        self.assertAlmostEqual(found["lead"]["correction"] / PS, -12, places=6)
        self.assertAlmostEqual(found["lag"]["correction"] / PS, +10, places=6)

    def test_lag_must_start_with_fb_early(self):
        # fb still late after the lag move, so the pump rightly pulls it earlier and no sign is shown
        found = ten_cycles.phase_figures(*sequence(drift=20 * PS), OFFSET)
        self.assertGreater(found["lag"]["first"], 0)
        self.assertFalse(found["sign_ok"])

    def test_missing_or_swapped_move_fails(self):
        times, errors = sequence()
        lead, lag = dict(ten_cycles.PHASES)["lead"], dict(ten_cycles.PHASES)["lag"]
        still = times[:lag] + [time - 2 * OFFSET for time in times[lag:]]
        self.assertFalse(ten_cycles.phase_figures(still, errors, OFFSET)["moves_ok"])
        swapped = times[:lead] + [time + 2 * OFFSET for time in times[lead:lag]] + times[lag:]
        self.assertFalse(ten_cycles.phase_figures(swapped, errors, OFFSET)["sign_ok"])
        self.assertTrue(ten_cycles.phase_figures(times, errors, OFFSET)["moves_ok"])

    def test_residual_and_margin(self):
        # lead: 5 ps, three cycles of 3 ps drift, then the offset; lag: the lead's pull, six cycles of
        # drift and the lag's offset, so fb would have been 2 ps late there without it
        found = ten_cycles.phase_figures(*sequence(), OFFSET)
        self.assertAlmostEqual(found["lead"]["residual"] / PS, 14, places=6)
        self.assertAlmostEqual(found["lag"]["residual"] / PS, 11, places=6)
        self.assertAlmostEqual(found["margin"], 40 / 14, places=6)
        found = ten_cycles.phase_figures(*sequence(lead_pull=-40 * PS), OFFSET)
        self.assertAlmostEqual(found["lag"]["residual"] / PS, -17, places=6)
        self.assertAlmostEqual(found["margin"], 40 / 17, places=6)

    def test_moves_as_placed(self):
        # the reference placed against fb's predicted edge moves by other amounts than the offset
        times, errors = sequence()
        lead, lag = dict(ten_cycles.PHASES)["lead"], dict(ten_cycles.PHASES)["lag"]
        delays = {"zero": 0.0, "lead": -55 * PS, "lag": 35 * PS}
        placed = times[:lead] + [time - 15 * PS for time in times[lead:lag]] + [time - 5 * PS for time in times[lag:]]
        self.assertFalse(ten_cycles.phase_figures(placed, errors, OFFSET)["moves_ok"])
        self.assertTrue(ten_cycles.phase_figures(placed, errors, OFFSET, delays)["moves_ok"])
        self.assertFalse(ten_cycles.phase_figures(times, errors, OFFSET, delays)["moves_ok"])

    def test_wrong_length_fails(self):
        times, errors = sequence()
        with self.assertRaises(BenchError):
            ten_cycles.phase_figures(times, errors[:-1], OFFSET)
        with self.assertRaises(BenchError):
            ten_cycles.phase_figures([], [], OFFSET)


class Search(unittest.TestCase):
    GRID = [0.05 * index for index in range(25)]

    def table(self, gain):
        """A band whose frequency rises by gain times 1 GHz a volt and passes 1 GHz at 0.5 V."""
        return {"ring.vctrl_v": self.GRID, "ring.band3.f_hz": [1e9 * (1 + gain * (level - 0.5)) for level in self.GRID]}

    def test_table_guess_and_gain(self):
        for gain in (1.0, 2.0):
            vctrl, found = ten_cycles.table_guess(self.table(gain), 3, 1.2)
            self.assertAlmostEqual(vctrl, 0.5, places=9)
            self.assertAlmostEqual(found, gain, places=9)

    def test_missing_or_falling_band_fails(self):
        with self.assertRaises(KeyError):
            ten_cycles.table_guess(self.table(1.0), 4, 1.2)
        with self.assertRaises(BenchError):
            ten_cycles.table_guess(self.table(-1.0), 3, 1.2)

    def search(self, gain, ring_gain=0.6, start=0.518):
        """The search on a ring whose fb period falls with vctrl at ring_gain, 1.2% slow at start."""
        def ring(folder, vdd, band, vctrl, tag):
            period = ten_cycles.T_REF * (1.012 - ring_gain * (vctrl - start))
            return {"vctrl": vctrl, "fb_period": period, "fb_periods": [period], "fb_edges": []}

        corner = mock.Mock(folder="/nowhere", vdd=1.2)
        with mock.patch.object(ten_cycles, "open_loop_run", ring):
            return ten_cycles.search_vctrl(corner, 3, start, lambda: "beside", gain)

    def test_newton_step_at_the_ring_gain(self):
        best, runs, beside = self.search(gain=0.6)
        self.assertEqual(len(runs), 2)
        self.assertEqual(beside, "beside")
        self.assertAlmostEqual(best["vctrl"], 0.518 + 0.012 / 0.6, places=9)

    def test_wrong_gain_takes_a_secant_more(self):
        self.assertEqual(len(self.search(gain=1.2)[1]), 3)

    def test_no_convergence_fails(self):
        with self.assertRaises(BenchError):
            self.search(gain=1.2, ring_gain=-0.6)


class ReferenceDelays(unittest.TestCase):
    LOG = "fb_first 2.15194E-07\nref_move lead -1.41932E-10\nnoise\nref_move lag 8.52311e-11\n"

    def test_known_log(self):
        delays = ten_cycles.reference_delays(self.LOG)
        self.assertEqual(delays["zero"], 0.0)
        self.assertAlmostEqual(delays["lead"] / PS, -141.932, places=6)
        self.assertAlmostEqual(delays["lag"] / PS, 85.2311, places=6)

    def test_missing_or_garbled_fails(self):
        with self.assertRaises(BenchError):
            ten_cycles.reference_delays(self.LOG.replace("ref_move lag", "ref_move lap"))
        with self.assertRaises(BenchError):
            ten_cycles.reference_delays(self.LOG.replace("8.52311e-11", "8.52x11e-11"))
        with self.assertRaises(BenchError):
            ten_cycles.reference_delays("")


if __name__ == "__main__":
    unittest.main()
