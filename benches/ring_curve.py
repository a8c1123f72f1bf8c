"""The ring's tuning curve as the loop has it, for the ring bench and the loop bench's settling run."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, in_pairs, read_wrdata  # noqa: E402

# The controller sets the static lines at the mid tap with bypass high and closes the loop with
# bypass low. The lines then hold what they had while vctrl moves to the lock point.
HELD_START = 20e-9
HELD_WAIT = 5e-9
BYPASS_EDGE = 100e-12

# Every plan spans at least this much, so that both ramps pass W and the points of its local Kvco
# well away from their ends.
SPAN = (0.20, 1.00)

# ring bench grid, 10 mV over the span
GRID_STEP = 0.01


def held_plan(vdd, low=SPAN[0], high=SPAN[1], floor=model.RAMP_FLOOR):
    """Corner times and levels of vctrl: mid tap while bypass is high and just after it falls,
    down to the floor, up to high and down to low, with a hold at each end."""
    mid = model.TAP_MID * vdd
    times, levels = [0.0, HELD_START + HELD_WAIT], [mid, mid]
    for level in (max(floor, low), high, low):
        times.append(times[-1] + abs(level - levels[-1]) / model.RAMP_RATE)
        levels.append(level)
        times.append(times[-1] + model.RAMP_HOLD)
        levels.append(level)
    return times, levels


def held_band(corner, band, grid, tag="", tmax=model.TABLE_STEP):
    """One band's curve on the grid and its lag, measured as the loop runs the ring."""
    if grid[0] < -1e-9 or grid[-1] > corner.vdd + 1e-9:
        raise BenchError(f"the grid runs from {grid[0]:.3f} to {grid[-1]:.3f} V, outside 0 to vdd")
    plan = held_plan(corner.vdd, min(grid[0], SPAN[0]), max(grid[-1], SPAN[1]))
    stop = plan[0][-1]
    fall = HELD_START
    bypass = [(0.0, corner.vdd), (fall, corner.vdd), (fall + BYPASS_EDGE, 0.0), (stop, 0.0)]
    name = f"{tag}held_band{band}"
    saves = ["v(ring_out)", "v(vctrl)"]
    spice.ngspice(corner.folder, name, model.ring_deck(corner, name, band, list(zip(*plan)), stop, tmax, saves, bypass=bypass))
    data = read_wrdata(corner.folder / f"{name}.txt", saves)
    edges = model.crossings(data["time"], data["v(ring_out)"], corner.vdd / 2)
    try:
        return model.ramp_curve(edges, data["time"], data["v(vctrl)"], plan, grid)
    except BenchError as error:
        raise BenchError(f"held curve, band {band}: {error}") from None


def loop_curve(corner, band, grid):
    """The ring's frequency in Hz at each vctrl of grid in one band, at the corner, with the static
    lines held as the loop holds them. Corner is a model.Corner whose folder holds .spiceinit."""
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


def fine_grid(step=GRID_STEP, span=SPAN):
    """Steps of 10 mV over the span."""
    return [step * index for index in range(round(span[0] / step), round(span[1] / step) + 1)]
