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


def test_summary_cut_short_by_signoff():
    line = ("model tt_low_rc: iip3_transistor_dbm=-9.04, im3_low_transistor_dbc=-42.7, im3_high_transistor_dbc=-41.9, "
            "im3_slope_transistor=2.97, cg_error_db=0.007, iip3_dbm=-9.5 and 4 more")
    runs, commands = crossings.read(["== signoff sim benches/crossings.toml model --corner tt_low_rc", line])
    assert runs["model"]["tt_low_rc"]["iip3_dbm"] == "-9.5"
    text = crossings.tables(runs, commands)
    assert "| tt_low_rc | -9.04 | 2.97 | -42.7 | -41.9 | -9.5 | 0.007 | 0.46 |" in text


def test_summary_cut_short_is_completed_from_the_run_folder(tmp_path):
    folder = tmp_path / "build/signoff/x.sim.model/spec/model/tt_low_rc"
    folder.mkdir(parents=True)
    (folder / "figures.txt").write_text("iip3_transistor_dbm -9.04\nim3_slope_transistor 2.97\niip3_dbm -9.5\n"
                                        "cg_error_db 0.007\n")
    lines = ["== signoff sim benches/crossings.toml model --corner tt_low_rc",
             "model tt_low_rc: iip3_transistor_dbm=-9.04, im3_low_transistor_dbc=-42.7, "
             "im3_high_transistor_dbc=-41.9 and 30 more",
             "Not a sign-off. Schematic of copmix_lna; runs in build/signoff/x.sim.model/spec"]
    runs, _ = crossings.read(lines, root=tmp_path)
    assert runs["model"]["tt_low_rc"]["iip3_dbm"] == "-9.5"
    assert runs["model"]["tt_low_rc"]["im3_low_transistor_dbc"] == "-42.7"
    # without the folder the cut line stays cut, and the table fails on it
    runs, commands = crossings.read(lines)
    with pytest.raises(ValueError, match="iip3_dbm"):
        crossings.tables(runs, commands)
