"""Settling run of the BOWRA loop: behavioural ring and fbdiv counter, every other block on transistors."""

import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import loop  # noqa: E402
import model as model_bench  # noqa: E402
from loop import F_REF, N, SETTLE_TOLERANCE, T_AFTER_CLOSE, T_RAMP, T_RESET, T_WINDOW  # noqa: E402
from spice import ROOT, BenchError, deck_head, env, ngspice, read_wrdata, spiceinit  # noqa: E402

BODY = ROOT / "benches" / "loop"

# Edges of the bridged ring clock. A delay that they add up to fb is taken up by the ring's phase.
RING_EDGE = 40e-12
LOGIC_EDGE = 50e-12
TIME_STEP = 100e-12

WAVES = ("v(ref)", "v(fb)", "v(vctrl)", "v(pwin)", "v(pump_en)", "v(div_rst)", "v(out_en)", "v(lock)",
         "v(lock_lost)")


# The ring's devices that load vctrl, the bias lines and the bypass pin, copied by name from the ring
# in the netlist under judgement: the V-to-I with its tuning diodes, the follower's bias filter and its
# bypass switches, the reference diode, the control inverters, and the static lines with their
# reference, filters and bypass switches. The stages stay behavioural. Without the static lines'
# switches on it, bypass fell faster than on the chip, and the preset's release left vz 1.1 mV higher
# at tt than the model bench's release deck, which has the whole ring.
RING_INPUT_DEVICES = (
    "xpdp", "xpdn", "xbyp", "xbyn", "xmref", "xmtc", "xmtb",
    "xrfb", "xcfb", "xbsfp", "xbsfn", "xdfp", "xdfn", "cw_iquiet",
    "xmib", "xmibsw", "xm1", "xm2", "xm3", "xrt", "xmbl", "xm1off",
    "xdtn", "xmtcopy", "xdtp", "xtoffn", "xtoffp", "cw_ptune", "cw_ntune",
    "xrs", "xrsil", "xrk1", "xrk2", "xmz", "xmzs", "xmf", "xmfoff", "xccy",
    "xmk1", "xmk2", "xmk3", "xmkoff",
    "xdsn", "xmsc", "xdsp", "xrfp", "xrfn", "xcfp", "xcfn",
    "xbspp", "xbspn", "xbsnn", "xbsnp", "xdpp", "xdpn", "xdnn", "xdnp",
    "xsoffp", "xsoffp2", "xsoffn", "xsoffn2", "cw_pstat", "cw_nstat",
)


def ring_input_subckt(netlist=None):
    """The ring's input devices as the subcircuit ring_input (vdd vss vctrl iref_ring pd bypass)."""
    path = Path(env("SIGNOFF_NETLIST") if netlist is None else netlist)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    found, inside = {}, False
    for line in path.read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", "ring"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            break
        elif inside and words and words[0] in RING_INPUT_DEVICES:
            if words[0] in found:
                raise BenchError(f"{path} places {words[0]} twice in the ring")
            found[words[0]] = line
    missing = [name for name in RING_INPUT_DEVICES if name not in found]
    if missing:
        raise BenchError(f"the ring in {path} holds none of {', '.join(missing)}")
    body = "\n".join(found[name] for name in RING_INPUT_DEVICES)
    return f".subckt ring_input vdd vss vctrl iref_ring pd bypass\n{body}\n.ends\n"


def oscillator_model(name, grid, curve, delay="9p"):
    if len(grid) != len(curve) or len(grid) < 2:
        raise BenchError(f"the ring curve has {len(curve)} points against a grid of {len(grid)}")
    if any(second <= first for first, second in zip(grid, grid[1:])):
        raise BenchError("the ring curve's control grid does not rise")
    if any(not math.isfinite(value) or value <= 0 for value in curve):
        raise BenchError("the ring curve holds a frequency that is not positive")
    controls = " ".join(f"{value:.6g}" for value in grid)
    frequencies = " ".join(f"{value:.6g}" for value in curve)
    return (f".model {name} d_osc cntl_array=[{controls}]\n+ freq_array=[{frequencies}]\n"
            f"+ duty_cycle=0.5 init_phase=0 rise_delay={delay} fall_delay={delay}\n")


