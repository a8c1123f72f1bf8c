#!/usr/bin/env python3
"""Static offset budget of the closed loop at one corner (signoff command bench)."""

import math
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import ROOT, BenchError, bits, deck_head, env, inner, ngspice, read_wrdata, spiceinit  # noqa: E402
from model import crossings, line_fit  # noqa: E402

BODY = ROOT / "benches" / "offset"
T_REF = 10e-9
SKEW = 10e-12
CYCLES = 6
T_PAIR = CYCLES * T_REF
COPIES = ("a", "b")

# The loop closes, and bypass falls, about 361 ns into its run, and its offset is the mean over the
# last 300 ns of the 1100 ns after the close.
T_BYPASS = 370e-9
T_HOLD = (800e-9, 1100e-9)
T_STEP = T_BYPASS + 1100e-9
STEP_V = 0.01

# Band, code and settled vctrl of the whole transistor loop, and its static offset (make loops at
# b6b333c, schematic). Rerun the loop and update these when a block on vctrl changes.
LOCK = {
    "tt": (3, 4, 0.561, -18.8),
    "slow": (1, 5, 0.520, -22.6),
    "fast": (4, 2, 0.599, -1.7),
}


def ref_pwl(times, shift=""):
    """Rising edges of 100 ps centred on each time, high for 5 ns."""
    points = ["0 0"]
    for time in times:
        start = f"{{{time - 50e-12:.6g}{shift}}}"
        top = f"{{{time + 50e-12:.6g}{shift}}}"
        fall = f"{{{time + 5e-9 - 50e-12:.6g}{shift}}}"
        low = f"{{{time + 5e-9 + 50e-12:.6g}{shift}}}"
        points.append(f"{start} 0 {top} {{vdd}} {fall} {{vdd}} {low} 0")
    return "pwl(" + " ".join(points) + ")"


# pfd_cp's settings, and the loop's, under which the ring's edges set the time steps
NUMERICS = {
    "bench": (".option chgtol=1e-16", "300p", "", 1),
    "loop": (".options method=trap klu", "25p", " 25p", 0),
}


def edges_deck(vdd, code, vhold, numerics="bench"):
    edge_times = [1e-9 + k * T_REF for k in range(CYCLES)]
    skews = [SKEW if k % 2 == 0 else -SKEW for k in range(CYCLES)]
    option, step, limit, burst = NUMERICS[numerics]
    params = {"vhold": vhold, "tpair": T_PAIR, "t0": 0, "dcal": 0, "burst": burst,
              "clock_period": 10e-9 if burst else 1e-9}
    params.update({f"bit{2 - index}": bit for index, bit in enumerate(bits(code, 3))})
    threshold = vdd / 2

    # Copy a skews fb against ref as pfd_cp does. Copy b's fb comes from the ring clock at the edge
    # times, so its ref moves by the skew instead, less the clock-to-fb delay found by the first run.
    sources = [
        "vref_a ref_a_source 0 " + ref_pwl(edge_times),
        "vfb_a fb_a_source 0 " + ref_pwl([time + skew for time, skew in zip(edge_times, skews)]),
        "vref_b ref_b_source 0 " + ref_pwl([time - skew for time, skew in zip(edge_times, skews)], "+dcal"),
    ]
    count = ["0 0"]
    for time in edge_times:
        count.append(f"{time - 0.65e-9:.6g} 0 {time - 0.55e-9:.6g} {{vdd}} {time + 1.35e-9:.6g} {{vdd}} "
                     f"{time + 1.45e-9:.6g} 0")
    sources.append("vcount count_source 0 pwl(" + " ".join(count) + ")")

    control = [".control", "set num_threads=1", "let dcal_value = 0"]

    # clock-to-fb delay against the ref path, from one cycle
    control += [
        f"tran {step} 3n 0{limit}",
        f"meas tran cal_ref when v(ref_b)={threshold} rise=1",
        f"meas tran cal_fb when v(fb_b)={threshold} rise=1",
        f"let dcal_value = cal_fb - cal_ref - {skews[0]}",
        "echo calibration $&dcal_value",
        "alterparam dcal = $&dcal_value",
        "reset",
        f"tran {step} {T_PAIR + 6.2e-9} 0{limit}",
    ]

    # every cycle of both copies
    low, high = 0.2 * vdd, 0.8 * vdd
    for copy in COPIES:
        for k in range(CYCLES):
            start, end = k * T_REF, (k + 1) * T_REF
            tag = f"{copy}{k}"
            control += [
                f"meas tran ref_{tag} when v(ref_{copy})={threshold} rise=1 td={start}",
                f"meas tran fb_{tag} when v(fb_{copy})={threshold} rise=1 td={start}",
                f"meas tran refck_{tag} when v({inner(f'xpfd_pump_{copy}', 'xpfd.ref_ck')})={threshold} rise=1 td={start}",
                f"meas tran fbck_{tag} when v({inner(f'xpfd_pump_{copy}', 'xpfd.fb_ck')})={threshold} rise=1 td={start}",
                f"meas tran qa_{tag} find v(charge_{copy}) at={start}",
                f"meas tran qb_{tag} find v(charge_{copy}) at={end}",
                f"meas tran refrise_{tag} trig v(ref_{copy}) val={low} rise=1 td={start} "
                f"targ v(ref_{copy}) val={high} rise=1 td={start}",
                f"meas tran fbrise_{tag} trig v(fb_{copy}) val={low} rise=1 td={start} "
                f"targ v(fb_{copy}) val={high} rise=1 td={start}",
                f"let skew_{tag} = fb_{tag} - ref_{tag}",
                f"let charge_{tag} = (qb_{tag} - qa_{tag})*1p",
                f"let refbuf_{tag} = refck_{tag} - ref_{tag}",
                f"let fbbuf_{tag} = fbck_{tag} - fb_{tag}",
                f"echo cycle {copy} {k} $&skew_{tag} $&charge_{tag} $&refbuf_{tag} $&fbbuf_{tag} "
                f"$&refrise_{tag} $&fbrise_{tag}",
            ]

    # pump current, as pfd_cp reads it
    control += [
        f"meas tran pair_net avg i(vsense_s) from={T_PAIR + 4e-9} to={T_PAIR + 5e-9}",
        f"meas tran pair_up avg i(vsense_s) from={T_PAIR + 5.8e-9} to={T_PAIR + 6.1e-9}",
        "let pair_dn = pair_up - pair_net",
        "echo pump $&pair_up $&pair_dn",
        ".endc", ".end",
    ]
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    head = deck_head("BOWRA static offset at the lock point, input edges", vdd)
    return head + "\n".join(lines) + "\n" + "\n".join(sources) + "\n" + (BODY / "edges.sp").read_text() \
        + option + "\n" + "\n".join(control) + "\n"


