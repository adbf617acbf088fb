"""What a bench's post script shares: its run folder, the proof that the kit was simulated, its outputs."""

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos", "rppd", "cap_cmim")
MODEL_CARD = re.compile(r"^\.lib\s+\S*ihp-sg13g2\S*/cornerMOShv\.lib\s+mos_(tt|ss|ff|sf|fs)(_mismatch)?\s*$", re.M)
# An operating point that gmin and source stepping could not find falls back to a transient one, which
# leaves the level shifters' latches wherever they settle, so those lines are refused as well.
LOG_ERROR = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                       r"measure\s+\S+\s+failed|failed!|stepping failed|transient op started", re.I | re.M)


class BenchError(RuntimeError):
    """A run that can't give its figures."""


def folder():
    """The run folder that signoff gives the post script, with the corner it ran."""
    path = os.environ.get("SIGNOFF_DIR")
    if not path or not Path(path).is_dir():
        raise BenchError("SIGNOFF_DIR is not set to a run folder")
    if not os.environ.get("SIGNOFF_CORNER"):
        raise BenchError("SIGNOFF_CORNER is not set")
    return Path(path)


def require_kit(run, devices=KIT_DEVICES):
    """Fails unless the run's deck loads the kit's models and its cells use every one of DEVICES."""
    decks = sorted(run.glob("*.sp")) + sorted(run.glob("*.spice"))
    if not decks:
        raise BenchError(f"no deck in {run}")
    text = "\n".join(path.read_text() for path in decks)
    if not MODEL_CARD.search(text):
        raise BenchError("the deck loads no ihp-sg13g2 MOS corner")
    missing = [device for device in devices if not re.search(rf"\b{device}\b", text)]
    if missing:
        raise BenchError(f"the deck has none of the kit's {', '.join(missing)}")


def require_clean_log(run, name="run.log"):
    """Fails on a log with an ngspice error, a failed measure or operating point, or none at all."""
    path = run / name
    if not path.is_file():
        raise BenchError(f"no {name} in {run}")
    text = path.read_text(errors="replace")
    bad = LOG_ERROR.search(text)
    if bad:
        line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n", 1)[0]
        raise BenchError(f"{name}: {line.strip()}")


def table(run, name, columns, rows=None):
    """A wrdata file as an array (x, then one value for each column; complex columns take two)."""
    path = run / name
    if not path.is_file():
        raise BenchError(f"{name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        raise BenchError(f"{name}: {data.shape[1]} columns, expected {columns}")
    if rows is not None and data.shape[0] != rows:
        raise BenchError(f"{name}: {data.shape[0]} rows, expected {rows}")
    if not np.all(np.isfinite(data)):
        raise BenchError(f"{name} holds non-finite values")
    return data


def traces(run, name, count):
    """A wrdata file of COUNT real vectors against one sweep: the sweep, then each vector."""
    data = table(run, name, 2 * count)
    if data.shape[0] < 2 or not all(np.array_equal(data[:, 0], data[:, 2 * k]) for k in range(count)):
        raise BenchError(f"{name}: the vectors do not share one sweep")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(count)]


def emit(name, value):
    """Prints one figure as 'name = value'; a figure that is not a finite number fails."""
    value = float(value)
    if not math.isfinite(value):
        raise BenchError(f"{name} is not finite")
    print(f"{name} = {value:.6g}")


def save_parts(run, name, header, rows):
    """The figure's parts (per code, per case) as CSV in the run folder, for the plots."""
    np.savetxt(run / name, np.asarray(rows, float), delimiter=",", header=header, comments="", fmt="%.6g")


def main(measure, devices=KIT_DEVICES):
    """Runs MEASURE(run folder) and turns any failure into a message and exit status 1."""
    try:
        run = folder()
        require_kit(run, devices)
        require_clean_log(run)
        measure(run)
    except Exception as error:  # every failure must stop the bench, whatever raised it
        print(f"post: {type(error).__name__}: {error}", file=sys.stderr)
        sys.exit(1)