def settling_deck(vdd, band, grid, curve, lag):
    params = {"t_ramp": T_RAMP, "t_reset": T_RESET, "t_ref": 1e-9, "ring_lag": lag, "ring_edge": RING_EDGE,
              "logic_edge": LOGIC_EDGE}
    control = loop.close_control(vdd, f"{TIME_STEP:.4g}", "settling_waves.txt", WAVES)
    lines = [f".param {name}={value:.6g}" for name, value in params.items()]
    head = deck_head(f"BOWRA settling run, behavioural ring in band {band} and fbdiv counter", vdd, loop.STDCELLS)
    body = (BODY / "settling.sp").read_text()
    return (head + "\n".join(lines) + "\n" + oscillator_model("ring_model", grid, curve) + ring_input_subckt() + body
            + "\n".join(control) + "\n")


def cpu_seconds(folder, names):
    record = folder / "cpu_seconds.txt"
    if not record.exists():
        raise BenchError(f"{record} is missing")
    used = {}
    for line in record.read_text().splitlines():
        words = line.split()
        if len(words) != 2:
            raise BenchError(f"{record} holds the line {line!r}")
        if words[0] in names:
            try:
                used[words[0]] = used.get(words[0], 0.0) + float(words[1])
            except ValueError:
                raise BenchError(f"{record} holds the line {line!r}") from None
    missing = [name for name in names if name not in used]
    if missing:
        raise BenchError(f"no CPU time recorded for {', '.join(missing)}")
    return sum(used.values())


def settling_run(folder, vdd, band, code, parameters, grid, curve):
    """The loop from reset release to 1100 ns past the close with the behavioural ring on curve (Hz
    against grid, V). parameters are the corner's model parameters as the loop bench measures them,
    for the ring's lag and the model's step, which reads every band and code. Returns the figures."""
    work = Path(folder) / "settling"
    work.mkdir(parents=True, exist_ok=True)
    spiceinit(work)

    # d_osc against a known ramp, and the logic
    osc_error = oscillator_check(work)
    loop.build_controller(work, band, code, "settling_cosim", ("counter", "ctrl_cosim"))
    window = clock_window_check(work, vdd)

    lag = oscillator_lag(parameters["ring.lag_s"], N * F_REF)
    log = ngspice(work, "settling_loop", settling_deck(vdd, band, grid, curve, lag), paused=True)
    closes = [float(line.split()[1]) for line in log.splitlines() if line.startswith("loop_close ")]
    if len(closes) != 1:
        raise BenchError(f"the controller never closed the loop; see {work / 'settling_loop.log'}")
    figures = settling_figures(work, vdd, band, code, parameters, closes[0])
    figures["osc_ramp_error_ps"] = osc_error
    figures.update(window)
    figures["cpu_s"] = cpu_seconds(work, ["osc_ramp", "settling_clock_window", "settling_loop"])
    return figures


