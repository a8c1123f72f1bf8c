#!/usr/bin/env python3
"""BOWRA model bench: every block measured at the corner, then the loop model's figures."""

import bisect
import importlib.util
import math
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from spice import BenchError, bits, deck_head, env, in_pairs, read_wrdata  # noqa: E402
from pfd_cp import inner_nets  # noqa: E402

ngspice = spice.ngspice

ROOT = spice.ROOT
DECKS = ROOT / "benches" / "model"
MODEL = ROOT / "build" / "cmake" / "model" / "bowra-model"
BOLTZMANN = 1.380649e-23

F_REF = 100e6
BANDS = 16
CODES = 8
RATIOS = range(6, 11)

# mid tap, ratiometric to vdd, and the pump window with some margin
TAP_MID = 0.575 / 1.2
PUMP_WINDOW = (0.25, 0.90)

# ring table: vctrl ramped up and down in every band
TABLE_POINTS = 25
TABLE_STEP = 15e-12
TABLE_STEPS_PER_CYCLE = 40
RAMP_RATE = 25e-3 / 1e-9
RAMP_HOLD = 13e-9
RAMP_START = 30e-9
RAMP_SETTLE = 4e-9
MIN_RAMP_PERIODS = 12
LAG_PASSES = 2

# The up ramp starts at 0.32 V. From below the V-to-I's turn-on its gate node takes tens of ns to
# slew back, which read the bottom of W 10% slow with a local Kvco 2.5 times the band's mean at
# 0.40 V. Below 0.32 V only the down ramp counts, each period placed through the lag.
RAMP_FLOOR = 0.32
LAG_W = (0.35, 0.80)
LAG_W_STEP = 0.01

# control lag: a vctrl step up and back down at the lock point
LAG_STEP = 0.05
# The lag decks ramp the supply from zero, so their operating point is trivial, and step once the
# bias and the ring have settled with bypass high. 150 ns after the ramp began, the lag reads within
# 2.1% and the divider delay within 1.3 ps of a 300 ns start, at 30% less CPU.
STEP_RAMP = 50e-9
STEP_START = 150e-9
LAG_BEFORE = 32e-9
LAG_HOLD = 20e-9
LAG_SETTLED = 12e-9
LAG_SETTLE = 24e-9
BYPASS_TIME = 20e-9
STEPS_PER_CYCLE = 60

# pump: pulses through the PFD with the output held
PUMP_POINTS = 12
PUMP_ENABLE_AT = 0.5e-9
PUMP_CLOCK_HIGH = 1e-9
PUMP_UP_AT = 2e-9
PUMP_DN_AT = 6e-9
PUMP_PULSE = 2e-9
PUMP_STOP = PUMP_DN_AT + PUMP_PULSE
# Each level's run steps at most 100 ps with KLU. Against 20 ps and the sparse solver it reads every
# current at tt within 0.05%, at about 40% less CPU. Plain trapezoidal steps of 100 ps ring in the
# current after the enable edge and read the 5 pA leak as -7 pA, so xmu 0.4 damps them.
PUMP_STEP = 100e-12
# The PFD's clock buffer, flip-flop and switch drivers start the current about 0.33 ns after the
# clock edge, so each read begins 1.1 ns after it and ends 0.4 ns before the next edge's reset.
PUMP_READ = (1.1e-9, 1.9e-9)
PUMP_LEAK_READ = (1.0e-9, 1.9e-9)

# pump trim: one long up pulse, then the dump node's way back
TRIM_STOP = 60e-9
TRIM_STEP = 20e-12
TRIM_FIT_FROM = 1e-9
TRIM_LAGS = [0.05e-9 * 1.1 ** index for index in range(64)]
TRIM_FIT_LIMIT = 0.03

# preset release at the close: vctrl before it and once R has shared the charge
RELEASE_AT = 5e-9
RELEASE_BEFORE = (3e-9, 4.5e-9)
RELEASE_AFTER = (RELEASE_AT + 30e-9, RELEASE_AT + 40e-9)
RELEASE_STEP = 20e-12
RELEASE_EDGE = 60e-12
RELEASE_PINS = ("en", "sel0", "bypass")
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# PFD widths, with fb skewed against ref by a different amount in each cycle
PFD_SKEWS = (0.0, 20e-12, -20e-12, 50e-12, -50e-12, 100e-12, -100e-12, 250e-12, -250e-12, 500e-12, -500e-12)
PFD_WIDTH_STEP = 5e-12

# pwin window and fbdiv speed, by bisection
PWIN_STEPS = 8
PWIN_LIMIT = 1.6e-9
DIVIDER_RANGE = (1.5e9, 5.0e9)
# Five halvings leave a bracket 3.8% wide. Only divider_headroom reads the result, and it reads
# 1.67 to 2.04 against its limit of 1.1, so a sixth run of about 25 s buys nothing.
DIVIDER_STEPS = 5
DIVIDER_RESET = 3.3

# noise
NOISE_GRID = "dec 10 1e3 1e8 1"
NOISE_FIT = (1e3, 3e7)

# figures the model must print, the locked rows' own
MODEL_FIGURES = ("jitter_ps", "bandwidth_min_mhz", "bandwidth_max_mhz", "phase_margin_min_deg",
                 "lock_time_us", "divider_headroom")


# edges and frequency

def crossings(time, wave, level, direction=+1):
    """Interpolated times where wave crosses level, rising (+1), falling (-1) or both (0)."""
    found = []
    for index in range(len(time) - 1):
        below, after = wave[index] < level, wave[index + 1] < level
        if below == after:
            continue
        rising = below and not after
        if direction > 0 and not rising or direction < 0 and rising:
            continue
        t0, t1, v0, v1 = time[index], time[index + 1], wave[index], wave[index + 1]
        found.append(t0 + (level - v0) * (t1 - t0) / (v1 - v0))
    return found


def line_fit(times):
    """Least-squares line through edge k at times[k]: returns (frequency, time of edge 0)."""
    count = len(times)
    if count < 3:
        raise BenchError(f"a line through {count} edges")
    cycles = list(range(count))
    mean_k = sum(cycles) / count
    mean_t = sum(times) / count
    slope = sum((k - mean_k) * (t - mean_t) for k, t in zip(cycles, times)) / sum((k - mean_k) ** 2 for k in cycles)
    return 1 / slope, mean_t - slope * mean_k


def lag_fit(edges, step_time, before, after):
    """First-order time constant from vctrl to frequency, from the rising edges around one step.

    An instant step would go on from the phase at the step at the new frequency. A lag tau
    leaves the settled edges (f1 - f0) tau cycles behind that, whichever way the step goes."""
    early = [index for index, edge in enumerate(edges) if before[0] <= edge <= before[1]]
    late = [index for index, edge in enumerate(edges) if after[0] <= edge <= after[1]]
    if not early or not late or edges[early[-1]] >= step_time or edges[late[0]] <= step_time:
        raise BenchError("the lag fit needs edges on both sides of the step")
    f0, origin0 = line_fit([edges[index] for index in early])
    f1, _ = line_fit([edges[index] for index in late])
    if abs(f1 / f0 - 1) < 1e-3:
        raise BenchError(f"the step moved the ring by {100 * (f1 / f0 - 1):.3f}%, too little for a lag fit")

    # phases in cycles from the first early edge
    phase_at_step = (step_time - origin0) * f0
    deficits = [phase_at_step + f1 * (edges[index] - step_time) - (index - early[0]) for index in late]
    tau = sum(deficits) / len(deficits) / (f1 - f0)
    if not math.isfinite(tau) or tau < 0 or tau > (after[0] - step_time) / 3:
        raise BenchError(f"the lag fit gives {tau * 1e9:.3f} ns, outside what its windows can resolve")
    return tau


