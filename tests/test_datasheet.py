import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from copmix import datasheet
from test_post import write_table
from test_spectrum import chain

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"
CORNERS = ("tt", "slow_hot")
DATASHEET = "# Synthetic\n\nHand-written text.\n\n<!-- BEGIN GENERATED: test -->\nold\n<!-- END GENERATED -->\n\nTail.\n"
CELLS = "* The cells of bench {bench}\n* copmix_mixer, extracted by Magic\n.subckt copmix_mixer IN\n.ends\n"


def run_folder(root, bench, name):
    folder = root / "build" / "signoff" / "synth" / "spec" / bench / name
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(CELLS.format(bench=bench))
    return folder


def synthetic_root(root):
    """A project with a signoff run whose files agree with the case values."""
    (root / "signoff").mkdir()
    (root / "benches").mkdir()
    (root / "doc").mkdir()
    for name in ("synth.toml", "synth.limits.toml", "pending"):
        shutil.copy(CASES / name, root / "signoff" / name)
    shutil.copy(CASES / "records.toml", root / "benches" / "records.toml")
    run = root / "build" / "signoff" / "synth"
    (run / "spec").mkdir(parents=True)
    shutil.copy(CASES / "values.csv", run / "spec" / "values.csv")
    shutil.copy(CASES / "report.json", run / "report.json")
    (run / "spec" / "table.md").write_text("| Row |\n|---|\n")
    (root / "doc" / "datasheet.md").write_text(DATASHEET)

    # CHAIN AT 20 DB
    for corner in CORNERS:
        for frf in ("400000000.0", "2450000000.0"):
            folder = run_folder(root, "chain", f"{corner}_frf_{frf}")
    folder = run / "spec" / "chain" / "tt_frf_2450000000.0"
    t, columns = chain(a_p=0.25, a_n=0.25)
    write_table(folder / "chain.txt", {"time": t, **columns})
    (folder / "chain.par").write_text("frf 2.45E+09\nflo 2.43E+09\nvs 0.1\nvdd 1.8\ntstart 1.5e-07\ntstop 2.5e-07\n")

    # LNA CURVES ENDING AT THE TABLE'S WORST
    frequency = np.linspace(4e8, 2.5e9, 22)
    worst = {"tt": (-10.5, 3.5), "slow_hot": (-9.0, 4.2)}
    for corner in CORNERS:
        s11, nf = worst[corner]
        write_table(run_folder(root, "lna_ac", corner) / "lna_ac.txt",
                    {"frequency": frequency, "s11_db": s11 - np.linspace(0, 5, 22), "av_db": np.full(22, 11.0)})
        write_table(run_folder(root, "lna_noise", corner) / "lna_noise.txt",
                    {"frequency": frequency, "nf_db": nf - np.linspace(0, 1, 22)})
        run_folder(root, "two_tone", corner)

    # BLOCK POWER, 18 MW IN ALL
    records = root / "build" / "signoff" / "synth_records.sim.block_power" / "spec" / "block_power" / "tt"
    records.mkdir(parents=True)
    (records / "cells.spice").write_text(CELLS.format(bench="block_power"))
    (records / "block_power.par").write_text(
        "vdd 1.8\nidd_lna 0.006\nidd_mixer 0.0015\nidd_lobuf 0.002\nidd_bias 0.0005\nidd_total 0.01\n")
    return run, records.parent.parent.parent


def generate(root, run, records):
    return datasheet.generate(root, run, records, "signoff/synth.toml", root / "doc")


@pytest.fixture
def case_root(tmp_path):
    (tmp_path / "signoff").mkdir()
    for name in ("synth.toml", "synth.limits.toml"):
        shutil.copy(CASES / name, tmp_path / "signoff" / name)
    return tmp_path


