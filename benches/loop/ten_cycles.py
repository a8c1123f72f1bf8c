"""Ten reference cycles of the whole chip on transistors, started in lock, with the reference on time, leading and lagging."""

import bisect
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import model as model_bench  # noqa: E402
from spice import ROOT, BenchError, bits, deck_head, env, in_pairs, ngspice, read_wrdata  # noqa: E402

BODY = Path(__file__).resolve().parent

F_REF = 100e6
T_REF = 1 / F_REF
N = 10

# reference edges of the chip run, counted from the first, at which each phase begins
PHASES = (("zero", 0), ("lead", 3), ("lag", 6))
OFFSET_PHASES = ("lead", "lag")
CYCLES = 10

# pin timing, shared by every deck so that the ring's static lines see the same history
T_RAMP = 50e-9

# Bypass falls late because the bias start-up at slow ends near 130 ns. Falling at 150 ns, it held the
# static lines early and the open-loop fb period moved by 0.8% over the ten cycles.
T_BYPASS = 200e-9
T_LIFT = T_BYPASS - 10e-9
T_RESTART = T_BYPASS + 5e-9
T_ENABLE = T_RESTART + 15e-9
T_FIRST_REF = T_RESTART + 2 * T_REF
T_OUT_OFF = T_FIRST_REF + (CYCLES - 0.5) * T_REF
T_STOP = T_FIRST_REF + (CYCLES + 2) * T_REF
EDGE = 100e-12

# vctrl search on the open-loop ring
SEARCH_RUNS = 4
SEARCH_GAIN = 1.0  # Kvco/f per volt for the first step without a table, within the ring's 0.73 to 1.33
SEARCH_TOLERANCE = 1e-3
SEARCH_FROM = T_RESTART + 5e-9
SEARCH_CYCLES = 6
SEARCH_STOP = T_RESTART + (SEARCH_CYCLES + 2) * T_REF

# the step that bypass and pump_en leave on the floating filter
FLOATING_CYCLES = 1

# phase offset at the first reference edge
# 200 ps, because at reltol 3e-4 the fast corner leaves residuals of 17 and 25 ps, which do not grow
# with the offset (5.70 at 150 ps, 7.88 at 200 ps against the 5 its row needs).
OFFSET_FLOOR = 200e-12
OFFSET_PER_DRIFT = 5

# the reference is moved this long before a phase's first edge
MOVE_BEFORE_EDGE = 3e-9

# fb's last edges before a move, read from this long before each, while fb is low
PREDICTION_EDGES = 3
FB_WAIT = 2e-9

# spur and power window, counted from the first reference edge
LAST_CYCLES = (6.5 * T_REF, 9.5 * T_REF)

PINS = ("band3", "band2", "band1", "band0", "code2", "code1", "code0", "n3", "n2", "n1", "n0",
        "sel1", "sel0", "bypass", "pfd_en", "pump_en", "div_rst", "out_en")
RING_PINS = ("band3", "band2", "band1", "band0", "n3", "n2", "n1", "n0", "bypass", "pfd_en", "div_rst", "out_en")
FLOATING_PINS = ("band3", "band2", "band1", "band0", "code2", "code1", "code0", "sel1", "sel0", "bypass",
                "pfd_en", "pump_en")

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {level:.4f}" for time, level in points) + ")"


def pin_levels(band, code, out_en=True):
    """Logic level against time for every control pin, as (time, 0 or 1) steps from t = 0."""
    static = dict(zip(("band3", "band2", "band1", "band0"), bits(band, 4)))
    static.update(zip(("code2", "code1", "code0"), bits(code, 3)))
    static.update(zip(("n3", "n2", "n1", "n0"), bits(N, 4)))
    static.update(sel1=0, sel0=0)
    levels = {pin: [(0.0, value)] for pin, value in static.items()}
    levels["bypass"] = [(0.0, 1), (T_BYPASS, 0)]
    levels["div_rst"] = [(0.0, 1), (T_RESTART, 0)]
    levels["pfd_en"] = [(0.0, 0), (T_ENABLE, 1)]
    levels["pump_en"] = [(0.0, 0), (T_ENABLE, 1)]
    levels["out_en"] = [(0.0, 0), (T_ENABLE, 1), (T_OUT_OFF, 0)] if out_en else [(0.0, 0)]
    return levels