def leakage_deck(vdd, band, code, vhold):
    params = {"vhold": vhold}
    params.update({f"bit{2 - index}": bit for index, bit in enumerate(bits(code, 3))})
    params.update({f"band{3 - index}": bit for index, bit in enumerate(bits(band, 4))})
    control = [
        ".control", "set num_threads=1", "op",
        "let known = i(vprobe_known)",
        "let pump = i(vprobe_pump)",
        "let ring = i(vprobe_ring)",
        "let preset = i(vprobe_preset) + i(vprobe_preset_vz)",
        "echo leak known $&known",
        "echo leak pump $&pump",
        "echo leak ring $&ring",
        "echo leak preset $&preset",
        "alter vfilter_b ac=1",
        "ac lin 1 1e8 1e8",
        "let c1 = -imag(i(vfilter_b)) / 6.283185307e8",
        "echo filter c1 $&c1",
        "alter vfilter_b ac=0",
        "alter vfilter_a ac=1",
        "ac lin 1 1e8 1e8",
        "let c2 = -imag(i(vfilter_a)) / 6.283185307e8",
        "echo filter c2 $&c2",
        ".endc", ".end",
    ]
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    head = deck_head("BOWRA off-state currents onto vctrl at the lock point", vdd)
    return head + "\n".join(lines) + "\n" + (BODY / "leakage.sp").read_text() + "\n".join(control) + "\n"


def drift_deck(vdd, band, vhold):
    params = {"vhold": vhold, "tbypass": T_BYPASS, "tstep": T_STEP}
    params.update({f"band{3 - index}": bit for index, bit in enumerate(bits(band, 4))})
    t_max = 25e-12
    control = [
        ".control", "set num_threads=1", "option method=trap", "save v(ring_out)",
        f"tran {t_max} {T_STEP + 70e-9} 0 {t_max}",
        "wrdata drift.txt v(ring_out)",
        ".endc", ".end",
    ]
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    head = deck_head("BOWRA ring drift after bypass falls", vdd)
    return head + "\n".join(lines) + "\n" + (BODY / "drift.sp").read_text() + "\n".join(control) + "\n"


