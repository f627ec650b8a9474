"""Run ngspice decks on the kit, inside or outside a signoff bench."""

import copy
import os
import re
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7"
OSDI = PDK / "models" / "osdi" / "bsimcmg.osdi"
LIMITS = ROOT / "signoff" / "nisdq.limits.toml"
CROSSINGS = ROOT / "bench" / "crossings.toml"
WORKERS = 3  # ngspice processes a bench may run at once
# Straight to source stepping at the operating point. On the driver and the ZQ
# comparator at ff, gmin stepping fails after several times the work of the
# source stepping that then finds the same point.
SOURCE_STEPPING = ".option noopiter gminsteps=-1\n"
_DROPPED = object()

# Lines of an ngspice log that void a run. A run that aborts can still exit 0.
# A singular matrix during the operating point is not among them: ngspice
# then steps gmin or the sources, and fails with one of these if that fails.
FATAL = re.compile(
    r"(^|\s)(error|fatal)\b|timestep too small|aborted|"
    r"no convergence|simulation interrupted|unknown (subckt|model|parameter)|"
    r"source stepping failed",
    re.IGNORECASE,
)


class SimulationError(RuntimeError):
    pass


class Log(str):
    """An ngspice log's text, with the CPU seconds (user and system) that its run took as cpu_s."""

    def __new__(cls, text, cpu_s):
        log = super().__new__(cls, text)
        log.cpu_s = float(cpu_s)
        return log


# ngspice's own accounting, as `rusage all` prints it after a run: the
# label of each line and the name it is given here.
ACCOUNTING = {
    "Transient timepoints": "timepoints",
    "Accepted timepoints": "accepted",
    "Rejected timepoints": "rejected",
    "Transient iterations": "iterations",
    "Transient analysis time": "analysis_s",
    "Transient load time": "load_s",
    "Transient factor time": "factor_s",
    "Transient solve time": "solve_s",
    "Transient trunc time": "trunc_s",
}


def accounting(log):
    """ngspice's accounting of a transient run from the `rusage all` lines of its LOG, as {name: value}.

    Every line of ACCOUNTING must be there once with a number; a log
    without them, or with one garbled, raises SimulationError.
    """
    found = {}
    for line in str(log).splitlines():
        label, equals, value = line.partition(" = ")
        label = label.strip()
        if not equals or label not in ACCOUNTING:
            continue
        name = ACCOUNTING[label]
        if name in found:
            raise SimulationError(f"ngspice's accounting gives {label!r} twice")
        try:
            found[name] = float(value)
        except ValueError as exc:
            raise SimulationError(f"ngspice's accounting line {line.strip()!r} holds no number") from exc
    missing = [label for label, name in ACCOUNTING.items() if name not in found]
    if missing:
        raise SimulationError(f"ngspice's accounting lacks {', '.join(missing)} (is `rusage all` in the deck?)")
    for name in ("timepoints", "accepted", "rejected", "iterations"):
        if found[name] != int(found[name]) or found[name] < 0:
            raise SimulationError(f"ngspice's accounting gives {found[name]!r} {name}")
        found[name] = int(found[name])
    return found


def accounting_line(name, log):
    """One progress line of a deck's CPU seconds and ngspice's accounting of its run."""
    counts = accounting(log)
    return (f"deck {name} accounting: {log.cpu_s:.0f} s of CPU, {counts['timepoints']} timepoints, "
            f"{counts['accepted']} accepted, {counts['rejected']} rejected, {counts['iterations']} iterations; "
            f"load {counts['load_s']:.1f} s, factor {counts['factor_s']:.1f} s, solve {counts['solve_s']:.1f} s, "
            f"truncation {counts['trunc_s']:.1f} s of {counts['analysis_s']:.1f} s")


class UnknownCorner(KeyError):
    def __str__(self):
        return self.args[0]


def corners():
    """The locked corners, and after them the crossings that are run outside the sign-off."""
    with open(LIMITS, "rb") as handle:
        table = {corner["name"]: corner for corner in tomllib.load(handle)["corner"]}
    with open(CROSSINGS, "rb") as handle:
        for crossing in tomllib.load(handle)["crossing"]:
            if crossing["name"] in table:
                raise ValueError(f"crossing {crossing['name']} takes the name of a locked corner")
            table[crossing["name"]] = crossing
    return table


