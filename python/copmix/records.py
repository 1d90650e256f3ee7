"""doc/model_records.md from the run folders of make records."""

import math
import re
import sys
from pathlib import Path

from copmix import wrdata
from copmix.model import SLOPE_FROM_DBM, TWO_TONE_DBM

FIT_GHZ = 2.45
GAP_LIMIT_DB = 1.0              # the limit of the intercept gap row
FREQUENCY_HEADING = "## IIP3 against RF frequency"
TABLE_ROW = re.compile(r"^\|\s*([0-9.eE+-]+)\s*\|\s*([^|]*?)\s*\|\s*([^|]*?)\s*\|\s*([^|]*?)\s*\|")

FREQUENCY_FIGURES = ("iip3_dbm", "iip3_transistor_dbm", "iip3_error_db", "im3_low_transistor_dbc",
                     "im3_high_transistor_dbc", "im3_slope_transistor", "cg_model_db", "cg_transistor_db",
                     "fit_phase_change_deg")


def figures(folder):
    path = Path(folder) / "figures.txt"
    if not path.is_file():
        log = Path(folder) / "command.log"
        last = log.read_text().strip().splitlines()[-1:] if log.is_file() else []
        raise ValueError(f"{folder}: no figures" + (f" ({last[0]})" if last else ""))
    return wrdata.read_par(path)


SPACING_COLUMNS = ("spacing_mhz", "if_mhz", "iip3_dbm", "im3_low_dbc", "im3_high_dbc")
LO_DRIVE_COLUMNS = ("lo_vpp", "transistor_cg_db", "model_cg_db")


def rows(path, columns):
    """The rows of a CSV file of the bench, as dicts of floats."""
    table = wrdata.read_csv(path, columns)
    return [dict(zip(columns, values)) for values in zip(*(table[name] for name in columns))]


# RANGE OF THE MODEL

def model_range(gaps, limit_db=GAP_LIMIT_DB, anchor_ghz=FIT_GHZ):
    """The measured frequencies around anchor_ghz over which the intercept gap holds to limit_db.

    gaps holds (GHz, gap in dB or None for a failed run) in any order. Returns (low, high, misses), with
    misses the (GHz, gap) of the nearest frequency outside on each side that missed or failed. The range
    ends at the last measured frequency that holds, and is not extended between measurements."""
    points = sorted(gaps)
    frequencies = [f for f, _ in points]
    if len(set(frequencies)) != len(frequencies):
        raise ValueError("a frequency of the record appears twice")
    at = [i for i, f in enumerate(frequencies) if math.isclose(f, anchor_ghz, rel_tol=1e-9)]
    if not at:
        raise ValueError(f"the record has no run at {anchor_ghz:g} GHz, where the model is fitted")

    def holds(i):
        gap = points[i][1]
        return gap is not None and math.isfinite(gap) and abs(gap) <= limit_db

    if not holds(at[0]):
        raise ValueError(f"the model misses by more than {limit_db:g} dB at {anchor_ghz:g} GHz, where it is fitted")
    low = high = at[0]
    while low > 0 and holds(low - 1):
        low -= 1
    while high < len(points) - 1 and holds(high + 1):
        high += 1
    misses = [points[i] for i in (low - 1, high + 1) if 0 <= i < len(points)]
    return frequencies[low], frequencies[high], misses


def range_text(low, high, misses, limit_db=GAP_LIMIT_DB):
    """A sentence that states the model's range."""
    text = (f"The model's intercept holds to {limit_db:g} dB of the transistors' from {low:g} to {high:g} GHz "
            "(the measured frequencies of this table).")
    outside = [f"{f:g} GHz ({gap:+.2f} dB)" if gap is not None else f"{f:g} GHz (failed)" for f, gap in misses]
    if outside:
        text += " It misses at " + " and ".join(outside) + "."
    return text


def read_frequency_gaps(text):
    """[(GHz, gap or None)] from the IIP3 against RF frequency table of a records file."""
    _, heading, rest = text.partition(FREQUENCY_HEADING + "\n")
    if not heading:
        raise ValueError(f"no section {FREQUENCY_HEADING!r}")
    gaps, started = [], False
    for line in rest.splitlines():
        if line.startswith("## "):
            break
        if line.startswith("|---"):
            started = True
            continue
        if not started:
            continue
        if not line.startswith("|"):
            if gaps:
                break
            continue
        match = TABLE_ROW.match(line)
        if not match:
            raise ValueError(f"garbled row of the frequency table: {line!r}")
        if match[2] == "failed":
            gaps.append((float(match[1]), None))
            continue
        try:
            gaps.append((float(match[1]), float(match[4])))
        except ValueError:
            raise ValueError(f"garbled row of the frequency table: {line!r}") from None
    if not gaps:
        raise ValueError(f"the section {FREQUENCY_HEADING!r} has no table rows")
    return gaps


