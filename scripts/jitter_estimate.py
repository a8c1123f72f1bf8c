#!/usr/bin/env python3
"""Ring ISF, phase noise and loop jitter estimate from BOWRA's ngspice runs."""

import math
import sys

import numpy as np

BOLTZMANN = 1.380649e-23
OFFSET_LOW = 10e3
OFFSET_HIGH = 50e6


class EstimateError(Exception):
    pass


# waveforms and crossings

def read_columns(path, count):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise EstimateError(f"cannot read {path}: {error}")
    if data.shape[0] < 4 or data.shape[1] < 2 * count:
        raise EstimateError(f"{path} holds {data.shape} values, expected {count} traces")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def crossings(time, wave, level, direction=0):
    """Interpolated times where wave passes level (direction +1 rising, -1 falling, 0 both)."""
    above = wave >= level
    index = np.nonzero(above[:-1] != above[1:])[0]
    if direction > 0:
        index = index[~above[index]]
    elif direction < 0:
        index = index[above[index]]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = wave[index], wave[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def period(edges):
    if len(edges) < 3:
        raise EstimateError("fewer than three rising edges, the ring did not run")
    return (edges[-1] - edges[0]) / (len(edges) - 1)


# impulse sensitivity function

def kick_shifts(reference, kicked, kick_times, cycle):
    """Permanent time shift of every kick, taken as the change in the mean edge offset
    between the quiet windows before and after it (positive when the edges come late)."""
    reference = np.asarray(reference)
    kicked = np.asarray(kicked)
    if len(kicked) < 2:
        raise EstimateError("the kicked run has no edges")
    reference = reference[(reference > kicked[0] - cycle / 4) & (reference < kicked[-1] + cycle / 4)]
    nearest = np.clip(np.searchsorted(kicked, reference), 1, len(kicked) - 1)
    nearest -= (reference - kicked[nearest - 1]) < (kicked[nearest] - reference)
    offsets = kicked[nearest] - reference
    if np.max(abs(offsets)) > cycle / 8:
        raise EstimateError(f"an edge moved by {np.max(abs(offsets)):.3e} s, so the runs no longer pair up")
    windows = [(kick_times[0] - 3 * cycle, kick_times[0] - 0.3 * cycle)]
    for index, start in enumerate(kick_times):
        end = kick_times[index + 1] if index + 1 < len(kick_times) else reference[-1] + cycle
        windows.append((start + 2 * cycle, end - 0.3 * cycle))
    levels = []
    for start, end in windows:
        inside = (reference > start) & (reference < end)
        if inside.sum() < 2:
            raise EstimateError(f"no settled edges between {start:.3e} and {end:.3e} s")
        levels.append(offsets[inside].mean())
    return np.diff(levels), abs(levels[0])


def kick_phases(time, wave, level, centres, cycle):
    """Phase of every kick after the last rising edge before it, as a fraction of the cycle."""
    rising = crossings(time, wave, level, +1)
    phases = []
    for centre in centres:
        before = rising[rising < centre]
        if len(before) == 0 or centre - before[-1] > 1.5 * cycle:
            raise EstimateError(f"no rising edge in the cycle before the kick at {centre:.4e} s")
        phases.append((centre - before[-1]) / cycle % 1.0)
    return np.array(phases)


def periodic_interp(x, xp, fp):
    order = np.argsort(xp)
    xp, fp = np.asarray(xp)[order], np.asarray(fp)[order]
    return np.interp(x, np.concatenate([xp - 1, xp, xp + 1]), np.concatenate([fp, fp, fp]))


def isf(shifts, cycle, charge, q_max):
    """Gamma = 2 pi dt / T * q_max / dq, with Gamma positive where added charge advances the phase."""
    return -2 * math.pi * np.asarray(shifts) / cycle * q_max / charge


# ngspice ascii raw files

def read_raw(path):
    try:
        with open(path, errors="replace") as handle:
            lines = handle.read().split("\n")
    except OSError as error:
        raise EstimateError(f"cannot read {path}: {error}")
    names, points, start = [], None, None
    for number, line in enumerate(lines):
        if line.startswith("No. Points:"):
            points = int(line.split(":")[1])
        elif line.startswith("Variables:"):
            for cursor in range(number + 1, len(lines)):
                if lines[cursor].startswith("Values:"):
                    start = cursor + 1
                    break
                names.append(lines[cursor].split("\t")[2] if lines[cursor].count("\t") >= 2 else "")
            break
    if not names or points is None or start is None:
        raise EstimateError(f"{path} is not an ngspice ascii raw file")
    tokens = " ".join(lines[start:]).split()
    width = len(names) + 1
    if len(tokens) < points * width:
        raise EstimateError(f"{path} is truncated")
    try:
        values = np.array([float(token.split(",")[0]) for token in tokens[:points * width]])
    except ValueError as error:
        raise EstimateError(f"{path} holds a garbled value: {error}")
    values = values.reshape(points, width)[:, 1:]
    return names, values


def device_noise(names, values):
    """Split the per-device output noise of a .noise run into white and flicker densities
    (V/rtHz into the output), keyed by device path such as xdut.xs1.xmns."""
    frequency = values[:, names.index("frequency")]
    parts = {}
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        path, _, last = name.partition(".")[2].rpartition(".")
        parts.setdefault(path, []).append((last, values[:, column]))
    devices = {}
    for path, entries in parts.items():
        lasts = [last for last, _ in entries]
        total_name = min(lasts, key=len)
        components = [(last, trace) for last, trace in entries if last != total_name]
        if not components:
            continue
        flicker = sum(trace ** 2 for last, trace in components
                      if "flicker" in last or "1/f" in last or "1overf" in last)
        total = sum(trace ** 2 for last, trace in entries if last == total_name)
        white = np.maximum(total - flicker, 0.0)
        devices[path] = (np.sqrt(white), np.sqrt(flicker))
    return frequency, devices


# ring phase noise from the ISF and frozen .noise points

def ring_phase_noise(gamma_per_charge, signs, frozen, stages=3, local_prefix="xdut.xs"):
    """Single-sideband phase noise L(f) of the ring, split into its 1/f2 and 1/f3 parts.

    gamma_per_charge holds Gamma/q_max at each frozen phase (rad/C), signs the direction of
    the stage current there, and frozen the device_noise result of each phase on one common
    frequency grid. Devices inside a stage are independent from stage to stage. Devices on
    the shared bias lines move all stages together, so only their low-frequency part counts,
    and it counts coherently."""
    frequency = frozen[0][0]
    g = np.asarray(gamma_per_charge)[:, None]
    s = np.asarray(signs)[:, None]
    white = np.zeros_like(frequency)
    flicker = np.zeros_like(frequency)
    by_device = {}
    for path in frozen[0][1]:
        w = np.array([phase[1][path][0] for phase in frozen])
        f = np.array([phase[1][path][1] for phase in frozen])
        if path.startswith(local_prefix):
            part_white = stages * np.mean(g ** 2 * w ** 2, axis=0)
            part_flicker = stages * np.mean(g * s * f, axis=0) ** 2
        else:
            part_white = stages ** 2 * np.mean(g * s * w, axis=0) ** 2
            part_flicker = stages ** 2 * np.mean(g * s * f, axis=0) ** 2
        white += part_white
        flicker += part_flicker
        by_device[path] = part_white + part_flicker
    scale = 1.0 / (2 * (2 * math.pi * frequency) ** 2)
    return frequency, white * scale, flicker * scale, {path: part * scale for path, part in by_device.items()}


def flicker_corner(frequency, white, flicker, at=1e6):
    w = np.interp(math.log(at), np.log(frequency), white)
    f = np.interp(math.log(at), np.log(frequency), flicker)
    return f * at / w


# loop

class Loop:
    """Type-II third-order charge-pump loop with a pure delay for the divider, PFD and sampling."""

    def __init__(self, kvco, resistance, c1, c2, divide, delay):
        self.kvco, self.r, self.c1, self.c2 = kvco, resistance, c1, c2
        self.n, self.delay = divide, delay
        self.icp = None

    def impedance(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))

    def gain(self, frequency, icp=None):
        icp = self.icp if icp is None else icp
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        return icp * self.kvco * self.impedance(s) * np.exp(-s * self.delay) / (self.n * s)

    def set_bandwidth(self, fc):
        low, high = 1e-7, 1e-2
        for _ in range(200):
            middle = math.sqrt(low * high)
            if abs(self.gain(fc, middle)) < 1:
                low = middle
            else:
                high = middle
        self.icp = math.sqrt(low * high)
        return self.icp

    def phase_margin(self):
        grid = np.logspace(5, 9, 4001)
        magnitude = np.abs(self.gain(grid))
        crossing = grid[np.argmin(abs(np.log(magnitude)))]
        return 180 + math.degrees(np.angle(self.gain(crossing)))

    def ring_transfer(self, frequency):
        return np.abs(1 / (1 + self.gain(frequency))) ** 2

    def pump_transfer(self, frequency):
        g = self.gain(frequency)
        return np.abs(2 * math.pi * self.n / self.icp * g / (1 + g)) ** 2

    def resistor_transfer(self, frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        divider = self.c1 / (self.c1 + self.c2 + s * self.r * self.c1 * self.c2)
        return np.abs(2 * math.pi * self.kvco / s * divider / (1 + self.gain(frequency))) ** 2


def jitter_ps(frequency, ssb, carrier, low=OFFSET_LOW, high=OFFSET_HIGH):
    """sigma_t = sqrt(2 * integral of L) / (2 pi f), trapezoids on a log grid."""
    inside = (frequency >= low * 0.999) & (frequency <= high * 1.001)
    if inside.sum() < 10:
        raise EstimateError("the offset grid does not cover the integration band")
    f, l = frequency[inside], ssb[inside]
    area = np.sum((l[1:] + l[:-1]) / 2 * np.diff(f))
    return math.sqrt(2 * area) / (2 * math.pi * carrier) * 1e12


def log_interp(x, xp, fp):
    return np.exp(np.interp(np.log(x), np.log(xp), np.log(np.maximum(fp, 1e-300))))


# plot

def plot(table, image, title="BOWRA at slow, 1.0 GHz, bandwidth 3 MHz (schematic, estimate)"):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    with open(table) as handle:
        header = handle.readline().split()
    data = np.loadtxt(table, skiprows=1, ndmin=2)
    if data.shape[1] != len(header) or header[0] != "offset_hz":
        raise EstimateError(f"{table} is not a phase noise table")
    styles = {
        "ring_free": ("ring, free running", "0.6", "--"),
        "ring": ("ring in loop", "C0", "-"),
        "resistor": ("filter R", "C1", "-"),
        "pump": ("pump", "C2", "-"),
        "total": ("total", "k", "-"),
    }
    figure, axes = plt.subplots(figsize=(6, 3.6), dpi=90)
    for column, name in enumerate(header[1:], start=1):
        label, colour, line = styles.get(name, (name, None, ":"))
        axes.semilogx(data[:, 0], 10 * np.log10(data[:, column]), line, color=colour, label=label, linewidth=1.2)
    axes.set_xlim(OFFSET_LOW, OFFSET_HIGH)
    axes.set_ylim(-150, -60)
    axes.set_xlabel("offset from the carrier (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=8, loc="lower left")
    axes.set_title(title, fontsize=9)
    figure.tight_layout()
    figure.savefig(image)


if __name__ == "__main__":
    if len(sys.argv) not in (4, 5) or sys.argv[1] != "plot":
        sys.exit("usage: jitter_estimate.py plot PHASE_NOISE_TABLE IMAGE.png [TITLE]")
    try:
        plot(*sys.argv[2:])
    except EstimateError as error:
        sys.exit(f"jitter_estimate: {error}")
