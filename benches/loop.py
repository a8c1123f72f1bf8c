#!/usr/bin/env python3
"""Closed BOWRA loop on transistors with the controller's RTL at one corner (signoff command bench)."""

import argparse
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import model as model_bench  # noqa: E402
from spice import ROOT, BenchError, deck_head, env, in_pairs, ngspice, spiceinit  # noqa: E402

BODY = ROOT / "benches" / "loop"
MEASURE = ROOT / "build" / "cmake" / "meas" / "bowra-measure"
MODEL = ROOT / "build" / "cmake" / "model" / "bowra-model"
STDCELLS = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_REF = 100e6
N = 10

T_RAMP = 50e-9
T_RESET = 65e-9
T_AFTER_CLOSE = 1100e-9
T_LIMIT = 3000e-9
T_WINDOW = 300e-9
SETTLE_TOLERANCE = 20e-12
DIVIDER_MARGIN = 1.1

WAVES = ("v(ref)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vvdd)", "v(pwin)",
         "v(pump_en)", "v(div_rst)", "v(out_en)", "v(lock)", "v(lock_lost)")


def run(program, *args):
    if not Path(program).exists():
        raise BenchError(f"{program} is missing; build the project first (make build)")
    result = subprocess.run([str(program), *map(str, args)], capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{Path(program).name} {' '.join(map(str, args))}: {result.stderr.strip()}")
    return result.stdout


def figures(text):
    found = {}
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if not equals:
            continue
        try:
            found[name.strip()] = float(value)
        except ValueError:
            raise BenchError(f"unparsed figure line '{line}'") from None
    return found


def measure(*args):
    return figures(run(MEASURE, *args))


def rose(waves, signal, threshold, start):
    """Time of the first rise of a logic pin after start, or None if it never rose."""
    result = subprocess.run([str(MEASURE), "edges", "--signal", signal, "--threshold", str(threshold),
                             "--from", str(start), str(waves)], capture_output=True, text=True)
    if result.returncode != 0:
        if "no rising edge in the window" in result.stderr:
            return None
        raise BenchError(f"bowra-measure edges on {signal}: {result.stderr.strip()}")
    return figures(result.stdout)["first_rise_s"]


# The controller runs in ngspice through d_cosim, built by Verilator with the band and code as
# parameters. top is its wrapper in benches/loop, and parts are the other wrappers that top places.
def build_controller(folder, band, code, top="ctrl_cosim", parts=()):
    sources = [BODY / f"{top}.sv", *(BODY / f"{part}.sv" for part in parts), *sorted((ROOT / "rtl").glob("*.sv"))]
    command = ["ngspice", "vlnggen", "--", "-Wno-fatal", "--top-module", top, f"-GBAND={band}", f"-GCODE={code}",
               *map(str, sources)]
    log = folder / f"{top}_vlnggen.log"
    with open(log, "w") as out:
        result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
    # vlnggen names its library after the first *.v source and finds none among *.sv files
    built = folder / ".so"
    if result.returncode != 0 or not built.exists():
        raise BenchError(f"Verilator could not build {top} for d_cosim; see {log}")
    built.rename(folder / f"{top}.so")


def close_control(vdd, step, waves_file, waves):
    """Control lines that stop the run at the close to note its time, and end it T_AFTER_CLOSE later."""
    return [
        ".control",
        f"stop when v(pump_en) > {vdd / 2}",
        f"tran {step} {T_LIMIT} 0 {step}",
        "let close_time = time[length(time) - 1]",
        "echo loop_close $&close_time",
        "delete all",
        "let stop_time = close_time + " + f"{T_AFTER_CLOSE}",
        "stop when time > $&stop_time",
        "resume",
        f"wrdata {waves_file} " + " ".join(waves),
        ".endc",
        ".end",
    ]


def loop_deck(vdd):
    params = {"t_ramp": T_RAMP, "t_reset": T_RESET, "t_ref": 1e-9}
    control = close_control(vdd, "25p", "waves.txt", WAVES)
    lines = [f".param {name}={value}" for name, value in params.items()]
    head = deck_head("BOWRA closed loop with the controller's RTL", vdd, ROOT / "circuits" / "bowra_top.spice", STDCELLS)
    return head + "\n".join(lines) + "\n" + (BODY / "closed_loop.sp").read_text() + "\n".join(control) + "\n"


def model_sequence(text, path):
    rows = []
    for line in text.splitlines():
        name, equals, value = line.partition("=")
        if name.strip() != "edge":
            continue
        words = value.split()
        if len(words) != 3:
            raise BenchError(f"unparsed model edge line '{line}'")
        rows.append((float(words[1]), float(words[2])))
    if len(rows) < 2:
        raise BenchError("the model's step run gave fewer than two edges")
    path.write_text("time phase_error\n" + "".join(f"{time:.9e} {error:.9e}\n" for time, error in rows))


def block_parameters(corner):
    """Every key of the model's parameter file at the corner, as the loop's runs at N = 10 need them.
    The ring's lag and the divider's delay are taken at the N = 10 lock point alone, and no noise is
    run. No loop figure reads the divider's headroom, so fbdiv runs once, at the ring's top frequency
    with 10% to spare, and div.f_max_hz holds that frequency as a lower bound."""
    grid = model_bench.table_grid(corner.vdd)
    vmid = model_bench.TAP_MID * corner.vdd

    def ring():
        table = model_bench.ring_table(corner, grid)
        band, vlock = model_bench.lock_point(table, grid, corner.vdd, N * F_REF)
        top = DIVIDER_MARGIN * table[0][-1]
        (lags, delay), counts = in_pairs([lambda: model_bench.ring_step_run(corner, band, N, vlock),
                                          lambda: model_bench.divider_counts(corner, top)])
        if not counts:
            raise BenchError(f"fbdiv miscounts at {top / 1e9:.3f} GHz, 1.1 times the ring's top frequency")
        return table, max(lags), delay, top

    jobs = {
        "ring": ring,
        "pump": lambda: model_bench.pump_table(corner),
        "trim": lambda: [model_bench.pump_trim(corner, code, vmid) for code in range(model_bench.CODES)],
        "release": lambda: model_bench.preset_release(corner),
        "reset": lambda: model_bench.pfd_reset_width(corner, vmid),
        "widths": lambda: model_bench.pfd_widths(corner, vmid),
        "window": lambda: model_bench.pwin_window(corner, vmid),
        "filter": lambda: model_bench.filter_and_load(corner),
        "taps": lambda: model_bench.preset_taps(corner),
    }
    results = dict(zip(jobs, in_pairs(list(jobs.values()), workers=len(jobs))))
    table, lag, delay, divider = results["ring"]
    parameters = model_bench.assemble_parameters(corner, grid, table, lag, delay, divider, results)
    model_bench.check_table(parameters)
    return parameters


def calibrate(folder, corner):
    """The blocks measured at the corner, and the band and code that the controller's calibration
    chooses on the model at N = 10."""
    parameters = block_parameters(corner)
    params = folder / "model_parameters.txt"
    params.write_text(model_bench.parameter_text(parameters, f"BOWRA loop model parameters at {corner.name}, "
                                                             "from the loop bench (schematic)"))
    choice = figures(run(MODEL, "calibrate", params, "--n", N))
    if choice.get("cal_fail", 1) != 0:
        raise BenchError(f"the controller's calibration on the model failed at N = {N}: {choice}")
    return params, parameters, int(choice["band"]), int(choice["code"])


def whole_loop(folder, vdd, params, band, code):
    """The whole transistor loop from reset release with the controller's RTL in d_cosim."""
    build_controller(folder, band, code)
    log = ngspice(folder, "closed_loop", loop_deck(vdd), paused=True)
    closes = [float(line.split()[1]) for line in log.splitlines() if line.startswith("loop_close ")]
    if len(closes) != 1:
        raise BenchError(f"the controller never closed the loop; see {folder / 'closed_loop.log'}")
    t_close = closes[0]
    waves = folder / "waves.txt"
    t_stop = t_close + T_AFTER_CLOSE
    threshold = vdd / 2

    phase = measure("phase", "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", threshold, "--from", t_close,
                    "--tolerance", SETTLE_TOLERANCE, "--hold", T_WINDOW, "--sequence", folder / "phase_error.txt", waves)
    spur = measure("spur", "--signal", "v(clk_out)", "--threshold", threshold, "--offset", F_REF,
                   "--from", t_stop - T_WINDOW, "--to", t_stop, waves)
    supply = measure("average", "--signal", "i(vvdd)", "--from", t_stop - T_WINDOW, "--to", t_stop, waves)
    vctrl = measure("average", "--signal", "v(vctrl)", "--from", t_stop - T_WINDOW, "--to", t_stop, waves)

    # open-loop fb period from the two fb edges before the close, and the first offset after it (R21)
    fb_before = measure("edges", "--signal", "v(fb)", "--threshold", threshold,
                        "--from", t_close - 6 / F_REF, "--to", t_close, waves)
    if fb_before["rise_count"] < 2:
        raise BenchError("fewer than two fb edges in the last 60 ns before the close")
    fb_period = (fb_before["last_rise_s"] - fb_before["first_rise_s"]) / (fb_before["rise_count"] - 1)
    first = Path(folder / "phase_error.txt").read_text().split("\n")[1].split()
    offset = float(first[1])
    edges = int((t_stop - t_close) * F_REF) - 1
    stepped = run(MODEL, "step", params, "--n", N, "--band", band, "--code", code,
                  "--fb-period", fb_period, "--offset", offset, "--edges", edges)
    model_sequence(stepped, folder / "model_phase_error.txt")
    settled_at = t_close + phase["settle_ns"] * 1e-9
    agreement = measure("step-error", "--model", folder / "model_phase_error.txt", "--until", settled_at,
                        folder / "phase_error.txt")

    # the controller's flags and the first clk_out pulse after out_en
    t_lock = rose(waves, "v(lock)", threshold, t_close)
    t_lost = rose(waves, "v(lock_lost)", threshold, T_RESET)
    t_out_en = rose(waves, "v(out_en)", threshold, t_close)
    if t_lock is None or t_out_en is None:
        raise BenchError(f"lock or out_en never rose by {t_stop * 1e9:.0f} ns; see {waves}")
    pulse = measure("first-pulse", "--signal", "v(clk_out)", "--threshold", threshold, "--from", t_out_en, waves)

    # An error still outside the band at the end of the run has no settling time, so none is given
    # and the settling rows fail for want of it; every other figure stands.
    found = {}
    if phase["settled"]:
        found["settle_ns"] = phase["settle_ns"]
        found["step_error_pct"] = agreement["step_error_pct"]
    else:
        print(f"loop: the phase error had not settled within {SETTLE_TOLERANCE * 1e12:.0f} ps of its final value "
              f"by the end of the run; see {folder / 'phase_error.txt'}", file=sys.stderr)
    found.update({
        "settled": phase["settled"],
        "hold_pp_ps": phase["hold_pp_ps"],
        "spur_dbc": spur["spur_dbc"],
        "power_mw": -supply["average"] * vdd * 1e3,
        "lock_flag_ns": (t_lock - T_RESET) * 1e9,
        "close_ns": (t_close - T_RESET) * 1e9,
        "lock_lost": 0 if t_lost is None else 1,
        "out_first_pulse_pct": pulse["first_pulse_pct"],
        "static_offset_ps": phase["final_ps"],
        "close_offset_ps": offset * 1e12,
        "fb_period_open_ns": fb_period * 1e9,
        "vctrl_lock_v": vctrl["average"],
    })
    return found


def shorter_runs(corner, parameters, band, code):
    """The specification's two runs in place of the whole loop, side by side: the settling run with a
    behavioural ring and dividers, and ten reference cycles of the whole chip on transistors. Figures
    that both give keep the settling run's name, and the ten-cycle run's copy gets the prefix ten_."""
    sys.path.insert(0, str(BODY))
    import ring_curve
    import settling
    import ten_cycles

    # The behavioural ring follows the ring bench's curve of the chosen band, lines held as in the loop.
    # The curve is held flat from its ends to 0 V and vdd, because d_osc extrapolates past its table and
    # at slow and fast that took the ring's frequency out of range while vdd ramps from zero.
    def settle():
        grid = ring_curve.fine_grid()
        curve = ring_curve.loop_curve(corner, band, grid)
        grid, curve = [0.0, *grid, corner.vdd], [curve[0], *curve, curve[-1]]
        return settling.settling_run(corner.folder, corner.vdd, band, code, parameters, grid, curve)

    guess, gain = ten_cycles.table_guess(parameters, band, corner.vdd)
    settled, cycles = in_pairs([
        settle,
        lambda: ten_cycles.ten_cycle_run(corner, band, code, vctrl_guess=guess, gain=gain),
    ])
    found = {("settling_cpu_s" if name == "cpu_s" else name): value for name, value in settled.items()}
    for name, value in cycles.items():
        found["ten_cpu_s" if name == "cpu_s" else f"ten_{name}" if name in found else name] = value
    return found


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", choices=("ci", "whole"), default="ci",
                        help="the specification's two shorter runs (ci) or the whole transistor loop (whole)")
    arguments = parser.parse_args()

    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    spiceinit(folder)
    started = resource.getrusage(resource.RUSAGE_CHILDREN)

    corner = model_bench.Corner.from_env()
    params, parameters, band, code = calibrate(folder, corner)
    if arguments.run == "whole":
        found = whole_loop(folder, vdd, params, band, code)
    else:
        found = shorter_runs(corner, parameters, band, code)

    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    found.update({"band": band, "code": code,
                  "cpu_s": used.ru_utime + used.ru_stime - started.ru_utime - started.ru_stime})
    for name, value in found.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"loop: {error}", file=sys.stderr)
        sys.exit(1)