def pin_drivers(vdd, levels, pins):
    """Bench sources with real edges into the controller's output cells (kit buffers), and the
    wires from those cells to bowra_top. A high input follows the supply ramp."""
    lines = ["* control pins through the controller's output cells"]
    for pin in pins:
        steps = levels[pin]
        points = [(0.0, 0.0), (T_RAMP, vdd * steps[0][1])]
        for time, value in steps[1:]:
            points += [(time, points[-1][1]), (time + EDGE, vdd * value)]
        lines.append(f"v{pin} {pin}_logic 0 {pwl(points)}")
        lines.append(f"xdrv_{pin} {pin} {pin}_logic vdd 0 sg13g2_buf_1")
        lines.append(f"cw_{pin} {pin} 0 10f")
    return "\n".join(lines) + "\n"


# At the default reltol of 1e-3 the lead residual read 4.9 ps and the lag correction 3.1 ps off the
# same run at 3e-4 (tt), so every deck of the run takes 3e-4, at 12% more CPU.
RELTOL = 3e-4


def deck(title, vdd, body, drivers, extra, control, includes=()):
    stdcells = Path(env("PDK_ROOT")) / STDCELLS
    head = deck_head(title, vdd, *includes, stdcells)
    lines = [f".param t_ramp={T_RAMP}", f".options reltol={RELTOL}", *extra]
    return head + "\n".join(lines) + "\n" + drivers + (BODY / body).read_text() + "\n".join(control) + "\n.end\n"


def rising(time, wave, level):
    return model_bench.crossings(time, wave, level, +1)


# open-loop ring at the target

def open_loop_run(folder, vdd, band, vctrl, tag, stop=SEARCH_STOP):
    """fb period and ring edges of the transistor ring held at vctrl, with the chip's pin timing."""
    name = f"ring_open_{tag}"
    saves = ["v(ring_out)", "v(fb)"]
    drivers = pin_drivers(vdd, pin_levels(band, 0, out_en=False), RING_PINS)
    control = [".control", f"save {' '.join(saves)}", f"tran 25p {stop:.6e} 0 25p", f"wrdata {name}.txt {' '.join(saves)}",
               ".endc"]
    ngspice(folder, name, deck(f"open-loop ring {tag}", vdd, "ring_open.sp", drivers, [f"vctl ctl 0 {vctrl:.6f}"], control))
    return open_loop_edges(Path(folder) / f"{name}.txt", vdd, vctrl)


def open_loop_edges(waves, vdd, vctrl):
    name = waves.stem
    data = read_wrdata(waves, ["v(ring_out)", "v(fb)"])
    middle = vdd / 2
    ring = [edge for edge in rising(data["time"], data["v(ring_out)"], middle) if edge > SEARCH_FROM]
    fb = [edge for edge in rising(data["time"], data["v(fb)"], middle) if edge > SEARCH_FROM]
    if len(fb) < SEARCH_CYCLES + 1:
        raise BenchError(f"{name}: {len(fb)} fb edges after the restart, {SEARCH_CYCLES + 1} are needed")
    counts = model_bench.counts_between(ring, fb)
    if any(count != N for count in counts):
        raise BenchError(f"{name}: fb counted {counts} ring cycles, not {N}")
    periods = [second - first for first, second in zip(fb, fb[1:])]
    return {"vctrl": vctrl, "fb_period": (fb[-1] - fb[0]) / (len(fb) - 1), "fb_periods": periods, "fb_edges": fb}


def search_vctrl(corner, band, guess, beside, gain=SEARCH_GAIN):
    """vctrl at which fb runs within SEARCH_TOLERANCE of the reference period: a first run at guess,
    a Newton step at gain (Kvco over f, 1/V), then secants. beside runs next to the first run."""
    first, alongside = in_pairs([lambda: open_loop_run(corner.folder, corner.vdd, band, guess, "search0"), beside])
    runs = [first]
    while True:
        best = min(runs, key=lambda run: abs(run["fb_period"] - T_REF))
        if abs(best["fb_period"] / T_REF - 1) <= SEARCH_TOLERANCE:
            return best, runs, alongside
        if len(runs) >= SEARCH_RUNS:
            tried = ", ".join(f"{run['vctrl']:.4f} V: {run['fb_period'] * 1e9:.4f} ns" for run in runs)
            raise BenchError(f"no vctrl within {SEARCH_TOLERANCE:.1%} of the reference period in {len(runs)} runs ({tried})")
        last = runs[-1]
        if len(runs) == 1:
            slope = -T_REF * gain
        else:
            slope = (last["fb_period"] - runs[-2]["fb_period"]) / (last["vctrl"] - runs[-2]["vctrl"])
        if slope >= 0:
            raise BenchError(f"fb's period does not fall as vctrl rises ({runs[-2]['vctrl']:.4f} and {last['vctrl']:.4f} V)")
        target = last["vctrl"] - (last["fb_period"] - T_REF) / slope
        if not 0 < target < corner.vdd:
            raise BenchError(f"the search asks for vctrl = {target:.3f} V, outside the supply")
        runs.append(open_loop_run(corner.folder, corner.vdd, band, target, f"search{len(runs)}"))