# runs

class Corner:
    def __init__(self, folder, vdd, temp_c, name):
        self.folder, self.vdd, self.temp_c, self.name = Path(folder), vdd, temp_c, name

    @classmethod
    def from_env(cls):
        return cls(env("SIGNOFF_DIR"), float(env("SIGNOFF_VDD")), float(env("SIGNOFF_TEMP")), env("SIGNOFF_CORNER"))


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.6f}" for time, value in points) + ")"


def ring_deck(corner, title, band, vctrl_points, tstop, tmax, saves, ratio=10, body="ring.sp", start=0.0,
              bypass=None, pd=None):
    """A ring deck. ring.sp takes its bypass and pd waveforms from here (held high and low when not
    given); ring_loaded.sp drives its own."""
    params = dict(zip(("band3", "band2", "band1", "band0"), bits(band, 4)))
    params.update(zip(("n3", "n2", "n1", "n0"), bits(ratio, 4)))
    params["t_bypass"] = start + BYPASS_TIME
    params["t_ramp"] = STEP_RAMP
    lines = [f".param {name}={value}" for name, value in params.items()]
    lines.append(f"vctl ctl 0 {pwl(vctrl_points)}")
    if body == "ring.sp":
        lines.append(f"vbypass bypass_drive 0 {pwl(bypass or [(0.0, corner.vdd), (tstop, corner.vdd)])}")
        lines.append(f"vpd pd_drive 0 {pwl(pd or [(0.0, 0.0), (tstop, 0.0)])}")
    control = [
        ".control",
        "option method=trap",
        "option klu",
        f"save {' '.join(saves)}",
        f"tran {tmax:.4g} {tstop:.6e} 0 {tmax:.4g}",
        f"wrdata {title}.txt {' '.join(saves)}",
        ".endc",
        ".end",
    ]
    return deck_head(f"ring {title}", corner.vdd) + "\n".join(lines) + "\n" + (DECKS / body).read_text() + "\n".join(control) + "\n"


def table_grid(vdd, points=TABLE_POINTS):
    return [vdd * index / (points - 1) for index in range(points)]


def ramp_plan(vdd, floor=RAMP_FLOOR):
    """Hold at the floor while the ring starts, ramp up, hold at vdd, ramp down, hold at 0: the
    corner times of the vctrl source."""
    times = [0.0, RAMP_START]
    times += [times[-1] + (vdd - floor) / RAMP_RATE, times[-1] + (vdd - floor) / RAMP_RATE + RAMP_HOLD]
    times += [times[-1] + vdd / RAMP_RATE, times[-1] + vdd / RAMP_RATE + RAMP_HOLD]
    levels = [floor, floor, vdd, vdd, 0.0, 0.0]
    return times, levels


def interpolate(x, xp, fp):
    """Linear interpolation on ascending xp, refusing points outside it."""
    if x < xp[0] - 1e-9 or x > xp[-1] + 1e-9:
        raise BenchError(f"{x:.4g} lies outside {xp[0]:.4g} to {xp[-1]:.4g}")
    index = min(max(bisect.bisect_left(xp, x), 1), len(xp) - 1)
    span = xp[index] - xp[index - 1]
    share = (x - xp[index - 1]) / span if span > 0 else 1.0
    return fp[index - 1] + share * (fp[index] - fp[index - 1])


def lagged(time, wave, tau):
    """wave through a first-order lag of tau, starting settled."""
    result = [wave[0]]
    for index in range(1, len(time)):
        share = 1 - math.exp(-(time[index] - time[index - 1]) / tau) if tau > 0 else 1.0
        middle = (wave[index] + wave[index - 1]) / 2
        result.append(result[-1] + (middle - result[-1]) * share)
    return result


def ramp_points(edges, time, vctrl, windows):
    """(vctrl, frequency) of every ring period whose midpoint lies in one of the windows, by vctrl."""
    points = []
    for first, second in zip(edges, edges[1:]):
        middle = (first + second) / 2
        if any(low <= middle <= high for low, high in windows):
            points.append((interpolate(middle, time, vctrl), 1 / (second - first)))
    if len(points) < MIN_RAMP_PERIODS:
        raise BenchError(f"{len(points)} ring periods on a ramp, at least {MIN_RAMP_PERIODS} are needed")
    points.sort()
    return [level for level, _ in points], [frequency for _, frequency in points]


def on_levels(levels, frequencies, at):
    """The ramp's frequency at each level of at, which must lie within the ramp's span."""
    if at[0] < levels[0] - 2e-3 or at[-1] > levels[-1] + 2e-3:
        raise BenchError(f"the ramp covers {levels[0]:.3f} to {levels[-1]:.3f} V, not {at[0]:.3f} to {at[-1]:.3f} V")
    return [interpolate(min(max(level, levels[0]), levels[-1]), levels, frequencies) for level in at]


def ramp_lag(up, down):
    """Lag from the two ramps over W: their mean Kvco and their difference, which is 2 rate tau Kvco."""
    levels = [LAG_W[0] + LAG_W_STEP * index for index in range(round((LAG_W[1] - LAG_W[0]) / LAG_W_STEP) + 1)]
    rising = on_levels(*up, levels)
    falling = on_levels(*down, levels)
    kvco = ((rising[-1] + falling[-1]) - (rising[0] + falling[0])) / 2 / (LAG_W[1] - LAG_W[0])
    if kvco <= 0:
        raise BenchError(f"the ring's mean Kvco over W is {kvco / 1e9:.3f} GHz/V")
    return sum(f - r for r, f in zip(rising, falling)) / len(levels) / (2 * kvco * RAMP_RATE)


def ramp_curve(edges, time, vctrl, plan, grid, settle=RAMP_SETTLE, passes=LAG_PASSES):
    """The ring's static curve on the grid and its control lag, from the rising edges of a plan that
    ends in a hold at the floor, a ramp up, a hold at the top, a ramp down and a hold at the bottom.

    A lag tau moves the up ramp's curve by -rate tau in vctrl and the down ramp's by +rate tau. The
    two ramps give tau, and each period is then placed at vctrl seen through that lag, so the start
    of the up ramp and the part below it, which only the down ramp covers, read right too. The mean
    of the two ramps takes out what is left. Periods within settle of the start of a hold are
    dropped, because the ring is still following the ramp there."""
    times = plan[0][-6:]
    floor_start, top_start, top_end, bottom_start, end = times[1] - RAMP_HOLD, times[2], times[3], times[4], times[5]
    up_windows = [(floor_start + settle, top_start), (top_start + settle, top_end)]
    down_windows = [(top_start + settle, bottom_start), (bottom_start + settle, end)]
    tau, seen = 0.0, vctrl
    for _ in range(passes):
        tau += ramp_lag(ramp_points(edges, time, seen, up_windows), ramp_points(edges, time, seen, down_windows))
        if not 0 <= tau < settle:
            raise BenchError(f"the ramps give a lag of {tau * 1e9:.3f} ns")
        seen = lagged(time, vctrl, tau)
    up = ramp_points(edges, time, seen, up_windows)
    down = ramp_points(edges, time, seen, down_windows)

    curve = []
    for level in grid:
        falling = on_levels(*down, [level])[0]
        curve.append((on_levels(*up, [level])[0] + falling) / 2 if level >= up[0][0] - 1e-9 else falling)
    return curve, tau


def ramp_table(edges, time, vctrl, plan, grid, settle=RAMP_SETTLE):
    """Ring frequency on the grid from the rising edges of one ramp plan."""
    return ramp_curve(edges, time, vctrl, plan, grid, settle)[0]