def results(case_root, order):
    _, corners, rows = datasheet.read_config("signoff/synth.toml", case_root)
    values = datasheet.read_values(CASES / "values.csv")
    if order == "reversed":
        values = {name: points[::-1] for name, points in values.items()}
    report = datasheet.read_report(CASES / "report.json")
    pending = datasheet.read_pending(CASES / "pending")
    extracted = {"chain": True, "lna_ac": True, "lna_noise": True, "two_tone": True}
    return corners, {entry["row"]["name"]: entry for entry in
                     datasheet.results("synth", rows, values, report, pending, extracted)}


@pytest.mark.parametrize("order", ["file", "reversed"])
def test_worst_corner_of_min_and_max_rows(case_root, order):
    corners, table = results(case_root, order)
    assert corners == ["tt", "slow_hot"]
    gain = table["conversion_gain"]
    assert (gain["worst"].corner, gain["worst"].params["frf"], gain["worst"].value) == ("slow_hot", 2.45e9, 19.5)
    assert gain["status"] == "met"
    s11 = table["s11"]
    assert (s11["worst"].corner, s11["worst"].value) == ("slow_hot", -9.0)
    noise = table["lna_noise_figure"]
    assert (noise["worst"].corner, noise["worst"].value) == ("slow_hot", 4.2)
    own = table["iip3_transistors"]
    assert own["row"]["own"] and not gain["row"]["own"]
    assert (own["worst"].corner, own["status"]) == ("slow_hot", "not met")
    assert own["reason"] == "the mixer misses its intercept at slow_hot"


def test_pending_rows_are_shown_as_pending(case_root):
    _, table = results(case_root, "file")
    assert table["iip3"]["status"] == "not measured"
    assert table["iip3"]["reason"] == "the model bench is not built yet"
    assert table["iip3"]["source"] == "model"
    stretch = table["cascade_noise_figure"]
    assert stretch["status"] == "not measured (stretch)"
    assert stretch["reason"] == "the cascade bench is not built yet"
    lines = datasheet.results_table(list(table.values()))
    row = next(line for line in lines if line.startswith("| `iip3` "))
    assert "| not measured: the model bench is not built yet |" in row
    row = next(line for line in lines if line.startswith("| `iip3_transistors` (own) "))
    assert "| -16.0 dBm | slow_hot |" in row


def test_report_and_values_of_two_runs_fail(case_root, tmp_path):
    report = json.loads((CASES / "report.json").read_text())
    report["figures"]["spec.s11"] = -10.5
    (tmp_path / "report.json").write_text(json.dumps(report) + "\n")
    _, _, rows = datasheet.read_config("signoff/synth.toml", case_root)
    with pytest.raises(ValueError, match="s11"):
        datasheet.results("synth", rows, datasheet.read_values(CASES / "values.csv"),
                          datasheet.read_report(tmp_path / "report.json"), {}, {})


def test_whole_datasheet_from_a_synthetic_run(tmp_path):
    run, records = synthetic_root(tmp_path)
    text, files = generate(tmp_path, run, records)
    assert text.startswith("# Synthetic\n\nHand-written text.\n\n<!-- BEGIN GENERATED: test -->\n")
    assert text.endswith("<!-- END GENERATED -->\n\nTail.\n")
    assert "\nold\n" not in text
    assert "| Total | 10.0 | 18.0 |" in text
    assert "`signoff run signoff/synth.toml`" in text
    assert "`signoff sim benches/records.toml block_power --corner tt --samples 0`" in text
    assert "not drawn, because the run holds no `model` bench: the model bench is not built yet" in text
    pictures = {path.name for path in files if path.suffix == ".png"}
    assert pictures == {"datasheet_conversion_gain.png", "datasheet_lna.png", "datasheet_if_spectrum.png"}
    assert all(files[path].startswith(b"\x89PNG") and len(files[path]) < 100_000 for path in files
               if path.suffix == ".png")


@pytest.mark.parametrize("missing", ["spec/values.csv", "report.json", "spec/table.md",
                                     "spec/chain/tt_frf_2450000000.0/chain.txt",
                                     "spec/lna_noise/slow_hot/lna_noise.txt", "records"])