# vctrl with the filter floating

def floating_vctrl(corner, band, code, vstart):
    """Mean vctrl over the first cycles when the run starts from vstart, with the pump enabled and idle.
    vctrl is flat within 0.1 mV from there to the tenth cycle (tt), so the run stops early."""
    name = "vctrl_floating"
    drivers = pin_drivers(corner.vdd, pin_levels(band, code), FLOATING_PINS)
    extra = [f".param vstart={vstart:.6f}", f".ic v(vctrl)={vstart:.6f} v(vz)={vstart:.6f}"]
    stop = T_FIRST_REF + FLOATING_CYCLES * T_REF
    control = [".control", "save v(vctrl)", f"stop when time > {T_LIFT:.6e}", f"tran 25p {stop:.6e} 0 25p",
               "delete all", "alter rpre = 1e12", "resume", f"wrdata {name}.txt v(vctrl)", ".endc"]
    ngspice(corner.folder, name, deck("vctrl with the filter floating", corner.vdd, "vctrl_floating.sp", drivers, extra,
                                      control), paused=True)
    data = read_wrdata(Path(corner.folder) / f"{name}.txt", ["v(vctrl)"])
    return model_bench.average(data["time"], data["v(vctrl)"], T_FIRST_REF, stop) - vstart


# the whole chip

WAVES = ("v(ref)", "v(fb)", "v(clk_out)", "v(vctrl)", "i(vvdd)", "v(xtop.ring_out)", "v(out_en)")


def reference_moves(offset):
    """Delay of the reference from its on-time place for each phase: none, offset ahead and offset behind."""
    return {"zero": 0.0, "lead": -offset, "lag": offset}


def fb_edge_lines(name, threshold):
    """Control lines that run on to fb's next rise and set name to its time at threshold."""
    return ["delete all", f"stop when v(fb) > {threshold}", "resume",
            "let last = length(time) - 1",
            "let t_a = time[last - 1]",
            "let t_b = time[last]",
            "let v_a = v(fb)[last - 1]",
            "let v_b = v(fb)[last]",
            f"let {name} = t_a + ({threshold} - v_a) * (t_b - t_a) / (v_b - v_a)"]


def prediction():
    """fb's next edge from its last ones (fb_1 the latest), on a straight line or a parabola."""
    if PREDICTION_EDGES == 2:
        return "2 * fb_1 - fb_2"
    if PREDICTION_EDGES == 3:
        return "3 * fb_1 - 3 * fb_2 + fb_3"
    raise BenchError(f"no prediction from {PREDICTION_EDGES} fb edges")