def settling_figures(work, vdd, band, code, parameters, t_close):
    """The run's figures from its waves in work, with the model's step seeded from them."""
    threshold = vdd / 2
    t_stop = t_close + T_AFTER_CLOSE
    waves = work / "settling_waves.txt"
    sequence = work / "settling_phase_error.txt"

    phase = loop.measure("phase", "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", threshold, "--from", t_close,
                         "--tolerance", SETTLE_TOLERANCE, "--hold", T_WINDOW, "--sequence", sequence, waves)
    vctrl = loop.measure("average", "--signal", "v(vctrl)", "--from", t_stop - T_WINDOW, "--to", t_stop, waves)

    # the model seeded from the run's open-loop fb period and first offset
    fb_before = loop.measure("edges", "--signal", "v(fb)", "--threshold", threshold,
                             "--from", t_close - 6 / F_REF, "--to", t_close, waves)
    if fb_before["rise_count"] < 2:
        raise BenchError("fewer than two fb edges in the last 60 ns before the close")
    fb_period = (fb_before["last_rise_s"] - fb_before["first_rise_s"]) / (fb_before["rise_count"] - 1)
    rows = read_wrdata_sequence(sequence)
    offset = rows[0][1]
    params = work / "settling_model_parameters.txt"
    named = {"corner": parameters.get("corner", "settling"), **parameters}
    params.write_text(model_bench.parameter_text(named, f"BOWRA loop model parameters at {vdd} V, "
                                                        "for the settling run (schematic)"))
    edges = int((t_stop - t_close) * F_REF) - 1
    stepped = loop.run(loop.MODEL, "step", params, "--n", N, "--band", band, "--code", code,
                       "--fb-period", fb_period, "--offset", offset, "--edges", edges)
    model_sequence = work / "settling_model_phase_error.txt"
    loop.model_sequence(stepped, model_sequence)

    t_lock = loop.rose(waves, "v(lock)", threshold, t_close)
    t_lost = loop.rose(waves, "v(lock_lost)", threshold, T_RESET)
    if t_lock is None:
        raise BenchError(f"lock never rose by {t_stop * 1e9:.0f} ns; see {waves}")

    figures = {
        "settled": int(phase["settled"]),
        "hold_pp_ps": phase["hold_pp_ps"],
        "lock_flag_ns": (t_lock - T_RESET) * 1e9,
        "lock_lost": 0 if t_lost is None else 1,
        "static_offset_ps": phase["final_ps"],
        "close_ns": (t_close - T_RESET) * 1e9,
        "close_offset_ps": offset * 1e12,
        "fb_period_open_ns": fb_period * 1e9,
        "vctrl_lock_v": vctrl["average"],
    }

    # An error still outside the band at the end has no settling time and no step figure, so
    # neither is returned and the rows that read them fail for want of them.
    if phase["settled"]:
        settled_at = t_close + phase["settle_ns"] * 1e-9
        agreement = loop.measure("step-error", "--model", model_sequence, "--until", settled_at, sequence)
        figures["settle_ns"] = phase["settle_ns"]
        figures["step_error_pct"] = agreement["step_error_pct"]
    return figures


def read_wrdata_sequence(path):
    """Rows of a phase error sequence (time phase_error) as written by bowra-measure."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text().splitlines()
    if not lines or lines[0].split() != ["time", "phase_error"]:
        raise BenchError(f"{path} does not start with its column names")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        try:
            row = tuple(float(word) for word in words)
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        if len(row) != 2 or not all(math.isfinite(value) for value in row):
            raise BenchError(f"{path} line {number} is not a time and a phase error")
        rows.append(row)
    if not rows:
        raise BenchError(f"{path} holds no phase error")
    return rows


# fbdiv's clock path with and without the clock window

# Both copies hang on one counter and one ring. div_rst is released twice so that the restart
# is covered, and the ring sweeps 0.95 to 1.05 GHz so that the edges fall at every phase.
CLOCK_WINDOW_DECK = """
vvdd vdd 0 {vdd}
vcontrol control 0 pwl(0 0.45 30n 0.45 150n 0.55 160n 0.55)
aring control ring_d ring_model
.model ring_model d_osc cntl_array=[0 1] freq_array=[0.5e9 1.5e9] duty_cycle=0.5 init_phase=0
+ rise_delay=9p fall_delay=9p

vdiv_rst div_rst 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 80n 0 80.1n {vdd} 90n {vdd} 90.1n 0)
vn3 n3 0 {vdd}
vn2 n2 0 0
vn1 n1 0 {vdd}
vn0 n0 0 0
vlow low 0 0
ain [low low fb_free low div_rst n3 n2 n1 n0] [ref_d rst_n_d fb_d pwin_d div_rst_d n3_in n2_in n1_in n0_in]
+ logic_in
.model logic_in adc_bridge in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p
alogic [ref_d rst_n_d fb_d pwin_d ring_d div_rst_d n3_in n2_in n1_in n0_in]
+ [band3_d band2_d band1_d band0_d code2_d code1_d code0_d n3_d n2_d n1_d n0_d sel1_d sel0_d
+ bypass_d pfd_en_d pump_en_d div_rst_ctrl out_en_d lock_d lock_lost_d count_d rstc_d window_d] logic
.model logic d_cosim simulation="./settling_cosim.so" delay=50p
adiv_out [count_d rstc_d] [count rstc] div_out
.model div_out dac_bridge out_low=0 out_high={vdd} t_rise=50p t_fall=50p

