"""Decks for command benches: the bench texts under benches/ with signoff's header and netlist, run by ngspice.

A command bench writes its own decks. Each one includes $SIGNOFF_HEADER (models, corner, temperature and
parameters) and, for the transistors, $SIGNOFF_NETLIST, which holds every listed block. The wrapper
cells/copmix.spice is written out in place of its include, as signoff does for a plain deck, because the
leaf cells that it names are in the netlist already. Every problem raises ValueError with a message.
"""

import os
import re
import subprocess
from pathlib import Path

from copmix import wrdata

# Lines of an ngspice log that void a run. A measure is never used here, so none is excused.
FAILURE = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|timestep too small|"
    r"no such command|is not a valid .* line|^undefined parameter|unable to open|cannot open|no such vector|"
    r"is not available or has zero length|^too (few|many) parameters for subcircuit|could not find a valid modelname|"
    r"unknown model|no such plot",
    re.IGNORECASE | re.MULTILINE)

WRAPPER_INCLUDE = re.compile(r"(?im)^\.include\s+\S*cells/copmix\.spice\s*$")
CHAIN_INCLUDE = re.compile(r"(?im)^\.include\s+chain_common\.spice\s*$")
SAVE_CARD = re.compile(r"(?im)^\.save\b.*(\n\+.*)*")


# The LO inputs rest at 0 V behind 50 ohm, so both switches of each pair carry half the current
LO_AT_REST = """\
Vlop lo_psrc 0 0
Vlon lo_nsrc 0 0
Rlop lo_psrc lo_p 50
Rlon lo_nsrc lo_n 50
"""

# The whole receiver, each IF output loaded by 1 pF
RECEIVER = """\
Xdut rf_in lo_p lo_n if_p if_n vdd 0 copmix
Cifp if_p 0 1p
Cifn if_n 0 1p
"""


def root():
    """The project's root: signoff starts every command there."""
    return Path.cwd()


def environment_file(name):
    """Path in the environment variable name, which signoff sets for a command bench."""
    value = os.environ.get(name, "")
    if not value:
        raise ValueError(f"{name} is not set: run this through signoff (signoff sim CONFIG model)")
    path = Path(value)
    if not path.is_file():
        raise ValueError(f"{name}={value} is not a file")
    return path.resolve()


def bench_text(name):
    """A deck under benches/ without its title line and .end, or a .spice fragment as it is."""
    path = root() / "benches" / name
    lines = path.read_text().splitlines()
    body = [line for line in lines[1:] if line.strip().lower() != ".end"]
    return "\n".join(body) + "\n" if path.suffix == ".sp" else path.read_text()


def wrapper_text():
    """cells/copmix.spice without its includes."""
    lines = (root() / "cells" / "copmix.spice").read_text().splitlines()
    return "\n".join(line for line in lines if not line.lower().startswith(".include")) + "\n"


def model_wrapper_text(parameters):
    """The Verilog-A model under the wrapper's name and ports, so a chain deck instantiates it unchanged."""
    card = " ".join(f"{name}={value:.9g}" for name, value in parameters.items())
    return (f".model copmix_va copmix_model {card}\n"
            ".subckt copmix RF_IN LO_P LO_N IF_P IF_N VDD VSS\n"
            "Nrx RF_IN lna_out LO_P LO_N IF_P IF_N copmix_va\n"
            ".ends copmix\n")


def chain_text(dut):
    """benches/chain_common.spice with the device under test written out.

    dut is the text that stands for cells/copmix.spice. The model has none of the transistor nets that the
    chain saves, so its deck loses the .save cards and the caller saves what it reads."""
    text = bench_text("chain_common.spice")
    if not WRAPPER_INCLUDE.search(text):
        raise ValueError("benches/chain_common.spice no longer includes cells/copmix.spice")
    text = WRAPPER_INCLUDE.sub(lambda _: dut.rstrip("\n"), text)
    return SAVE_CARD.sub("", text) if is_model(dut) else text


def is_model(dut):
    return "copmix_model" in dut


def two_tone_text(dut, stem="two_tone"):
    """benches/two_tone.sp with the chain written out; its outputs renamed to stem.txt and stem.par."""
    text = bench_text("two_tone.sp")
    if not CHAIN_INCLUDE.search(text):
        raise ValueError("benches/two_tone.sp no longer includes chain_common.spice")
    text = CHAIN_INCLUDE.sub(lambda _: chain_text(dut).rstrip("\n"), text)
    return text.replace("two_tone.txt", f"{stem}.txt").replace("two_tone.par", f"{stem}.par")


def preamble(title, top=True):
    """Title line and includes of a deck written whole by its bench: the header, the netlist and, with top,
    the wrapper cells/copmix.spice, which includes nothing."""
    lines = [title, "", f'.include "{environment_file("SIGNOFF_HEADER")}"',
             f'.include "{environment_file("SIGNOFF_NETLIST")}"']
    if top:
        lines.append(f'.include "{root() / "cells" / "copmix.spice"}"')
    return "\n".join(lines) + "\n"


def deck(title, body, parameters=None, netlist=True, osdi=None):
    """A whole deck: title, header, netlist, body, then parameters that override the body's own.

    The last .param of a name wins. ngspice can lose one of several doubled parameters where it stands
    without braces, so a line of spare names follows, as in signoff's own decks."""
    lines = [title, f'.include "{environment_file("SIGNOFF_HEADER")}"']
    if netlist:
        lines.append(f'.include "{environment_file("SIGNOFF_NETLIST")}"')
    if osdi:
        lines += [".control", f"pre_osdi {osdi}", ".endc"]
    lines.append(body.rstrip("\n"))
    lines += [f".param {name}={value:.12g}" for name, value in (parameters or {}).items()]
    lines.append(".param " + " ".join(f"spare{n}=0" for n in range(20)))
    lines.append(".end")
    return "\n".join(lines) + "\n"


def run(folder, stem, text, outputs=()):
    """Write folder/stem.sp, run ngspice on it there and return the log's text.

    Fails on a non-zero exit, on any line of the log that voids a run, and on a missing output file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path, log = folder / f"{stem}.sp", folder / f"{stem}.log"
    path.write_text(text)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    with open(log, "w") as out:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=out, stderr=subprocess.STDOUT,
                              stdin=subprocess.DEVNULL)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise ValueError(f"ngspice exited with {done.returncode} on {path}; see {log}")
    if bad := FAILURE.search(text):
        line = text[text.rfind("\n", 0, bad.start()) + 1:].split("\n", 1)[0].strip()
        raise ValueError(f"ngspice failed on {path}: {line!r}; see {log}")
    if "analysis at TEMP" not in text:
        raise ValueError(f"ngspice ran no analysis on {path}; see {log}")
    for name in outputs:
        if not (folder / name).is_file():
            raise ValueError(f"ngspice wrote no {folder / name} from {path}; see {log}")
    return text


def table(folder, stem, columns):
    """Columns of folder/stem.txt, checked for the names that the caller reads."""
    path = Path(folder) / f"{stem}.txt"
    cols = wrdata.read_table(path)
    wrdata.need(cols, columns, path)
    return cols


def parameters(folder, stem, keys):
    path = Path(folder) / f"{stem}.par"
    par = wrdata.read_par(path)
    wrdata.need(par, keys, path)
    return par
