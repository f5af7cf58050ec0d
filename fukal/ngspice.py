"""Run ngspice in batch mode and read what a deck wrote."""

import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from .corners import ROOT, header

LEAVES = ["bias", "ref_buf", "pfd", "cp", "lf", "vco_core", "varactor", "cap_bank",
          "vco_buf", "prescaler", "pcounter", "scounter", "out_buf"]
PARENTS = ["vco", "divider", "pll"]


class SimulationError(RuntimeError):
    pass


# Lines that void a run even where ngspice goes on and exits 0
FATAL = ("simulation(s) aborted", "timestep too small", "no such vector", "is not available",
         "could not find a valid modelname", "unknown subckt", "unknown model")


def cells_text(names=None):
    """Leaf subcircuits from spice/, as the sign-off netlist gives them."""
    parts = []
    for name in names or LEAVES:
        path = ROOT / "spice" / f"{name}.spice"
        if path.exists():
            parts.append(path.read_text())
    return "\n".join(parts)


def stalled_at_end(text, stop):
    """True when a transient's only failure is its last step onto stop.

    With uic starts ngspice can land a rounding error short of tstop and then
    fail on a step of about 1e-24 s, after every other point was accepted.
    """
    stalls = re.findall(r"timestep too small; time = ([0-9.eE+-]+)", text, re.IGNORECASE)
    return bool(stalls) and all(abs(float(at) - stop) <= 1e-6 * stop for at in stalls)


def run(deck, folder, name="run", timeout=None, stop=None):
    """Write the deck into folder, run it, and return the log text.

    A non-zero exit, an ngspice error line or a missing log all raise, so a
    failed run is never read as a result. With stop given, a transient that
    stalls only on its very last step (stalled_at_end) is taken as complete.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log = folder / f"{name}.log"
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True,
                            text=True, timeout=timeout)
    text = result.stdout + result.stderr
    log.write_text(text)
    stalled = stop is not None and stalled_at_end(text, stop)
    if stalled:
        # only the stall and ngspice's follow-on complaints are dropped;
        # every other line is still judged below
        text = "\n".join(line for line in text.splitlines()
                         if "timestep too small" not in line.lower()
                         and "simulation(s) aborted" not in line.lower()
                         and "incomplete or empty netlist" not in line.lower()
                         and "no simulations run" not in line.lower()
                         and '".plot", ".print"' not in line)
    elif result.returncode != 0:
        raise SimulationError(f"ngspice exited {result.returncode} on {path}; see {log}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or any(phrase in lowered for phrase in FATAL):
            raise SimulationError(f"{path}: {line.strip()}")
    if "transient op started" in text.lower():
        print(f"note: {path.name} took its operating point from ngspice's transient op "
              f"(Newton, gmin and source stepping failed)", file=sys.stderr, flush=True)
    return text


def workers():
    """How many runs a bench keeps going at once: FUKAL_WORKERS, or 1 when unset.

    Sign-off gives every bench one core, so there a bench runs its calls one
    after another. The make targets for a single bench set more.
    """
    import os
    text = os.environ.get("FUKAL_WORKERS", "1").strip()
    if not text.isdigit() or int(text) < 1:
        raise SimulationError(f"FUKAL_WORKERS must be a whole number of at least 1, not {text!r}")
    return int(text)


def together(calls):
    """Results of independent runs, in the order given, at most workers() at a time.

    Each call starts its own single-threaded ngspice process. The first call
    to raise raises here, after every started call has ended.
    """
    from concurrent.futures import ThreadPoolExecutor
    calls = list(calls)
    if not calls:
        return []
    count = min(workers(), len(calls))
    if count == 1:
        return [call() for call in calls]
    with ThreadPoolExecutor(max_workers=count) as pool:
        futures = [pool.submit(call) for call in calls]
        return [future.result() for future in futures]


def read_wrdata(path, columns):
    """Read a wrdata file of vectors that share one scale.

    wrdata writes the scale before every vector, so a file of k vectors has
    2k columns; the scale is taken once and each vector returned by name.
    """
    path = Path(path)
    if not path.exists():
        raise SimulationError(f"no data file {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * len(columns):
        raise SimulationError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors")
    result = {"time": data[:, 0]}
    for index, column in enumerate(columns):
        result[column] = data[:, 2 * index + 1]
    return result


def block_folder(bench, corner):
    return ROOT / "build" / "blocks" / bench / corner


def prepare(bench, corner):
    """Folder with header.spice and cells.spice for a block bench at a corner."""
    folder = block_folder(bench, corner)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(corner))
    (folder / "cells.spice").write_text(cells_text())
    return folder


def signoff_paths():
    """Header, netlist and run folder that sign-off hands a command bench."""
    import os
    try:
        return (Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]),
                Path(os.environ["SIGNOFF_DIR"]))
    except KeyError as missing:
        raise SimulationError(f"{missing.args[0]} is not set: run under signoff or fukal.devenv")