def chip_run(corner, band, code, vstart, offset, tag="chip"):
    """bowra_top from the supply ramp with vctrl and vz at vstart, with the reference on time from
    fb's second edge after the restart and then offset ahead of fb's predicted edge and behind it.
    Returns the waves, fb's first edge and the reference's delays from reference_delays."""
    vdd = corner.vdd
    threshold = vdd / 2
    name = f"ten_cycles_{tag}"
    drivers = pin_drivers(vdd, pin_levels(band, code), PINS)
    extra = [f".param vstart={vstart:.6f}", f".ic v(vctrl)={vstart:.6f} v(xtop.vz)={vstart:.6f}"]
    moves = reference_moves(offset)

    # We stop on fbdiv's first edge after the restart and move the reference with alter, instead of
    # timing it from div_rst. The restart fixes that edge to the Nth ring edge, but the ring's phase at
    # the release is free, so a reference timed from div_rst would sit anywhere within a ring period.
    control = [
        ".control",
        f"save {' '.join(WAVES)}",
        f"stop when time > {T_LIFT:.6e}",
        f"tran 25p {T_STOP:.6e} 0 25p",
        "delete all",
        "alter rpre = 1e12",
        f"stop when time > {T_RESTART:.6e}",
        "resume",
        *fb_edge_lines("fb_first", threshold),
        f"let on_time = fb_first + {T_REF} - {EDGE / 2}",
        "echo fb_first $&fb_first",
        "let ref_delay = on_time",
        f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {EDGE} {EDGE} {T_REF / 2 - EDGE} {T_REF} ]",
    ]

    # Each offset phase places the reference against fb's next edge as its last edges predict it,
    # not against the on-time place, because the loop still rings from the pump's enable and moves
    # fb by up to 60 ps a cycle there. fb's edges are read while the reference is low, a few ns
    # before the phase's first edge, and the move is made then, so no pulse is cut.
    for phase, edge in PHASES[1:]:
        for back in range(PREDICTION_EDGES, 0, -1):
            control += [f"let fb_wait = on_time + {(edge - back) * T_REF - FB_WAIT:.6e}", "delete all",
                        "stop when time > $&fb_wait", "resume", *fb_edge_lines(f"fb_{back}", threshold)]
        control += [f"let move_at = on_time + {edge * T_REF - MOVE_BEFORE_EDGE:.6e}", "delete all",
                    "stop when time > $&move_at", "resume",
                    f"let fb_next = {prediction()}",
                    f"let ref_delay = fb_next - {edge * T_REF + EDGE / 2:.6e} + ({moves[phase]:.6e})",
                    "let ref_move = ref_delay - on_time",
                    f"echo ref_move {phase} $&ref_move",
                    f"alter @vref[pulse] = [ 0 {vdd} $&ref_delay {EDGE} {EDGE} {T_REF / 2 - EDGE} {T_REF} ]"]
    control += ["delete all", "resume", f"wrdata {name}.txt {' '.join(WAVES)}", ".endc"]

    text = deck("BOWRA ten reference cycles from lock", vdd, "ten_cycles.sp", drivers, extra, control,
                includes=(ROOT / "circuits" / "bowra_top.spice",))
    log = ngspice(corner.folder, name, text, paused=True)
    found = [line.split() for line in log.splitlines() if line.startswith("fb_first ")]
    if len(found) != 1 or len(found[0]) != 2:
        raise BenchError(f"{name}: fbdiv's first edge after the restart was not found; see {corner.folder / name}.log")
    return Path(corner.folder) / f"{name}.txt", float(found[0][1]), reference_delays(log)


def reference_delays(log):
    """The reference's delay in each phase from its on-time place, as the run placed it, from the
    run's log. ngspice echoes six digits, so the delays are logged against the on-time place."""
    delays = {"zero": 0.0}
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[0] == "ref_move" and words[1] in OFFSET_PHASES:
            try:
                delays[words[1]] = float(words[2])
            except ValueError:
                raise BenchError(f"unparsed reference line '{line}'") from None
    missing = [phase for phase, _ in PHASES if phase not in delays]
    if missing:
        raise BenchError(f"the chip run's log gives no reference delay for {', '.join(missing)}")
    return delays


def measure(*args):
    # loop.py imports this module, so its measure is taken when it is first needed
    import loop
    return loop.measure(*args)


def cpu_by_part(folder):
    parts = {"search": 0.0, "floating": 0.0, "chip": 0.0}
    record = Path(folder) / "cpu_seconds.txt"
    if not record.exists():
        raise BenchError(f"{record} is missing")
    for line in record.read_text().splitlines():
        name, seconds = line.split()
        if name.startswith("ring_open_search"):
            parts["search"] += float(seconds)
        elif name == "vctrl_floating":
            parts["floating"] += float(seconds)
        elif name.startswith("ten_cycles_"):
            parts["chip"] += float(seconds)
    return parts


