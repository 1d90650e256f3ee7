import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from test_spectrum import FLO, FRF, chain, dbc

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases"
PAR = "frf 2.45E+09\nflo 2.43E+09\nvs 0.1\nvdd 1.8\ntstart 1.5e-07\ntstop 2.5e-07\n"
FIGURE = re.compile(r"^(\w+) = (\S+)$")


def write_table(path, cols):
    """A table as ngspice wrdata writes it (wr_singlescale, wr_vecnames)."""
    names = list(cols)
    data = np.column_stack([cols[n] for n in names])
    with open(path, "w") as f:
        f.write(" " + "".join(f"{n:<16s}" for n in names) + "\n")
        for row in data:
            f.write("".join(f"{x: .8e} " for x in row) + "\n")


def write_chain(d, stem="chain", par=PAR, **kw):
    t, cols = chain(**kw)
    write_table(d / f"{stem}.txt", {"time": t, **cols})
    (d / f"{stem}.par").write_text(par)


def write_loop(d, t, f, t_open=None):
    """Both source states of the loop bench; the open input repeats t unless given."""
    t_open = t if t_open is None else t_open
    for label, x in (("50ohm", t), ("open", t_open)):
        write_table(d / f"loop_{label}.txt", {"frequency": f, "t_re": x.real, "t_im": x.imag})


def post(kind, d, env_dir=True):
    env = {k: v for k, v in os.environ.items() if k != "SIGNOFF_DIR"}
    if env_dir:
        env["SIGNOFF_DIR"] = str(d)
    p = subprocess.run([sys.executable, "-m", "copmix.post", kind], cwd=ROOT, env=env,
                       capture_output=True, text=True, timeout=60)
    return p


def figures(p):
    assert p.returncode == 0, p.stderr
    lines = p.stdout.splitlines()
    assert all(FIGURE.match(s) for s in lines), p.stdout
    return {m[1]: float(m[2]) for m in map(FIGURE.match, lines)}


def fails(p):
    assert p.returncode != 0
    assert p.stderr.strip()
    assert " = " not in p.stdout


def test_chain(tmp_path):
    write_chain(tmp_path, a_p=0.3, a_n=0.25, lines=[(FLO, dbc(-40)), (FRF + FLO, dbc(-45))])
    r = figures(post("chain", tmp_path))
    assert list(r) == ["cg_db", "if_imbalance_db", "if_sfdr_db", "power_mw", "lo_line_dbc",
                       "sum_line_dbc", "vds_min_q1", "vds_min_q4", "vds_min_sw", "vds_min_tail", "if_amp_mv",
                       "if_phase_deg"]
    assert r["cg_db"] == pytest.approx(20 * math.log10(0.55 / 0.05), abs=0.01)
    assert r["if_imbalance_db"] == pytest.approx(20 * math.log10(1.2), abs=0.01)
    assert r["if_sfdr_db"] == pytest.approx(40 + 20 * math.log10(1.1), abs=0.01)
    assert r["lo_line_dbc"] == pytest.approx(-40 - 20 * math.log10(1.1), abs=0.01)
    assert r["power_mw"] == pytest.approx(18.0, rel=1e-5)
    assert r["vds_min_sw"] == pytest.approx(0.35)
    assert r["if_amp_mv"] == pytest.approx(550.0, rel=1e-5)


def test_chain_swapped_if_gives_the_same_positive_imbalance(tmp_path):
    out = []
    for a_p, a_n in ((0.3, 0.25), (0.25, 0.3)):
        write_chain(tmp_path, a_p=a_p, a_n=a_n)
        out.append(figures(post("chain", tmp_path)))
    assert out[0]["if_imbalance_db"] == pytest.approx(20 * math.log10(1.2), abs=0.01)
    assert out[1]["if_imbalance_db"] == pytest.approx(out[0]["if_imbalance_db"], abs=1e-4)
    assert out[1]["cg_db"] == pytest.approx(out[0]["cg_db"], abs=1e-4)


def test_lo_drive(tmp_path):
    write_chain(tmp_path, "lo_hi", a_p=0.25, a_n=0.25)
    write_chain(tmp_path, "lo_lo", a_p=0.125, a_n=0.125)
    r = figures(post("lo_drive", tmp_path))
    assert list(r) == ["cg_hi_db", "cg_lo_db", "gain_delta_db", "vds_min_q1_hi", "vds_min_q1_lo"]
    assert r["cg_hi_db"] == pytest.approx(20.0, abs=0.01)
    assert r["gain_delta_db"] == pytest.approx(20 * math.log10(2), abs=0.01)


