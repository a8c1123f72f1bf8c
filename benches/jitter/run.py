#!/usr/bin/env python3
"""First BOWRA jitter estimate at one corner (signoff command bench, run by make jitter)."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))
import jitter_estimate as estimate  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))
import spice  # noqa: E402
from spice import BenchError, env, in_pairs, ngspice  # noqa: E402

F_REF = 100e6
# operating points, divide ratio and figure prefix
POINTS = ((10, ""), (6, "f600"))
WINDOW = (0.35, 0.80)
BANDS = 16
TAPS_AT_1V2 = (0.40, 0.575, 0.75)
KVCO_STEP = 0.025

# charge kicks into n1
KICKS = 32
CYCLES_PER_KICK = 5
# Each kick carries 0.5% of q_max, so the 32 kicks of the 2x run move the edges by under T/8.
KICK_FRACTION = 0.005
KICK_RISE = 2e-12
KICK_FLAT = 6e-12
CHECK_CURRENT = 2e-6
# tuning line of the starve devices, shared by all three stages
CHECK_NODE = "ntune"
STEPS_PER_CYCLE = 200
SETTLE = 12e-9

# loop and pump
# Half a reference period stands for the sampling, as in the phase margin budget.
LOOP_DELAY = 1.5e-9 + 0.5 / F_REF
C2_PARASITIC = 0.15e-12
# top of the PFD reset delay range, the pump's on-time in lock
RESET_WIDTH = 250e-12
BANDWIDTHS = (3e6, 6e6)
NOISE_GRID = "dec 10 1e3 1e8 1"


# The ascii raw files are read back by name, so this bench's decks write those instead of wrdata.
def spiceinit(folder):
    spice.spiceinit(folder, extra=("set filetype=ascii",))


def head(title, vdd):
    return "\n".join([
        f"* {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".param vdd={vdd}",
        ".option reltol=1e-4",
        "",
    ])


def bits(value, width=3):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def ring_bench(vdd, band, vctrl_source, holds=False):
    """Bias cell, ring and the clock inputs of fbdiv and outdiv on its tap.

    Transients run with bypass high. The kicks also couple into the filtered static lines, which
    hold that charge for about 0.5 us, so with the filter in the kicked run drifts away from the
    quiet one. The frozen .noise points keep bypass low, so the filter is in the noise."""
    band3, band2, band1, band0 = (bit * vdd for bit in bits(band, 4))
    lines = [
        "vvdd vdd 0 {vdd}",
        "xbias vdd 0 0 iref_pump iref_amp iref_ring bias",
        "xload_pump iref_pump iref_pump vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        "xload_amp iref_amp iref_amp vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.58p ad=0.58p ps=4.58u pd=4.58u",
        vctrl_source,
        f"vband3 band3_drive 0 {band3}",
        "rband3 band3_drive band3 1k",
        f"vband2 band2_drive 0 {band2}",
        "rband2 band2_drive band2 1k",
        f"vband1 band1_drive 0 {band1}",
        "rband1 band1_drive band1 1k",
        f"vband0 band0_drive 0 {band0}",
        "rband0 band0_drive band0 1k",
        f"vbypass bypass_drive 0 {0 if holds else vdd}",
        "rbypass bypass_drive bypass 1k",
        "xdut vdd 0 vctrl band3 band2 band1 band0 iref_ring 0 bypass out ring",
        "",
        "* clock buffers of fbdiv and outdiv on the tap",
        "xfb1p fb1 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u",
        "xfb1n fb1 out 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u",
        "xfb2p fb2 fb1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u",
        "xfb2n fb2 fb1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u",
        "xod1p od1 out vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.348p ad=0.348p ps=2.98u pd=2.98u",
        "xod1n od1 out 0 0 sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.174p ad=0.174p ps=1.78u pd=1.78u",
        "xod2p od2 od1 vdd vdd sg13_lv_pmos w=4.8u l=0.13u ng=1 as=1.392p ad=1.392p ps=10.18u pd=10.18u",
        "xod2n od2 od1 0 0 sg13_lv_nmos w=2.4u l=0.13u ng=1 as=0.696p ad=0.696p ps=5.38u pd=5.38u",
        "cw_fb2 fb2 0 6f",
        "cw_od2 od2 0 6f",
        "cw_ring_out out 0 12f",
        "",
    ]
    if holds:
        # The holding resistors are noiseless so that .noise sees only the circuit.
        for node in ("n1", "n2", "n3"):
            lines += [f"vhold_{node} hold_{node} 0 0", f"rhold_{node} xdut.{node} hold_{node} 1 noisy=0"]
    else:
        lines.append(".ic v(xdut.n1)=0 v(xdut.n2)={vdd}")
    return "\n".join(lines) + "\n"


def frequency_from(path, vdd, start, stop):
    time, (wave,) = estimate.read_columns(path, 1)
    edges = estimate.crossings(time, wave, vdd / 2, +1)
    edges = edges[(edges > start) & (edges < stop)]
    return 1 / estimate.period(edges)


# ring frequency at a few vctrl levels in one transient
def staircase(folder, vdd, band, levels, name, target):
    hold = 5e-9 + 10 / target
    points = []
    for index, level in enumerate(levels):
        points += [f"{index * hold + (0.1e-9 if index else 0):.4g} {level:.4f}", f"{(index + 1) * hold:.4g} {level:.4f}"]
    source = f"vctl vctrl 0 pwl({' '.join(points)})"
    text = head(f"ring staircase, band {band}", vdd) + ring_bench(vdd, band, source) + "\n".join([
        ".control",
        "option method=trap",
        f"tran {0.01 / target:.4g} {len(levels) * hold:.4g} 0 {0.01 / target:.4g}",
        f"wrdata {name}.txt v(out)",
        ".endc",
        ".end",
    ]) + "\n"
    ngspice(folder, name, text)
    return [frequency_from(folder / f"{name}.txt", vdd, index * hold + 5e-9, (index + 1) * hold)
            for index in range(len(levels))]


def lock_point(folder, vdd, target, tag):
    """Band as the controller's search picks it (the slowest band that reaches the target at
    the mid tap, else band 0), then vctrl for the target in that band."""
    taps = [tap * vdd / 1.2 for tap in TAPS_AT_1V2]
    levels = [WINDOW[0], *taps, WINDOW[1]]
    curves = {}
    # Near the top of the range the fast bands are tried first, near the bottom the slow ones.
    order = list(range(BANDS)) if target > 0.8e9 else list(range(BANDS - 1, -1, -1))
    for first in range(0, BANDS, 2):
        pair = order[first:first + 2]
        results = in_pairs([lambda b=b: staircase(folder, vdd, b, levels, f"{tag}band{b}", target) for b in pair])
        curves.update(zip(pair, results))
        reached = [curve[2] >= target for curve in results]
        if (target > 0.8e9 and not all(reached)) or (target <= 0.8e9 and any(reached)):
            break
    chosen = max([b for b, curve in curves.items() if curve[2] >= target], default=0)
    curve = np.array(curves[chosen])
    if not curve[0] <= target <= curve[-1]:
        raise BenchError(f"band {chosen} spans {curve[0]/1e9:.3f} to {curve[-1]/1e9:.3f} GHz over the window, "
                         f"not {target/1e9:.2f} GHz")
    return chosen, float(np.interp(target, curve, levels))


# ISF: one quiet run and kicked runs of 1 % and 2 % of q_max
def isf_run(folder, vdd, band, vlock, target, tstop, kicks, charge, name, extra=""):
    source = f"vctl vctrl 0 {vlock:.5f}"
    lines = [head(f"ring ISF run {name}", vdd), ring_bench(vdd, band, source), extra]
    if len(kicks):
        amplitude = charge / (KICK_FLAT + KICK_RISE)
        points = ["0 0"]
        for start in kicks:
            points += [f"{start:.6e} 0", f"{start + KICK_RISE:.6e} {amplitude:.5e}",
                       f"{start + KICK_RISE + KICK_FLAT:.6e} {amplitude:.5e}",
                       f"{start + 2 * KICK_RISE + KICK_FLAT:.6e} 0"]
        lines.append("ikick 0 xdut.n1 pwl(" + " ".join(points) + ")\n")
    step = 1 / (target * STEPS_PER_CYCLE)
    lines.append("\n".join([
        ".control",
        "option method=trap",
        f"tran {step:.4g} {tstop:.6e} 0 {step:.4g}",
        f"wrdata {name}.txt v(xdut.n1) v(xdut.n2) v(xdut.n3) v(out)",
        ".endc",
        ".end",
    ]) + "\n")
    ngspice(folder, name, "\n".join(lines))
    time, waves = estimate.read_columns(folder / f"{name}.txt", 4)
    return time, waves


def node_capacitance(folder, vdd, band, vlock, tag):
    """Capacitance on n1 halfway through a falling edge, from an ac run with the ring held."""
    source = f"vctl vctrl 0 {vlock:.5f}"
    text = head("ring node capacitance", vdd) + ring_bench(vdd, band, source, holds=True) + "\n".join([
        ".control",
        f"alter vhold_n1 dc={vdd / 2}",
        f"alter vhold_n3 dc={vdd}",
        "alter vhold_n1 ac=1",
        "ac lin 1 1e9 1e9",
        "let c_node = -imag(i(vhold_n1)) / (2 * pi * 1e9)",
        "echo c_node $&c_node",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice(folder, f"{tag}node_cap", text)
    for line in log.splitlines():
        if line.startswith("c_node"):
            return float(line.split()[1])
    raise BenchError("node_cap.log holds no capacitance")


# frozen operating points of the cycle and their .noise
def frozen_noise(folder, vdd, band, vlock, states, tag):
    source = f"vctl vctrl 0 dc {vlock:.5f} ac 1"
    control = [".control", "set filetype=ascii"]
    for index, (v1, v2, v3) in enumerate(states):
        control += [
            f"alter vhold_n1 dc={v1:.5f}",
            f"alter vhold_n2 dc={v2:.5f}",
            f"alter vhold_n3 dc={v3:.5f}",
            "op",
            "let stage_current = i(vhold_n1)",
            f"echo stage_current {index} $&stage_current",
            "alter vctl ac=0",
            "alter icheck ac=1",
            "ac lin 1 1e3 1e3",
            "let transfer = real(i(vhold_n1))",
            f"echo transfer {index} $&transfer",
            "alter icheck ac=0",
            "alter vctl ac=1",
            "destroy all",
            f"noise v(xdut.n1,hold_n1) vctl {NOISE_GRID}",
            "setplot noise1",
            f"write {tag}frozen{index:02d}.raw",
            "destroy all",
        ]
    control += [".endc", ".end"]
    check = f"icheck 0 xdut.{CHECK_NODE} dc 0 ac 0\n"
    text = head("ring frozen noise", vdd) + ring_bench(vdd, band, source, holds=True) + check + "\n".join(control) + "\n"
    log = ngspice(folder, f"{tag}frozen", text)
    currents, transfers = {}, {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] in ("stage_current", "transfer"):
            (currents if words[0] == "stage_current" else transfers)[int(words[1])] = float(words[2])
    if len(currents) != len(states) or len(transfers) != len(states):
        raise BenchError(f"frozen.log holds {len(currents)} of {len(states)} operating points")
    results = []
    for index in range(len(states)):
        raw = folder / f"{tag}frozen{index:02d}.raw"
        results.append(estimate.device_noise(*estimate.read_raw(raw)))
        raw.unlink()
    return [currents[index] for index in range(len(states))], [transfers[index] for index in range(len(states))], results


# pump: dn current and its noise at every code
# The up source is trimmed by the op-amp through the dump node, which floats in any static
# state with up on, so its noise is taken equal to the dn source's and independent of it.
def pump_noise(folder, vdd, vout, tag):
    lines = [head("pump noise", vdd), "\n".join([
        "vvdd vdd 0 {vdd}",
        "xbias vdd 0 0 iref_pump iref_amp iref_ring bias",
        "xload_ring iref_ring iref_ring vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.16p ad=1.16p ps=8.58u pd=8.58u",
        # The PFD is held reset and its outputs are forced through 1 ohm, because its 3/6 um output
        # stages pull against the sources with milliamps and the switch gates must sit at the rails.
        "vup_drive up_drive 0 0",
        f"rup up_drive {spice.inner('xdut', 'up')} 1",
        "vupb_drive upb_drive 0 {vdd}",
        f"rupb upb_drive {spice.inner('xdut', 'upb')} 1",
        "vdn_drive dn_drive 0 {vdd}",
        f"rdn dn_drive {spice.inner('xdut', 'dn')} 1",
        "vdnb_drive dnb_drive 0 0",
        f"rdnb dnb_drive {spice.inner('xdut', 'dnb')} 1",
        *[f"v{name}_drive {name}_drive 0 0\nr{name} {name}_drive {name} 1k" for name in ("code2", "code1", "code0")],
        "vlow low_drive 0 0",
        *[f"r{name} low_drive {name} 1k" for name in ("ref", "fb", "pfd_en")],
        "ven en_drive 0 {vdd}",
        "ren en_drive en 1k",
        "xdut vdd 0 ref fb pfd_en en code2 code1 code0 iref_pump iref_amp out pwin pfd_pump",
        "cpwin pwin 0 5f",
        f"vout hold 0 dc {vout:.5f} ac 1",
        "rout out hold 1 noisy=0",
        "",
    ])]
    control = [".control", "set filetype=ascii"]
    for code in range(8):
        levels = dict(zip(("code2", "code1", "code0"), (bit * vdd for bit in bits(code))))
        control += [f"alter v{name}_drive dc={level}" for name, level in levels.items()]
        control += [
            "op",
            "let pump_current = i(vout)",
            f"echo pump_current {code} $&pump_current",
            "destroy all",
            f"noise v(out,hold) vout {NOISE_GRID}",
            "setplot noise1",
            f"write {tag}pump{code}.raw",
            "destroy all",
        ]
    control += [".endc", ".end"]
    log = ngspice(folder, f"{tag}pump", "".join(lines) + "\n".join(control) + "\n")
    currents = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "pump_current":
            currents[int(words[1])] = abs(float(words[2]))
    if len(currents) != 8:
        raise BenchError(f"pump.log holds {len(currents)} of 8 operating points")
    table = []
    for code in range(8):
        raw = folder / f"{tag}pump{code}.raw"
        frequency, devices = estimate.device_noise(*estimate.read_raw(raw))
        raw.unlink()
        white = np.sqrt(2 * sum(w ** 2 for w, _ in devices.values()))
        flicker = np.sqrt(2 * sum(f ** 2 for _, f in devices.values()))
        table.append((currents[code], white, flicker))
    return frequency, table


# filter: R by dc, C1 and C2 by ac, at this corner
def filter_values(folder, vdd):
    text = head("filter values", vdd) + "\n".join([
        "va a 0 dc 0.6 ac 0",
        "vb b 0 dc 0.5 ac 0",
        "xdut a b 0 lpf",
        ".control",
        "op",
        "let r_filter = 0.1 / abs(i(va))",
        "echo r_filter $&r_filter",
        "alter va ac=1",
        "ac lin 1 1e8 1e8",
        "let c2_filter = -imag(i(va)) / (2 * pi * 1e8)",
        "echo c2_filter $&c2_filter",
        "alter va ac=0",
        "alter vb ac=1",
        "ac lin 1 1e8 1e8",
        "let c1_filter = -imag(i(vb)) / (2 * pi * 1e8)",
        "echo c1_filter $&c1_filter",
        ".endc",
        ".end",
    ]) + "\n"
    log = ngspice(folder, "filter", text)
    values = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 2 and words[0] in ("r_filter", "c1_filter", "c2_filter"):
            values[words[0]] = float(words[1])
    if len(values) != 3:
        raise BenchError("filter.log holds no R, C1 and C2")
    return values["r_filter"], values["c1_filter"], values["c2_filter"]


def ring_noise(folder, vdd, band, vctrl, prefix=""):
    """Ring phase noise at one band and control voltage, from the ISF and .noise.

    Needs SIGNOFF_HEADER and SIGNOFF_NETLIST, as every deck here does, and runs about a dozen
    short ngspice jobs in folder (at most four at a time). Returns the
    figures as a dict (all estimates on the schematic): f_ghz, kvco_ghz_per_v, the 1/f2 level
    at 1 MHz at the ring's own frequency and scaled to a 1 GHz carrier, the total at 1 MHz,
    the flicker corner, the ISF figures, and the spectra under "spectrum" (offset_hz,
    white and flicker, each an array of L(f) in 1/Hz)."""
    folder = Path(folder)
    if not (folder / ".spiceinit").exists():
        spiceinit(folder)

    # Kvco first, which also gives the frequency that sets the time steps below
    low, high = staircase(folder, vdd, band, [vctrl - KVCO_STEP, vctrl + KVCO_STEP], f"{prefix}kvco", 1e9)
    kvco = (high - low) / (2 * KVCO_STEP)
    target = (low + high) / 2

    # quiet run and node capacitance
    tstop = SETTLE + (KICKS * CYCLES_PER_KICK + 3) / target
    quiet, c_node = in_pairs([
        lambda: isf_run(folder, vdd, band, vctrl, target, tstop, [], 0, f"{prefix}quiet"),
        lambda: node_capacitance(folder, vdd, band, vctrl, prefix),
    ])
    q_max = c_node * vdd

    time, (n1, n2, n3, out) = quiet
    rising = estimate.crossings(time, n1, vdd / 2, +1)
    rising = rising[rising > SETTLE / 2]
    cycle = estimate.period(rising)
    f_ring = 1 / cycle

    # kicks land on a rising edge of n1 plus an even spread of phases
    spread = (np.arange(KICKS) + 0.5) / KICKS
    anchors = [rising[np.argmin(abs(rising - (SETTLE + k * CYCLES_PER_KICK * cycle)))] for k in range(KICKS)]
    centres = np.array([anchor + phase * cycle for anchor, phase in zip(anchors, spread)])
    starts = centres - KICK_RISE - KICK_FLAT / 2
    charge = KICK_FRACTION * q_max

    single, double = in_pairs([
        lambda: isf_run(folder, vdd, band, vctrl, target, tstop, starts, charge, f"{prefix}kick1"),
        lambda: isf_run(folder, vdd, band, vctrl, target, tstop, starts, 2 * charge, f"{prefix}kick2"),
    ])
    reference = estimate.crossings(time, n1, vdd / 2)
    results = []
    for kicked_time, kicked_waves in (single, double):
        kicked = estimate.crossings(kicked_time, kicked_waves[0], vdd / 2)
        shifts, _ = estimate.kick_shifts(reference, kicked, centres, cycle)
        charge_here = charge * (len(results) + 1)
        # Earlier kicks have moved this run's edges, so each kick's phase is read from the run itself.
        actual = estimate.kick_phases(kicked_time, kicked_waves[0], vdd / 2, centres, cycle)
        results.append((actual, estimate.isf(shifts, cycle, charge_here, q_max)))
    (phases, gamma), (phases_double, gamma_double) = results
    linearity = 100 * np.max(abs(estimate.periodic_interp(phases, phases_double, gamma_double) - gamma)) / np.max(abs(gamma))
    with open(folder / f"{prefix}isf.txt", "w") as handle:
        handle.write("phase gamma phase_2x gamma_2x\n")
        for row in zip(phases, gamma, phases_double, gamma_double):
            handle.write(" ".join(f"{value:.5g}" for value in row) + "\n")

    # frozen points at the kick phases of one quiet cycle
    base = anchors[len(anchors) // 2]
    states = [[float(np.interp(base + phase * cycle, time, wave)) for wave in (n1, n2, n3)] for phase in phases]

    # The ISF and the frozen transfers must predict the frequency step that a small dc current
    # into the tuning line gives, because the shared bias noise is counted through them.
    check_stop = 22e-9
    (currents, transfers, frozen), (check_time, check_waves) = in_pairs([
        lambda: frozen_noise(folder, vdd, band, vctrl, states, prefix),
        lambda: isf_run(folder, vdd, band, vctrl, target, check_stop, [], 0, f"{prefix}check",
                        f"icheck 0 xdut.{CHECK_NODE} dc {CHECK_CURRENT}\n"),
    ])
    frequencies = []
    for trace_time, trace in ((check_time, check_waves[0]), (time, n1)):
        edges = estimate.crossings(trace_time, trace, vdd / 2, +1)
        frequencies.append(1 / estimate.period(edges[(edges > 8e-9) & (edges < check_stop)]))
    step_simulated = frequencies[0] - frequencies[1]
    step_predicted = 3 * np.mean(gamma / q_max * np.array(transfers)) * CHECK_CURRENT / (2 * math.pi)
    isf_check = 100 * (step_predicted / step_simulated - 1)

    # ring phase noise
    frequency, white, flicker, by_device = estimate.ring_phase_noise(gamma / q_max, np.sign(currents), frozen)
    ring_free = white + flicker
    at = np.argmin(abs(frequency - 1e6))
    with open(folder / f"{prefix}ring_devices.txt", "w") as handle:
        handle.write("device share_of_ring_noise_at_1mhz\n")
        for path, part in sorted(by_device.items(), key=lambda item: -item[1][at])[:25]:
            handle.write(f"{path} {part[at] / ring_free[at]:.4f}\n")
    level = 10 * math.log10(float(np.interp(6.0, np.log10(frequency), white)))
    return {
        "f_ghz": f_ring / 1e9,
        "kvco_ghz_per_v": kvco / 1e9,
        "node_cap_ff": c_node * 1e15,
        "gamma_rms": float(np.sqrt(np.mean(gamma ** 2))),
        "gamma_dc": float(np.mean(gamma)),
        "isf_linearity_pct": linearity,
        "isf_check_pct": isf_check,
        "ring_pn_1mhz_dbc": level,
        # the 1/f2 level scales with the carrier squared
        "ring_pn_1mhz_1ghz_dbc": level + 20 * math.log10(1e9 / f_ring),
        "ring_pn_total_1mhz_dbc": 10 * math.log10(float(np.interp(6.0, np.log10(frequency), ring_free))),
        "flicker_corner_mhz": estimate.flicker_corner(frequency, white, flicker) / 1e6,
        "spectrum": {"offset_hz": frequency, "white": white, "flicker": flicker},
    }


def operating_point(folder, vdd, kelvin, divide, tag, lpf):
    target = divide * F_REF
    prefix = f"{tag}_" if tag else ""

    # lock point, ring noise there and the pump at the lock voltage
    band, vlock = lock_point(folder, vdd, target, prefix)
    ring, (pump_frequency, pump_table) = in_pairs([
        lambda: ring_noise(folder, vdd, band, vlock, prefix),
        lambda: pump_noise(folder, vdd, vlock, prefix),
    ])
    f_ring = ring["f_ghz"] * 1e9
    kvco = ring["kvco_ghz_per_v"] * 1e9
    frequency = ring["spectrum"]["offset_hz"]
    ring_free = ring["spectrum"]["white"] + ring["spectrum"]["flicker"]

    # pump noise at 1 MHz
    at = np.argmin(abs(pump_frequency - 1e6))
    pump_density = [math.hypot(white_part[at], flicker_part[at]) for _, white_part, flicker_part in pump_table]
    icp_levels = np.array([row[0] for row in pump_table])
    order = np.argsort(icp_levels)

    # loop cases
    r_filter, c1, c2_drawn = lpf
    offsets = np.logspace(math.log10(estimate.OFFSET_LOW), math.log10(estimate.OFFSET_HIGH), 600)
    ring_ssb = estimate.log_interp(offsets, frequency, ring_free)
    duty = RESET_WIDTH * F_REF
    loop = estimate.Loop(kvco, r_filter, c1, c2_drawn + C2_PARASITIC, divide, LOOP_DELAY)
    cases = []
    for fc in BANDWIDTHS:
        icp = loop.set_bandwidth(fc)
        white_i = np.array([np.interp(icp, icp_levels[order], [pump_table[k][1][j] for k in order])
                            for j in range(len(pump_frequency))])
        flicker_i = np.array([np.interp(icp, icp_levels[order], [pump_table[k][2][j] for k in order])
                              for j in range(len(pump_frequency))])
        # White pump noise reaches the filter for the on-time alone, its slow part as the mean.
        pump_current = duty * white_i ** 2 + duty ** 2 * flicker_i ** 2
        parts = {
            "ring": ring_ssb * loop.ring_transfer(offsets),
            "resistor": 4 * estimate.BOLTZMANN * kelvin * r_filter * loop.resistor_transfer(offsets) / 2,
            "pump": estimate.log_interp(offsets, pump_frequency, pump_current) * loop.pump_transfer(offsets) / 2,
        }
        parts["total"] = sum(parts.values())
        jitter = {name: estimate.jitter_ps(offsets, ssb, f_ring) for name, ssb in parts.items()}
        code = int(np.argmin(abs(np.log(icp_levels / icp))))
        cases.append((icp, code, loop.phase_margin(), jitter))
        if fc == BANDWIDTHS[0]:
            with open(folder / f"{prefix}phase_noise.txt", "w") as handle:
                handle.write("offset_hz ring_free ring resistor pump total\n")
                for row in zip(offsets, ring_ssb, parts["ring"], parts["resistor"], parts["pump"], parts["total"]):
                    handle.write(" ".join(f"{value:.5e}" for value in row) + "\n")

    low, high = cases
    figures = {
        "lock_band": band,
        "lock_vctrl_v": vlock,
        "lock_freq_ghz": f_ring / 1e9,
        "kvco_ghz_per_v": kvco / 1e9,
        **{name: ring[name] for name in ("node_cap_ff", "gamma_rms", "gamma_dc", "isf_linearity_pct", "isf_check_pct",
                                         "ring_pn_1mhz_dbc", "ring_pn_1mhz_1ghz_dbc", "ring_pn_total_1mhz_dbc",
                                         "flicker_corner_mhz")},
        "pump_noise_pa_rthz": pump_density[3] * 1e12,
        "pump_noise_code0_pa_rthz": pump_density[0] * 1e12,
        "pump_code3_ua": icp_levels[3] * 1e6,
        "icp_bw3_ua": low[0] * 1e6,
        "trim_code_bw3": low[1],
        "phase_margin_bw3_deg": low[2],
        "jitter_ring_ps": low[3]["ring"],
        "jitter_r_ps": low[3]["resistor"],
        "jitter_pump_ps": low[3]["pump"],
        "jitter_total_ps": low[3]["total"],
        "icp_bw6_ua": high[0] * 1e6,
        "trim_code_bw6": high[1],
        "phase_margin_bw6_deg": high[2],
        "jitter_ring_bw6_ps": high[3]["ring"],
        "jitter_r_bw6_ps": high[3]["resistor"],
        "jitter_pump_bw6_ps": high[3]["pump"],
        "jitter_total_bw6_ps": high[3]["total"],
    }
    return figures


def main():
    folder = Path(env("SIGNOFF_DIR"))
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    vdd = float(env("SIGNOFF_VDD"))
    kelvin = float(env("SIGNOFF_TEMP")) + 273.15
    lpf = filter_values(folder, vdd)

    # figures, all from the schematic and all estimates
    print(f"filter_r_kohm = {lpf[0] / 1e3:.6g}")
    for divide, tag in POINTS:
        for name, value in operating_point(folder, vdd, kelvin, divide, tag, lpf).items():
            print(f"{tag + '_' if tag else ''}{name} = {value:.6g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, estimate.EstimateError) as error:
        print(f"jitter bench failed: {error}", file=sys.stderr)
        sys.exit(1)
