import argparse
import csv
import datetime
import hashlib
import io
import json
import math
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

from copmix import compression, records, spectrum, wrdata

BEGIN = "<!-- BEGIN GENERATED"
END = "<!-- END GENERATED -->"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED_MARK = "copmix_mixer, extracted by Magic"

# Curves are checked against the table to this many dB, which covers the rounding of values.csv.
AGREE_DB = 0.01
# The power record must give the chain's supply power within this fraction.
POWER_AGREE = 0.01

COMPRESSION_COLUMNS = ("p_in_dbm", "transistor_gain_db", "transistor_phase_deg",
                       "model_gain_db", "model_phase_deg")
TWO_TONE_COLUMNS = ("source", "p_in_dbm", "fund_dbm", "im3_low_dbm", "im3_high_dbm")
TWO_TONE_SOURCES = ("model", "transistor")
POWER_KEYS = ("vdd", "idd_lna", "idd_mixer", "idd_lobuf", "idd_bias", "idd_total")
POWER_BLOCKS = (("idd_lna", "LNA"), ("idd_mixer", "Mixer core (input stage, quad, tails, IF loads)"),
                ("idd_lobuf", "LO buffer"), ("idd_bias", "Bias, replicas and start-up"))

LNA_BENCHES = ("lna_ac", "lna_noise", "lna_loop")
PLOT_DPI = 100


class Point:
    """One line of values.csv."""

    def __init__(self, corner, params, statistic, value, unit):
        self.corner, self.params, self.statistic = corner, params, statistic
        self.value, self.unit = value, unit


# INPUT FILES

def read_text(path, what):
    """Whole text of a file that must exist, be non-empty and end with a newline."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path} is missing ({what})")
    text = path.read_text()
    if not text.strip():
        raise ValueError(f"{path} is empty ({what})")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: last line is cut short (no newline at the end of the file)")
    return text


def read_config(path, root):
    """(config name, corner names, [[spec]] rows) of a signoff configuration and its includes.

    A row defined in the named file itself is the project's own (own = True), and a row
    from an included file is the specification's."""
    path = Path(path)
    config = tomllib.loads(read_text(root / path, "signoff configuration"))
    corners, rows = [], []
    for name in ([config["include"]] if isinstance(config.get("include"), str) else config.get("include", [])):
        _, more_corners, more_rows = read_config(name, root)
        corners += more_corners
        rows += [dict(row, own=False) for row in more_rows]
    corners += [corner["name"] for corner in config.get("corner", [])]
    rows += [dict(row, own=True) for row in config.get("spec", [])]
    return config.get("name", path.stem), corners, rows


def config_file(name, root):
    """The configuration file whose name is name, among signoff/ and benches/."""
    for path in sorted(root.glob("signoff/*.toml")) + sorted(root.glob("benches/*.toml")):
        if path.name.endswith(".limits.toml"):
            continue
        config = tomllib.loads(path.read_text())
        if config.get("name", path.stem) == name:
            return path.relative_to(root)
    raise ValueError(f"no configuration under signoff/ or benches/ is named {name}")


def parse_where(where):
    """('tt', {'frf': 2.45e9}, '3sigma of 12 samples') from a where field of values.csv."""
    head, _, statistic = where.partition(", ")
    fields = head.split()
    if not fields:
        raise ValueError(f"empty where field {where!r}")
    params = {}
    for field in fields[1:]:
        key, equal, value = field.partition("=")
        if not equal:
            raise ValueError(f"where field {where!r}: {field!r} is not name=value")
        params[key] = float(value)
    return fields[0], params, statistic


def read_values(path):
    """{row name: [Point]} from a values.csv that signoff wrote."""
    text = read_text(path, "the table of values that signoff writes")
    lines = list(csv.reader(io.StringIO(text)))
    if lines[0] != VALUES_HEADER:
        raise ValueError(f"{path}: header {lines[0]} is not {VALUES_HEADER}")
    values = {}
    for n, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(VALUES_HEADER):
            raise ValueError(f"{path}:{n}: {len(fields)} fields, expected {len(VALUES_HEADER)}")
        name, where, value, unit, _ = fields
        try:
            number = float(value)
            corner, params, statistic = parse_where(where)
        except ValueError as e:
            raise ValueError(f"{path}:{n}: {e}") from None
        if not math.isfinite(number):
            raise ValueError(f"{path}:{n}: value {value!r} is not finite")
        values.setdefault(name, []).append(Point(corner, params, statistic, number, unit))
    return values