def corner_header(name):
    """Header text equal in content to the one signoff gives a command bench."""
    corner = corners()[check_corner(name)]
    model = PDK / "models" / "ngspice" / f"7nm_{corner['process'].upper()}.pm"
    lines = [
        f"* {name}",
        f".include {model}",
        ".option seed=1",
        f".temp {corner['temp']}",
        f".param vdd={corner['vdd']}",
    ]
    lines += [f".param {key}={value}" for key, value in corner["params"].items()]
    return "\n".join(lines) + "\n"


def check_corner(name):
    """NAME if it is a locked corner or a crossing, else UnknownCorner naming them."""
    table = corners()
    if name not in table:
        raise UnknownCorner(f"unknown corner {name!r}; the corners and crossings are {', '.join(table)}")
    return name


def check_wire(wire):
    if isinstance(wire, bool) or not isinstance(wire, (int, float)) or not 0 < wire <= 10:
        raise ValueError(f"wire factor {wire!r} is not a number from 0 to 10")
    return wire


def cell_netlist(names):
    text = []
    for name in names:
        path = ROOT / "spice" / f"{name}.sp"
        if not path.exists():
            raise FileNotFoundError(path)
        text.append(path.read_text())
    return "\n".join(text)


def bench_context(parser, argv, cells, corner_required=False):
    """The bench's arguments, with --corner and --folder added, and its Context.

    CELLS is a list of cells, or a function of the parsed arguments that gives
    one. An unknown corner ends the program with status 2 and the list of
    corners, before any folder is made.
    """
    parser.add_argument("--corner", required=corner_required)
    parser.add_argument("--folder")
    args = parser.parse_args(argv)
    try:
        ctx = Context(folder=args.folder, corner=args.corner, cells=cells(args) if callable(cells) else cells)
    except UnknownCorner as error:
        parser.error(str(error))
    return args, ctx


class Context:
    """Where a bench runs and what it includes.

    Under signoff the header, the cell netlist and the run folder come from
    the environment. Elsewhere (tests, make targets) they are built here from
    the locked corners and the files under spice/.
    """

    def __init__(self, folder=None, corner=None, cells=(), wire=1):
        self.wire = check_wire(wire)
        inside = "SIGNOFF_HEADER" in os.environ and corner is None
        if inside:
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.folder = Path(folder or os.environ["SIGNOFF_DIR"]).resolve()
            self.header = Path(os.environ["SIGNOFF_HEADER"])
            self.netlist = Path(os.environ["SIGNOFF_NETLIST"])
        else:
            self.corner = check_corner(corner or "tt")
            self.folder = Path(folder or ROOT / "build" / "bench" / self.corner).resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            self.header = self.folder / "header.spice"
            self.header.write_text(corner_header(self.corner))
            self.netlist = self.folder / "cells.spice"
            self.netlist.write_text(cell_netlist(cells))
        self.folder.mkdir(parents=True, exist_ok=True)
        self.params = corners()[self.corner]["params"] | {
            "vdd": corners()[self.corner]["vdd"],
            "temp": corners()[self.corner]["temp"],
        }

    def includes(self):
        """The wire factor of every local net's 0.15 fF, the corner's header and the cells."""
        return f".param wire={self.wire:g}\n.include {self.header}\n.include {self.netlist}\n"

    def wired(self, wire):
        """The same corner and netlist with every local net's wire load scaled by WIRE."""
        other = copy.copy(self)
        other.wire = check_wire(wire)
        return other

    def run(self, name, deck, timeout=1800):
        """Write deck NAME.sp in the run folder, run it, and return the log (a Log)."""
        return run_deck(self.folder, name, deck, timeout)

    def child(self, name):
        """The same corner and netlist, run in the subfolder NAME."""
        other = copy.copy(self)
        other.folder = self.folder / name
        other.folder.mkdir(parents=True, exist_ok=True)
        return other


