#!/usr/bin/env python3
"""BOWRA ring bench: tuning in every band as the loop holds the static lines, start-up and bypass step."""

import resource
import sys
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model  # noqa: E402
import ring_curve  # noqa: E402
import spice  # noqa: E402
from spice import BenchError, read_wrdata  # noqa: E402

# control window, and preset taps at 1.2 V (the taps scale with vdd)
W_LOW, W_HIGH = 0.35, 0.80
TAP_LOW, TAP_MID, TAP_HIGH = 0.40, 0.575, 0.75
REACH_MARGIN_PCT = 3
KVCO_SPAN = (0.02, 0.03)

# start-up in band 0 at the mid tap: pd falls with bypass high, bypass falls later
PD_FALL = 5e-9
BYPASS_FALL = 370e-9
STARTUP_STOP = 400e-9
STARTUP_WINDOWS = ((205e-9, 225e-9), (335e-9, 365e-9), (372e-9, 400e-9))
STARTUP_MIN_EDGES = 5

# at most two simulations at once, beside the rest of sign-off
SIMULATIONS = 2


def at(grid, curve, level):
    return model.interpolate(level, grid, curve)


def local_kvco(grid, curve, level):
    """Central difference over 50 mV: the mean of the 40 and 60 mV differences around level."""
    inner, outer = KVCO_SPAN
    return (at(grid, curve, level + inner) + at(grid, curve, level + outer)
            - at(grid, curve, level - inner) - at(grid, curve, level - outer)) / (2 * (inner + outer))


def tuning_figures(table, grid, vdd):
    """Range, overlap, gain and linearity figures from every band's curve (Hz) on a 10 mV grid.
    Band 0 is the fastest and band 15 the slowest."""
    bands = sorted(table)
    if bands != list(range(len(bands))) or len(bands) < 2:
        raise BenchError(f"the table holds bands {bands}, not 0 to {len(bands) - 1}")
    scale = vdd / 1.2
    w_levels = [W_LOW + 0.01 * index for index in range(round((W_HIGH - W_LOW) / 0.01) + 1)]
    figures = {"overlap_min_pct": 1e3, "neighbour_margin_min_pct": 1e3, "kvco_dev_max_pct": 0.0,
               "kvco_trim_dev_max_pct": 0.0, "kvco_over_f_min": 1e3, "kvco_over_f_max": 0.0}
    mids = {}
    for band in bands:
        curve = table[band]
        f_mid = mids[band] = at(grid, curve, TAP_MID * scale)
        kvco_mean = (at(grid, curve, W_HIGH) - at(grid, curve, W_LOW)) / (W_HIGH - W_LOW)
        kvco_trim = (at(grid, curve, TAP_HIGH * scale) - at(grid, curve, TAP_LOW * scale)) / ((TAP_HIGH - TAP_LOW) * scale)
        local = [local_kvco(grid, curve, level) for level in w_levels]
        figures["kvco_dev_max_pct"] = max(figures["kvco_dev_max_pct"], 100 * max(abs(k / kvco_mean - 1) for k in local))
        figures["kvco_trim_dev_max_pct"] = max(figures["kvco_trim_dev_max_pct"], 100 * max(abs(k / kvco_trim - 1) for k in local))
        figures["kvco_over_f_min"] = min(figures["kvco_over_f_min"], kvco_mean / f_mid)
        figures["kvco_over_f_max"] = max(figures["kvco_over_f_max"], kvco_mean / f_mid)

    # Each pair is a band and the next, slower one. Overlap is how far the slower band at the top
    # of W reaches past the faster one at the bottom. Each must reach 3% past the other's mid tap.
    for band in bands[:-1]:
        faster, slower = table[band], table[band + 1]
        slower_mid = at(grid, slower, TAP_MID * scale)
        overlap = 100 * (at(grid, slower, W_HIGH) / at(grid, faster, W_LOW) - 1)
        reach_up = 100 * (at(grid, slower, W_HIGH) / mids[band] - 1) - REACH_MARGIN_PCT
        reach_down = 100 * (1 - at(grid, faster, W_LOW) / slower_mid) - REACH_MARGIN_PCT
        figures["overlap_min_pct"] = min(figures["overlap_min_pct"], overlap)
        figures["neighbour_margin_min_pct"] = min(figures["neighbour_margin_min_pct"], reach_up, reach_down)

    figures["f_low_ghz"] = at(grid, table[bands[-1]], W_LOW) / 1e9
    figures["f_high_ghz"] = at(grid, table[0], W_HIGH) / 1e9
    figures["f_band0_mid_ghz"] = mids[0] / 1e9
    figures["f_band15_mid_ghz"] = mids[bands[-1]] / 1e9
    return figures