def read_report(path):
    text = read_text(path, "the report of the signoff run")
    try:
        report = json.loads(text)
    except json.JSONDecodeError as e:
        raise ValueError(f"{path}: not complete JSON ({e})") from None
    try:
        items = report["checks"]["spec"]["items"]
    except (KeyError, TypeError):
        raise ValueError(f"{path}: no items of the spec check") from None
    missing = [key for key in ("verdict", "figures", "inputs") if key not in report]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    report["spec_items"] = {item["name"]: item for item in items}
    return report


def read_pending(path):
    """{key: reason} of a pending list; an absent file is an empty list."""
    pending = {}
    if not Path(path).is_file():
        return pending
    for line in Path(path).read_text().splitlines():
        if line.strip():
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


# RESULTS TABLE

def margin(row, value):
    """Distance of value inside the row's limits; negative when it misses."""
    margins = []
    if "min" in row:
        margins.append(value - row["min"])
    if "max" in row:
        margins.append(row["max"] - value)
    if not margins:
        raise ValueError(f"row {row['name']} has neither min nor max")
    return min(margins)


def worst(row, points):
    return min(points, key=lambda point: margin(row, point.value))


def limit_text(row):
    unit = row.get("unit", "")
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g} {unit}".strip()
    if "min" in row:
        return f"at least {row['min']:g} {unit}".strip()
    return f"at most {row['max']:g} {unit}".strip()


def number(value):
    """Three significant figures without an exponent."""
    value = float(f"{value:.3g}")
    if value == 0:
        return "0"
    decimals = max(0, 2 - math.floor(math.log10(abs(value))))
    return f"{value:.{decimals}f}"


def frequency_text(hertz):
    return f"{hertz / 1e9:g} GHz" if hertz >= 1e9 else f"{hertz / 1e6:g} MHz"


def where_text(point):
    parts = [point.corner]
    for key, value in point.params.items():
        parts.append(frequency_text(value) if key == "frf" else f"{key} = {value:g}")
    if point.statistic:
        parts.append(point.statistic.replace("3sigma", "mean plus 3 sigma"))
    return ", ".join(parts)


# Figures of the bench model that are measured on the transistors, or compare the model with them
MODEL_TRANSISTOR_FIGURES = {"iip3_transistor_dbm": "{core}", "iip3_error_db": "model against the {core}",
                            "p1db_transistor_dbm": "{core}", "p1db_error_db": "model against the {core}"}


def source_text(bench, extracted, figure=""):
    """Where a bench's figure comes from; extracted is None for a bench that did not run."""
    if bench == "model" and figure not in MODEL_TRANSISTOR_FIGURES:
        return "model"
    if extracted is None:
        return ""
    core = "extracted core" if extracted else "schematic core"
    if bench == "model":
        return MODEL_TRANSISTOR_FIGURES[figure].format(core=core)
    if bench == "cascade_noise":
        return f"schematic LNA, {core}, mixer term a .noise estimate"
    if bench in LNA_BENCHES:
        return f"schematic LNA, {core} as load"
    if bench == "bias_startup":
        return f"schematic bias, {core} in the chain"
    return core


def caption_source(bench, extracted):
    """source_text spelled out for a caption."""
    core = "the extracted layout" if extracted else "the schematic"
    if bench in LNA_BENCHES:
        return f"schematic LNA loaded by the mixer core from {core}"
    return f"mixer core from {core}, LNA, LO buffer and bias schematic"


def pending_reason(config_name, row, pending, item, measured=False):
    bench = row["figure"].split(".")[0]
    for key in (f"{config_name}:spec:{row['name']}", bench):
        if key in pending:
            return pending[key]
    if item is not None:
        return item.get("pending") or item.get("text", "")
    return "misses the limit, and no pending entry names it" if measured else f"no value in the run (bench {bench})"