def run_deck(folder, name, deck, timeout=1800):
    """Write deck NAME.sp in FOLDER, run ngspice on one thread, and return the log (a Log, with its CPU seconds)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_whole(folder / ".spiceinit", SPICEINIT)
    (folder / f"{name}.sp").write_text(deck)
    progress(f"deck {name} started in {folder}")
    return _run_ngspice(folder, name, deck, timeout)


def write_whole(path, text):
    """Write TEXT to PATH through a file of its own and a rename, so that a reader sees the old or the new file whole.

    Decks that run side by side in one folder each write its .spiceinit; a
    plain rewrite empties the file for a moment, and an ngspice that starts
    then loads no transistor models.
    """
    path = Path(path)
    part = path.with_name(f".{path.name}.{os.getpid()}.{threading.get_ident()}")
    part.write_text(text)
    os.replace(part, path)


SPICEINIT = f"set num_threads=1\nset ng_nomodcheck\nosdi {OSDI}\n"


def _run_ngspice(folder, name, deck, timeout):
    """Run ngspice on FOLDER/NAME.sp, check its log, and return the log's text as a Log."""
    log = folder / f"{name}.log"
    started = time.monotonic()
    with open(log, "w") as out:
        process = subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        while True:
            pid, status, usage = os.wait4(process.pid, os.WNOHANG)
            if pid:
                process.returncode = os.waitstatus_to_exitcode(status)
                break
            if time.monotonic() - started > timeout:
                process.kill()
                process.wait()
                progress(f"deck {name} timed out after {timeout} s")
                raise SimulationError(f"{name}: ngspice timed out after {timeout} s")
            time.sleep(0.05)
    text = log.read_text(errors="replace")
    cpu = usage.ru_utime + usage.ru_stime
    progress(f"deck {name} ended after {time.monotonic() - started:.0f} s ({cpu:.0f} s of CPU), exit {process.returncode}")
    if process.returncode != 0:
        raise SimulationError(f"{name}: ngspice exit {process.returncode}, see {log}")
    bad = [line for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise SimulationError(f"{name}: {bad[0].strip()} (see {log})")
    if re.search(r"^\s*\.tran\b", deck, re.MULTILINE | re.IGNORECASE) and "No. of Data Rows" not in text:
        raise SimulationError(f"{name}: the transient wrote no data (see {log})")
    return Log(text, cpu)


def run_parallel(jobs, workers=WORKERS):
    """Call each job (a function of no arguments) on at most WORKERS threads.

    Returns the results in the order of JOBS. Every job must run its decks in
    its own folder. Once a job fails, no further job starts, the running ones
    finish, and the first failure in the order of JOBS is raised.
    """
    jobs = list(jobs)
    if not 1 <= workers <= WORKERS:
        raise ValueError(f"{workers} workers; a bench runs 1 to {WORKERS} decks at once")
    if not all(callable(job) for job in jobs):
        raise TypeError("every job must be callable")
    failed = threading.Event()

    def guarded(job):
        if failed.is_set():
            return _DROPPED
        try:
            return job()
        except BaseException:
            failed.set()
            raise

    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(guarded, job) for job in jobs]
    for future in futures:
        if future.exception() is not None:
            raise future.exception()
    return [future.result() for future in futures]


def progress(message):
    """One line on stderr, with the wall-clock time, for the bench logs."""
    # one write a line, so that lines from decks run side by side stay whole
    sys.stderr.write(f"{time.strftime('%H:%M:%S')} {message}\n")
    sys.stderr.flush()


def measures(log):
    """The 'name = value' lines of .meas results in a log."""
    found = {}
    for line in log.splitlines():
        match = re.match(r"^\s*([a-z_][\w]*)\s*=\s*([-+0-9.eE]+)", line)
        if match:
            found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file, as a dict of arrays keyed by NAMES.

    wrdata writes a time column before each vector, so a file of n vectors
    has 2n columns.
    """
    path = Path(path)
    if not path.exists() or path.stat().st_size == 0:
        raise SimulationError(f"no waveform file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as exc:
        raise SimulationError(f"{path}: unreadable waveform") from exc
    if data.shape[1] != 2 * len(names):
        raise SimulationError(
            f"{path}: {data.shape[1]} columns, expected {2 * len(names)}"
        )
    if not np.all(np.isfinite(data)):
        raise SimulationError(f"{path}: non-finite samples")
    if np.any(np.diff(data[:, 0]) < 0):
        raise SimulationError(f"{path}: time runs backwards")
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 2 * index + 1]
    return out


def distinct_times(wave):
    """A waveform dict from read_wrdata without samples that repeat the time before them.

    After a breakpoint ngspice can take steps far below a femtosecond, and
    wrdata prints eight digits, so two samples can show one time.
    """
    time = np.asarray(wave["time"], dtype=float)
    step = np.diff(time)
    if np.any(step < 0):
        raise SimulationError("time runs backwards")
    keep = np.concatenate([[True], step > 0])
    return {name: np.asarray(values)[keep] for name, values in wave.items()}
