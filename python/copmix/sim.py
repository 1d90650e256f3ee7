"""Decks of the command benches, written into the run folder and run by ngspice."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]

# ngspice in batch mode exits 0 after many errors, so its log is read as well
FAILED = re.compile(r"\berror\b|\bfatal\b|aborted|timestep too small|singular matrix|"
                    r"no such vector|unknown subckt|could not find", re.IGNORECASE)


class SimulationError(ValueError):
    pass


def environment():
    """(header, netlist) from SIGNOFF_HEADER and SIGNOFF_NETLIST; ValueError unless both are files."""
    paths = []
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(name, "")
        if not value:
            raise ValueError(f"{name} is not set (the bench must be run by signoff)")
        if not os.path.isfile(value):
            raise ValueError(f"{name}={value} is not a file")
        paths.append(value)
    return tuple(paths)


def preamble(title, header, netlist, top=True):
    """Title line and includes: models and corner, the listed cells, and the top wrapper."""
    wrapper = ROOT / "cells" / "copmix.spice"
    if top and not wrapper.is_file():
        raise ValueError(f"{wrapper} is missing")
    lines = [title, "", f".include {header}", f".include {netlist}"]
    if top:
        lines.append(f".include {wrapper}")
    return "\n".join(lines) + "\n"


def run(folder, stem, text, minutes=10):
    """Write <stem>.sp in folder, run ngspice on it there, keep <stem>.log; SimulationError on failure."""
    folder = Path(folder)
    deck, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    deck.write_text(text)
    try:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                              timeout=60 * minutes)
    except FileNotFoundError:
        raise SimulationError("ngspice is not on PATH") from None
    except subprocess.TimeoutExpired:
        raise SimulationError(f"{deck}: ngspice ran past {minutes} minutes") from None
    log.write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise SimulationError(f"{deck}: ngspice exited with {done.returncode}, see {log}")
    bad = [line.strip() for line in (done.stdout + done.stderr).splitlines() if FAILED.search(line)]
    if bad:
        raise SimulationError(f"{deck}: {bad[0]} (see {log})")
    return log