apullup always_d pullup
.model pullup d_pullup
aclock_gate [ring_d window_d] ring_gated clock_gate
aclock_free [ring_d always_d] ring_free clock_gate
.model clock_gate d_and rise_delay=1p fall_delay=1p
aring_out [ring_gated ring_free] [clock_window clock_free] ring_bridge
.model ring_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=40p t_fall=40p

.subckt clock_path ring_out count rstc fb vdd
xclk1 ring_out clkb vdd 0 fbdiv_inv wn=1 wp=2
xclk2 clkb clki vdd 0 fbdiv_inv wn=4.5 wp=9
xclk_load_p vdd clki vdd vdd sg13_lv_pmos w=19.8u l=0.13u ng=9 as=3.19p ad=3.19p ps=26.4u pd=26.4u
xclk_load_n 0 clki 0 0 sg13_lv_nmos w=24.3u l=0.13u ng=9 as=3.92p ad=3.92p ps=32.1u pd=32.1u
cw_clki clki 0 8f
cw_ring_out ring_out 0 12f
xfb_out count clki rstc fb vdd 0 fbdiv_out
cw_fb_div fb 0 4f
xsync_load_p vdd fb vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.464p ad=0.464p ps=3.78u pd=3.78u
xsync_load_n 0 fb 0 0 sg13_lv_nmos w=1.1u l=0.13u ng=1 as=0.319p ad=0.319p ps=2.78u pd=2.78u
xsync_fb sync_fb_q sync_fb_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
cw_fb fb 0 10f
.ends
xwindow clock_window count rstc fb_window vdd clock_path
xfree clock_free count rstc fb_free vdd clock_path