def phase_figures(times, errors, offset, delays=None):
    """First error, first-cycle correction and last error of each phase from the run's reference edges
    and phase errors (fb minus reference). The correction is the change over a phase's first cycle
    less the change over the last on-time cycle. delays are the reference's delays as the run placed
    them in each phase, by default the on-time place moved by the offset."""
    if len(errors) != CYCLES or len(times) != CYCLES:
        raise BenchError(f"{len(times)} reference edges and {len(errors)} phase errors, not {CYCLES}")
    starts = dict(PHASES)
    ends = dict(zip(starts, [edge for _, edge in PHASES[1:]] + [CYCLES]))
    lead, lag = starts["lead"], starts["lag"]
    on_time_change = errors[lead - 1] - errors[lead - 2]
    found = {}
    for phase, edge in PHASES:
        found[phase] = {"first": errors[edge], "last": errors[ends[phase] - 1],
                        "correction": (errors[edge + 1] - errors[edge]) - on_time_change}

    # The moves are checked on the reference's own edges, because the loop's response to the enable
    # still moves fb by up to 60 ps a cycle when the lead phase starts.
    moves = reference_moves(offset) if delays is None else delays
    found["moves_ok"] = all(abs(times[edge] - times[edge - 1] - T_REF - (moves[phase] - moves[before]))
                            < offset / 4 for (before, _), (phase, edge) in zip(PHASES, PHASES[1:]))

    # what fb's first error in each offset phase would have been without the offset
    for phase in OFFSET_PHASES:
        found[phase]["residual"] = errors[starts[phase]] + reference_moves(offset)[phase]
    worst = max(abs(found[phase]["residual"]) for phase in OFFSET_PHASES)
    found["margin"] = offset / max(worst, 1e-15)

    # fb is late when the reference leads, so the pump must pull fb earlier there and later when it lags
    found["sign_ok"] = (found["moves_ok"] and errors[lead] > 0 > errors[lag]
                        and found["lead"]["correction"] < 0 < found["lag"]["correction"])
    return found


def cycle_figures(corner, waves, fb_first, offset, delays=None):
    """Figures of the chip run, with its phase error sequence."""
    vdd = corner.vdd
    threshold = vdd / 2
    first_ref = fb_first + T_REF
    window = (first_ref - T_REF / 2, first_ref + (CYCLES - 0.5) * T_REF)
    sequence_file = waves.with_name(waves.stem + "_phase.txt")
    measure("phase", "--ref", "v(ref)", "--fb", "v(fb)", "--threshold", threshold, "--from", window[0], "--to", window[1],
            "--tolerance", 20e-12, "--hold", 3 * T_REF, "--sequence", sequence_file, waves)
    rows = [line.split() for line in sequence_file.read_text().splitlines()[1:] if line.strip()]
    times = [float(row[0]) for row in rows]
    errors = [float(row[1]) for row in rows]
    if len(errors) != CYCLES:
        raise BenchError(f"{waves.name}: {len(errors)} reference edges in the run, not {CYCLES}")

    data = read_wrdata(waves, ["v(fb)", "v(xtop.ring_out)"])
    ring = rising(data["time"], data["v(xtop.ring_out)"], threshold)
    fb = [edge for edge in rising(data["time"], data["v(fb)"], threshold) if window[0] - T_REF <= edge <= window[1] + T_REF]
    counts = model_bench.counts_between(ring, fb)
    if len(counts) < CYCLES:
        raise BenchError(f"{waves.name}: {len(fb)} fb edges around the run's reference edges")

    out_on = rising(data["time"], read_wrdata(waves, ["v(out_en)"])["v(out_en)"], threshold)
    if len(out_on) != 1:
        raise BenchError(f"{waves.name}: out_en rose {len(out_on)} times")
    last = (first_ref + LAST_CYCLES[0], first_ref + LAST_CYCLES[1])
    spur = measure("spur", "--signal", "v(clk_out)", "--threshold", threshold, "--offset", F_REF,
                   "--from", last[0], "--to", last[1], waves)
    supply = measure("average", "--signal", "i(vvdd)", "--from", last[0], "--to", last[1], waves)
    vctrl = measure("average", "--signal", "v(vctrl)", "--from", first_ref - 4e-9, "--to", first_ref, waves)
    duty = measure("duty", "--signal", "v(clk_out)", "--threshold", threshold, "--from", out_on[0], waves)
    first_pulse = measure("first-pulse", "--signal", "v(clk_out)", "--threshold", threshold, "--from", out_on[0], waves)
    last_pulse = measure("last-pulse", "--signal", "v(clk_out)", "--threshold", threshold, "--from", last[0], waves)

    return {
        "errors": errors,
        "phases": phase_figures(times, errors, offset, delays),
        "count_errors": sum(1 for count in counts if count != N),
        "spur_dbc": spur["spur_dbc"],
        "power_mw": -supply["average"] * vdd * 1e3,
        "vctrl_first_v": vctrl["average"],
        "duty_min_pct": duty["duty_min_pct"],
        "duty_max_pct": duty["duty_max_pct"],
        "first_pulse_pct": first_pulse["first_pulse_pct"],
        "last_pulse_pct": last_pulse["last_pulse_pct"],
    }