def frequency_section(root, command):
    runs = sorted(Path(root, "spec", "model").glob("tt_frf_*"), key=lambda p: float(p.name.split("_")[-1]))
    if not runs:
        raise ValueError(f"{root}: no runs of the bench model")
    lines = [FREQUENCY_HEADING, "",
             "Each frequency has its own block runs, single-tone sweep, fit and transistor two-tone: tones at f and "
             f"f + 5 MHz of {TWO_TONE_DBM:g} dBm each, LO 20 MHz under f. The gap is the model's intercept less the "
             f"transistors'. The slope is the rise of the transistors' larger third-order line from {SLOPE_FROM_DBM:g} "
             f"dBm, in dB per dB.",
             "",
             "| RF (GHz) | Model IIP3 (dBm) | Transistor IIP3 (dBm) | Gap (dB) | Transistor IM3 low, high (dBc) "
             f"| Slope | Model CG (dB) | Transistor CG (dB) | Fitted phase change at {TWO_TONE_DBM:g} dBm (deg) |",
             "|---|---|---|---|---|---|---|---|---|"]
    failed, gaps = [], []
    for run in runs:
        ghz = float(run.name.split("_")[-1]) / 1e9
        try:
            f = figures(run)
            wrdata.need(f, FREQUENCY_FIGURES, run / "figures.txt")
        except (OSError, ValueError) as e:
            failed.append(str(e))
            gaps.append((ghz, None))
            lines.append(f"| {ghz:g} | failed | | | | | | | |")
            continue
        gaps.append((ghz, f["iip3_dbm"] - f["iip3_transistor_dbm"]))
        lines.append(f"| {ghz:g} | {f['iip3_dbm']:.2f} | {f['iip3_transistor_dbm']:.2f} "
                     f"| {f['iip3_dbm'] - f['iip3_transistor_dbm']:+.2f} "
                     f"| {f['im3_low_transistor_dbc']:.1f}, {f['im3_high_transistor_dbc']:.1f} "
                     f"| {f['im3_slope_transistor']:.2f} | {f['cg_model_db']:.2f} | {f['cg_transistor_db']:.2f} | {f['fit_phase_change_deg']:.3f} |")
    try:
        lines += ["", range_text(*model_range(gaps))]
    except ValueError as e:
        failed.append(f"no range of the model: {e}")
    lines += ["", f"Command: `{command}`", ""]
    lines += [f"- Failed: {text}" for text in failed]
    return lines, failed


def sweeps_section(root, command):
    run = Path(root, "spec", "model_sweeps", "tt")
    f = figures(run)
    lines = ["## IIP3 against tone spacing", "",
             "The model fitted at 2.45 GHz, with tones at 2.450 GHz and 2.450 GHz plus the spacing, "
             f"{TWO_TONE_DBM:g} dBm each, and the LO 20 MHz under the lower tone. For the 20 MHz spacing the LO sits 30 MHz under it, because "
             "the lower third-order line would otherwise fall at DC. The model holds no memory but its IF pole, so "
             "the intercept moves only as the pole weighs the lines.", "",
             "| Spacing (MHz) | IF of the lower tone (MHz) | Model IIP3 (dBm) | IM3 low (dBc) | IM3 high (dBc) |",
             "|---|---|---|---|---|"]
    for row in rows(run / "spacing.csv", SPACING_COLUMNS):
        lines.append(f"| {row['spacing_mhz']:g} | {row['if_mhz']:g} | {row['iip3_dbm']:.2f} "
                     f"| {row['im3_low_dbc']:.1f} | {row['im3_high_dbc']:.1f} |")
    lines += ["", f"At 5 MHz the transistors read {f['iip3_transistor_dbm']:.2f} dBm in the same run.", ""]

    lines += ["## Conversion gain against LO drive", "",
              "The model fitted at 2.45 GHz, and the transistors, at -40 dBm and 2.45 GHz. The LO drive is the "
              "differential swing at the buffer input when matched, as in the lo_drive bench (400 mVpp is 0.2 V "
              "peak EMF a side behind 50 ohm).", "",
              "| LO (Vpp differential) | Transistor CG (dB) | Model CG (dB) | Model less transistors (dB) |",
              "|---|---|---|---|"]
    for row in rows(run / "lo_drive.csv", LO_DRIVE_COLUMNS):
        transistor, model = row["transistor_cg_db"], row["model_cg_db"]
        lines.append(f"| {row['lo_vpp']:g} | {transistor:.2f} | {model:.2f} | {model - transistor:+.2f} |")
    lines += ["", f"Command: `{command}`", ""]
    return lines


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 5:
        print("usage: python3 -m copmix.records FREQUENCY_RUN FREQUENCY_COMMAND SWEEP_RUN SWEEP_COMMAND OUT",
              file=sys.stderr)
        return 2
    frequency_run, frequency_command, sweep_run, sweep_command, out = argv
    try:
        frequency, failed = frequency_section(frequency_run, frequency_command)
        sweeps = sweeps_section(sweep_run, sweep_command)
    except (OSError, ValueError) as e:
        print(f"copmix.records: {e}", file=sys.stderr)
        return 1
    text = ["# Model records", "",
            "Generated by `make records` (python/copmix/records.py) from the runs named below. Edits by hand are "
            "lost at the next run.", "",
            "Every run is at tt, with the extracted mixer core in the transistor runs and the schematic LNA, LO "
            "buffer and bias. The model's parameters come from block runs in the same run (the LNA loaded by the "
            "mixer, the LO buffer loaded by the quad, the mixer core alone), its cubic from a single-tone sweep "
            "from -50 to -24 dBm on the transistors (the small-signal term of a fit in the square and the fourth "
            "power of the level), and its limit from the same sweep up to -10 dBm.", "",
            *frequency, *sweeps]
    Path(out).write_text("\n".join(text).rstrip("\n") + "\n")
    if failed:
        print(f"copmix.records: {len(failed)} run(s) failed, listed in {out}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