def ring_table_band(corner, band, grid, tag="", tmax=TABLE_STEP):
    """One band's curve on the grid, and its frequency at vdd, the top of the ramp."""
    plan = ramp_plan(corner.vdd)
    name = f"{tag}table_band{band}"
    saves = ["v(ring_out)", "v(vctrl)"]
    ngspice(corner.folder, name, ring_deck(corner, name, band, list(zip(*plan)), plan[0][-1], tmax, saves))
    data = read_wrdata(corner.folder / f"{name}.txt", saves)
    edges = crossings(data["time"], data["v(ring_out)"], corner.vdd / 2)
    try:
        curve = ramp_table(edges, data["time"], data["v(vctrl)"], plan, [*grid, corner.vdd])
    except BenchError as error:
        raise BenchError(f"ring table, band {band}: {error}") from None
    return curve[:-1], curve[-1]


def ring_table(corner, grid, bands=range(BANDS), chains=4):
    """Every band's curve, in chains of every fourth band, side by side. Each band is slower than
    the one before it in its chain, so that band's top frequency sets the time step. The step
    follows the top of the ramp, not of the grid, so every grid runs the same decks."""
    def chain(members):
        curves, tmax = {}, TABLE_STEP
        for band in members:
            curves[band], top = ring_table_band(corner, band, grid, tmax=tmax)
            tmax = max(TABLE_STEP, 1 / (TABLE_STEPS_PER_CYCLE * top))
        return curves

    bands = list(bands)
    table = {}
    for curves in in_pairs([lambda start=start: chain(bands[start::chains]) for start in range(chains)],
                           workers=chains):
        table.update(curves)
    return {band: table[band] for band in bands}


def lock_point(table, grid, vdd, target):
    """Band and vctrl where the ring runs at target, with the band the controller's search keeps:
    the slowest band that still reaches target at the mid tap, else band 0."""
    mid = TAP_MID * vdd
    reaching = [band for band, curve in table.items() if interpolate(mid, grid, curve) >= target]
    band = max(reaching, default=min(table))
    curve = table[band]
    for index in range(1, len(grid)):
        low, high = curve[index - 1], curve[index]
        if low <= target <= high and high > low:
            return band, grid[index - 1] + (target - low) / (high - low) * (grid[index] - grid[index - 1])
    raise BenchError(f"band {band} never runs at {target / 1e9:.3f} GHz between 0 and {vdd:.2f} V")


def ring_step_run(corner, band, ratio, vlock, tag=""):
    """The ring at its lock point, driving the real dividers: a vctrl step up and back for the lag,
    and fb against the ring's edges for the divider delay."""
    f_guess = ratio * F_REF
    up = vlock + LAG_STEP / 2
    down = vlock - LAG_STEP / 2
    first_step, second_step = STEP_START + LAG_BEFORE, STEP_START + LAG_BEFORE + LAG_HOLD
    tstop = second_step + LAG_HOLD
    points = [(0.0, down), (first_step, down), (first_step + 0.1e-9, up), (second_step, up),
              (second_step + 0.1e-9, down), (tstop, down)]
    name = f"{tag}step_n{ratio}"
    saves = ["v(ring_out)", "v(vctrl)", "v(fb)"]
    tmax = 1 / (f_guess * STEPS_PER_CYCLE)
    ngspice(corner.folder, name, ring_deck(corner, name, band, points, tstop, tmax, saves, ratio, "ring_loaded.sp",
                                           start=STEP_START))
    data = read_wrdata(corner.folder / f"{name}.txt", saves)
    middle = corner.vdd / 2
    edges = crossings(data["time"], data["v(ring_out)"], middle)
    step_up = crossings(data["time"], data["v(vctrl)"], vlock, +1)
    step_down = crossings(data["time"], data["v(vctrl)"], vlock, -1)
    if len(step_up) != 1 or len(step_down) != 1:
        raise BenchError(f"{name}: vctrl crossed its lock level {len(step_up)} and {len(step_down)} times")
    lags = [
        lag_fit(edges, step_up[0], (STEP_START + LAG_SETTLE, step_up[0] - 0.3e-9),
                (step_up[0] + LAG_SETTLED, second_step - 0.3e-9)),
        lag_fit(edges, step_down[0], (step_up[0] + LAG_SETTLED, second_step - 0.3e-9),
                (step_down[0] + LAG_SETTLED, tstop - 0.3e-9)),
    ]
    fb_edges = [edge for edge in crossings(data["time"], data["v(fb)"], middle) if edge > STEP_START + LAG_SETTLE]
    delay = divider_delay(edges, fb_edges)
    return lags, delay


def divider_delay(clock_edges, fb_edges, spread_limit=20e-12):
    """Mean time from each fb edge's preceding clock edge to the fb edge."""
    delays = []
    for fb_edge in fb_edges:
        index = bisect.bisect_left(clock_edges, fb_edge) - 1
        if index < 0:
            continue
        delays.append(fb_edge - clock_edges[index])
    if len(delays) < 3:
        raise BenchError(f"{len(delays)} fb edges with a clock edge ahead of them, at least 3 are needed")
    if max(delays) - min(delays) > spread_limit:
        raise BenchError(f"the divider delay spreads from {min(delays) * 1e12:.1f} to {max(delays) * 1e12:.1f} ps")
    return sum(delays) / len(delays)


# pump

def pump_grid(points=PUMP_POINTS):
    low, high = PUMP_WINDOW
    return [low + (high - low) * index / (points - 1) for index in range(points)]


def pump_net(path):
    """A net inside the pump decks' pfd_pump, as the netlist names it."""
    return spice.inner("xpfd_pump", path)


def pump_sources(vdd, up_at=None, dn_at=None, width=PUMP_PULSE):
    """Sources of ref, fb and pfd_en for an up pulse from up_at and a dn pulse from dn_at, each width
    long. ref starts up and fb ends it, and the reverse for dn. Without pulses the PFD stays reset."""
    ref, fb = [], []
    if up_at is not None:
        ref.append(up_at)
        fb.append(up_at + width)
    if dn_at is not None:
        if up_at is not None and dn_at < up_at + width + PUMP_CLOCK_HIGH + 200e-12:
            raise BenchError(f"the dn pulse at {dn_at * 1e9:.2f} ns starts before the clocks of the up pulse are low")
        fb.append(dn_at)
        ref.append(dn_at + width)

    def clock(rises):
        if not rises:
            return "dc 0"
        points = [(0.0, 0.0)]
        for rise in sorted(rises):
            points += [(rise, 0.0), (rise + 100e-12, vdd), (rise + PUMP_CLOCK_HIGH, vdd), (rise + PUMP_CLOCK_HIGH + 100e-12, 0.0)]
        return pwl(points)

    enable = pwl([(0.0, 0.0), (PUMP_ENABLE_AT, 0.0), (PUMP_ENABLE_AT + 100e-12, vdd)]) if ref else "dc 0"
    return [f"vref ref_src 0 {clock(ref)}", f"vfb fb_src 0 {clock(fb)}", f"vpfd_en pfd_en_drive 0 {enable}"]


def pump_deck(corner, name, code, levels):
    params = dict(zip(("code2", "code1", "code0"), bits(code, 3)))
    params.update(vout=levels[0])
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    lines += pump_sources(corner.vdd, PUMP_UP_AT, PUMP_DN_AT)
    control = [".control", "option method=trap", "option xmu=0.4", "option klu", "save i(vhold)"]
    for index, level in enumerate(levels):
        control += [f"alter vhold dc={level:.5f}", f"tran {PUMP_STEP:.4g} {PUMP_STOP:.4g} 0 {PUMP_STEP:.4g}",
                    f"wrdata {name}_{index}.txt i(vhold)", "destroy all"]
    control += [".endc", ".end"]
    return deck_head(f"pump {name}", corner.vdd) + "\n".join(lines) + "\n" + (DECKS / "pump.sp").read_text() + "\n".join(control) + "\n"


