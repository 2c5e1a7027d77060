"""ngspice runs and wrdata tables."""
import contextlib
import os
import pathlib
import resource
import signal
import subprocess
import sys
import time

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parents[1]
PDK_ROOT = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
MODELS = PDK_ROOT / "asap7" / "models"

# Sign-off corners, then the crossings that the specification's ranges allow
CORNERS = {
    "tt": dict(process="TT", vdd=0.70, temp=25, rfac=1.0, cfac=1.0),
    "ss": dict(process="SS", vdd=0.665, temp=105, rfac=1.2, cfac=1.2),
    "ff": dict(process="FF", vdd=0.735, temp=0, rfac=0.8, cfac=0.8),
    "ss_cold": dict(process="SS", vdd=0.665, temp=0, rfac=1.2, cfac=1.2),
    "ff_hot_low": dict(process="FF", vdd=0.665, temp=105, rfac=0.8, cfac=0.8),
    "ss_fast_rc": dict(process="SS", vdd=0.665, temp=105, rfac=0.8, cfac=0.8),
    "ff_slow_rc": dict(process="FF", vdd=0.735, temp=0, rfac=1.2, cfac=1.2),
}
SIGNOFF_CORNERS = ["tt", "ss", "ff"]
CROSSINGS = ["ss_cold", "ff_hot_low", "ss_fast_rc", "ff_slow_rc"]

# Log lines that void a run, because an aborted run can still exit 0
BAD_MARKS = ("simulation(s) aborted", "timestep too small", "no such file", "fatal")


class SpiceError(RuntimeError):
    pass


def wire_label(label, wlf):
    """Run-folder label of a bench at a wire-load factor, the plain label at 1."""
    return label + (f"_wl{wlf:g}" if wlf != 1 else "")


def log(message):
    sys.stderr.write(message + "\n")
    sys.stderr.flush()


def cpu_seconds():
    """CPU time of this script and every child it has waited for, ngspice and Icarus included."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def child_cpu_seconds():
    """CPU time of every child waited for so far."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


@contextlib.contextmanager
def cost():
    """Print the bench's CPU and wall seconds when it ends, also when it fails part-way."""
    began = time.monotonic()
    try:
        yield
    finally:
        print(f"cpu_s = {cpu_seconds():.1f}")
        print(f"wall_s = {time.monotonic() - began:.1f}", flush=True)


def parallel_runs():
    """Simulator runs this process may start at once.

    The cores it may use, and no more than signoff granted it in OMP_NUM_THREADS
    (the first level of a nested list).
    """
    cores = len(os.sched_getaffinity(0))
    granted = os.environ.get("OMP_NUM_THREADS", "").strip()
    if not granted:
        return cores
    first = granted.split(",")[0].strip()
    if not first.isdigit() or int(first) < 1:
        raise ValueError(f"OMP_NUM_THREADS={granted!r} grants no whole number of cores")
    return min(cores, int(first))


