"""ngspice plumbing shared by BOWRA's command benches."""

import contextlib
import heapq
import itertools
import math
import os
import re
import subprocess
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class Slots:
    """At most count simulations at once. A waiting run of higher priority goes first, and runs of
    equal priority go in the order they asked."""

    def __init__(self, count):
        self.free = count
        self.waiting = []
        self.tickets = itertools.count()
        self.condition = threading.Condition()

    @contextlib.contextmanager
    def held(self, priority=0):
        with self.condition:
            ticket = (-priority, next(self.tickets))
            heapq.heappush(self.waiting, ticket)
            while self.free == 0 or self.waiting[0] != ticket:
                self.condition.wait()
            heapq.heappop(self.waiting)
            self.free -= 1
            self.condition.notify_all()
        try:
            yield
        finally:
            with self.condition:
                self.free += 1
                self.condition.notify_all()


# The machine's cores are shared with the sign-off's other benches, so at most four simulations of
# a bench run at once, whatever the threads. Four, not one, because the loop bench measures every
# block before its long transistor run can start, and in sign-off that wait lies on CI's longest path.
LIMIT = Slots(4)

# ngspice carries on after these, so the log is searched for them
FAILURES = ("simulation(s) aborted", "Error:", "doAnalyses", "Timestep too small")


class BenchError(Exception):
    pass


def env(name):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set; run this bench through signoff")
    return value


# The loop bench and the model bench read wrdata by name, the jitter bench writes ascii raw files.
def spiceinit(folder, extra=("set wr_singlescale", "set wr_vecnames")):
    osdi = Path(env("PDK_ROOT")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", *extra]
    lines += [f"osdi {osdi / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


# A deck that stops itself with `stop when` and resumes prints this, which is no failure
PAUSE = "doAnalyses: pause requested"


def ngspice(folder, name, text, priority=0, paused=False, nice=0):
    """Runs a deck in folder and returns its log. A nice run yields the cores to the other benches'
    runs, and the figures do not depend on it."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    log = folder / f"{name}.log"
    with LIMIT.held(priority), open(log, "w") as out:
        # coreutils' nice execs ngspice in its own process, so wait4 still reads ngspice's CPU; a
        # preexec_fn would run Python between fork and exec while other threads start runs too
        command = ["ngspice", "-b", deck.name]
        if nice:
            command = ["nice", "-n", str(nice), *command]
        process = subprocess.Popen(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    with open(folder / "cpu_seconds.txt", "a") as record:
        record.write(f"{name} {usage.ru_utime + usage.ru_stime:.1f}\n")
    body = log.read_text(errors="replace")
    checked = body.replace(PAUSE, "") if paused else body
    failed = [marker for marker in FAILURES if marker in checked]
    if process.returncode != 0 or failed:
        reason = f"exit {process.returncode}" + (f", {failed[0]!r} in the log" if failed else "")
        raise BenchError(f"ngspice failed on {deck} ({reason}); see {log}")
    return body


def inner(instance, path, cell="pfd_pump"):
    """A net inside an instance of cell, named as the netlist in $SIGNOFF_NETLIST holds it. Once the
    cell is extracted it is flat, and its net xpump/x is xpump_x, as signoff renames it."""
    netlist = Path(env("SIGNOFF_NETLIST"))
    if not netlist.exists():
        raise BenchError(f"{netlist} is missing")
    text = netlist.read_text(errors="replace")
    body = re.search(rf"(?ims)^\.subckt\s+{re.escape(cell)}\s.*?^\.ends", text)
    if body is None:
        raise BenchError(f"the netlist holds no subcircuit {cell}")
    flat = not re.search(r"(?im)^x\S*\s(?:.*\s)?(?!sg13_|rppd|rhigh|rsil|cap_)[a-z]\w*\s*$", body.group(0))
    return f"{instance}.{path.replace('.', '_') if flat else path}"


def deck_head(title, vdd, *includes):
    lines = [f"* {title}", f".include {env('SIGNOFF_HEADER')}", f".include {env('SIGNOFF_NETLIST')}"]
    lines += [f".include {path}" for path in includes]
    lines += [f".param vdd={vdd}", ""]
    return "\n".join(lines) + "\n"


def in_pairs(jobs, workers=2):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [future.result() for future in [pool.submit(job) for job in jobs]]


def bits(value, width):
    return [(value >> bit) & 1 for bit in reversed(range(width))]


def read_wrdata(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by vector name."""
    path = Path(path)
    if not path.exists():
        raise BenchError(f"{path} is missing")
    lines = path.read_text(errors="replace").split("\n")
    header = lines[0].split()
    if not header or header[0] != "time" and header[0] != "frequency":
        raise BenchError(f"{path} has no vector names on its first line")
    columns = {name: index for index, name in enumerate(header)}
    for name in names:
        if name not in columns:
            raise BenchError(f"{path} holds no column {name}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        words = line.split()
        if not words:
            continue
        if len(words) != len(header):
            raise BenchError(f"{path} line {number} has {len(words)} values, not {len(header)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BenchError(f"{path} line {number} is not numeric") from None
        if not all(math.isfinite(value) for value in values):
            raise BenchError(f"{path} line {number} holds a NaN or infinity")
        rows.append(values)
    if len(rows) < 2:
        raise BenchError(f"{path} holds fewer than two points")
    return {name: [row[columns[name]] for row in rows] for name in [header[0], *names]}
