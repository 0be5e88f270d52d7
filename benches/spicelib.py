# ==============================================================================
# spicelib.py          ngspice runs for the command benches
# ==============================================================================

import contextlib
import dataclasses
import fcntl
import os
import re
import resource
import subprocess
import sys
import tempfile
import threading
import time
from pathlib import Path

import numpy as np

import runcache

ROOT = Path(__file__).resolve().parent.parent


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Corner from the environment
# ------------------------------------------------------------------------------

@dataclasses.dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    seed: str
    dir: Path
    header: Path
    netlist: Path
    root: Path = ROOT

    @classmethod
    def from_env(cls, environ=None):
        environ = os.environ if environ is None else environ
        names = ("CORNER", "PROCESS", "VDD", "TEMP", "DIR", "HEADER", "NETLIST")
        missing = [f"SIGNOFF_{name}" for name in names if not environ.get(f"SIGNOFF_{name}")]
        if missing:
            raise BenchError(f"not run by signoff: {', '.join(missing)} unset")
        try:
            vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
        except ValueError as error:
            raise BenchError(f"garbled corner value: {error}") from None
        corner = cls(environ["SIGNOFF_CORNER"], environ["SIGNOFF_PROCESS"], vdd, temp,
                     environ.get("SIGNOFF_SEED", ""), Path(environ["SIGNOFF_DIR"]),
                     Path(environ["SIGNOFF_HEADER"]), Path(environ["SIGNOFF_NETLIST"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise BenchError(f"missing {path}")
        return corner

    def preamble(self, *includes):
        """Model header, leaf netlist and the named levels above, as .include lines."""
        lines = [f'.include "{self.header}"', f'.include "{self.netlist}"']
        lines += [f'.include "{self.root / name}"' for name in includes]
        return "\n".join(lines)


# ------------------------------------------------------------------------------
# ngspice
# ------------------------------------------------------------------------------

ERROR = re.compile(r"^\s*(error|fatal)\b(?!\s*=)|simulation\(s\) aborted|timestep too small|"
                   r"no such command|is not a valid .* line|^undefined parameter|unable to open input file|"
                   r"too (few|many) parameters for subcircuit|could not find a valid modelname|"
                   r"^\s*\S+\s+failed!?$|measure .* failed", re.I | re.M)

SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\nset norefvalue\nset numdgt=10\n"

# The operating point of a deck with the cores at ff_n40C_1v89 is marginal,
# and a 1 Tohm shunt on every node lets source stepping find it. A failed
# operating point ends the run within seconds instead of falling back on
# ngspice's default 10 us pseudo-transient of the whole deck.
SHUNT           = "rshunt=1e12"
OPERATING_POINT = "optran 1 1 1 100p 10n 0"
FALLBACK        = "Transient op started"


def check_operating_point(name, log):
    """Fail a run whose operating point came from the pseudo-transient fallback."""
    if FALLBACK in log:
        raise BenchError(f"{name}: no operating point by iteration, gmin or source stepping")


def errors(text):
    """Lines of an ngspice log that void its results."""
    return [line.strip() for line in text.splitlines() if ERROR.search(line)]


# ------------------------------------------------------------------------------
# Machine slots
# ------------------------------------------------------------------------------
# signoff hands each bench one core, but some benches run two ngspice processes
# at once and a fault runs a whole configuration beside the others. Every run
# takes one of the machine's slots first, so that no more simulations run at
# once than there are cores, whichever bench or copy starts them.

SLOTS = Path(tempfile.gettempdir()) / f"kotep-ngspice-{os.getuid()}"
POLL  = 0.5


def core_count():
    try:
        return len(os.sched_getaffinity(0))
    except AttributeError:
        return os.cpu_count() or 1


@contextlib.contextmanager
def machine_slot(folder=SLOTS, count=None, poll=POLL):
    """Hold one of count lock files in folder while the block runs, waiting for one to come free."""
    count = core_count() if count is None else count
    if count < 1:
        raise BenchError("no machine slots")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(count):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(poll)


def write_spiceinit(folder):
    """The run folder's .spiceinit, replaced in one step and only when it differs.

    Two runs of one bench can share a folder, and rewriting the file in place
    while the other ngspice reads it left that run without ngbehavior=hsa: the
    kit's pfet cards then gave a negative Vsat and the run failed."""
    path = Path(folder) / ".spiceinit"
    if path.is_file() and path.read_text() == SPICEINIT:
        return
    spare = path.with_name(f".spiceinit.{os.getpid()}.{threading.get_ident()}")
    spare.write_text(SPICEINIT)
    os.replace(spare, path)


def ngspice(work, deck_name, minutes):
    """Run ngspice on one deck in work within a machine slot, and return its log and exit code."""
    label = Path(deck_name).stem
    try:
        with machine_slot():
            started = time.monotonic()
            print(f"# ngspice {label} started {time.strftime('%H:%M:%S')}", flush=True)
            done = subprocess.run(["ngspice", "-b", deck_name], cwd=work, capture_output=True, text=True,
                                  timeout=minutes * 60, env={**os.environ, "SPICE_USERINIT_DIR": str(work)})
            print(f"# ngspice {label} ended {time.strftime('%H:%M:%S')} after "
                  f"{(time.monotonic() - started) / 60:.1f} minutes", flush=True)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    except subprocess.TimeoutExpired:
        raise BenchError(f"{label}: no result after {minutes} minutes") from None
    return done.stdout + done.stderr, done.returncode


def run_deck(corner, name, deck, minutes=30):
    """Write the deck into the run folder, run ngspice there and return its log.

    Under make signoff an identical deck (runcache.py) runs once, and every
    bench that writes it gets that run's files and log."""
    folder = Path(corner.dir)
    folder.mkdir(parents=True, exist_ok=True)
    if not deck.lstrip().startswith("*") and not deck.split("\n", 1)[0].strip():
        raise BenchError("deck needs a title line")
    write_spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    cache = runcache.folder()
    if cache is None:
        log, code = ngspice(folder, path.name, minutes)
    else:
        try:
            log, code, ran = runcache.shared_run(cache, folder, path.name, deck, SPICEINIT,
                                                 lambda work: ngspice(work, path.name, minutes))
        except (runcache.CacheError, OSError) as error:
            raise BenchError(f"{name}: run cache: {error}") from None
        if not ran:
            print(f"# ngspice {name} taken from an identical run", flush=True)
    (folder / f"{name}.log").write_text(log)
    found = errors(log)
    if code != 0 or found:
        cause = found[0] if found else f"exit code {code}"
        raise BenchError(f"{name}: {cause} (see {folder / (name + '.log')})")
    return log


def measures(log):
    """Values of .meas and print lines, name -> float."""
    values = {}
    for name, number in re.findall(r"(?m)^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", log):
        values[name.lower()] = float(number)
    return values


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise BenchError(f"{path} holds no data")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise BenchError(f"{path}: unparsed line ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise BenchError(f"{path}: {len(names)} names but rows of another width")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def read_operating_point(path):
    """Node voltages of an ASCII raw file written after an op, node name -> volts."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"missing {path}")
    lines = path.read_text().splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
        points = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        start = lines.index("Variables:") + 1
        names = [lines[start + k].split()[1] for k in range(count)]
        first = lines.index("Values:") + 1
        words = " ".join(lines[first:]).split()
        values = [float(word) for word in words[1:count + 1]]
    except (StopIteration, ValueError, IndexError) as error:
        raise BenchError(f"{path}: unparsed raw file ({error})") from None
    if points != 1 or len(values) != count or len(words) != count + 1:
        raise BenchError(f"{path}: not one operating point")
    return {name[2:-1].lower(): value for name, value in zip(names, values)
            if name.lower().startswith("v(") and name.endswith(")")}


def figure(name, value):
    """Print one figure in the form signoff reads."""
    if value is None or not np.isfinite(value):
        raise BenchError(f"figure {name} has no value")
    print(f"{name} = {value:.6g}")
    sys.stdout.flush()


# ------------------------------------------------------------------------------
# Bench time
# ------------------------------------------------------------------------------

STARTED = time.monotonic()


def time_figures():
    """Print the bench's wall and CPU minutes so far, with every ngspice run and other child process."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_min", (own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime) / 60)
    figure("wall_min", (time.monotonic() - STARTED) / 60)

