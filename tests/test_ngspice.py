import shutil

import pytest

from copmix import ngspice

GOOD = "good deck\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"


@pytest.fixture(autouse=True)
def needs_ngspice():
    assert shutil.which("ngspice"), "ngspice is not on PATH"


def test_good_deck_keeps_its_log(tmp_path):
    text = ngspice.run(tmp_path, "good", GOOD)
    assert "v(a) = 1" in text
    assert (tmp_path / "good.log").read_text() == text
    assert (tmp_path / "good.sp").read_text() == GOOD


@pytest.mark.parametrize("control, match", [
    ("wrdata x.txt v(nosuch)", "no such vector"),
    ("setplot noise9", "no such plot"),
])
def test_errors_that_leave_exit_status_zero(tmp_path, control, match):
    # ngspice exits 0 after these, so only its log tells
    deck = GOOD.replace("print v(a)", control)
    with pytest.raises(ValueError, match=match):
        ngspice.run(tmp_path, "bad", deck)


def test_unknown_subcircuit_stops_ngspice(tmp_path):
    with pytest.raises(ValueError, match="bad.sp"):
        ngspice.run(tmp_path, "bad", GOOD.replace("R1 a 0 1k", "X1 a 0 nothing"))


def test_missing_output_fails(tmp_path):
    with pytest.raises(ValueError, match="wrote no .*out.txt"):
        ngspice.run(tmp_path, "good", GOOD, outputs=("out.txt",))


def test_preamble_needs_both_files(tmp_path, monkeypatch):
    header, cells = tmp_path / "header.spice", tmp_path / "cells.spice"
    header.write_text("* corner\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    with pytest.raises(ValueError, match="SIGNOFF_NETLIST is not set"):
        ngspice.preamble("Title line")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(cells))
    with pytest.raises(ValueError, match="is not a file"):
        ngspice.preamble("Title line")
    cells.write_text("* cells\n")
    lines = ngspice.preamble("Title line").splitlines()
    assert lines[0] == "Title line"
    assert lines[-1].endswith('cells/copmix.spice"')
    assert not ngspice.preamble("Title line", top=False).splitlines()[-1].endswith('cells/copmix.spice"')