.options method=trap klu
"""

CLOCK_WINDOW_WAVES = ("v(fb_free)", "v(fb_window)", "v(clock_window)", "v(xwindow.xfb_out.fbo)", "v(rstc)")

# qb and fb are read for droop from 2 ns into every held stretch
HELD_FROM = 2e-9
WINDOW_EDGE_LIMIT = 1e-12


def clock_window_check(folder, vdd, stop=160e-9, step=10e-12):
    """fb from the windowed clock path against the free-running one: worst edge difference in ps
    and the droop of qb and rise of fb over the held stretches, in mV."""
    folder = Path(folder)
    head = deck_head("fbdiv's clock path with and without the clock window", vdd, loop.STDCELLS)
    control = [".control", f"tran {step:.4g} {stop:.4g} 0 {step * 10:.4g}",
               "wrdata settling_clock_window.txt " + " ".join(CLOCK_WINDOW_WAVES), ".endc", ".end"]
    ngspice(folder, "settling_clock_window", head + CLOCK_WINDOW_DECK + "\n".join(control) + "\n")
    data = read_wrdata(folder / "settling_clock_window.txt", CLOCK_WINDOW_WAVES)
    return clock_window_figures(data, vdd)


def clock_window_figures(data, vdd, minimum_edges=10):
    time = data["time"]
    level = vdd / 2
    differences = []
    for direction in (+1, -1):
        free = model_bench.crossings(time, data["v(fb_free)"], level, direction)
        windowed = model_bench.crossings(time, data["v(fb_window)"], level, direction)
        if len(free) != len(windowed):
            raise BenchError(f"fb has {len(windowed)} edges with the clock window and {len(free)} without")
        if len(free) < minimum_edges:
            raise BenchError(f"fb has only {len(free)} edges in the clock window check")
        differences += [got - want for got, want in zip(windowed, free)]

    # held stretches: the windowed clock low for longer than twice HELD_FROM with rstc low
    clock = data["v(clock_window)"]
    rstc = data["v(rstc)"]
    qb = data["v(xwindow.xfb_out.fbo)"]
    fb = data["v(fb_window)"]
    falls = model_bench.crossings(time, clock, level, -1)
    rises = model_bench.crossings(time, clock, level, +1)
    qb_low, fb_high, held = vdd, 0.0, 0
    for fall in falls:
        following = [rise for rise in rises if rise > fall]
        if not following or following[0] - fall <= 2 * HELD_FROM:
            continue
        inside = [index for index, moment in enumerate(time) if fall + HELD_FROM <= moment <= following[0]]
        if any(rstc[index] > level for index in inside):
            continue
        held += 1
        qb_low = min([qb_low] + [qb[index] for index in inside])
        fb_high = max([fb_high] + [fb[index] for index in inside])
    if not held:
        raise BenchError("the clock window check holds no held stretch of the clock")
    error = max(abs(value) for value in differences)
    if error > WINDOW_EDGE_LIMIT:
        raise BenchError(f"fb moves by {error * 1e12:.3f} ps with the clock window")
    if qb_low < 0.9 * vdd or fb_high > 0.1 * vdd:
        raise BenchError(f"qb falls to {qb_low:.3f} V or fb rises to {fb_high:.3f} V while the clock is held")
    return {"window_fb_error_ps": error * 1e12, "window_qb_droop_mv": (vdd - qb_low) * 1e3,
            "window_fb_rise_mv": fb_high * 1e3}


# d_osc against a known ramp

def lagged_ramp(time, start, duration, low, high, lag):
    """A ramp from low to high over duration from start, through a first-order lag."""
    slope = (high - low) / duration

    def response(elapsed):
        if elapsed <= 0:
            return 0.0
        return slope * (elapsed - lag * (1 - math.exp(-elapsed / lag)))

    return low + response(time - start) - response(time - start - duration)


def expected_rises(count, step, frequency_of_time, limit=10 ** 7):
    """Times of the first count rising edges of an oscillator that starts low at phase 0 and rises
    at every half cycle of accumulated phase (0.5, 1.5, ... cycles), integrated by the midpoint rule."""
    rises, phase, time = [], 0.0, 0.0
    target = 0.5
    for _ in range(limit):
        increment = frequency_of_time(time + step / 2) * step
        if phase + increment >= target:
            rises.append(time + step * (target - phase) / increment)
            target += 1.0
            if len(rises) == count:
                return rises
        phase += increment
        time += step
    raise BenchError(f"{len(rises)} of {count} edges within {limit} steps")


def rise_errors(measured, expected):
    """Measured minus expected rising edges, paired in order; the measured list must hold them all."""
    if len(measured) < len(expected):
        raise BenchError(f"{len(measured)} rising edges measured, {len(expected)} expected")
    return [got - want for got, want in zip(measured, expected)]


# 0.9 to 1.1 GHz in 40 ns, about a band step, through the ring's 1.5 ns lag
OSC_RAMP = {"t_start": 20e-9, "t_ramp": 40e-9, "t_stop": 100e-9, "lag": 1.5e-9, "low": 0.4, "high": 0.6}


def oscillator_lag(lag, frequency):
    """RC lag ahead of d_osc for a ring lag of lag at frequency. d_osc reads its control once a half
    cycle, three quarters of the way through, so it runs about an eighth of a period ahead of a
    continuous ring, and that much is added to the lag to take it back."""
    return lag + 1 / (8 * frequency)


def oscillator_check(folder, step=10e-12):
    """Worst error in ps of d_osc's rising edges against the closed-form phase of a lagged ramp."""
    folder = Path(folder)
    plan = OSC_RAMP
    values = dict(plan, lag=oscillator_lag(plan["lag"], 1e9))
    lines = [f".param {name}={value:.6g}" for name, value in values.items()]
    control = [".control", "option method=trap", f"tran {step:.4g} {plan['t_stop']:.6g} 0 {step:.4g}",
               "wrdata osc_ramp.txt v(clock) v(lagged)", ".endc", ".end"]
    deck = "* d_osc against a known ramp\n" + "\n".join(lines) + "\n" + (BODY / "osc_ramp.sp").read_text()
    ngspice(folder, "osc_ramp", deck + "\n".join(control) + "\n")
    data = read_wrdata(folder / "osc_ramp.txt", ["v(clock)"])
    measured = model_bench.crossings(data["time"], data["v(clock)"], 0.6)

    def frequency(time):
        control_level = lagged_ramp(time, plan["t_start"], plan["t_ramp"], plan["low"], plan["high"], plan["lag"])
        return 0.5e9 + 1e9 * control_level

    expected = expected_rises(len(measured), 0.1e-12, frequency)
    # the bridge's ramp puts the crossing half an edge after the event
    errors = [error - 20e-12 for error in rise_errors(measured, expected)]
    return max(abs(error) for error in errors) * 1e12
