"""ngspice plumbing shared by BOWRA's command benches."""

import contextlib
import fcntl
import hashlib
import heapq
import itertools
import math
import os
import re
import shutil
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


def ngspice(folder, name, text, priority=0, paused=False, cached=False, nice=0):
    """Runs a deck in folder and returns its log. A nice run yields the cores to the other benches'
    runs, and the figures do not depend on it."""
    folder = Path(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    if cached:
        return cached_run(folder, name, text, lambda: simulate(folder, name, priority, paused, nice))
    return simulate(folder, name, priority, paused, nice)


def simulate(folder, name, priority, paused, nice):
    deck = folder / f"{name}.sp"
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


# Simulation cache
#
# The model, loop and ring benches measure the same blocks at the same corners, and a fault run
# measures again every block that its patch leaves alone. A deck's results are therefore kept under
# a hash of all that ngspice reads for it: .spiceinit, the deck with each include replaced by what it
# holds (kit files by path), and the subcircuits it instantiates, with their own, from the cells,
# all without comments.
# A deck that reads any other file (d_cosim, a file source) is refused rather than cached.
CACHE = Path(os.environ.get("BOWRA_SPICE_CACHE") or ROOT / "build" / "spice_cache")
CACHE_FORMAT = b"bowra spice cache 1\n"
UNHASHED = re.compile(r"d_cosim|simulation\s*=|file\s*=|^\s*(source|load|codemodel|osdi)\b", re.IGNORECASE)
OUTPUT = re.compile(r"^\s*(?:wrdata|write)\s+(\S+)", re.IGNORECASE | re.MULTILINE)
INCLUDE = (".include", ".inc", ".lib")


def logical_lines(text):
    """Lines without comments and blanks, continuations joined."""
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def subcircuits(text):
    cells, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None or len(words) < 2:
                raise BenchError(f"unreadable subcircuit line '{line}'")
            name = words[1].lower()
            cells[name] = [line]
        elif head == ".ends":
            if name is None:
                raise BenchError("an .ends without its .subckt")
            name = None
        elif name is not None:
            cells[name].append(line)
    if name is not None:
        raise BenchError(f"subcircuit {name} has no .ends")
    return cells


def instanced(lines):
    """Subcircuit names of the X lines: the last word that is no parameter."""
    used = set()
    for line in lines:
        if line[0] in "xX":
            words = [word for word in line.split()[1:] if "=" not in word and word.lower() != "params:"]
            if words:
                used.add(words[-1].lower())
    return used


def deck_key(folder, text):
    netlist = Path(env("SIGNOFF_NETLIST")).resolve()
    kit = Path(env("PDK_ROOT")).resolve()
    digest = hashlib.sha256(CACHE_FORMAT)
    init = folder / ".spiceinit"
    digest.update(init.read_bytes() if init.exists() else b"no .spiceinit\n")
    read = []

    def absorb(body, depth):
        for line in body.splitlines():
            words = line.split()
            if words and words[0].lower() in INCLUDE and len(words) >= 2:
                path = Path(words[1].strip("'\""))
                path = (path if path.is_absolute() else folder / path).resolve()
                if path == netlist:
                    digest.update(b"cells\n")
                elif kit in path.parents:
                    digest.update(f"{words[0]} {path} {' '.join(words[2:])}\n".encode())
                elif depth >= 4 or not path.exists():
                    raise BenchError(f"the cache can't follow '{line.strip()}'")
                else:
                    absorb(path.read_text(errors="replace"), depth + 1)
                continue
            code = line.strip()
            if not code or code.startswith("*"):
                continue
            if UNHASHED.search(code):
                raise BenchError(f"a cached deck reads a file the cache can't hash: '{code}'")
            digest.update(code.encode() + b"\n")
            read.append(code)

    absorb(text, 0)
    cells = subcircuits(netlist.read_text(errors="replace"))
    wanted, seen = instanced(logical_lines("\n".join(read))), set()
    while wanted:
        name = wanted.pop()
        if name in seen or name not in cells:
            continue
        seen.add(name)
        wanted |= instanced(cells[name][1:])
    for name in sorted(seen):
        digest.update("\n".join(cells[name]).encode() + b"\n")
    return digest.hexdigest()


def cached_run(folder, name, text, run):
    outputs = OUTPUT.findall(text)
    for output in outputs:
        if any(char in output for char in "/${}") or output.startswith("."):
            raise BenchError(f"{name}: the cache can't keep the output '{output}'")
    key = deck_key(folder, text)
    CACHE.mkdir(parents=True, exist_ok=True)
    entry = CACHE / key
    with open(CACHE / f"{key}.lock", "w") as lock:
        fcntl.flock(lock, fcntl.LOCK_EX)
        if entry.is_dir():
            for output in outputs:
                shutil.copyfile(entry / output, folder / output)
            body = (entry / "log").read_text(errors="replace")
            (folder / f"{name}.log").write_text(body)
            with open(folder / "cached_runs.txt", "a") as record:
                record.write(f"{name} {key}\n")
            return body
        body = run()
        staging = CACHE / f"{key}.{os.getpid()}.{threading.get_ident()}"
        shutil.rmtree(staging, ignore_errors=True)
        staging.mkdir()
        for output in outputs:
            shutil.copyfile(folder / output, staging / output)
        (staging / "log").write_text(body)
        os.rename(staging, entry)
        return body


def inner(instance, path, cell="pfd_pump"):
    """A net inside an instance of cell, named as the netlist in $SIGNOFF_NETLIST holds it. Once the
    cell is extracted it is flat, and its net xpump/x is xpump_x, as signoff renames it."""
    text = Path(env("SIGNOFF_NETLIST")).read_text(errors="replace")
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