@pytest.mark.parametrize("hi, lo", [(0.25, 0.125), (0.125, 0.25)])
def test_lo_drive_gain_delta_is_a_magnitude(tmp_path, hi, lo):
    write_chain(tmp_path, "lo_hi", a_p=hi, a_n=hi)
    write_chain(tmp_path, "lo_lo", a_p=lo, a_n=lo)
    r = figures(post("lo_drive", tmp_path))
    assert r["gain_delta_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert r["cg_hi_db"] - r["cg_lo_db"] == pytest.approx(20 * math.log10(hi / lo), abs=0.01)


def test_loop_crossing_and_bound(tmp_path):
    f = np.logspace(2, 11, 451)
    s = 2j * np.pi * f
    write_loop(tmp_path, 4 / (1 + s / 2 / np.pi / 1e6) ** 3, f)
    p = post("loop", tmp_path)
    r = figures(p)
    assert list(r) == ["phase_margin_deg", "pm_freq_hz", "gain_margin_db", "gain_margin_bound",
                       "phase_margin_50ohm_deg", "pm_freq_50ohm_hz", "unity_crossings_50ohm",
                       "gain_margin_50ohm_db", "gain_margin_bound_50ohm",
                       "phase_margin_open_deg", "pm_freq_open_hz", "unity_crossings_open",
                       "gain_margin_open_db", "gain_margin_bound_open"]
    assert r["gain_margin_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert r["gain_margin_bound"] == 0 and r["unity_crossings_open"] == 1
    write_loop(tmp_path, 1000 / (1 + s / 2 / np.pi / 1e4), f)
    p = post("loop", tmp_path)
    r = figures(p)
    assert r["gain_margin_bound"] == 1
    assert "bound" in p.stderr


def test_loop_below_unity(tmp_path):
    f = np.logspace(2, 11, 451)
    write_loop(tmp_path, 0.5 / (1 + 2j * np.pi * f / 1e7), f)
    p = post("loop", tmp_path)
    r = figures(p)
    assert r["phase_margin_deg"] == 180 and r["unity_crossings_50ohm"] == 0
    assert "180" in p.stderr


def test_files_written_by_ngspice(tmp_path):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    for deck in ("chain_synth.sp", "loop_synth.sp"):
        shutil.copy(CASES / deck, tmp_path)
        subprocess.run(["ngspice", "-b", deck], cwd=tmp_path, capture_output=True, timeout=120, check=True)
    r = figures(post("chain", tmp_path))
    assert r["cg_db"] == pytest.approx(20.0, abs=0.01)
    assert r["power_mw"] == pytest.approx(18.0, rel=1e-4)
    assert r["lo_line_dbc"] == pytest.approx(-40.0, abs=0.5)   # linearize of a 2.43 GHz line
    assert r["vds_min_tail"] == pytest.approx(0.65, abs=0.002)
    # loop_synth.sp writes T for the 50 ohm state and 1.5 T for the open input
    r = figures(post("loop", tmp_path))
    assert r["gain_margin_50ohm_db"] == pytest.approx(20 * math.log10(2), abs=0.01)
    assert r["phase_margin_50ohm_deg"] == pytest.approx(27.14, abs=0.1)
    assert r["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 6), abs=0.01)
    assert r["phase_margin_deg"] == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(6 ** (2 / 3) - 1))),
                                                  abs=0.1)