def table_guess(parameters, band, vdd):
    """vctrl for fb at the reference period on the model bench's ring table (bypass high), as a first
    guess, and the table's Kvco over f there in 1/V, for the search's first step."""
    grid = parameters["ring.vctrl_v"]
    curve = parameters[f"ring.band{band}.f_hz"]
    vctrl = model_bench.lock_point({band: curve}, grid, vdd, N * F_REF)[1]
    index = min(max(bisect.bisect_left(grid, vctrl), 1), len(grid) - 1)
    kvco = (curve[index] - curve[index - 1]) / (grid[index] - grid[index - 1])
    if kvco <= 0:
        raise BenchError(f"band {band}'s table does not rise at {vctrl:.3f} V")
    return vctrl, kvco / (N * F_REF)


def ten_cycle_run(corner, band, code, vctrl_guess=None, gain=SEARCH_GAIN):
    """Ten reference cycles of bowra_top on transistors at band and code, started in lock, with the
    reference on time, then leading fb and then lagging it. corner is a model bench Corner."""
    guess = model_bench.TAP_MID * corner.vdd if vctrl_guess is None else vctrl_guess

    # vctrl for fb at the reference period, and the start that the floating filter needs to sit there
    best, runs, step = search_vctrl(corner, band, guess, lambda: floating_vctrl(corner, band, code, guess), gain)
    vstart = best["vctrl"] - step

    # The ring still creeps by up to a few ps a cycle after bypass falls, so the worst period sets the offset.
    drift_worst = max(abs(period - T_REF) for period in best["fb_periods"])
    offset = max(OFFSET_FLOOR, OFFSET_PER_DRIFT * drift_worst)

    # One run carries the three phases, so the 200 ns of supply ramp, bias start-up and bypass are
    # paid once. Three runs side by side cost three times the CPU for the same checks.
    waves, fb_first, delays = chip_run(corner, band, code, vstart, offset)
    return ten_cycle_figures(corner, best, len(runs), step, vstart, offset,
                             cycle_figures(corner, waves, fb_first, offset, delays))


def ten_cycle_figures(corner, best, search_runs, step, vstart, offset, run):
    drift = best["fb_period"] - T_REF
    drift_worst = max(abs(period - T_REF) for period in best["fb_periods"])
    phases = run["phases"]

    # CPU from ngspice's own record, because another run may share this process and its children
    parts = cpu_by_part(corner.folder)
    return {
        "fb_count_errors": run["count_errors"],
        "correction_sign_ok": int(phases["sign_ok"]),
        "first_cycle_fb_error_ps_lead": phases["lead"]["first"] * 1e12,
        "first_cycle_fb_error_ps_lag": phases["lag"]["first"] * 1e12,
        "first_cycle_fb_error_ps_zero": phases["zero"]["first"] * 1e12,
        "correction_ps_lead": phases["lead"]["correction"] * 1e12,
        "correction_ps_lag": phases["lag"]["correction"] * 1e12,
        "last_cycle_fb_error_ps_zero": phases["zero"]["last"] * 1e12,
        "last_cycle_fb_error_ps_lead": phases["lead"]["last"] * 1e12,
        "last_cycle_fb_error_ps_lag": phases["lag"]["last"] * 1e12,
        "spur_dbc": run["spur_dbc"],
        "power_mw": run["power_mw"],
        "duty_min_pct": run["duty_min_pct"],
        "duty_max_pct": run["duty_max_pct"],
        "out_first_pulse_pct": run["first_pulse_pct"],
        "out_last_pulse_pct": run["last_pulse_pct"],
        "vctrl_lock_v": best["vctrl"],
        "vctrl_start_v": vstart,
        "vctrl_first_ref_v": run["vctrl_first_v"],
        "floating_step_mv": step * 1e3,
        "search_runs": search_runs,
        "drift_ps_per_cycle": drift * 1e12,
        "drift_worst_ps_per_cycle": drift_worst * 1e12,
        "offset_ps": offset * 1e12,
        "residual_ps_lead": phases["lead"]["residual"] * 1e12,
        "residual_ps_lag": phases["lag"]["residual"] * 1e12,
        "offset_margin": phases["margin"],
        "cpu_search_s": parts["search"],
        "cpu_floating_s": parts["floating"],
        "cpu_chip_s": parts["chip"],
        "cpu_s": sum(parts.values()),
    }