def average(time, wave, start, stop):
    """Time average of a piecewise-linear wave over [start, stop]."""
    if start < time[0] or stop > time[-1] or stop <= start:
        raise BenchError(f"cannot average from {start * 1e9:.2f} to {stop * 1e9:.2f} ns over the run")
    area = 0.0
    for index in range(len(time) - 1):
        t0, t1 = max(time[index], start), min(time[index + 1], stop)
        if t1 <= t0:
            continue
        slope = (wave[index + 1] - wave[index]) / (time[index + 1] - time[index])
        v0 = wave[index] + slope * (t0 - time[index])
        v1 = wave[index] + slope * (t1 - time[index])
        area += (v0 + v1) / 2 * (t1 - t0)
    return area / (stop - start)


def pump_currents(time, current):
    """Up, dn (both positive) and leakage (positive into vctrl) from one pulse run."""
    up = average(time, current, PUMP_UP_AT + PUMP_READ[0], PUMP_UP_AT + PUMP_READ[1])
    dn = -average(time, current, PUMP_DN_AT + PUMP_READ[0], PUMP_DN_AT + PUMP_READ[1])
    leak = average(time, current, *PUMP_LEAK_READ)
    if up <= 0 or dn <= 0:
        raise BenchError(f"the pump gives {up * 1e6:.2f} uA up and {dn * 1e6:.2f} uA dn; both must flow")
    return up, dn, leak


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    if not values:
        raise BenchError("no values to pick the worst from")
    return max(values, key=abs)


def pump_table(corner, codes=range(CODES), levels=None):
    levels = pump_grid() if levels is None else levels

    def run(code):
        name = f"pump_code{code}"
        ngspice(corner.folder, name, pump_deck(corner, name, code, levels))
        rows = []
        for index in range(len(levels)):
            data = read_wrdata(corner.folder / f"{name}_{index}.txt", ["i(vhold)"])
            rows.append(pump_currents(data["time"], data["i(vhold)"]))
        return rows

    results = dict(zip(codes, in_pairs([lambda code=code: run(code) for code in codes])))
    up = {code: [row[0] for row in rows] for code, rows in results.items()}
    dn = {code: [row[1] for row in rows] for code, rows in results.items()}
    leak = worst_magnitude([row[2] for rows in results.values() for row in rows])
    return levels, up, dn, leak


def resample(time, wave, start, stop, step):
    grid = [start + index * step for index in range(int((stop - start) / step) + 1)]
    return grid, [interpolate(at, time, wave) for at in grid]


def running_integral(values, step):
    total, out = 0.0, [0.0]
    for first, second in zip(values, values[1:]):
        total += (first + second) / 2 * step
        out.append(total)
    return out


def first_order_lag(values, tau, step):
    decay = math.exp(-step / tau)
    state, out = 0.0, []
    for value in values:
        state = value + (state - value) * decay
        out.append(state)
    return out


def least_squares(columns, target):
    """Coefficients c minimising |sum c_k columns[k] - target|, by the normal equations."""
    size = len(columns)
    matrix = [[sum(a * b for a, b in zip(columns[i], columns[j])) for j in range(size)] for i in range(size)]
    vector = [sum(a * b for a, b in zip(columns[i], target)) for i in range(size)]
    for pivot in range(size):
        best = max(range(pivot, size), key=lambda row: abs(matrix[row][pivot]))
        if matrix[best][pivot] == 0:
            raise BenchError("the trim fit is singular")
        matrix[pivot], matrix[best] = matrix[best], matrix[pivot]
        vector[pivot], vector[best] = vector[best], vector[pivot]
        for row in range(pivot + 1, size):
            share = matrix[row][pivot] / matrix[pivot][pivot]
            matrix[row] = [a - share * b for a, b in zip(matrix[row], matrix[pivot])]
            vector[row] -= share * vector[pivot]
    solution = [0.0] * size
    for row in reversed(range(size)):
        known = sum(matrix[row][col] * solution[col] for col in range(row + 1, size))
        solution[row] = (vector[row] - known) / matrix[row][row]
    return solution


def fit_trim(time, current, dump, start=TRIM_FIT_FROM, step=TRIM_STEP, lags=TRIM_LAGS):
    """Dump capacitance C, gains P (A/V) and I (A/V/s) and lag tau of the pump's trim loop, from one
    pulse with out held: C d' = -i_out - lag(P d + I int d), with d the dump node from its rest level.
    The integrated form is linear in 1/C, P/C and I/C, so each tau of the grid is a least-squares fit."""
    grid, d = resample(time, dump, start, time[-1], step)
    _, out = resample(time, current, start, time[-1], step)
    rest = d[0]
    d = [value - rest for value in d]
    peak = max(abs(value) for value in d)
    if peak < 1e-3:
        raise BenchError(f"the dump node moves by {peak * 1e3:.2f} mV, too little for a trim fit")
    charge = running_integral(out, step)
    area = running_integral(d, step)

    best = None
    for tau in lags:
        first = running_integral(first_order_lag(d, tau, step), step)
        second = running_integral(first_order_lag(area, tau, step), step)
        columns = [[-value for value in charge], [-value for value in first], [-value for value in second]]
        coefficients = least_squares(columns, d)
        fitted = [sum(c * column[index] for c, column in zip(coefficients, columns)) for index in range(len(d))]
        residual = math.sqrt(sum((a - b) ** 2 for a, b in zip(fitted, d)) / len(d))
        if best is None or residual < best[0]:
            best = (residual, tau, coefficients)

    residual, tau, (inverse_c, p_over_c, i_over_c) = best
    if inverse_c <= 0 or p_over_c <= 0 or i_over_c < 0:
        raise BenchError(f"the trim fit gives C^-1 {inverse_c:.3g}, P/C {p_over_c:.3g} and I/C {i_over_c:.3g}, "
                         "which are not a trim loop")
    if tau in (lags[0], lags[-1]):
        raise BenchError(f"the trim fit's lag {tau * 1e9:.3f} ns lies at the end of its grid")
    if residual > TRIM_FIT_LIMIT * peak:
        raise BenchError(f"the trim fit misses by {residual * 1e3:.2f} mV rms on a {peak * 1e3:.1f} mV answer")
    capacitance = 1 / inverse_c
    return capacitance, p_over_c * capacitance, i_over_c * capacitance, tau


def pump_trim(corner, code, vout):
    """The trim loop at one code, from one long up pulse with out held at vout."""
    name = f"pump_trim{code}"
    params = dict(zip(("code2", "code1", "code0"), bits(code, 3)))
    params.update(vout=vout)
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    lines += pump_sources(corner.vdd, PUMP_UP_AT)
    saves = ["i(vhold)", f"v({pump_net('xpump.x')})"]
    control = [".control", "option method=trap", "option klu", f"save {' '.join(saves)}",
               f"tran {TRIM_STEP:.4g} {TRIM_STOP:.4g} 0 {TRIM_STEP:.4g}", f"wrdata {name}.txt {' '.join(saves)}",
               ".endc", ".end"]
    text = deck_head(f"pump trim {code}", corner.vdd) + "\n".join(lines) + "\n" + (DECKS / "pump.sp").read_text() + "\n".join(control) + "\n"
    ngspice(corner.folder, name, text)
    data = read_wrdata(corner.folder / f"{name}.txt", saves)
    try:
        return fit_trim(data["time"], data["i(vhold)"], data[saves[1]])
    except BenchError as error:
        raise BenchError(f"pump trim, code {code}: {error}") from None


