"""The ring's tuning curve as the loop has it, for the ring bench and the loop bench's settling run."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
from spice import BenchError, in_pairs, ngspice, read_wrdata  # noqa: E402

# The controller sets the static lines at the mid tap with bypass high and closes the loop with
# bypass low. The lines then hold what they had while vctrl moves to the lock point.
HELD_START = 30e-9
HELD_WAIT = 10e-9
BYPASS_EDGE = 100e-12

# The up ramp starts at 0.32 V. From below the V-to-I's turn-on its gate node takes tens of ns
# to slew back, which reads as a false Kvco bump low in W. Below 0.32 V only the down ramp counts,
# moved by the lag that the two ramps show over W.
UP_FROM = 0.32
W = (0.35, 0.80)
W_STEP = 0.01
LAG_PASSES = 2

# ring bench grid, 10 mV from 0 to vdd
GRID_STEP = 0.01


def held_plan(vdd, floor=UP_FROM):
    """Corner times and levels of vctrl: mid tap while bypass is high and just after it falls,
    down to the floor, up to vdd and down to 0, with a hold at each end."""
    mid = model.TAP_MID * vdd
    times, levels = [0.0, HELD_START + HELD_WAIT], [mid, mid]
    for level in (floor, vdd, 0.0):
        times.append(times[-1] + abs(level - levels[-1]) / model.RAMP_RATE)
        levels.append(level)
        times.append(times[-1] + model.RAMP_HOLD)
        levels.append(level)
    return times, levels


def ramp_points(edges, time, vctrl, windows):
    """(vctrl, frequency) of every ring period whose midpoint lies in one of the windows, by vctrl."""
    points = []
    for first, second in zip(edges, edges[1:]):
        middle = (first + second) / 2
        if any(low <= middle <= high for low, high in windows):
            points.append((model.interpolate(middle, time, vctrl), 1 / (second - first)))
    if len(points) < model.MIN_RAMP_PERIODS:
        raise BenchError(f"{len(points)} ring periods on a ramp, at least {model.MIN_RAMP_PERIODS} are needed")
    points.sort()
    return [level for level, _ in points], [frequency for _, frequency in points]


def on_levels(levels, frequencies, at):
    """The ramp's frequency at each level of at, which must lie within the ramp's span."""
    if at[0] < levels[0] - 2e-3 or at[-1] > levels[-1] + 2e-3:
        raise BenchError(f"the ramp covers {levels[0]:.3f} to {levels[-1]:.3f} V, not {at[0]:.3f} to {at[-1]:.3f} V")
    return [model.interpolate(min(max(level, levels[0]), levels[-1]), levels, frequencies) for level in at]


def lagged(time, wave, tau):
    """wave through a first-order lag of tau, starting settled."""
    result = [wave[0]]
    for index in range(1, len(time)):
        share = 1 - math.exp(-(time[index] - time[index - 1]) / tau) if tau > 0 else 1.0
        middle = (wave[index] + wave[index - 1]) / 2
        result.append(result[-1] + (middle - result[-1]) * share)
    return result


def ramp_lag(up, down):
    """Lag from the two ramps over W: their mean Kvco and their difference, which is 2 rate tau Kvco."""
    levels = [W[0] + W_STEP * index for index in range(round((W[1] - W[0]) / W_STEP) + 1)]
    rising = on_levels(*up, levels)
    falling = on_levels(*down, levels)
    kvco = ((rising[-1] + falling[-1]) - (rising[0] + falling[0])) / 2 / (W[1] - W[0])
    if kvco <= 0:
        raise BenchError(f"the ring's mean Kvco over W is {kvco / 1e9:.3f} GHz/V")
    return sum(f - r for r, f in zip(rising, falling)) / len(levels) / (2 * kvco * model.RAMP_RATE)


def held_curve(edges, time, vctrl, plan, grid, settle=model.RAMP_SETTLE, passes=LAG_PASSES):
    """The ring's static curve on the grid and its control lag, from one held plan's edges.

    A lag tau moves the up ramp's curve by -rate tau in vctrl and the down ramp's by +rate tau. The
    two ramps give tau, and each period is then placed at vctrl through that lag, so the start of the
    up ramp and the part below it, which only the down ramp covers, read right too. The mean of the
    two ramps takes out what is left."""
    times = plan[0][-6:]
    floor_start, top_start, top_end, bottom_start, end = times[0], times[2], times[3], times[4], times[5]
    up_windows = [(floor_start + settle, top_start), (top_start + settle, top_end)]
    down_windows = [(top_start + settle, bottom_start), (bottom_start + settle, end)]
    tau, seen = 0.0, vctrl
    for _ in range(passes):
        up = ramp_points(edges, time, seen, up_windows)
        down = ramp_points(edges, time, seen, down_windows)
        tau += ramp_lag(up, down)
        if not 0 <= tau < settle:
            raise BenchError(f"the ramps give a lag of {tau * 1e9:.3f} ns")
        seen = lagged(time, vctrl, tau)
    up = ramp_points(edges, time, seen, up_windows)
    down = ramp_points(edges, time, seen, down_windows)

    curve = []
    for level in grid:
        falling = on_levels(*down, [level])[0]
        if level >= up[0][0] - 1e-9:
            curve.append((on_levels(*up, [level])[0] + falling) / 2)
        else:
            curve.append(falling)
    return curve, tau


def held_band(corner, band, grid, tag="", tmax=model.TABLE_STEP):
    """One band's curve on the grid and its lag, measured as the loop runs the ring."""
    if grid[0] < -1e-9 or grid[-1] > corner.vdd + 1e-9:
        raise BenchError(f"the grid runs from {grid[0]:.3f} to {grid[-1]:.3f} V, outside 0 to vdd")
    plan = held_plan(corner.vdd)
    stop = plan[0][-1]
    fall = HELD_START
    bypass = [(0.0, corner.vdd), (fall, corner.vdd), (fall + BYPASS_EDGE, 0.0), (stop, 0.0)]
    name = f"{tag}held_band{band}"
    saves = ["v(ring_out)", "v(vctrl)"]
    ngspice(corner.folder, name, model.ring_deck(corner, name, band, list(zip(*plan)), stop, tmax, saves, bypass=bypass))
    data = read_wrdata(corner.folder / f"{name}.txt", saves)
    edges = model.crossings(data["time"], data["v(ring_out)"], corner.vdd / 2)
    try:
        return held_curve(edges, data["time"], data["v(vctrl)"], plan, grid)
    except BenchError as error:
        raise BenchError(f"held curve, band {band}: {error}") from None


def loop_curve(corner, band, grid):
    """The ring's frequency in Hz at each vctrl of grid in one band, at the corner, with the static
    lines held as the loop holds them. Corner is model.Corner; its folder must hold .spiceinit."""
    return held_band(corner, band, grid, tag="loop_")[0]


def held_table(corner, grid, bands=range(model.BANDS), chains=2):
    """Every band's curve and lag, in chains of every second band, each chain getting slower, so
    that the band before sets the time step."""
    def chain(members):
        results, tmax = {}, model.TABLE_STEP
        for band in members:
            results[band] = held_band(corner, band, grid, tmax=tmax)
            tmax = max(model.TABLE_STEP, 1 / (model.TABLE_STEPS_PER_CYCLE * max(results[band][0])))
        return results

    bands = list(bands)
    table = {}
    for results in in_pairs([lambda start=start: chain(bands[start::chains]) for start in range(chains)], workers=chains):
        table.update(results)
    return {band: table[band] for band in bands}


def fine_grid(vdd, step=GRID_STEP):
    """Steps of 10 mV from 0, the last point moved to vdd."""
    grid = [step * index for index in range(int(vdd / step + 0.5) + 1)]
    grid[-1] = vdd
    return grid
