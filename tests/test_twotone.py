import math

import numpy as np
import pytest

from copmix import model, twotone
from test_post import write_table

F1, F2, FLO = 2.450e9, 2.455e9, 2.430e9
PAR = dict(f1=F1, f2=F2, flo=FLO, vs=0.02, tstart=150e-9, tstop=350e-9)
PAR_TEXT = "f1 2.45E+09\nf2 2.455E+09\nflo 2.43E+09\nvs 0.02\ntstart 1.5e-07\ntstop 3.5e-07\n"


def two_tone(im3_low=-25.4, im3_high=-25.4, im3_lna=-45.0, a_if=0.09, a_lna=0.05,
             dt=25e-12, t0=140e-9, t1=360e-9):
    """IF+ and IF- carry half of the differential lines each; levels in dBc of the tones."""
    t = t0 + np.arange(round((t1 - t0) / dt) + 1) * dt
    c = lambda f, p=0.0: np.cos(2 * np.pi * f * t + p)
    r = lambda x: 10 ** (x / 20)
    d = a_if * (c(F1 - FLO, 0.3) + c(F2 - FLO, 1.1) + r(im3_low) * c(2 * F1 - F2 - FLO, 2.0)
                + r(im3_high) * c(2 * F2 - F1 - FLO, -0.7))
    cm = 0.1 * c(FLO)                                      # common mode, cancels in ifp - ifn
    lna = 0.7 + a_lna * (c(F1) + c(F2) + r(im3_lna) * (c(2 * F1 - F2) + c(2 * F2 - F1)))
    return t, dict(ifp=1.2 + cm + d / 2, ifn=1.2 + cm - d / 2, lna=lna)


def test_available_power():
    assert twotone.available_dbm(0.02) == pytest.approx(-30.0, abs=1e-9)
    assert twotone.available_dbm(6.325e-3) == pytest.approx(-40.0, abs=0.01)
    with pytest.raises(ValueError):
        twotone.available_dbm(0.0)


def test_set_intercept():
    r = twotone.two_tone_figures(*two_tone(), PAR)
    assert list(r) == ["iip3_dbm", "im3_low_dbc", "im3_high_dbc", "iip3_lna_dbm", "p_tone_dbm", "if_fund_mv"]
    assert r["iip3_dbm"] == pytest.approx(-30 + 25.4 / 2, abs=0.01)
    assert r["im3_low_dbc"] == pytest.approx(-25.4, abs=0.01)
    assert r["iip3_lna_dbm"] == pytest.approx(-30 + 45.0 / 2, abs=0.01)
    assert r["if_fund_mv"] == pytest.approx(90.0, rel=1e-4)


def test_doubled_third_order_line_costs_3db():
    base = twotone.two_tone_figures(*two_tone(), PAR)["iip3_dbm"]
    double = twotone.two_tone_figures(*two_tone(im3_low=-25.4 + 20 * math.log10(2),
                                                im3_high=-25.4 + 20 * math.log10(2)), PAR)["iip3_dbm"]
    assert base - double == pytest.approx(10 * math.log10(2), abs=0.01)


def test_doubled_drive_raises_the_input_power_6db():
    base = twotone.two_tone_figures(*two_tone(), PAR)
    double = twotone.two_tone_figures(*two_tone(), dict(PAR, vs=0.04))
    assert double["p_tone_dbm"] - base["p_tone_dbm"] == pytest.approx(20 * math.log10(2), abs=1e-9)
    assert double["iip3_dbm"] - base["iip3_dbm"] == pytest.approx(20 * math.log10(2), abs=0.01)


def test_swapped_lines_are_not_taken_for_tones():
    # third-order lines above the tones give a negative ratio and an intercept under P_in
    r = twotone.two_tone_figures(*two_tone(im3_low=6.0, im3_high=6.0), PAR)
    assert r["iip3_dbm"] == pytest.approx(-33.0, abs=0.01)


@pytest.mark.parametrize("low, high", [(-20.0, -30.0), (-30.0, -20.0)])
def test_worst_third_order_line_sets_the_intercept(low, high):
    r = twotone.two_tone_figures(*two_tone(im3_low=low, im3_high=high), PAR)
    assert r["iip3_dbm"] == pytest.approx(-20.0, abs=0.01)
    assert r["im3_low_dbc"] == pytest.approx(low, abs=0.01)
    assert r["im3_high_dbc"] == pytest.approx(high, abs=0.01)


def test_unequal_tones_use_their_mean_in_db():
    t, cols = two_tone()
    extra = 0.09 * (2 - 1) * np.cos(2 * np.pi * (F1 - FLO) * t + 0.3)   # tone 1 twice as large
    cols["ifp"] = cols["ifp"] + extra / 2
    cols["ifn"] = cols["ifn"] - extra / 2
    r = twotone.two_tone_figures(t, cols, PAR)
    assert r["im3_low_dbc"] == pytest.approx(-25.4 - 10 * math.log10(2), abs=0.01)


def test_window_and_plan_errors():
    with pytest.raises(ValueError, match="do not cover"):
        twotone.two_tone_figures(*two_tone(t1=300e-9), PAR)
    with pytest.raises(ValueError, match="whole number"):
        twotone.two_tone_figures(*two_tone(), dict(PAR, tstop=330e-9))
    with pytest.raises(ValueError, match="f1 < f2"):
        twotone.two_tone_figures(*two_tone(), dict(PAR, f1=F2, f2=F1))
    with pytest.raises(ValueError, match="low-side"):
        twotone.two_tone_figures(*two_tone(), dict(PAR, flo=2.47e9))
    with pytest.raises(ValueError, match="too coarse"):
        twotone.two_tone_figures(*two_tone(dt=250e-12), PAR)


def write_run(d):
    t, cols = two_tone()
    write_table(d / "two_tone.txt", {"time": t, **cols})
    (d / "two_tone.par").write_text(PAR_TEXT)


def test_model_bench_reads_the_intercept(tmp_path):
    write_run(tmp_path)
    r = model.two_tone_result(tmp_path, "two_tone")
    assert r["iip3_dbm"] == pytest.approx(-17.3, abs=0.01)
    assert r["p_tone_dbm"] == pytest.approx(-30.0, abs=1e-6)


def truncate(d):
    txt = d / "two_tone.txt"
    lines = txt.read_text().splitlines(keepends=True)
    txt.write_text("".join(lines[:len(lines) // 2]))


def drop_lna(d):
    t, cols = two_tone()
    cols.pop("lna")
    write_table(d / "two_tone.txt", {"time": t, **cols})


BAD_RUN = {
    "missing_txt": lambda d: (d / "two_tone.txt").unlink(),
    "missing_par": lambda d: (d / "two_tone.par").unlink(),
    "empty": lambda d: (d / "two_tone.txt").write_text(""),
    "truncated_rows": truncate,
    "cut_last_line": lambda d: (d / "two_tone.txt").write_text((d / "two_tone.txt").read_text()[:-7]),
    "missing_column": drop_lna,
    "missing_par_key": lambda d: (d / "two_tone.par").write_text(PAR_TEXT.replace("f2 2.455E+09\n", "")),
}


@pytest.mark.parametrize("case", BAD_RUN)
def test_bad_run_fails(tmp_path, case):
    write_run(tmp_path)
    BAD_RUN[case](tmp_path)
    with pytest.raises((OSError, ValueError), match="two_tone"):
        model.two_tone_result(tmp_path, "two_tone")
