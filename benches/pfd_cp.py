#!/usr/bin/env python3
"""pfd_cp bench: benches/pfd_cp.sp at the corner, and its static phase error alone in a mismatch sample."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice  # noqa: E402
from spice import BenchError, deck_head, env  # noqa: E402

DECK = Path(__file__).resolve().parent / "pfd_cp.sp"
SECOND_PUMP = ("* second pump for the static currents, switches forced over its PFD", "* end of the second pump")
INNER = re.compile(r"\{\{(\w+):([\w.]+)\}\}")
FULL = "let full = 1"
SAMPLE_FIGURES = ("static_phase_error_ps", "static_phase_error_signed_ps", "reset_width_ps", "reset_width_min_ps", "reset_width_max_ps", "pwin_window_ps")
FIGURES = SAMPLE_FIGURES + ("mismatch_max_pct", "dead_zone_ps", "icp_code0_ua", "icp_code3_ua", "icp_code7_ua")
SURROUNDING = ("bias", "lpf", "fbdiv", "outdiv")


def only_once(lines, text):
    found = [index for index, line in enumerate(lines) if line.strip() == text]
    if len(found) != 1:
        raise BenchError(f"pfd_cp.sp holds '{text}' {len(found)} times, not once")
    return found[0]


def sample_deck(text):
    """The deck for a mismatch sample: the static phase error is the one row judged on samples, so
    the second pump and the runs that only it reads are left out."""
    lines = text.split("\n")
    first, last = (only_once(lines, marker) for marker in SECOND_PUMP)
    if last < first:
        raise BenchError("pfd_cp.sp ends its second pump before it starts")
    lines[only_once(lines, FULL)] = lines[only_once(lines, FULL)].replace(FULL, "let full = 0")
    return "\n".join(lines[:first] + lines[last + 1:])


def inner_nets(text, name=spice.inner):
    """Each {{instance:path}} in the deck as name(instance, path) gives it for the netlist."""
    found = {(instance, path) for instance, path in INNER.findall(text)}
    names = {key: name(*key) for key in found}
    text = INNER.sub(lambda match: names[match.group(1), match.group(2)], text)
    if "{{" in text or "}}" in text:
        raise BenchError("pfd_cp.sp holds a '{{' or '}}' that names no net as {{instance:path}}")
    return text


def surroundings(netlist, circuits=spice.ROOT / "circuits"):
    """Schematics of the cells around the PFD and pump that the netlist does not hold. The drawn
    cell's own configuration lists pfd_pump alone, so that its row is judged on the layout, and
    the bias, filter and divider stages that drive and load it come from their schematics."""
    missing = [cell for cell in SURROUNDING if not re.search(rf"(?im)^\.subckt\s+{cell}\s", netlist)]
    paths = [circuits / f"{cell}.spice" for cell in missing]
    for path in paths:
        if not path.is_file():
            raise BenchError(f"{path} is missing")
    return paths


def figures(log, names):
    """The deck's echoed 'name = number' lines; every name must be there once, and finite."""
    found = {}
    for line in log.splitlines():
        name, equals, value = line.partition(" = ")
        if not equals or name not in names:
            continue
        if name in found:
            raise BenchError(f"{name} is echoed twice")
        try:
            found[name] = float(value)
        except ValueError:
            raise BenchError(f"{name} = {value.strip()!r} is not a number") from None
        if not math.isfinite(found[name]):
            raise BenchError(f"{name} is {value.strip()}")
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError(f"the deck echoed no {', '.join(missing)}")
    return found


def arguments(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--static-phase-error", action="store_true",
                        help="run the mismatch sample's deck and print only its figures")
    return parser.parse_args(argv)


def main(argv=None):
    options = arguments(argv)
    folder = Path(env("SIGNOFF_DIR"))
    vdd = float(env("SIGNOFF_VDD"))
    sample = options.static_phase_error or bool(os.environ.get("SIGNOFF_SEED"))
    spice.spiceinit(folder, extra=())
    title, _, body = DECK.read_text().partition("\n")
    body = inner_nets(sample_deck(body) if sample else body)
    extra = surroundings(Path(env("SIGNOFF_NETLIST")).read_text(errors="replace"))
    log = spice.ngspice(folder, "pfd_cp", deck_head(title, vdd, *extra) + body)
    for name, value in figures(log, SAMPLE_FIGURES if sample else FIGURES).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        print(f"pfd_cp bench: {error}", file=sys.stderr)
        sys.exit(1)