def results(config_name, rows, values, report, pending, extracted):
    """One entry a row: the worst point, status and reason, source and bench.

    extracted maps a bench to True, False or None (see source_text)."""
    entries = []
    for row in rows:
        bench = row["figure"].split(".")[0]
        points = values.get(row["name"], [])
        item = report["spec_items"].get(row["name"])
        entry = {"row": row, "bench": bench, "points": points, "worst": None, "reason": "",
                 "source": source_text(bench, extracted.get(bench), row["figure"].split(".", 1)[1])}
        if points:
            entry["worst"] = worst(row, points)
            met = margin(row, entry["worst"].value) >= 0
            figure = report["figures"].get(f"spec.{row['name']}")
            if figure is not None and not math.isclose(figure, entry["worst"].value, rel_tol=1e-6, abs_tol=1e-9):
                raise ValueError(f"row {row['name']}: worst value {entry['worst'].value:g} in values.csv, "
                                 f"{figure:g} in report.json (files of two runs?)")
            if item is not None and item["status"] == "pass" and not met:
                raise ValueError(f"row {row['name']}: report.json says pass, values.csv misses the limit")
            if met and (item is None or item["status"] == "pass"):
                entry["status"] = "met"
            else:
                entry["status"] = "not met"
                entry["reason"] = pending_reason(config_name, row, pending, item, True) if not met else item["text"]
        else:
            entry["status"] = "not measured"
            entry["reason"] = pending_reason(config_name, row, pending, item)
        if row.get("stretch"):
            entry["status"] += " (stretch)"
        entries.append(entry)
    return entries


def about_text(row):
    return re.sub(r"\s*\((transistors|model)\)$", "", row.get("about", row["name"]))


def results_table(entries):
    lines = ["| Row | Figure | Limit | Worst | Where | Source | Bench | Status |",
             "|---|---|---|---|---|---|---|---|"]
    for entry in entries:
        row, point = entry["row"], entry["worst"]
        name = f"`{row['name']}`" + (" (own)" if row["own"] else "")
        value = f"{number(point.value)} {row.get('unit', '')}".strip() if point else ""
        where = where_text(point) if point else ""
        status = entry["status"] + (f": {entry['reason']}" if entry["reason"] else "")
        lines.append(f"| {name} | {about_text(row)} | {limit_text(row)} | {value} | {where} | "
                     f"{entry['source']} | {entry['bench']} | {status} |")
    return lines


def corner_table(entries, corners):
    """Worst value of every measured row at each corner."""
    lines = ["| Row | Unit | " + " | ".join(corners) + " |", "|---|---|" + "---|" * len(corners)]
    for entry in entries:
        if not entry["points"]:
            continue
        cells = []
        for corner in corners:
            points = [point for point in entry["points"] if point.corner == corner]
            cells.append(number(worst(entry["row"], points).value) if points else "")
        lines.append(f"| `{entry['row']['name']}` | {entry['row'].get('unit', '')} | " + " | ".join(cells) + " |")
    return lines


# RUN FOLDERS

def netlist_body(folder):
    """cells.spice of a run folder without its first line, which names the bench."""
    text = read_text(Path(folder) / "cells.spice", "the cells that signoff gave the run")
    return text.split("\n", 1)[1]


def core_extracted(folders):
    """True when every run folder holds the extracted mixer core, False when none does."""
    marks = {EXTRACTED_MARK in netlist_body(folder) for folder in folders}
    if len(marks) != 1:
        raise ValueError(f"some run folders of {folders[0].parent} hold the extracted core and some do not")
    return marks.pop()


def bench_folders(run, bench):
    base = Path(run) / "spec" / bench
    return sorted(path for path in base.iterdir() if path.is_dir()) if base.is_dir() else []


def corner_folder(run, bench, corner, frf=None):
    """Run folder of a bench at a corner (and RF frequency), without mismatch samples."""
    for path in bench_folders(run, bench):
        name = path.name
        if "_sample_" in name:
            continue
        if frf is None and name == corner:
            return path
        match = re.fullmatch(rf"{re.escape(corner)}_frf_([0-9.eE+-]+)", name)
        if frf is not None and match and math.isclose(float(match[1]), frf, rel_tol=1e-9):
            return path
    where = corner if frf is None else f"{corner}, frf = {frf:g}"
    raise ValueError(f"{Path(run) / 'spec' / bench} has no run folder for {where}")


class Runs:
    """The signoff run and the project's root."""

    def __init__(self, root, run):
        self.root, self.run = root, Path(run)

    def command(self, folder, benches=None, corners=None):
        """The signoff command that made a run folder (build/signoff/NAME or NAME.sim.BENCHES)."""
        name, dot_sim, sim_benches = folder.name.partition(".sim.")
        config = config_file(name, self.root)
        if not dot_sim:
            return f"signoff run {config}"
        benches = benches or sim_benches.split("+")
        corners = corners or sorted({path.name for bench in benches for path in bench_folders(folder, bench)})
        return f"signoff sim {config} {' '.join(benches)} --corner {','.join(corners)} --samples 0"

    def curve_folder(self, bench, corner, filename):
        """Run folder of a bench at a corner that holds filename."""
        folder = corner_folder(self.run, bench, corner)
        if not (folder / filename).exists():
            raise ValueError(f"{folder / filename} is missing: the signoff run predates that output of "
                             f"benches/{bench}.sp (rerun signoff)")
        return folder