def pump_dump_level(corner, code, vout):
    """The dump node's level with both switches off, where the op-amp settles between pulses."""
    params = dict(zip(("code2", "code1", "code0"), bits(code, 3)))
    params.update(vout=vout)
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    lines += pump_sources(corner.vdd)
    control = [".control", "op", f"let dump = v({pump_net('xpump.x')})", "echo dump_level $&dump", ".endc", ".end"]
    text = deck_head("pump idle level", corner.vdd) + "\n".join(lines) + "\n" + (DECKS / "pump.sp").read_text() + "\n".join(control) + "\n"
    log = ngspice(corner.folder, f"pump_idle{code}", text)
    found = [line.split()[1] for line in log.splitlines() if line.startswith("dump_level ")]
    if len(found) != 1:
        raise BenchError("the pump's idle run printed no dump level")
    return float(found[0])


def fit_white_flicker(frequency, density, low=NOISE_FIT[0], high=NOISE_FIT[1]):
    """White level W and corner fc of a PSD S = W (1 + fc / f), fitted with relative weights."""
    if any(not math.isfinite(s) or s <= 0 for s in density):
        raise BenchError("the noise density holds a zero, negative or NaN value")
    pairs = [(f, s) for f, s in zip(frequency, density) if low <= f <= high]
    if len(pairs) < 5:
        raise BenchError(f"{len(pairs)} noise points between {low:.3g} and {high:.3g} Hz")
    # least squares on 1 = W / S + K / (f S), so every point weighs by its relative error
    saa = sab = sbb = sa = sb = 0.0
    for f, s in pairs:
        a, b = 1 / s, 1 / (f * s)
        saa += a * a
        sab += a * b
        sbb += b * b
        sa += a
        sb += b
    det = saa * sbb - sab * sab
    white = (sa * sbb - sb * sab) / det
    flicker = (sb * saa - sa * sab) / det
    if white <= 0:
        raise BenchError("the noise fit finds no white floor")
    return white, max(flicker, 0.0) / white


def pump_noise(corner, code, vout):
    v_dump = pump_dump_level(corner, code, vout)
    params = dict(zip(("code2", "code1", "code0"), bits(code, 3)))
    params.update(vout=vout, v_dump=v_dump)
    lines = [f".param {key}={value:.9g}" for key, value in params.items()]
    control = [".control", f"noise v(out,hold) vhold {NOISE_GRID}", "setplot noise1",
               f"wrdata pump_noise{code}.txt onoise_spectrum", ".endc", ".end"]
    body = inner_nets((DECKS / "pump_noise.sp").read_text())
    text = deck_head("pump noise", corner.vdd) + "\n".join(lines) + "\n" + body + "\n".join(control) + "\n"
    ngspice(corner.folder, f"pump_noise{code}", text)
    data = read_wrdata(corner.folder / f"pump_noise{code}.txt", ["onoise_spectrum"])
    density = [value ** 2 for value in data["onoise_spectrum"]]
    return fit_white_flicker(data["frequency"], density)


# phase detector

def clock_edges(start, period, count, skews=None):
    """Rising and falling corners of a 50% clock with 100 ps edges, edge k moved by skews[k]."""
    points = [(0.0, 0.0)]
    for index in range(count):
        edge = start + index * period + (skews[index] if skews else 0.0)
        points += [(edge, 0.0), (edge + 100e-12, 1.0), (edge + period / 2, 1.0), (edge + period / 2 + 100e-12, 0.0)]
    return points


def pfd_deck(corner, name, fb_skews, tmax, vout):
    period = 1 / F_REF
    count = len(fb_skews)
    ref = clock_edges(2e-9, period, count)
    fb = clock_edges(2e-9, period, count, fb_skews)
    vdd = corner.vdd
    lines = [f".param vout={vout:.5f}",
             f"vref ref_src 0 {pwl([(time, level * vdd) for time, level in ref])}",
             f"vfb fb_src 0 {pwl([(time, level * vdd) for time, level in fb])}"]
    saves = [f"v({pump_net('up')})", f"v({pump_net('dn')})", "v(pwin)"]
    control = [".control", "option method=trap", "option klu", f"save {' '.join(saves)}",
               f"tran {tmax:.4g} {2e-9 + count * period:.6e} 0 {tmax:.4g}",
               f"wrdata {name}.txt {' '.join(saves)}", ".endc", ".end"]
    return deck_head(f"pfd {name}", vdd) + "\n".join(lines) + "\n" + (DECKS / "pfd.sp").read_text() + "\n".join(control) + "\n"


def overlap(up_rises, up_falls, dn_rises, dn_falls, after):
    """Width of the first stretch after `after` where up and dn are both high."""
    def first(edges):
        later = [edge for edge in edges if edge > after]
        if not later:
            raise BenchError("up or dn has no edge where the overlap is read")
        return later[0]
    start = max(first(up_rises), first(dn_rises))
    stop = min(first(up_falls), first(dn_falls))
    if stop <= start:
        raise BenchError("up and dn never overlap")
    return stop - start


def pfd_reset_width(corner, vout):
    name = "pfd_reset"
    ngspice(corner.folder, name, pfd_deck(corner, name, [0.0, 0.0], 10e-12, vout))
    waves = [f"v({pump_net('up')})", f"v({pump_net('dn')})"]
    data = read_wrdata(corner.folder / f"{name}.txt", waves)
    level = corner.vdd / 2
    after = 2e-9 + 1 / F_REF - 1e-9
    edges = [crossings(data["time"], data[wave], level, direction) for wave in waves for direction in (+1, -1)]
    return overlap(*edges, after)


def pulse_widths(time, up, dn, level, skews, start=2e-9, period=1 / F_REF):
    """Widths of up and dn in every reference cycle, cycle k with fb skewed by skews[k] (positive when
    fb is late), as (skews, up widths, dn widths) in ascending skew. The output that rises first must
    be the one the skew says leads."""
    rises = {name: crossings(time, wave, level, +1) for name, wave in (("up", up), ("dn", dn))}
    falls = {name: crossings(time, wave, level, -1) for name, wave in (("up", up), ("dn", dn))}
    found = {}
    for index, skew in enumerate(skews):
        low = start + index * period - period / 4
        widths = {}
        for name in ("up", "dn"):
            rise = [edge for edge in rises[name] if low <= edge < low + period]
            if not rise:
                raise BenchError(f"{name} never rose in the cycle with fb skewed by {skew * 1e12:.0f} ps")
            fall = [edge for edge in falls[name] if rise[0] < edge < low + period]
            if not fall:
                raise BenchError(f"{name} never fell in the cycle with fb skewed by {skew * 1e12:.0f} ps")
            widths[name] = (rise[0], fall[0] - rise[0])
        lead = widths["dn"][0] - widths["up"][0]
        if skew != 0 and (lead > 0) != (skew > 0):
            raise BenchError(f"with fb skewed by {skew * 1e12:.0f} ps, {'dn' if lead < 0 else 'up'} rose first")
        found.setdefault(skew, []).append((widths["up"][1], widths["dn"][1]))
    ordered = sorted(found)
    return (ordered, [sum(up for up, _ in found[skew]) / len(found[skew]) for skew in ordered],
            [sum(dn for _, dn in found[skew]) / len(found[skew]) for skew in ordered])


