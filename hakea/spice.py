"""Running ngspice in a folder of its own, one thread, and reading what it wrote."""

import os
import re
import subprocess
from pathlib import Path

import numpy as np

from hakea.corners import kit_models

FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open input file|undefined parameter|no such command|"
                   r"could not find a valid modelname|unknown subckt", re.I | re.M)


def spiceinit(folder, sourcepath=None):
    """A start-up file that loads the kit's compact models and keeps ngspice on one thread.

    SOURCEPATH, if given, is where ngspice also looks for the files that a deck includes.
    """
    osdi = sorted((kit_models() / "osdi").glob("*.osdi"))
    if not osdi:
        raise RuntimeError("the kit ships no compiled models")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {path}" for path in osdi]
    if sourcepath is not None:
        lines.append(f"setcs sourcepath = ( $sourcepath '{sourcepath}' )")
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def run(deck, folder, name="run", timeout=3600):
    """Writes the deck to FOLDER/NAME.sp, runs it and returns the log; any error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                            timeout=timeout, env={**os.environ, "SPICE_USERINIT_DIR": str(folder)})
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    bad = FATAL.search(log)
    if result.returncode != 0 or bad:
        raise RuntimeError(f"ngspice failed on {path} ({bad.group(0) if bad else 'exit ' + str(result.returncode)})")
    return log


def read_wrdata(path, columns):
    """The columns of an ngspice wrdata file (x, y pairs): the first x, then each y."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 2 * columns:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected {2 * columns}")
    return np.column_stack([data[:, 0]] + [data[:, 2 * k + 1] for k in range(columns)])