def input_changes(report, root):
    """Inputs of the run whose files differ now, or are gone.

    Files under build/ are left out, because the GDS carries the time of its build."""
    changed = []
    for name, digest in sorted(report["inputs"].items()):
        if name.startswith("build/"):
            continue
        path = root / name
        if not path.is_file() or hashlib.sha256(path.read_bytes()).hexdigest() != digest:
            changed.append(str(Path(name.replace("benches/../", ""))))
    return changed


# CURVES

def value_at(values, row, corner, params=None):
    for point in values.get(row, []):
        if point.corner == corner and not point.statistic and all(
                math.isclose(point.params.get(key, math.nan), value, rel_tol=1e-9)
                for key, value in (params or {}).items()):
            return point.value
    raise ValueError(f"values.csv has no value of {row} at {corner} {params or ''}".strip())


def agree(what, curve_value, table_value, path):
    if abs(curve_value - table_value) > AGREE_DB:
        raise ValueError(f"{path}: {what} is {curve_value:.4f} dB here and {table_value:.4f} dB in values.csv "
                         "(a run folder of another run?)")


def gain_curves(rows, values):
    """{corner: (frf array, gain array)} from every row of the chain's conversion gain."""
    curves = {}
    for row in rows:
        if row["figure"] != "chain.cg_db":
            continue
        for point in values.get(row["name"], []):
            if "frf" in point.params and not point.statistic:
                curves.setdefault(point.corner, {})[point.params["frf"]] = point.value
    if not curves:
        raise ValueError("values.csv holds no conversion gain of the chain bench")
    return {corner: tuple(np.array(axis) for axis in zip(*sorted(points.items())))
            for corner, points in curves.items()}


def lna_curves(runs, corners, values):
    """{corner: (frequency, s11_db, frequency, nf_db)}."""
    curves = {}
    for corner in corners:
        ac_folder = runs.curve_folder("lna_ac", corner, "lna_ac.txt")
        noise_folder = runs.curve_folder("lna_noise", corner, "lna_noise.txt")
        ac = wrdata.read_table(ac_folder / "lna_ac.txt")
        wrdata.need(ac, ("frequency", "s11_db"), ac_folder / "lna_ac.txt")
        noise = wrdata.read_table(noise_folder / "lna_noise.txt")
        wrdata.need(noise, ("frequency", "nf_db"), noise_folder / "lna_noise.txt")
        agree("the largest S11", float(np.max(ac["s11_db"])), value_at(values, "s11", corner),
              ac_folder / "lna_ac.txt")
        agree("the largest noise figure", float(np.max(noise["nf_db"])),
              value_at(values, "lna_noise_figure", corner), noise_folder / "lna_noise.txt")
        curves[corner] = (ac["frequency"], ac["s11_db"], noise["frequency"], noise["nf_db"])
    return curves


def if_spectrum(folder, values):
    """(frequency, line amplitude in dBV, chain figures) of the differential IF in a chain run folder."""
    table_path, par_path = folder / "chain.txt", folder / "chain.par"
    for path in (table_path, par_path):
        if not path.is_file():
            raise ValueError(f"{path} is missing (the chain bench writes it)")
    columns = wrdata.read_table(table_path)
    wrdata.need(columns, spectrum.CHAIN_COLUMNS, table_path)
    par = wrdata.read_par(par_path)
    wrdata.need(par, spectrum.CHAIN_PARAMS, par_path)
    try:
        figures = spectrum.chain_figures(columns["time"], columns, par)
        window, dt = spectrum.window(columns["time"], par["tstart"], par["tstop"])
    except ValueError as e:
        raise ValueError(f"{table_path}: {e}") from None
    corner = folder.name.split("_frf_")[0]
    agree("the conversion gain", figures["cg_db"],
          value_at(values, "conversion_gain", corner, {"frf": par["frf"]}), table_path)
    difference = columns["ifp"][window] - columns["ifn"][window]
    amplitude = spectrum.line_amplitudes(difference)
    frequency = np.arange(len(amplitude)) / (len(difference) * dt)
    keep = (frequency > 0) & (frequency <= spectrum.SFDR_FMAX * (1 + spectrum.BIN_RTOL))
    return frequency[keep], 20 * np.log10(np.maximum(amplitude[keep], 1e-12)), figures, par