def run_child(command, environment, timeout):
    """Run a command in its own process group and return its exit code.

    On a time-out the whole group is killed, Icarus under cocotb included, and
    subprocess.TimeoutExpired is raised.
    """
    child = subprocess.Popen(command, env=environment, start_new_session=True)
    try:
        return child.wait(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(child.pid, signal.SIGKILL)
        child.wait()
        raise


def corner_header(corner, seed=1, vdd=None, temp=None):
    """Header lines that signoff would give a deck at this corner.

    vdd and temp override the corner's own, for the tracking tables.
    """
    c = CORNERS[corner]
    return "\n".join([
        f"* {corner}",
        f".include {MODELS / 'ngspice' / ('7nm_' + c['process'] + '.pm')}",
        f".option seed={seed}",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd'] if vdd is None else vdd}",
        f".param rfac={c['rfac']}",
        f".param cfac={c['cfac']}",
        "",
    ])


def spiceinit(folder):
    """Write the .spiceinit that loads the BSIM-CMG model and runs one thread."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    text = "\n".join([
        "set num_threads=1",
        "set ng_nomodcheck",
        "set norefvalue",
        "set numdgt=10",
        "set wr_singlescale",
        "set wr_vecnames",
        f"osdi {MODELS / 'osdi' / 'bsimcmg.osdi'}",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )",
        "",
    ])

    # Replace the file whole and only when it differs, because runs started in
    # parallel in one folder read it while the next one is being launched
    path = folder / ".spiceinit"
    if path.is_file() and path.read_text() == text:
        return
    spare = folder / f".spiceinit.{os.getpid()}"
    spare.write_text(text)
    os.replace(spare, path)


def bad_lines(text):
    """Lines of an ngspice log that void the run."""
    return [line for line in text.splitlines()
            if line.lower().startswith("error") or any(mark in line.lower() for mark in BAD_MARKS)]


def _launch(deck, folder):
    folder = pathlib.Path(folder)
    spiceinit(folder)
    if isinstance(deck, tuple):
        name, text = deck
        (folder / name).write_text(text)
    else:
        name = pathlib.Path(deck).name
    logpath = folder / (pathlib.Path(name).stem + ".log")
    handle = open(logpath, "w")
    process = subprocess.Popen(["ngspice", "-b", name], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    return name, process, handle, logpath


def _finish(job, outputs=()):
    name, process, handle, logpath = job
    process.wait()
    handle.close()
    text = logpath.read_text(errors="replace")
    bad = bad_lines(text)
    missing = [str(path) for path in outputs if not (logpath.parent / path).is_file()]
    if process.returncode != 0 or bad or missing:
        raise SpiceError(f"{name}: ngspice failed (exit {process.returncode}): {(bad or missing)[:3]}")
    return text


def run(deck, folder, outputs=()):
    """Run one deck in folder and return its log.

    deck is a (file name, text) pair, written into folder, or the path of a deck
    already there. outputs are files the run must leave in folder.
    """
    started = time.time()
    job = _launch(deck, folder)
    text = _finish(job, outputs)
    log(f"  {job[0]}: {time.time() - started:.1f} s")
    return text


def run_all(decks, folder, parallel=1):
    """Run (file name, text) decks in folder, at most parallel at once; return logs by name."""
    pending, running, logs = list(decks), [], {}
    while pending or running:
        while pending and len(running) < parallel:
            running.append(_launch(pending.pop(0), folder))
        job = running.pop(0)
        logs[job[0]] = _finish(job)
        log(f"  {job[0]} done")
    return logs


def echoed(text, tag, count=None):
    """Values echoed as 'tag name value' or 'tag value' lines; raise when the count is wrong."""
    found = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == tag:
            try:
                found.append((words[1:-1], float(words[-1])))
            except (ValueError, IndexError):
                raise SpiceError(f"unreadable line {line!r}") from None
    if count is not None and len(found) != count:
        raise SpiceError(f"{len(found)} '{tag}' lines, {count} expected")
    return found


def measures(text, names):
    """Values printed as 'name = value' in a log, for every name asked; raise if one is missing."""
    found = {}
    for line in text.splitlines():
        key, sep, rest = line.partition("=")
        key = key.strip().lower()
        if sep and key in names and rest.split():
            try:
                found[key] = float(rest.split()[0])
            except ValueError:
                continue
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError(f"not measured: {missing}")
    return found


def read(path, names=None):
    """Read a wrdata file written with wr_singlescale and wr_vecnames.

    Returns a dict of columns by lower-case vector name, with the scale under
    'time' or 'frequency'. A complex vector (two columns of one name) comes back
    complex. names, if given, must all be present.
    """
    path = pathlib.Path(path)
    if not path.is_file():
        raise SpiceError(f"{path.name} was not written")
    lines = [line for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SpiceError(f"{path.name} is empty")
    header = [name.lower() for name in lines[0].split()]
    try:
        data = np.array([[float(x) for x in line.split()] for line in lines[1:]])
    except ValueError as error:
        raise SpiceError(f"{path.name} is garbled: {error}") from None
    if data.ndim != 2 or data.shape[1] != len(header) or not np.all(np.isfinite(data)):
        raise SpiceError(f"{path.name} is garbled or holds non-finite values")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise SpiceError(f"{path.name}: the scale column does not rise")
    table = {header[0]: data[:, 0]}
    column = 1
    while column < len(header):
        name = header[column]
        if column + 1 < len(header) and header[column + 1] == name:
            table[name] = data[:, column] + 1j * data[:, column + 1]
            column += 2
        else:
            table[name] = data[:, column]
            column += 1
    for name in names or []:
        if name.lower() not in table:
            raise SpiceError(f"{path.name} has no column {name}")
    return table