def window_frequency(edges, start, stop):
    inside = [edge for edge in edges if start <= edge <= stop]
    if len(inside) < 20:
        raise BenchError(f"{len(inside)} ring edges between {start * 1e9:.0f} and {stop * 1e9:.0f} ns")
    return line_fit(inside)[0]


def drift(edges, t_bypass=T_BYPASS, hold=T_HOLD, t_step=T_STEP, step=STEP_V):
    """Ring frequency after bypass falls: drift rate over the loop's hold window and gain at the end."""
    middle = (hold[0] + hold[1]) / 2
    early = window_frequency(edges, t_bypass + hold[0], t_bypass + middle)
    late = window_frequency(edges, t_bypass + middle, t_bypass + hold[1])
    rate = (late - early) / ((hold[1] - hold[0]) / 2)
    before = window_frequency(edges, t_step - 100e-9, t_step)
    after = window_frequency(edges, t_step + 10e-9, t_step + 60e-9)
    expected = before + rate * 85e-9
    return {
        "f_after_bypass_ghz": window_frequency(edges, t_bypass + 20e-9, t_bypass + 120e-9) / 1e9,
        "f_hold_ghz": (early + late) / 2e9,
        "drift_rate": rate,
        "kvco": (after - expected) / step,
    }


def number(word, line):
    try:
        value = float(word)
    except ValueError:
        raise BenchError(f"unparsed value '{word}' in '{line}'") from None
    if not math.isfinite(value):
        raise BenchError(f"non-finite value in '{line}'")
    return value


def parse_edges(log):
    """Cycles as {copy: [(skew, charge, refbuf, fbbuf, refrise, fbrise), ...]} and the pump's (up, dn)."""
    cycles = {copy: {} for copy in COPIES}
    pump = None
    for line in log.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "cycle":
            if len(words) != 9 or words[1] not in cycles:
                raise BenchError(f"unparsed cycle line '{line}'")
            k = int(number(words[2], line))
            cycles[words[1]][k] = tuple(number(word, line) for word in words[3:])
        elif words[0] == "pump":
            if len(words) != 3:
                raise BenchError(f"unparsed pump line '{line}'")
            pump = (number(words[1], line), number(words[2], line))
    for copy in COPIES:
        if sorted(cycles[copy]) != list(range(CYCLES)):
            raise BenchError(f"copy {copy} printed cycles {sorted(cycles[copy])}, not 0 to {CYCLES - 1}")
    if pump is None:
        raise BenchError("no pump current printed")
    return {copy: [cycles[copy][k] for k in range(CYCLES)] for copy in COPIES}, pump


def parse_leakage(log):
    found = {}
    for line in log.splitlines():
        words = line.split()
        if words[:1] in (["leak"], ["filter"]):
            if len(words) != 3:
                raise BenchError(f"unparsed leakage line '{line}'")
            found[words[1]] = number(words[2], line)
    missing = [name for name in ("known", "pump", "ring", "preset", "c1", "c2") if name not in found]
    if missing:
        raise BenchError(f"no off-state current printed for {', '.join(missing)}")
    return found


def zero_skew(lag, lead):
    """Skew at which the charge is zero, between a (skew, charge) pair on either side of it."""
    (s_lag, q_lag), (s_lead, q_lead) = lag, lead
    if not s_lag > s_lead:
        raise BenchError(f"lag skew {s_lag * 1e12:.2f} ps is not above lead skew {s_lead * 1e12:.2f} ps")
    if not q_lag > q_lead:
        raise BenchError("the charge does not rise with the skew, so the pair has no zero")
    return s_lag - q_lag * (s_lag - s_lead) / (q_lag - q_lead)


def gain(lag, lead, current):
    """Charge slope against skew, over the pump current."""
    (s_lag, q_lag), (s_lead, q_lead) = lag, lead
    if not current > 0:
        raise BenchError("the pump current is not positive")
    return (q_lag - q_lead) / ((s_lag - s_lead) * current)


def leak_ps(current, pump_current, pfd_gain, period=T_REF):
    """Offset from a steady current into vctrl, positive when fb lags. The pump must take that charge
    back every cycle, so fb leads."""
    if not pump_current > 0 or not pfd_gain > 0:
        raise BenchError("pump current and PFD gain must be positive")
    return -current * period / (pump_current * pfd_gain) * 1e12