def block_power(folder, values):
    """[(block, mA, mW)] and the total (mA, mW), from the block_power record at tt."""
    path = Path(folder) / "block_power.par"
    read_text(path, "written by the block_power bench")
    par = wrdata.read_par(path)
    wrdata.need(par, POWER_KEYS, path)
    blocks = [(label, 1e3 * par[key], 1e3 * par[key] * par["vdd"]) for key, label in POWER_BLOCKS]
    total = (1e3 * par["idd_total"], 1e3 * par["idd_total"] * par["vdd"])
    if not math.isclose(sum(block[2] for block in blocks), total[1], rel_tol=1e-3):
        raise ValueError(f"{path}: the blocks' currents do not add up to the supply current")
    chain_power = value_at(values, "supply_power", "tt", {"frf": 2.45e9})
    if not math.isclose(total[1], chain_power, rel_tol=POWER_AGREE):
        raise ValueError(f"{path}: total {total[1]:.3f} mW, while the signoff run's chain reads {chain_power:.3f} mW "
                         "(rerun make block-power on the present design)")
    return blocks, total


# COMPRESSION AND THE MODEL'S RANGE

def read_compression(path):
    return wrdata.read_csv(path, COMPRESSION_COLUMNS, least_rows=3)


def compression_points(table, path):
    """(transistor P1dB, model P1dB) in dBm of a compression table of the model bench."""
    try:
        return tuple(compression.input_p1db(table["p_in_dbm"], table[f"{source}_gain_db"])
                     for source in ("transistor", "model"))
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None


def compression_table(run, corners):
    """Lines of the table of input P1dB at each corner, from each corner's compression.csv."""
    lines = ["| Corner | Transistors (dBm) | Model (dBm) | Model less transistors (dB) |", "|---|---|---|---|"]
    for corner in corners:
        path = corner_folder(run, "model", corner) / "compression.csv"
        transistor, model = compression_points(read_compression(path), path)
        lines.append(f"| {corner} | {transistor:.2f} | {model:.2f} | {model - transistor:+.2f} |")
    return lines


def model_range_text(doc, rows):
    """The sentence of the model records that states over which RF range the model's intercept holds."""
    path = Path(doc) / "model_records.md"
    limit = next((row["max"] for row in rows if row["figure"] == "model.iip3_error_db" and "max" in row),
                 records.GAP_LIMIT_DB)
    try:
        return records.range_text(*records.model_range(records.read_frequency_gaps(
            read_text(path, "the model records (make records)")), limit), limit)
    except ValueError as e:
        raise ValueError(f"{path}: {e}") from None


# PLOTS

def corner_colors(corners):
    palette = ("tab:blue", "tab:orange", "tab:red", "tab:green", "tab:purple", "tab:brown")
    return {corner: palette[i % len(palette)] for i, corner in enumerate(corners)}


def figure_bytes(figure):
    buffer = io.BytesIO()
    figure.savefig(buffer, format="png", dpi=PLOT_DPI,
                   metadata={"Software": None, "Description": "Generated by python3 -m copmix.datasheet"})
    return buffer.getvalue()


def plot_gain(pyplot, curves, corners, rows):
    colors = corner_colors(corners)
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), layout="constrained")
    for corner in corners:
        if corner in curves:
            frequency, gain = curves[corner]
            axes.plot(frequency / 1e9, gain, "o-", color=colors[corner], label=corner)
    for row in rows:
        if row["figure"] == "chain.cg_db" and "min" in row:
            span = np.atleast_1d(row.get("at", {}).get("frf", []))
            if span.size:
                style = ":" if row.get("stretch") else "--"
                axes.hlines(row["min"], span.min() / 1e9 - 0.05, span.max() / 1e9 + 0.05, colors="black",
                            linestyles=style)
    axes.set_xlabel("RF frequency (GHz)")
    axes.set_ylabel("conversion gain (dB)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="small")
    return figure


def plot_lna(pyplot, curves, corners, rows):
    colors = corner_colors(corners)
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, layout="constrained")
    for corner in corners:
        frequency, s11, noise_frequency, nf = curves[corner]
        top.plot(frequency / 1e9, s11, color=colors[corner], label=corner)
        bottom.plot(noise_frequency / 1e9, nf, color=colors[corner], label=corner)
    limits = {row["figure"]: row["max"] for row in rows if "max" in row}
    for axes, figure_name in ((top, "lna_ac.s11_max_db"), (bottom, "lna_noise.nf_max_db")):
        if figure_name in limits:
            axes.axhline(limits[figure_name], color="black", linestyle="--")
        axes.grid(True, alpha=0.3)
    top.set_ylabel("S11 (dB)")
    bottom.set_ylabel("LNA noise figure (dB)")
    bottom.set_xlabel("frequency (GHz)")
    top.legend(fontsize="small", ncol=2, loc="lower right")
    return figure