def rows_cut(name):
    def cut(d):
        path = d / name
        lines = path.read_text().splitlines(keepends=True)
        path.write_text("".join(lines[:len(lines) // 2]))
    return cut


def line_cut(name):
    def cut(d):
        path = d / name
        path.write_text(path.read_text()[:-9])
    return cut


def edit_field(n, col, value):
    """Set field col of line n of chain.txt (None: drop the field)."""
    def edit(d):
        txt = d / "chain.txt"
        lines = txt.read_text().splitlines()
        fields = lines[n].split()
        if value is None:
            del fields[col]
        else:
            fields[col] = value
        lines[n] = " ".join(fields)
        txt.write_text("\n".join(lines) + "\n")
    return edit


def drop_column(name):
    def edit(d):
        t, cols = chain()
        cols.pop(name)
        write_table(d / "chain.txt", {"time": t, **cols})
    return edit


def stretch_grid(d):
    t, cols = chain()
    write_table(d / "chain.txt", {"time": t * (1 + 0.01 * np.linspace(0, 1, len(t))), **cols})


BAD_CHAIN = {
    "missing_txt": lambda d: (d / "chain.txt").unlink(),
    "missing_par": lambda d: (d / "chain.par").unlink(),
    "empty": lambda d: (d / "chain.txt").write_text(""),
    "header_only": lambda d: (d / "chain.txt").write_text((d / "chain.txt").read_text().splitlines()[0] + "\n"),
    "truncated_rows": rows_cut("chain.txt"),
    "cut_last_line": line_cut("chain.txt"),
    "garbled_line": edit_field(2000, 1, "1.2.3e-01"),
    "short_line": edit_field(2000, 9, None),
    "nan": edit_field(2000, 1, "nan"),
    "non_uniform_grid": stretch_grid,
    "non_integer_if_periods": lambda d: (d / "chain.par").write_text(PAR.replace("2.5e-07", "2.375e-07")),
    "missing_column": drop_column("vds_s3"),
    "missing_par_key": lambda d: (d / "chain.par").write_text(PAR.replace("vs 0.1\n", "")),
    "garbled_par": lambda d: (d / "chain.par").write_text(PAR.replace("vs 0.1", "vs 0.1V")),
    "negative_idd": lambda d: write_chain(d, idd=-1e-3),
}


@pytest.mark.parametrize("case", BAD_CHAIN)
def test_bad_chain_run(tmp_path, case):
    write_chain(tmp_path)
    BAD_CHAIN[case](tmp_path)
    fails(post("chain", tmp_path))


def test_signoff_dir_unset(tmp_path):
    write_chain(tmp_path)
    p = post("chain", tmp_path, env_dir=False)
    fails(p)
    assert "SIGNOFF_DIR" in p.stderr


def test_lo_drive_needs_both_runs(tmp_path):
    write_chain(tmp_path, "lo_hi")
    fails(post("lo_drive", tmp_path))


def test_bad_command_line(tmp_path):
    fails(post("noise", tmp_path))


@pytest.mark.parametrize("case", ["above_unity", "missing_column", "empty", "garbled"])
@pytest.mark.parametrize("state", ["50ohm", "open"])
def test_bad_loop_run(tmp_path, case, state):
    f = np.logspace(2, 11, 451)
    t = 4 / (1 + 2j * f / 1e6) ** 3
    bad = 1e15 / (1 + 2j * np.pi * f / 1e3) if case == "above_unity" else t
    write_loop(tmp_path, *((bad, f, t) if state == "50ohm" else (t, f, bad)))
    path = tmp_path / f"loop_{state}.txt"
    if case == "missing_column":
        write_table(path, {"frequency": f, "t_re": t.real})
    elif case == "empty":
        path.write_text("")
    elif case == "garbled":
        path.write_text(path.read_text().replace("\n 1.", "\n 1.2.3", 1))
    p = post("loop", tmp_path)
    fails(p)
    assert f"loop_{state}.txt" in p.stderr


BAD_SECOND_LOOP = {
    "missing": lambda d: (d / "loop_open.txt").unlink(),
    "truncated_rows": rows_cut("loop_open.txt"),
    "cut_last_line": line_cut("loop_open.txt"),
    "header_only": lambda d: (d / "loop_open.txt").write_text(
        (d / "loop_open.txt").read_text().splitlines()[0] + "\n"),
}


@pytest.mark.parametrize("case", BAD_SECOND_LOOP)
def test_second_loop_state_missing_or_truncated(tmp_path, case):
    f = np.logspace(2, 11, 451)
    write_loop(tmp_path, 4 / (1 + 2j * f / 1e6) ** 3, f)
    assert figures(post("loop", tmp_path))["gain_margin_db"] > 0
    BAD_SECOND_LOOP[case](tmp_path)
    p = post("loop", tmp_path)
    fails(p)
    assert "loop_open.txt" in p.stderr


@pytest.mark.parametrize("open_worse", [False, True])
def test_loop_files_least_of_both_states_in_either_order(tmp_path, open_worse):
    f = np.logspace(2, 11, 451)
    s = 2j * np.pi * f
    low_pm = 1e4 / ((1 + s / 2 / np.pi / 1e3) * (1 + s / 2 / np.pi / 1e6))
    low_gm = 1.5 / (1 + s / 2 / np.pi / 1e6) ** 3
    for worse, better in ((low_pm, low_gm), (low_gm, low_pm)):
        write_loop(tmp_path, *((better, f, worse) if open_worse else (worse, f, better)))
        r = figures(post("loop", tmp_path))
        state = "open" if open_worse else "50ohm"
        other = "50ohm" if open_worse else "open"
        if worse is low_pm:
            assert r["phase_margin_deg"] == r[f"phase_margin_{state}_deg"] < r[f"phase_margin_{other}_deg"]
            assert r["gain_margin_db"] == r[f"gain_margin_{other}_db"]
        else:
            assert r["gain_margin_db"] == r[f"gain_margin_{state}_db"] < r[f"gain_margin_{other}_db"]
            assert r["gain_margin_db"] == pytest.approx(20 * math.log10(8 / 1.5), abs=0.01)
            assert r["phase_margin_deg"] == r[f"phase_margin_{other}_deg"]