def test_missing_input_fails_and_writes_nothing(tmp_path, missing):
    run, records = synthetic_root(tmp_path)
    if missing == "records":
        (records / "spec" / "block_power" / "tt" / "block_power.par").unlink()
    else:
        (run / missing).unlink()
    code = datasheet.main(["--root", str(tmp_path), "--run", str(run), "--records", str(records),
                           "--config", "signoff/synth.toml", "--doc", str(tmp_path / "doc")])
    assert code == 1
    assert (tmp_path / "doc" / "datasheet.md").read_text() == DATASHEET
    assert sorted(path.name for path in (tmp_path / "doc").iterdir()) == ["datasheet.md"]


@pytest.mark.parametrize("cut", ["spec/values.csv", "report.json", "spec/lna_ac/tt/lna_ac.txt"])
def test_truncated_input_fails(tmp_path, cut):
    run, records = synthetic_root(tmp_path)
    path = run / cut
    text = path.read_text()
    path.write_text(text[:len(text) * 2 // 3])
    with pytest.raises(ValueError):
        generate(tmp_path, run, records)


def test_curve_of_another_run_fails(tmp_path):
    run, records = synthetic_root(tmp_path)
    path = run / "spec" / "lna_ac" / "slow_hot" / "lna_ac.txt"
    frequency = np.linspace(4e8, 2.5e9, 22)
    write_table(path, {"frequency": frequency, "s11_db": np.full(22, -12.0), "av_db": np.full(22, 11.0)})
    with pytest.raises(ValueError, match="values.csv"):
        generate(tmp_path, run, records)


def test_stale_power_record_fails(tmp_path):
    run, records = synthetic_root(tmp_path)
    par = records / "spec" / "block_power" / "tt" / "block_power.par"
    par.write_text("vdd 1.8\nidd_lna 0.007\nidd_mixer 0.0015\nidd_lobuf 0.002\nidd_bias 0.0005\nidd_total 0.011\n")
    with pytest.raises(ValueError, match="block-power"):
        generate(tmp_path, run, records)


# MODEL CURVES

def write_model_files(folder, drop=None, offset_db=0.0):
    # the transistors fall 1 dB at -17.65 dBm between the -18 and -16 dBm levels, the model at -20 dBm
    p_in = np.arange(-40.0, -9.0, 2.0)
    gain = 20 + offset_db - 0.002 * (p_in + 40) ** 2
    model = 20.05 + offset_db - 0.0025 * (p_in + 40) ** 2
    lines = ["p_in_dbm,transistor_gain_db,transistor_phase_deg,model_gain_db,model_phase_deg"]
    lines += [f"{p},{g},{0.1 * (p + 40)},{m},{0.1 * (p + 40) + 0.2}" for p, g, m in zip(p_in, gain, model)]
    (folder / "compression.csv").write_text("\n".join(lines) + "\n")
    lines = ["source,p_in_dbm,fund_dbm,im3_low_dbm,im3_high_dbm"]
    for source, offset in (("model", 0.0), ("transistor", 0.3)):
        lines += [f"{source},{p},{p + 20},{3 * p + 45 + offset},{3 * p + 44 + offset}"
                  for p in np.arange(-40.0, -24.0, 3.0) if source != drop]
    (folder / "two_tone.csv").write_text("\n".join(lines) + "\n")


def with_model(tmp_path):
    """The synthetic run with the model bench measured at both corners."""
    run, records = synthetic_root(tmp_path)
    with open(run / "spec" / "values.csv", "a") as f:
        f.write("iip3,tt,-13.0,dBm,model\niip3,slow_hot,-14.0,dBm,model\n")
    report = json.loads((run / "report.json").read_text())
    report["figures"]["spec.iip3"] = -14.0
    for item in report["checks"]["spec"]["items"]:
        if item["name"] == "iip3":
            item.update(status="pass", text="-14.0 dBm (at least -15) at slow_hot")
            del item["pending"]
    (run / "report.json").write_text(json.dumps(report) + "\n")
    for corner in CORNERS:
        run_folder(tmp_path, "model", corner)
    shutil.copy(CASES / "model_records.md", tmp_path / "doc" / "model_records.md")
    write_model_files(run / "spec" / "model" / "slow_hot", offset_db=-1.0)
    return run, records, run / "spec" / "model" / "tt"


def test_model_curves_are_drawn(tmp_path):
    run, records, folder = with_model(tmp_path)
    write_model_files(folder)
    text, files = generate(tmp_path, run, records)
    pictures = {path.name for path in files if path.suffix == ".png"}
    assert {"datasheet_compression.png", "datasheet_two_tone.png"} <= pictures
    assert "![Two-tone lines, model and transistors](datasheet_two_tone.png)" in text
    row = next(line for line in text.splitlines() if line.startswith("| `iip3` "))
    assert "| -14.0 dBm | slow_hot | model | model | met |" in row


def test_compression_points_and_the_model_range_are_listed(tmp_path):
    run, records, folder = with_model(tmp_path)
    write_model_files(folder)
    text, _ = generate(tmp_path, run, records)
    assert "| tt | -17.65 | -20.00 | -2.35 |" in text
    assert "| slow_hot | -17.65 | -20.00 | -2.35 |" in text
    assert "(crosses and dotted lines: -17.65 dBm on the transistors, -20.00 dBm on the model)" in text
    assert "holds to 1 dB of the transistors' from 0.9 to 2.5 GHz" in text
    assert "It misses at 0.4 GHz (+2.28 dB)." in text


@pytest.mark.parametrize("fault", ["no compression", "missing corner", "no records", "garbled records"])
def test_compression_and_range_inputs_that_are_not_whole_fail(tmp_path, fault):
    run, records, folder = with_model(tmp_path)
    write_model_files(folder)
    if fault == "no compression":
        path = folder / "compression.csv"
        lines = path.read_text().splitlines()
        path.write_text("\n".join(lines[:9]) + "\n")
        match = "never falls"
    elif fault == "missing corner":
        (run / "spec" / "model" / "slow_hot" / "compression.csv").unlink()
        match = "slow_hot"
    elif fault == "no records":
        (tmp_path / "doc" / "model_records.md").unlink()
        match = "model_records.md"
    else:
        path = tmp_path / "doc" / "model_records.md"
        path.write_text(path.read_text().replace("| 2.45 | -9.84 | -10.01 | +0.17 |", "| 2.45 | -9.84 | -10.01 | x |"))
        match = "garbled"
    with pytest.raises(ValueError, match=match):
        generate(tmp_path, run, records)


@pytest.mark.parametrize("fault", ["missing", "truncated", "one source", "garbled"])
def test_model_files_that_are_not_whole_fail(tmp_path, fault):
    run, records, folder = with_model(tmp_path)
    write_model_files(folder, drop="transistor" if fault == "one source" else None)
    path = folder / "two_tone.csv"
    if fault == "missing":
        path.unlink()
    elif fault == "truncated":
        path.write_text(path.read_text()[:-9])
    elif fault == "garbled":
        path.write_text(path.read_text().replace("model,-37.0", "model,x37.0"))
    with pytest.raises(ValueError, match="two_tone.csv"):
        generate(tmp_path, run, records)


# CURVE FILES

def test_run_without_its_curve_files_fails(tmp_path):
    run, records = synthetic_root(tmp_path)
    (run / "spec" / "lna_ac" / "slow_hot" / "lna_ac.txt").unlink()
    with pytest.raises(ValueError, match="predates"):
        generate(tmp_path, run, records)


@pytest.mark.parametrize("bench, figure, source", [
    ("model", "iip3_dbm", "model"),
    ("model", "cg_error_db", "model"),
    ("model", "iip3_transistor_dbm", "extracted core"),
    ("model", "iip3_error_db", "model against the extracted core"),
    ("chain", "cg_db", "extracted core"),
    ("cascade_noise", "nf_db", "schematic LNA, extracted core, mixer term a .noise estimate"),
])
def test_source_of_each_figure(bench, figure, source):
    assert datasheet.source_text(bench, True, figure) == source