def budget(cycles, pump, leaks, ring, loop_ps, loop_numerics):
    """Figures of the budget, in ps, nA and uA, from the parsed runs."""
    current = (pump[0] + pump[1]) / 2

    def pair(copy, index):
        lag, lead = cycles[copy][2 * index], cycles[copy][2 * index + 1]
        return (lag[0], lag[1]), (lead[0], lead[1])

    last = CYCLES // 2 - 1
    found = {
        "spe_bench_ps": zero_skew(*pair("a", 0)) * 1e12,
        "spe_bench_steady_ps": zero_skew(*pair("a", last)) * 1e12,
        "spe_loop_first_ps": zero_skew(*pair("b", 0)) * 1e12,
        "spe_loop_ps": zero_skew(*pair("b", last)) * 1e12,
        "pfd_gain": gain(*pair("b", last), current),
        "icp_ua": current * 1e6,
    }
    for copy, name in (("a", "bench"), ("b", "loop")):
        rows = cycles[copy]
        found[f"buffer_skew_{name}_ps"] = sum(row[3] - row[2] for row in rows) / len(rows) * 1e12
        found[f"ref_rise_{name}_ps"] = sum(row[4] for row in rows) / len(rows) * 1e12
        found[f"fb_rise_{name}_ps"] = sum(row[5] for row in rows) / len(rows) * 1e12
    found["term_warmup_ps"] = found["spe_bench_steady_ps"] - found["spe_bench_ps"]
    found["spe_loop_numerics_ps"] = zero_skew(*(row[:2] for row in loop_numerics["b"][2 * last:2 * last + 2])) * 1e12
    found["term_numerics_ps"] = found["spe_loop_numerics_ps"] - found["spe_loop_ps"]
    found["term_edges_ps"] = found["spe_loop_ps"] - found["spe_bench_steady_ps"]
    for name in ("pump", "ring", "preset"):
        found[f"leak_{name}_na"] = leaks[name] * 1e9
        found[f"term_{name}_ps"] = leak_ps(leaks[name], current, found["pfd_gain"])


    # A ring that still drifts in the hold window needs vctrl and vz to follow it, and the pump's
    # net current for that shows as an offset.
    if not ring["kvco"] > 0:
        raise BenchError("the ring's gain at the lock point is not positive")
    capacitance = leaks["c1"] + leaks["c2"]
    follow = -capacitance * ring["drift_rate"] / ring["kvco"]
    found["f_after_bypass_ghz"] = ring["f_after_bypass_ghz"]
    found["f_hold_ghz"] = ring["f_hold_ghz"]
    found["drift_ppm_per_us"] = ring["drift_rate"] / (ring["f_hold_ghz"] * 1e9)
    found["kvco_ghz_per_v"] = ring["kvco"] / 1e9
    found["c_filter_pf"] = capacitance * 1e12
    found["term_drift_ps"] = follow * T_REF / (current * found["pfd_gain"]) * 1e12

    # The held pump's own off-state current is inside every charge reading, so it is shown and not added.
    found["budget_ps"] = (found["spe_loop_ps"] + found["term_ring_ps"] + found["term_preset_ps"]
                          + found["term_drift_ps"] + found["term_numerics_ps"])
    found["loop_ps"] = loop_ps
    found["difference_ps"] = loop_ps - found["budget_ps"]
    return found


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    corner = env("SIGNOFF_CORNER")
    if corner not in LOCK:
        raise BenchError(f"no recorded lock point for corner {corner}")
    band, code, vhold, loop_ps = LOCK[corner]
    spiceinit(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    leaks = parse_leakage(ngspice(folder, "leakage", leakage_deck(vdd, band, code, vhold)))
    known = (vdd - vhold) / 1e6
    if abs(leaks["known"] - known) > 0.01 * known:
        raise BenchError(f"the probe's known answer reads {leaks['known']:.4g} A, not {known:.4g} A")
    ngspice(folder, "drift", drift_deck(vdd, band, vhold))
    wave = read_wrdata(folder / "drift.txt", ["v(ring_out)"])
    ring = drift(crossings(wave["time"], wave["v(ring_out)"], vdd / 2))
    cycles, pump = parse_edges(ngspice(folder, "edges", edges_deck(vdd, code, vhold)))
    loop_numerics, _ = parse_edges(ngspice(folder, "edges_loop_numerics",
                                           edges_deck(vdd, code, vhold, numerics="loop")))
    found = budget(cycles, pump, leaks, ring, loop_ps, loop_numerics)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found["cpu_s"] = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"vctrl_v = {vhold:.3f}")
    for name, value in found.items():
        print(f"{name} = {value:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"offset: {error}", file=sys.stderr)
        sys.exit(1)
