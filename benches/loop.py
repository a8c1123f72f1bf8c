#!/usr/bin/env python3
"""Closed BOWRA loop on transistors at one corner (signoff command bench)."""

import math
import os
import resource
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BODY = ROOT / "benches" / "loop"
MEASURE = ROOT / "build" / "cmake" / "meas" / "bowra-measure"
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 100e6
N = 10
R_FILTER = 8e3
FC_TARGET = 4.24e6
PUMP_LEVELS_UA = [16.0 * 1.17 ** code for code in range(8)]

# preset taps, ratiometric to vdd, values at 1.2 V
TAP_MID = 0.575 / 1.2
TAP_LOW = 0.40 / 1.2
TAP_HIGH = 0.75 / 1.2

T_RAMP = 50e-9
T_CLOSE = 200e-9
T_OPEN = 40e-9
T_RUN = 1000e-9
T_WINDOW = 300e-9
PHASE_STEP = 1e-9
SETTLE_TOLERANCE = 20e-12


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


def spiceinit(folder):
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


def ngspice(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as out:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    body = log.read_text(errors="replace")
    if result.returncode != 0 or "Error" in body and "simulation(s) aborted" in body:
        raise BenchError(f"ngspice failed on {deck} (exit {result.returncode}); see {log}")
    return body


def deck_head(title, vdd):
    return "\n".join([
        f"* {title}",
        f".include {env('SIGNOFF_HEADER')}",
        f".include {env('SIGNOFF_NETLIST')}",
        f".include {ROOT / 'circuits' / 'bowra_top.spice'}",
        f".include {STDCELLS}",
        f".param vdd={vdd}",
    ]) + "\n"


def measure(*args):
    if not MEASURE.exists():
        raise BenchError(f"{MEASURE} is missing; build the measurement code first (make measure)")
    result = subprocess.run([str(MEASURE), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"bowra-measure {' '.join(map(str, args))}: {result.stderr.strip()}")
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition("=")
        figures[name.strip()] = float(value)
    return figures


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


# ring frequency at one band and vctrl, as the controller's counts would see it
def ring_frequencies(folder, vdd, points, name):
    body = (BODY / "ring_probe.sp").read_text()
    control = [".control"]
    for index, (band, vctrl) in enumerate(points):
        band2, band1, band0 = bits(band, 3)
        control += [
            f"alter vband2 dc={band2 * vdd}", f"alter vband1 dc={band1 * vdd}", f"alter vband0 dc={band0 * vdd}",
            f"alter vvctrl dc={vctrl}",
            "tran 20p 26n 0 20p",
            f"meas tran t_first when v(ring_out)={vdd / 2} rise=6",
            f"meas tran t_last when v(ring_out)={vdd / 2} rise=14",
            f"echo probe {index} $&t_first $&t_last",
            "destroy all",
        ]
    control += [".endc", ".end"]
    log = ngspice(folder, name, deck_head("ring probe", vdd) + body + "\n".join(control) + "\n")
    found = {}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 4 and words[0] == "probe":
            first, last = float(words[2]), float(words[3])
            found[int(words[1])] = 8.0 / (last - first)
    if len(found) != len(points):
        raise BenchError(f"ring probe measured {len(found)} of {len(points)} points; see {folder / (name + '.log')}")
    return [found[index] for index in range(len(points))]


# band search and gain trim as the controller makes them
def controller_choice(folder, vdd):
    target = N * F_REF
    band = 0
    searched = []
    for bit in (4, 2, 1):
        trial = band | bit
        (mid,) = ring_frequencies(folder, vdd, [(trial, TAP_MID * vdd)], f"search_{trial}")
        searched.append((trial, mid))
        if mid >= target:
            band = trial
    low, high = ring_frequencies(folder, vdd, [(band, TAP_LOW * vdd), (band, TAP_HIGH * vdd)], "trim")
    kvco = (high - low) / ((TAP_HIGH - TAP_LOW) * vdd)
    pump_needed = 2 * math.pi * N * FC_TARGET / (R_FILTER * kvco) * 1e6
    code = min(range(8), key=lambda level: abs(math.log(PUMP_LEVELS_UA[level] / pump_needed)))
    return band, code, kvco, searched


def loop_deck(vdd, band, code, t_stop):
    params = {"t_ramp": T_RAMP, "t_close": T_CLOSE, "t_ref": 1e-9}
    for name, value in zip(("band2", "band1", "band0"), bits(band, 3)):
        params[name] = value
    for name, value in zip(("code2", "code1", "code0"), bits(code, 3)):
        params[name] = value
    for name, value in zip(("n3", "n2", "n1", "n0"), bits(N, 4)):
        params[name] = value
    lines = [f".param {name}={value}" for name, value in params.items()]
    threshold = vdd / 2

    # The loop stays open until two fb edges after the divider restarts have given its period.
    # ref is then moved to lead the third edge by the phase step, and the PFD and pump wake
    # 3 ns before that ref edge, so the first comparison carries exactly the step.
    control = [
        ".control",
        f"stop when time > {T_CLOSE}",
        f"tran 25p {t_stop} 0 25p",
        "delete all",
        f"stop when v(fb) > {threshold}",
        "resume",
        "delete all",
        f"stop when v(fb) < {threshold}",
        "resume",
        "delete all",
        f"stop when v(fb) > {threshold}",
        "resume",
        "delete all",
        f"meas tran fb_first when v(fb)={threshold} rise=1 from={T_CLOSE}",
        f"meas tran fb_second when v(fb)={threshold} rise=2 from={T_CLOSE}",
        "let fb_third = 2 * fb_second - fb_first",
        f"let ref_edge = fb_third - {PHASE_STEP}",
        f"let ref_delay = ref_edge - {1 / F_REF} * floor(ref_edge / {1 / F_REF})",
        "let enable_time = ref_edge - 3e-9",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay 100p 100p 4.9n 10n ]",
        f"alter @venable[pulse] = [ 0 {vdd} $&enable_time 100p 100p 1 2 ]",
        f"alter @vouten[pulse] = [ 0 {vdd} $&enable_time 100p 100p 1 2 ]",
        "echo loop_enable $&enable_time",
        "resume",
        "wrdata waves.txt v(ref) v(fb) v(clk_out) v(vctrl) i(vvdd) v(pwin)",
        ".endc",
        ".end",
    ]
    return deck_head("BOWRA closed loop", vdd) + "\n".join(lines) + "\n" + (BODY / "closed_loop.sp").read_text() + "\n".join(control) + "\n"


def main():
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    spiceinit(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    band, code, kvco, _ = controller_choice(folder, vdd)

    t_stop = T_CLOSE + T_OPEN + T_RUN
    log = ngspice(folder, "closed_loop", loop_deck(vdd, band, code, t_stop))
    enables = [float(line.split()[1]) for line in log.splitlines() if line.startswith("loop_enable ")]
    if len(enables) != 1:
        raise BenchError(f"the loop was never enabled; see {folder / 'closed_loop.log'}")
    t_enable = enables[0]
    waves = folder / "waves.txt"

    phase = measure("phase", "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", vdd / 2, "--from", t_enable,
                    "--tolerance", SETTLE_TOLERANCE, "--hold", T_WINDOW, "--sequence", folder / "phase_error.txt", waves)
    spur = measure("spur", "--signal", "v(clk_out)", "--threshold", vdd / 2, "--offset", F_REF,
                   "--from", t_stop - T_WINDOW, "--to", t_stop, waves)
    supply = measure("average", "--signal", "i(vvdd)", "--from", t_stop - T_WINDOW, "--to", t_stop, waves)
    vctrl = measure("average", "--signal", "v(vctrl)", "--from", t_stop - T_WINDOW, "--to", t_stop, waves)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime

    # An error still outside the band at the end of the run has no settling time, so none is printed
    # and the settling rows fail for want of it; every other figure stands.
    if phase["settled"]:
        print(f"settle_ns = {phase['settle_ns']:.1f}")
    else:
        print(f"loop: the phase error had not settled within {SETTLE_TOLERANCE * 1e12:.0f} ps of its final value "
              f"by the end of the {T_RUN * 1e9:.0f} ns run; see {folder / 'phase_error.txt'}", file=sys.stderr)
    print(f"settled = {phase['settled']:.0f}")
    print(f"hold_pp_ps = {phase['hold_pp_ps']:.2f}")
    print(f"spur_dbc = {spur['spur_dbc']:.1f}")
    print(f"power_mw = {-supply['average'] * vdd * 1e3:.3f}")
    print(f"static_offset_ps = {phase['final_ps']:.2f}")
    print(f"vctrl_lock_v = {vctrl['average']:.4f}")
    print(f"band = {band}")
    print(f"code = {code}")
    print(f"kvco_ghz_per_v = {kvco / 1e9:.3f}")
    print(f"cpu_s = {cpu:.0f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
