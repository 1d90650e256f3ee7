"""Tables of the crossing runs for doc/crossings.md, read from the log that make crossings writes."""

import re
import sys
from pathlib import Path

FIGURES = {
    "lna_ac": ("s11_max_db", "av_2450mhz_db", "lna_drain_v"),
    "lna_noise": ("nf_max_db", "nf_400mhz_db", "nf_2450mhz_db"),
    "lna_loop": ("phase_margin_deg", "gain_margin_db", "phase_margin_open_deg", "phase_margin_50ohm_deg"),
    "bias_startup": ("iref_ua", "settle_us", "vb_cg_v", "vb_sw_v", "idd_ma"),
    "lo_drive": ("gain_delta_db", "cg_hi_db", "cg_lo_db", "vds_min_q1_lo"),
    "chain": ("cg_db", "if_sfdr_db", "lo_line_dbc", "sum_line_dbc", "if_imbalance_db", "power_mw", "vds_min_q1", "vds_min_q4"),
    "model": ("iip3_transistor_dbm", "im3_slope_transistor", "im3_low_transistor_dbc", "im3_high_transistor_dbc",
              "iip3_dbm", "cg_error_db"),
    "bias_copy": ("branch_copy_ratio", "branch_q4_copy_ratio", "branch_drop_mv", "copy_drop_mv"),
}

# signoff's summary line ends after about 35 figures ("and 4 more"), so the model's intercept gap, printed last,
# is worked out here from the two intercepts as the bench does
DERIVED = {"model": {"iip3_gap_db": lambda v: abs(float(v["iip3_dbm"]) - float(v["iip3_transistor_dbm"]))}}

LINE = re.compile(r"^(\w+) (\w+)(?: [^:]*)?: (.*)$")
TRUNCATED = re.compile(r" and \d+ more$")
RUN_FOLDER = re.compile(r"runs in (\S+)$")


def read(lines, root=None):
    """(figures by bench and corner, command by bench and corner) from the log.

    A summary line that signoff cut short is completed from the run folder's figures.txt, which a command
    bench writes, when root (the project's root) is given and the log names the run folder."""
    runs, commands, command, cut = {}, {}, None, []
    for line in lines:
        if line.startswith("== "):
            command, cut = line[3:].strip(), []
            continue
        folder = RUN_FOLDER.search(line)
        if folder and root is not None:
            for bench, corner in cut:
                path = Path(root) / folder.group(1) / bench / corner / "figures.txt"
                if path.is_file():
                    figures = dict(row.split() for row in path.read_text().splitlines() if row.strip())
                    runs[bench][corner] = {**figures, **runs[bench][corner]}
            cut = []
            continue
        match = LINE.match(line.strip())
        if not match or match.group(1) not in FIGURES:
            continue
        bench, corner = match.group(1), match.group(2)
        if TRUNCATED.search(match.group(3)):
            cut.append((bench, corner))
        shown = TRUNCATED.sub("", match.group(3))
        values = dict(pair.split("=", 1) for pair in shown.split(", ") if "=" in pair)
        runs.setdefault(bench, {})[corner] = values
        commands.setdefault(bench, {})[corner] = command
    return runs, commands


def tables(runs, commands):
    out = []
    for bench, names in FIGURES.items():
        if bench not in runs:
            continue
        out.append(f"### {bench}\n")
        derived = DERIVED.get(bench, {})
        out.append("| Crossing | " + " | ".join(list(names) + list(derived)) + " |")
        out.append("|---" * (len(names) + len(derived) + 1) + "|")
        for corner, values in runs[bench].items():
            missing = [name for name in names if name not in values]
            if missing:
                raise ValueError(f"{bench} {corner}: no {', '.join(missing)} in the log")
            cells = [float(values[name]) for name in names] + [rule(values) for rule in derived.values()]
            out.append(f"| {corner} | " + " | ".join(f"{value:.4g}" for value in cells) + " |")
        out.append("")
        out.append("Commands:\n")
        for command in dict.fromkeys(commands[bench][corner] for corner in runs[bench]):
            out.append(f"- `{command}`")
        out.append("")
    if not out:
        raise ValueError("no crossing figures in the log")
    return "\n".join(out)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if not argv:
        print("usage: python3 -m copmix.crossings LOG [LOG ...]", file=sys.stderr)
        return 2
    for path in argv:
        with open(path) as log:
            runs, commands = read(log, root=".")
        print(tables(runs, commands))
    return 0


if __name__ == "__main__":
    sys.exit(main())
