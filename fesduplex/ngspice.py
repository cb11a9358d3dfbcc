# ============================================================================
# ngspice.py  Batch ngspice runs with failure checks
# ============================================================================

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

from .corners import osdi_path

FATAL = [r"\baborted\b", r"Timestep too small", r"no such vector",
         r"^\s*Error", r"error on line", r"could not find", r"unknown subckt",
         r"Unknown model", r"measure .* failed", r"simulation interrupted"]


class SimulationError(Exception):
    pass


def spiceinit(folder):
    # One thread a run, and the BSIM-CMG model as signoff loads it
    text = f"set num_threads=1\nosdi {osdi_path()}\n"
    (Path(folder) / ".spiceinit").write_text(text)


def run(deck, folder, name="deck", timeout=None, allow=()):
    """Run a deck text in its own folder and return the log text.

    Raises SimulationError on a non-zero exit, an abort or any fatal line,
    because ngspice can abort with exit code 0."""
    return run_timed(deck, folder, name, timeout, allow)[0]


def run_timed(deck, folder, name="deck", timeout=None, allow=()):
    """As run(), and also return the run's own usage as dict(cpu_s, memory_mb).

    The usage is read from this one child by wait4, so that decks run side
    by side from threads are each timed on their own."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        try:
            process = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder,
                                       stdout=output, stderr=subprocess.STDOUT)
        except FileNotFoundError as error:
            raise SimulationError("ngspice is not on PATH") from error
        deadline = None if timeout is None else time.monotonic() + timeout
        while True:
            pid, status, rusage = os.wait4(process.pid, 0 if deadline is None else os.WNOHANG)
            if pid:
                break
            if time.monotonic() > deadline:
                process.kill()
                os.wait4(process.pid, 0)
                process.returncode = -9
                raise SimulationError(f"ngspice timed out on {path}")
            time.sleep(0.2)
        process.returncode = os.waitstatus_to_exitcode(status)
    usage = {"cpu_s": rusage.ru_utime + rusage.ru_stime, "memory_mb": rusage.ru_maxrss / 1024}
    text = log.read_text(errors="replace")
    if process.returncode != 0:
        raise SimulationError(f"ngspice exited {process.returncode} on {path}; see {log}")
    for pattern in FATAL:
        for match in re.finditer(pattern, text, flags=re.MULTILINE | re.IGNORECASE):
            line = text[text.rfind("\n", 0, match.start()) + 1:text.find("\n", match.end())]
            if any(re.search(ok, line) for ok in allow):
                continue
            raise SimulationError(f"ngspice reported '{line.strip()}' on {path}; see {log}")
    return text, usage


def measures(text, names):
    """Pick 'name = value' measure lines from a log; every name must be there."""
    found = {}
    for name in names:
        match = re.search(rf"^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)", text, flags=re.MULTILINE)
        if not match:
            raise SimulationError(f"measure {name} is missing from the log")
        found[name] = float(match.group(1))
    return found


def read_wrdata(path, names=None):
    """Read an ngspice wrdata file written with 'set wr_singlescale' and 'set wr_vecnames'.

    Without names, every column comes back under its lower-case name."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"no waveform file {path}")
    with path.open() as handle:
        head = handle.readline().split()
        try:
            data = np.loadtxt(handle, ndmin=2)
        except ValueError as error:
            raise SimulationError(f"garbled waveform file {path}: {error}") from error
    if data.shape[0] < 2 or data.shape[1] != len(head):
        raise SimulationError(f"waveform file {path} has {data.shape} values for {len(head)} names")
    columns = {key.lower(): data[:, index] for index, key in enumerate(head)}
    if names is None:
        return columns
    out = {"time": data[:, 0]}
    for name in names:
        key = name.lower()
        if key not in columns:
            raise SimulationError(f"waveform {name} is missing from {path}")
        out[name] = columns[key]
    return out