def table_errors(held, grid, table, table_grid, vdd):
    """The model's table against the held curves, in percent of the held curve, worst band: at the
    mid tap, and at the table's own points in W (mid tap included)."""
    if sorted(held) != sorted(table):
        raise BenchError(f"the model's table holds bands {sorted(table)}, the ring bench {sorted(held)}")
    mid = model.TAP_MID * vdd
    levels = [mid] + [level for level in table_grid if W_LOW - 1e-9 <= level <= W_HIGH + 1e-9]
    mid_error, w_error = 0.0, 0.0
    for band in held:
        errors = [100 * (at(table_grid, table[band], level) / at(grid, held[band], level) - 1) for level in levels]
        mid_error = max(mid_error, abs(errors[0]))
        w_error = max(w_error, max(abs(error) for error in errors))
    return mid_error, w_error


def window_frequency(edges, low, high):
    inside = [edge for edge in edges if low < edge < high]
    if len(inside) < STARTUP_MIN_EDGES:
        raise BenchError(f"{len(inside)} ring edges between {low * 1e9:.0f} and {high * 1e9:.0f} ns")
    return (len(inside) - 1) / (inside[-1] - inside[0])


def startup_figures(edges):
    """Frequency 20 reference cycles after pd falls and just after bypass falls, against the
    settled frequency before bypass falls."""
    early, settled, after = (window_frequency(edges, *window) for window in STARTUP_WINDOWS)
    return {"startup_error_pct": 100 * abs(early / settled - 1), "bypass_step_pct": 100 * (after / settled - 1)}


def startup_run(corner):
    vdd, vmid = corner.vdd, model.TAP_MID * corner.vdd
    pd = [(0.0, vdd), (PD_FALL, vdd), (PD_FALL + ring_curve.BYPASS_EDGE, 0.0), (STARTUP_STOP, 0.0)]
    bypass = [(0.0, vdd), (BYPASS_FALL, vdd), (BYPASS_FALL + ring_curve.BYPASS_EDGE, 0.0), (STARTUP_STOP, 0.0)]
    saves = ["v(ring_out)"]
    deck = model.ring_deck(corner, "startup", 0, [(0.0, vmid), (STARTUP_STOP, vmid)], STARTUP_STOP, model.TABLE_STEP,
                           saves, bypass=bypass, pd=pd)
    spice.ngspice(corner.folder, "startup", deck)
    return startup_read(corner.folder / "startup.txt", vdd)


def startup_read(path, vdd):
    data = read_wrdata(path, ["v(ring_out)"])
    return startup_figures(model.crossings(data["time"], data["v(ring_out)"], vdd / 2))


def at_own_temperature(corner, limits=spice.ROOT / "signoff" / "bowra.limits.toml"):
    """Whether the run is at its corner's own temperature, where the table rows are judged. The
    rows that follow temperature are judged at -40 and 125 C within each corner as well."""
    try:
        corners = {entry["name"]: entry for entry in tomllib.loads(Path(limits).read_text())["corner"]}
        return abs(float(corners[corner.name]["temp"]) - corner.temp_c) < 1e-6
    except (OSError, KeyError, TypeError, ValueError, tomllib.TOMLDecodeError) as error:
        raise BenchError(f"no temperature for corner {corner.name} in {limits}: {error!r}") from None


def write_tuning(path, grid, table):
    lines = ["band vctrl_v f_ghz"]
    for band, curve in table.items():
        lines += [f"{band} {level:.4f} {frequency / 1e9:.6f}" for level, frequency in zip(grid, curve)]
    Path(path).write_text("\n".join(lines) + "\n")


def main():
    spice.LIMIT = spice.Slots(SIMULATIONS)
    corner = model.Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(corner.folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    grid = ring_curve.fine_grid()
    # The model's table is compared over the held span only, and only at the corner's own
    # temperature, where the model bench measures it. At fast and 125 C the slow bands run under
    # 0.15 GHz at 0 V, so the table's hold at 0 V can end before a whole period.
    table_grid = [level for level in model.table_grid(corner.vdd) if grid[0] - 1e-9 <= level <= grid[-1] + 1e-9]
    compare = at_own_temperature(corner)
    held, table, startup = spice.in_pairs([
        lambda: ring_curve.held_table(corner, grid),
        lambda: model.ring_table(corner, table_grid) if compare else None,
        lambda: startup_run(corner),
    ], workers=3)
    curves = {band: curve for band, (curve, _) in held.items()}

    figures = tuning_figures(curves, grid, corner.vdd)
    figures["lag_ns"] = max(lag for _, lag in held.values()) * 1e9
    figures.update(startup)
    write_tuning(corner.folder / "ring_tuning.txt", grid, curves)
    if compare:
        figures["table_mid_error_pct"], figures["table_w_error_pct"] = table_errors(curves, grid, table, table_grid,
                                                                                    corner.vdd)
        write_tuning(corner.folder / "model_table.txt", table_grid, table)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"ring bench: {error}", file=sys.stderr)
        sys.exit(1)