def plot_spectrum(pyplot, frequency, level, par):
    figure, axes = pyplot.subplots(figsize=(6.4, 3.6), layout="constrained")
    floor = math.floor(level.min() / 10) * 10
    axes.vlines(frequency / 1e9, floor, level, color="tab:blue", linewidth=0.8)
    flo, frf = par["flo"], par["frf"]
    for name, f in (("IF", frf - flo), ("LO", flo), ("RF", frf), ("RF + LO", frf + flo)):
        k = int(np.argmin(np.abs(frequency - f)))
        axes.annotate(name, (frequency[k] / 1e9, level[k]), textcoords="offset points", xytext=(4, 4),
                      fontsize="small")
    axes.set_ylim(floor, level.max() + 10)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential IF line (dBV, peak)")
    axes.grid(True, alpha=0.3)
    return figure


def plot_compression(pyplot, table, points):
    figure, (top, bottom) = pyplot.subplots(2, 1, figsize=(6.4, 5.2), sharex=True, layout="constrained")
    p_in = table["p_in_dbm"]
    top.plot(p_in, table["transistor_gain_db"], "o", color="tab:blue", label="transistors")
    top.plot(p_in, table["model_gain_db"], "-", color="tab:orange", label="model")
    for p1db, source, color in zip(points, ("transistor", "model"), ("tab:blue", "tab:orange")):
        top.axvline(p1db, color=color, linestyle=":")
        top.plot([p1db], [table[f"{source}_gain_db"][0] - 1], "x", color=color, markersize=9)
    bottom.plot(p_in, table["transistor_phase_deg"], "o", color="tab:blue", label="transistors")
    bottom.plot(p_in, table["model_phase_deg"], "-", color="tab:orange", label="model")
    top.set_ylabel("conversion gain (dB)")
    bottom.set_ylabel("IF phase (deg)")
    bottom.set_xlabel("available RF power (dBm)")
    for axes in (top, bottom):
        axes.grid(True, alpha=0.3)
    top.legend(fontsize="small")
    return figure


def plot_two_tone(pyplot, table):
    figure, axes = pyplot.subplots(figsize=(6.4, 4.0), layout="constrained")
    sources = np.array(table["source"])
    for source, style in (("transistor", "o"), ("model", "-")):
        pick = sources == source
        order = np.argsort(table["p_in_dbm"][pick])
        p_in = table["p_in_dbm"][pick][order]
        label = "transistors" if source == "transistor" else "model"
        axes.plot(p_in, table["fund_dbm"][pick][order], style, color="tab:blue", label=f"IF line, {label}")
        axes.plot(p_in, table["im3_low_dbm"][pick][order], style, color="tab:red",
                  label=f"lower third-order line, {label}")
        axes.plot(p_in, table["im3_high_dbm"][pick][order], style, color="tab:purple", markerfacecolor="none",
                  label=f"upper third-order line, {label}")
    axes.set_xlabel("available power a tone (dBm)")
    axes.set_ylabel("IF line (dBm)")
    axes.grid(True, alpha=0.3)
    axes.legend(fontsize="x-small")
    return figure


def read_two_tone(path):
    table = wrdata.read_csv(path, TWO_TONE_COLUMNS, text_columns=("source",), least_rows=2)
    sources = set(table["source"])
    if sources != set(TWO_TONE_SOURCES):
        raise ValueError(f"{path}: sources {sorted(sources)}, expected model and transistor")
    # The model is swept, the transistors run at the bench's one tone level
    for source, least in (("model", 2), ("transistor", 1)):
        if table["source"].count(source) < least:
            raise ValueError(f"{path}: fewer than {least} rows of the {source}")
    return table


# DATASHEET TEXT

def run_label(runs, report):
    stamp = datetime.datetime.fromtimestamp((runs.run / "report.json").stat().st_mtime, datetime.timezone.utc)
    changed = input_changes(report, runs.root)
    lines = [f"Every figure below comes from `{runs.command(runs.run)}` (signoff {report.get('version', '')}, "
             f"verdict {report['verdict']}, report written {stamp:%Y-%m-%d %H:%M} UTC) unless its caption names "
             "another run."]
    if changed:
        lines.append(f"The run predates the present files in: {', '.join(changed)}.")
    else:
        lines.append("The run's inputs are the present files.")
    return " ".join(lines)


