from pathlib import Path

import pytest

from copmix import crossings

CASE = Path(__file__).parent / "cases" / "crossings.log"


def test_tables_hold_each_run_with_its_command():
    runs, commands = crossings.read(CASE.read_text().splitlines())
    assert runs["lna_ac"]["tt_low_rc"]["s11_max_db"] == "-9.7093"
    assert runs["chain"]["tt_high_rc"]["cg_db"] == "24.57"
    assert commands["chain"]["tt_high_rc"].endswith("--at frf=2.45e9")
    text = crossings.tables(runs, commands)
    assert "| tt_low_rc | -9.709 | 11.33 | 0.7345 |" in text
    assert "| tt_high_rc | 24.57 |" in text


def test_a_missing_figure_fails():
    lines = CASE.read_text().replace("av_2450mhz_db=11.33", "").splitlines()
    runs, commands = crossings.read(lines)
    with pytest.raises(ValueError, match="av_2450mhz_db"):
        crossings.tables(runs, commands)


def test_an_empty_log_fails():
    with pytest.raises(ValueError):
        crossings.tables(*crossings.read([]))