def pfd_widths(corner, vout):
    """up and dn widths against fb's skew, the PFD driving the pump and the filter as in the loop."""
    name = "pfd_widths"
    # The reset loop starts from a mid-rail operating point with en high, so the first cycle is dropped.
    ngspice(corner.folder, name, pfd_deck(corner, name, [0.0] + list(PFD_SKEWS), PFD_WIDTH_STEP, vout))
    up, dn = f"v({pump_net('up')})", f"v({pump_net('dn')})"
    data = read_wrdata(corner.folder / f"{name}.txt", [up, dn])
    return pulse_widths(data["time"], data[up], data[dn], corner.vdd / 2, PFD_SKEWS,
                        start=2e-9 + 1 / F_REF)


def pfd_stretch(skews, up, dn, skew):
    """How much more the width difference of up and dn exceeds a skew, averaged over both signs."""
    if skew not in skews or -skew not in skews:
        raise BenchError(f"no widths at {skew * 1e12:.0f} ps of skew either way")
    late, early = skews.index(skew), skews.index(-skew)
    return ((up[late] - dn[late]) + (dn[early] - up[early])) / 2 - skew


def pwin_high(corner, name, skew, vout):
    """pwin just before the third ref edge, after a second cycle with fb late by skew."""
    period = 1 / F_REF
    ngspice(corner.folder, name, pfd_deck(corner, name, [0.0, skew], 25e-12, vout))
    data = read_wrdata(corner.folder / f"{name}.txt", ["v(pwin)"])
    level = interpolate(2e-9 + 2 * period - 0.3e-9, data["time"], data["v(pwin)"])
    return level > corner.vdd / 2


def bisect_limits(passes, brackets, steps, geometric=False):
    """Narrow each bracket [passing, failing] by steps halvings. passes(step, trials) tries every
    key's midpoint at once and returns whether each passed."""
    brackets = {key: list(bracket) for key, bracket in brackets.items()}
    for step in range(steps):
        trials = {key: math.sqrt(low * high) if geometric else (low + high) / 2
                  for key, (low, high) in brackets.items()}
        results = passes(step, trials)
        for key, bracket in brackets.items():
            bracket[0 if results[key] else 1] = trials[key]
    return brackets


def pwin_window(corner, vout, steps=PWIN_STEPS, limit=PWIN_LIMIT):
    """Full width of pwin's window: the largest lag and lead that keep pwin high."""
    def passes(step, trials):
        sides = list(trials)
        results = in_pairs([lambda side=side: pwin_high(corner, f"pwin_{side}{step}",
                                                        trials[side] * (1 if side == "lag" else -1), vout)
                            for side in sides])
        return dict(zip(sides, results))

    brackets = bisect_limits(passes, {"lag": (0.0, limit), "lead": (0.0, limit)}, steps)
    for side, (low, high) in brackets.items():
        if low == 0.0 or high == limit:
            raise BenchError(f"pwin's window edge on the {side} side lies outside 0 to {limit * 1e9:.1f} ns")
    return sum(low for low, _ in brackets.values())


# feedback divider

def divider_deck(corner, name, period):
    """fbdiv at every ratio in turn: each segment holds rst for a few cycles while n changes,
    releases it and counts three fb periods."""
    vdd = corner.vdd
    segments, start = [], 0.0
    for ratio in RATIOS:
        release = start + DIVIDER_RESET * period
        stop = release + (3 * ratio + 4) * period
        segments.append((ratio, start, release, stop))
        start = stop
    edges = clock_edges(0.5 * period, period, int(start / period) + 1)
    rst = []
    for _, first, release, _ in segments:
        rst += [(first, 0.0 if rst else vdd), (first + 40e-12, vdd), (release, vdd), (release + 40e-12, 0.0)]
    lines = [f"vclk clk_src 0 {pwl([(time, level * vdd) for time, level in edges])}",
             f"vrst rst_src 0 {pwl(rst)}"]
    for bit, node in zip(range(3, -1, -1), ("n3", "n2", "n1", "n0")):
        points = []
        for ratio, first, _, _ in segments:
            level = ((ratio >> bit) & 1) * vdd
            points += [(first + 0.2 * period, points[-1][1] if points else level), (first + 0.2 * period + 100e-12, level)]
        lines.append(f"v{node} {node}_drive 0 {pwl(points)}")
    saves = ["v(clk)", "v(fb)"]
    tmax = period / 20
    control = [".control", "option method=trap", "option klu", f"save {' '.join(saves)}",
               f"tran {tmax:.4g} {start:.6e} 0 {tmax:.4g}",
               f"wrdata {name}.txt {' '.join(saves)}", ".endc", ".end"]
    text = deck_head(f"fbdiv {name}", vdd) + "\n".join(lines) + "\n" + (DECKS / "fbdiv.sp").read_text() + "\n".join(control) + "\n"
    return text, segments


def counts_between(clock_edges, fb_edges):
    """Clock edges in each interval between consecutive fb edges."""
    return [bisect.bisect_left(clock_edges, second) - bisect.bisect_left(clock_edges, first)
            for first, second in zip(fb_edges, fb_edges[1:])]


def segments_count_right(clock, fb, segments):
    """Every ratio's segment shows at least two fb periods after its release, each of N clocks."""
    for ratio, _, release, stop in segments:
        counts = counts_between(clock, [edge for edge in fb if release < edge < stop])
        if len(counts) < 2 or any(count != ratio for count in counts):
            return False
    return True


def divider_counts(corner, frequency, tag=""):
    name = f"{tag}fbdiv_{frequency / 1e6:.0f}"
    text, segments = divider_deck(corner, name, 1 / frequency)
    ngspice(corner.folder, name, text)
    data = read_wrdata(corner.folder / f"{name}.txt", ["v(clk)", "v(fb)"])
    level = corner.vdd / 2
    return segments_count_right(crossings(data["time"], data["v(clk)"], level),
                                crossings(data["time"], data["v(fb)"], level), segments)


def divider_f_max(corner, low=DIVIDER_RANGE[0], high=DIVIDER_RANGE[1], steps=DIVIDER_STEPS):
    """Highest clock frequency at which every ratio from 6 to 10 counts right."""
    def passes(step, trials):
        return {"all": divider_counts(corner, trials["all"])}

    (passing, failing), = bisect_limits(passes, {"all": (low, high)}, steps, geometric=True).values()
    if passing == low:
        raise BenchError(f"fbdiv miscounts at every frequency tried from {low / 1e9:.1f} GHz")
    if failing == high:
        print(f"model bench: fbdiv counts up to the top of the search, so div.f_max_hz is a lower bound",
              file=sys.stderr)
    return passing


# filter, load on vctrl and preset taps

def vctrl_deck(corner, name, control, en=0, code=0, sel=0, bypass=0, probe=True, includes=()):
    params = dict(en=en, code=code, sel1=sel >> 1, sel0=sel & 1, bypass=bypass, vprobe_level=TAP_MID * corner.vdd)
    lines = [f".param {key}={value:.6g}" for key, value in params.items()]
    body = (DECKS / "vctrl.sp").read_text()
    if not probe:
        body = body.replace("vlevel probe_level 0", "rlevel probe_level 0 1e12 noisy=0 $")
    head = deck_head(f"vctrl {name}", corner.vdd, *includes)
    return head + "\n".join(lines) + "\n" + body + "\n".join(control + [".endc", ".end"]) + "\n"


def echoed(log, names):
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in names:
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise BenchError(f"{words[0]} reads {words[1]!r}") from None
    missing = [name for name in names if name not in values or not math.isfinite(values[name])]
    if missing:
        raise BenchError(f"no value printed for {', '.join(missing)}")
    return values


