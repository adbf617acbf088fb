"""What a command bench shares: the corner's header and netlist in its run folder, its decks and their runs."""

import os
import shutil
import subprocess
from pathlib import Path

from hakea import bench, spice
from hakea.corners import ROOT


def prepare(run):
    """The corner's header and netlist beside the decks, and a start-up file that finds the project's libraries."""
    for variable, name in (("SIGNOFF_HEADER", "header.spice"), ("SIGNOFF_NETLIST", "cells.spice")):
        source = os.environ.get(variable)
        if not source or not Path(source).is_file():
            raise bench.BenchError(f"{variable} does not name a file")
        if Path(source).resolve() != (run / name).resolve():
            shutil.copyfile(source, run / name)
    bench.require_kit(run)
    spice.spiceinit(run, sourcepath=ROOT)


def deck_text(source, control=None):
    """A deck of benches/model (or a bench deck) on the corner's header and cells, its control part replaced if given."""
    title, body = source.read_text().split("\n", 1)
    if control is not None:
        body = body.split(".control", 1)[0] + control
    return f"{title}\n.include header.spice\n.include cells.spice\n{body}"


def simulate(run, name, text):
    """Runs one deck in the run folder; a failed run or a log with an error raises."""
    (run / f"{name}.sp").write_text(text)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=run, capture_output=True, text=True,
                            env={**os.environ, "SPICE_USERINIT_DIR": str(run)})
    (run / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise bench.BenchError(f"ngspice exited with {result.returncode} on {name}.sp")
    bench.require_clean_log(run, f"{name}.log")
    if "no such vector" in result.stdout + result.stderr or "no such plot" in result.stdout + result.stderr:
        raise bench.BenchError(f"{name}.log: a vector that the deck writes is missing")
