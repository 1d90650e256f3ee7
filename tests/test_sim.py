import shutil

import pytest

from copmix import sim

GOOD = "good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"


@pytest.fixture(autouse=True)
def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_good_deck_keeps_its_log(tmp_path):
    log = sim.run(tmp_path, "good", GOOD)
    assert log == tmp_path / "good.log"
    assert "v(a) = 1" in log.read_text()
    assert (tmp_path / "good.sp").read_text() == GOOD


@pytest.mark.parametrize("control, match", [
    ("wrdata x.txt v(nosuch)", "no such vector"),
    ("setplot noise9", "no such plot"),
])
def test_errors_that_leave_exit_status_zero(tmp_path, control, match):
    # ngspice exits 0 after these, so only its log tells
    deck = GOOD.replace("print v(a)", control)
    with pytest.raises(sim.SimulationError, match=match):
        sim.run(tmp_path, "bad", deck)


def test_unknown_subcircuit_stops_ngspice(tmp_path):
    with pytest.raises(sim.SimulationError, match="bad.sp"):
        sim.run(tmp_path, "bad", GOOD.replace("R1 a 0 1k", "X1 a 0 nothing"))


def test_environment(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_NETLIST is not set"):
        sim.environment()
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(ValueError, match="is not a file"):
        sim.environment()
    cells.write_text("* cells\n")
    assert sim.environment() == (str(header), str(cells))
    text = sim.preamble("Title line", header, cells)
    assert text.splitlines()[0] == "Title line"
    assert text.splitlines()[-1].endswith("cells/copmix.spice")