def filter_and_load(corner):
    """R and C1 of the filter, and C2 as the loop sees it: the filter's own C2 plus every other
    block on vctrl, worst over the pump's enable and code states, at 30 MHz near the filter pole."""
    omega_high = 2 * math.pi * 1e8
    omega_load = 2 * math.pi * 30e6
    control = [
        ".control",
        "op",
        "let r_filter = 0.1 / abs(i(vfilter_a))",
        "echo r_filter $&r_filter",
        "alter vfilter_a ac=1",
        "ac lin 1 1e8 1e8",
        f"let c2_filter = -imag(i(vfilter_a)) / {omega_high}",
        "echo c2_filter $&c2_filter",
        "alter vfilter_a ac=0",
        "alter vfilter_b ac=1",
        "ac lin 1 1e8 1e8",
        f"let c1_filter = -imag(i(vfilter_b)) / {omega_high}",
        "echo c1_filter $&c1_filter",
        "alter vfilter_b ac=0",
        "alter vfilter_a ac=1",
        "alter vprobe ac=1",
        "ac lin 1 30meg 30meg",
        f"let c_rest = (-imag(i(vprobe)) + imag(i(vfilter_a))) / {omega_load}",
        "echo c_rest $&c_rest",
    ]
    load = []
    for en, code in ((0, 0), (1, 0), (1, 1), (0, 1)):
        name = f"vctrl_en{en}_code{code}"
        log = ngspice(corner.folder, name, vctrl_deck(corner, name, control, en=en, code=code))
        load.append(echoed(log, ["r_filter", "c1_filter", "c2_filter", "c_rest"]))
    first = load[0]
    c_rest = max(values["c_rest"] for values in load)
    return first["r_filter"], first["c1_filter"], first["c2_filter"] + c_rest, c_rest


def preset_taps(corner):
    """vctrl at the low, mid and high taps with bypass high, pump off."""
    taps = {}
    for key, sel in (("low", 2), ("mid", 1), ("high", 3)):
        name = f"preset_{key}"
        control = [".control", "op", "let tap = v(vctrl)", "echo tap $&tap"]
        log = ngspice(corner.folder, name, vctrl_deck(corner, name, control, sel=sel, bypass=1, probe=False))
        taps[key] = echoed(log, ["tap"])["tap"]
    return taps


def preset_release(corner):
    """Step of vctrl and vz when the preset lets go at the close: sel from mid to off, bypass low and
    the pump enabled on one edge, with the pump idle.

    The pins are driven by kit buffers as the controller drives them in the loop. Through 1 kohm the
    switches left vz 0.9 mV higher at tt. vctrl first stays above vz and relaxes through R, so it is
    read once R has shared the charge."""
    name = "preset_release"
    vdd = corner.vdd
    edge = [(0.0, 0.0), (RELEASE_AT, 0.0), (RELEASE_AT + RELEASE_EDGE, vdd)]
    fall = [(time, vdd - level) for time, level in edge]
    control = [".control", "option method=trap", "option klu", "save v(vctrl)",
               f"tran {RELEASE_STEP:.4g} {RELEASE_AFTER[1] + 1e-9:.4g} 0 {RELEASE_STEP:.4g}", f"wrdata {name}.txt v(vctrl)"]
    text = vctrl_deck(corner, name, control, sel=1, bypass=1, probe=False, includes=(Path(env("PDK_ROOT")) / STDCELLS,))
    for pin in RELEASE_PINS:
        source = f"v{pin} {pin}_drive 0 {{{pin} * vdd}}"
        resistor = f"r{pin} {pin}_drive {pin} 1k"
        if source not in text or resistor not in text:
            raise BenchError(f"the vctrl deck has no lines '{source}' and '{resistor}' to drive the release")
        levels = edge if pin == "en" else fall
        text = text.replace(source, f"v{pin} {pin}_logic 0 {pwl(levels)}")
        text = text.replace(resistor, f"xdrv_{pin} {pin} {pin}_logic vdd 0 sg13g2_buf_1\ncw_{pin} {pin} 0 10f")
    ngspice(corner.folder, name, text)
    data = read_wrdata(corner.folder / f"{name}.txt", ["v(vctrl)"])
    before = average(data["time"], data["v(vctrl)"], *RELEASE_BEFORE)
    after = average(data["time"], data["v(vctrl)"], *RELEASE_AFTER)
    return after - before


# ring noise, from the jitter bench's ISF and .noise code

def load_jitter_bench():
    spec = importlib.util.spec_from_file_location("jitter_bench", ROOT / "benches" / "jitter" / "run.py")
    jitter = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(jitter)

    # Its runs share the bench's limit of simultaneous simulations, ahead of the others, because
    # they form the bench's longest chain. No other bench waits for them, so in sign-off they yield
    # the cores to the loop bench. A module that already runs through spice.ngspice is limited.
    unlimited = jitter.ngspice
    if unlimited is spice.ngspice:
        jitter.ngspice = lambda *args, **keywords: spice.ngspice(*args, priority=1, nice=10, **keywords)
        return jitter

    def limited(*args, **keywords):
        with spice.LIMIT.held(priority=1):
            return unlimited(*args, **keywords)

    jitter.ngspice = limited
    return jitter


def ring_noise(corner, band, vctrl):
    """Carrier, 1/f2 level at 1 MHz from it and from 1 GHz (dBc/Hz) and flicker corner of the ring
    at one band and control voltage."""
    jitter = load_jitter_bench()
    folder = corner.folder / "ring_noise"
    folder.mkdir(exist_ok=True)
    jitter.spiceinit(folder)
    try:
        figures = jitter.ring_noise(folder, corner.vdd, band, vctrl)
    except (jitter.BenchError, jitter.estimate.EstimateError) as error:
        raise BenchError(f"ring noise: {error}") from None
    return (figures["f_ghz"] * 1e9, figures["ring_pn_1mhz_dbc"], figures["ring_pn_1mhz_1ghz_dbc"],
            figures["flicker_corner_mhz"] * 1e6)


# parameter file and model

def format_value(key, value):
    if isinstance(value, str):
        if not value or any(char.isspace() or char == "#" for char in value):
            raise BenchError(f"{key}: {value!r} is not a plain name")
        return value
    values = list(value) if isinstance(value, (list, tuple)) else [value]
    if not values:
        raise BenchError(f"{key} has no values")
    for number in values:
        if isinstance(number, bool) or not isinstance(number, (int, float)) or not math.isfinite(number):
            raise BenchError(f"{key} holds {number!r}, not a finite number")
    return " ".join(f"{number:.6g}" for number in values)


def parameter_text(parameters, title):
    lines = [f"# {title}"]
    for key, value in parameters.items():
        lines.append(f"{key} = {format_value(key, value)}")
    return "\n".join(lines) + "\n"


def check_table(parameters, bands=BANDS, codes=CODES):
    """The lists that the model reads against one grid must match it in length."""
    grid = len(parameters["ring.vctrl_v"])
    window = len(parameters["pump.vout_v"])
    for band in range(bands):
        if len(parameters[f"ring.band{band}.f_hz"]) != grid:
            raise BenchError(f"ring.band{band}.f_hz has {len(parameters[f'ring.band{band}.f_hz'])} values, the grid {grid}")
    for code in range(codes):
        for side in ("up", "dn"):
            if len(parameters[f"pump.code{code}.{side}_a"]) != window:
                raise BenchError(f"pump.code{code}.{side}_a does not match pump.vout_v")


def parse_figures(text, required=MODEL_FIGURES):
    """'name = number' lines, every one of them; the required names must be there."""
    figures = {}
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or not name or " " in name:
            raise BenchError(f"line {number} is not 'name = number': {line!r}")
        try:
            figure = float(value)
        except ValueError:
            raise BenchError(f"line {number}: {value.strip()!r} is not a number") from None
        if not math.isfinite(figure):
            raise BenchError(f"line {number}: {name} is {value.strip()}")
        if name in figures:
            raise BenchError(f"line {number}: {name} is printed twice")
        figures[name] = figure
    missing = [name for name in required if name not in figures]
    if missing:
        raise BenchError(f"no {', '.join(missing)} among the figures")
    return figures