def source_legend(extracted):
    core = "the Magic-extracted layout" if any(extracted.values()) else "the schematic"
    return [f"- Sources: the mixer core is {core} in every transistor run, and the LNA, LO buffer and bias are "
            "schematic. A schematic LNA or bias row is simulated with the mixer core as its load. "
            "A model row comes from the Verilog-A model.",
            "- Rows marked (own) are the project's own, on top of the specification's.",
            "- A stretch row is printed and gates nothing."]


def generate(root, run, records, config, doc):
    """(datasheet text, {png path: bytes}); raises ValueError on any missing or garbled input."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    root, doc = Path(root), Path(doc)
    runs = Runs(root, run)
    config_name, corners, rows = read_config(config, root)
    values = read_values(runs.run / "spec" / "values.csv")
    read_text(runs.run / "spec" / "table.md", "the table that signoff writes")
    report = read_report(runs.run / "report.json")
    pending = read_pending(root / "signoff" / "pending")
    datasheet_path = doc / "datasheet.md"
    text = read_text(datasheet_path, "the datasheet with its generated part")
    head, begin, rest = text.partition(BEGIN)
    marker_rest, _, _ = rest.partition("\n")
    _, end, tail = rest.partition(END)
    if not begin or not end:
        raise ValueError(f"{datasheet_path}: the markers {BEGIN} ... and {END} are missing")

    benches = {row["figure"].split(".")[0] for row in rows}
    extracted = {bench: (core_extracted(bench_folders(runs.run, bench)) if bench_folders(runs.run, bench) else None)
                 for bench in benches}
    entries = results(config_name, rows, values, report, pending, extracted)
    chain_source = caption_source("chain", extracted.get("chain"))
    lna_source = caption_source("lna_ac", extracted.get("lna_ac"))

    # DATA FOR THE CURVES
    gains = gain_curves(rows, values)
    lna = lna_curves(runs, corners, values)
    spectrum_folder = corner_folder(runs.run, "chain", "tt", 2.45e9)
    frequency, level, chain_figures, chain_par = if_spectrum(spectrum_folder, values)
    records = Path(records)
    try:
        power_folder = corner_folder(records, "block_power", "tt")
    except ValueError as e:
        raise ValueError(f"{e} (make block-power runs it)") from None
    blocks, total = block_power(power_folder, values)
    power_source = caption_source("chain", core_extracted([power_folder]))
    model_measured = any(values.get(row["name"]) for row in rows if row["figure"].startswith("model."))
    model_tables = None
    if model_measured:
        model_folder = corner_folder(runs.run, "model", "tt")
        model_tables = (read_compression(model_folder / "compression.csv"),
                        read_two_tone(model_folder / "two_tone.csv"))
        tt_points = compression_points(model_tables[0], model_folder / "compression.csv")
        p1db_lines = compression_table(runs.run, corners)
        range_sentence = model_range_text(doc, rows)

    # PLOTS
    images = {}
    for name, figure in (("datasheet_conversion_gain.png", plot_gain(pyplot, gains, corners, rows)),
                         ("datasheet_lna.png", plot_lna(pyplot, lna, corners, rows)),
                         ("datasheet_if_spectrum.png", plot_spectrum(pyplot, frequency, level, chain_par))):
        images[doc / name] = figure_bytes(figure)
        pyplot.close(figure)
    if model_tables:
        for name, figure in (("datasheet_compression.png", plot_compression(pyplot, model_tables[0], tt_points)),
                             ("datasheet_two_tone.png", plot_two_tone(pyplot, model_tables[1]))):
            images[doc / name] = figure_bytes(figure)
            pyplot.close(figure)

    # GENERATED PART
    run_command = runs.command(runs.run)
    out = ["", "## Results", "", run_label(runs, report), "", *results_table(entries), "",
           *source_legend(extracted), "",
           "Worst value of each measured row at each corner:", "", *corner_table(entries, corners), "",
           "## Power by block", "",
           f"At tt (1.8 V, 27 C) with the LO running at 2.43 GHz and a -40 dBm tone at 2.45 GHz, mean over the "
           f"chain's window. Run: `{runs.command(records, ['block_power'], ['tt'])}`, {power_source}.", "",
           "| Block | Current (mA) | Power (mW) |", "|---|---|---|"]
    out += [f"| {label} | {number(current)} | {number(power)} |" for label, current, power in blocks]
    out += [f"| Total | {number(total[0])} | {number(total[1])} |", ""]
    if model_tables:
        out += ["## Compression and the model's range", "",
                f"Input 1 dB compression point at 2.45 GHz, available power, from the single-tone sweep of the "
                f"`model` bench at each corner ({number(model_tables[0]['p_in_dbm'][0])} to "
                f"{number(model_tables[0]['p_in_dbm'][-1])} dBm). The model's limit is fitted to the transistors' "
                f"sweep at the same corner. Run: `{runs.command(runs.run)}`, model and {chain_source}.", "",
                *p1db_lines, "", range_sentence + " From the model records (IIP3 against RF frequency, at tt).",
                ""]

    out += ["## Curves", "",
            "![Conversion gain against RF frequency](datasheet_conversion_gain.png)", "",
            f"Conversion gain against RF frequency at each corner, -40 dBm available, 20 MHz IF "
            f"(`chain` bench, rows `conversion_gain` and the stretch row `conversion_gain_3ghz`). Run: "
            f"`{run_command}`, {chain_source}. The dashed line is the specification's limit over its band, "
            f"the dotted one the stretch row at 3 GHz.", "",
            "![S11 and LNA noise figure](datasheet_lna.png)", ""]
    lna_caption = (f"S11 and LNA noise figure from 0.4 to 2.5 GHz at each corner, LO at rest (`lna_ac` and "
                   f"`lna_noise` benches), {lna_source}. Run: `{run_command}`.")
    out += [lna_caption + " The dashed lines are the specification's limits.", "",
            "![Differential IF spectrum](datasheet_if_spectrum.png)", "",
            f"Differential IF (IF_P - IF_N) at tt, 2.45 GHz RF, -40 dBm available, from "
            f"{par_ns(chain_par['tstart'])} to {par_ns(chain_par['tstop'])} ns with no window function, up to "
            f"8 GHz. The IF line is {number(20 * math.log10(chain_figures['if_amp_mv'] / 1e3))} dBV and stands "
            f"{number(chain_figures['if_sfdr_db'])} dB over the largest other line. Run: `{run_command}`, "
            f"`chain` bench, {chain_source}.", ""]
    if model_tables:
        out += ["![Single-tone compression, model and transistors](datasheet_compression.png)", "",
                f"Single-tone conversion gain and IF phase at 2.45 GHz and tt against available RF power, the "
                f"model beside the transistors (`model` bench), through the input 1 dB compression point "
                f"(crosses and dotted lines: {tt_points[0]:.2f} dBm on the transistors, {tt_points[1]:.2f} dBm "
                f"on the model). Run: `{run_command}`, model and {chain_source}.", "",
                "![Two-tone lines, model and transistors](datasheet_two_tone.png)", "",
                f"Two-tone IF and third-order lines at tt, tones 2.450 and 2.455 GHz, the model beside the "
                f"transistors (`model` bench). Run: `{run_command}`, model and {chain_source}.", ""]
    else:
        reason = pending.get("model") or pending_reason(config_name, next(
            row for row in rows if row["figure"].startswith("model.")), pending, None)
        out += [f"The single-tone compression and two-tone curves of the model beside the transistors are not "
                f"drawn, because the run holds no `model` bench: {reason}.", ""]

    out += ["## Open items", "", "The pending list at generation, which CI prints:", "",
            "| Item | Reason |", "|---|---|"]
    out += [f"| `{key}` | {reason} |" for key, reason in pending.items()]
    out.append("")
    new_text = head + begin + marker_rest + "\n" + "\n".join(out) + "\n" + end + tail
    return new_text, {datasheet_path: new_text.encode()} | images


def par_ns(seconds):
    return f"{seconds * 1e9:g}"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m copmix.datasheet",
                                     description="Rewrite the generated part of doc/datasheet.md and its plots.")
    parser.add_argument("--run", default="build/signoff/copmix", help="folder of the signoff run")
    parser.add_argument("--config", default="signoff/copmix.toml", help="configuration of that run")
    parser.add_argument("--records", default="build/signoff/copmix_records.sim.block_power",
                        help="folder of the block_power record (make block-power)")
    parser.add_argument("--doc", default="doc")
    parser.add_argument("--root", default=".")
    args = parser.parse_args(argv)
    try:
        text, files = generate(args.root, args.run, args.records, args.config, args.doc)
    except (OSError, ValueError, KeyError, tomllib.TOMLDecodeError) as e:
        print(f"copmix.datasheet: error: {e}; nothing was written", file=sys.stderr)
        return 1
    for path, data in files.items():
        Path(path).write_bytes(data)
        print(f"copmix.datasheet: wrote {path} ({len(data) // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