def run_model(*args):
    if not MODEL.exists():
        raise BenchError(f"{MODEL} is missing; build the model first (make measure)")
    result = subprocess.run([str(MODEL), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"bowra-model {' '.join(map(str, args))} failed: {result.stderr.strip()}")
    return result.stdout


# the bench

def ring_lock_runs(corner, table, grid, ratios=(10, 6)):
    points = {ratio: lock_point(table, grid, corner.vdd, ratio * F_REF) for ratio in ratios}
    runs = in_pairs([lambda ratio=ratio: ring_step_run(corner, points[ratio][0], ratio, points[ratio][1]) for ratio in ratios])
    lags = [lag for lag_pair, _ in runs for lag in lag_pair]
    delays = [delay for _, delay in runs]
    return points, max(lags), max(delays)


def assemble_parameters(corner, grid, table, lag, delay, divider, results):
    """The parameter file's keys at the corner, noise apart. results holds the block runs by the
    names of measure()'s jobs, and divider is fbdiv's highest counting frequency."""
    r_filter, c1, c2_total, _ = results["filter"]
    levels, up, dn, leak = results["pump"]
    parameters = {"corner": corner.name, "vdd_v": corner.vdd, "temp_c": corner.temp_c, "fref_hz": F_REF,
                  "ring.vctrl_v": grid}
    parameters.update({f"ring.band{band}.f_hz": table[band] for band in range(BANDS)})
    parameters["ring.lag_s"] = lag
    parameters["pump.vout_v"] = levels
    parameters.update({f"pump.code{code}.up_a": up[code] for code in range(CODES)})
    parameters.update({f"pump.code{code}.dn_a": dn[code] for code in range(CODES)})
    for code, (dump_c, proportional, integral, trim_lag) in enumerate(results["trim"]):
        parameters.update({f"pump.code{code}.dump_f": dump_c, f"pump.code{code}.trim_a_per_v": proportional,
                           f"pump.code{code}.trim_a_per_v_s": integral, f"pump.code{code}.trim_lag_s": trim_lag})
    parameters.update({
        "pump.leak_a": leak,
        "pfd.reset_width_s": results["reset"],
        "pfd.pwin_window_s": results["window"],
        "div.delay_s": delay,
        "div.f_max_hz": divider,
        "lpf.r_ohm": r_filter,
        "lpf.c1_f": c1,
        "lpf.c2_f": c2_total,
        "preset.low_v": results["taps"]["low"],
        "preset.mid_v": results["taps"]["mid"],
        "preset.high_v": results["taps"]["high"],
        "preset.release_step_v": results["release"],
        "pfd.skew_s": results["widths"][0],
        "pfd.up_width_s": results["widths"][1],
        "pfd.dn_width_s": results["widths"][2],
    })
    return parameters


def measure(corner, noise=True):
    """Every block at the corner: the parameter file's keys and a few figures of the bench's own.
    Without noise the ring and pump noise runs are left out, with every noise key and figure."""
    grid = table_grid(corner.vdd)
    vmid = TAP_MID * corner.vdd
    # The table comes first and alone, because the ring noise, the longest chain, needs its lock point.
    table = ring_table(corner, grid)
    band, vlock = lock_point(table, grid, corner.vdd, 10 * F_REF)
    jobs = {
        "noise": lambda: ring_noise(corner, band, vlock),
        "lock": lambda: ring_lock_runs(corner, table, grid),
        "pump": lambda: pump_table(corner),
        "trim": lambda: [pump_trim(corner, code, vmid) for code in range(CODES)],
        "release": lambda: preset_release(corner),
        "pump_noise": lambda: [pump_noise(corner, code, vmid) for code in (0, CODES - 1)],
        "reset": lambda: pfd_reset_width(corner, vmid),
        "widths": lambda: pfd_widths(corner, vmid),
        "window": lambda: pwin_window(corner, vmid),
        "divider": lambda: divider_f_max(corner),
        "filter": lambda: filter_and_load(corner),
        "taps": lambda: preset_taps(corner),
    }
    if not noise:
        del jobs["noise"], jobs["pump_noise"]
    results = dict(zip(jobs, in_pairs(list(jobs.values()), workers=len(jobs))))
    points, lag, delay = results["lock"]
    r_filter, _, c2_total, c_load = results["filter"]
    levels, up, _, leak = results["pump"]
    parameters = assemble_parameters(corner, grid, table, lag, delay, results["divider"], results)
    own = {
        "lock_band_n10": points[10][0],
        "lock_vctrl_n10_v": points[10][1],
        "lock_band_n6": points[6][0],
        "lock_vctrl_n6_v": points[6][1],
        "ring_lag_ns": lag * 1e9,
        "div_delay_ps": delay * 1e12,
        "div_f_max_ghz": results["divider"] / 1e9,
        "pfd_reset_width_ps": results["reset"] * 1e12,
        "pwin_window_ps": results["window"] * 1e12,
        "c2_total_pf": c2_total * 1e12,
        "c_vctrl_load_pf": c_load * 1e12,
        "pump_code0_ua": up[0][levels.index(min(levels, key=lambda level: abs(level - vmid)))] * 1e6,
        "pump_code7_ua": up[CODES - 1][levels.index(min(levels, key=lambda level: abs(level - vmid)))] * 1e6,
        "pump_leak_na": leak * 1e9,
        "preset_release_mv": results["release"] * 1e3,
        "pfd_lead_stretch_ps": pfd_stretch(*results["widths"], 100e-12) * 1e12,
        "pump_trim_code0_ua_per_v": results["trim"][0][1] * 1e6,
        "pump_trim_code7_ua_per_v": results["trim"][CODES - 1][1] * 1e6,
    }
    if not noise:
        check_table(parameters)
        return parameters, own

    f0, white_dbc, white_1ghz_dbc, flicker_corner = results["noise"]
    (code0_white, _), (pump_white, pump_corner) = results["pump_noise"]
    parameters.update({
        "noise.ring_f0_hz": f0,
        "noise.ring_l_white_dbc": white_dbc,
        "noise.ring_flicker_corner_hz": flicker_corner,
        "noise.pump_white_a2hz": pump_white,
        "noise.pump_flicker_corner_hz": pump_corner,
        "noise.r_v2hz": 4 * BOLTZMANN * (corner.temp_c + 273.15) * r_filter,
    })
    check_table(parameters)
    own.update({
        "ring_pn_1mhz_dbc": white_1ghz_dbc,
        "ring_f0_ghz": f0 / 1e9,
        "ring_pn_1mhz_f0_dbc": white_dbc,
        "ring_flicker_corner_mhz": flicker_corner / 1e6,
        "pump_noise_code0_pa_rthz": math.sqrt(code0_white) * 1e12,
        "pump_noise_code7_pa_rthz": math.sqrt(pump_white) * 1e12,
    })
    return parameters, own


def main():
    corner = Corner.from_env()
    corner.folder.mkdir(parents=True, exist_ok=True)
    spice.spiceinit(corner.folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    parameters, own = measure(corner)
    path = corner.folder / "model_parameters.txt"
    path.write_text(parameter_text(parameters, f"BOWRA loop model parameters at {corner.name}, from the model bench (schematic)"))
    figures = parse_figures(run_model("analyse", path))

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime

    # The model echoes the ring noise from the file and times itself, so the bench's own figures stand.
    for name, value in figures.items():
        if name in own or name == "cpu_s":
            continue
        print(f"{name} = {value:.6g}")
    for name, value in own.items():
        print(f"{name} = {value:.6g}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
