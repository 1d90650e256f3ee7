import sys

from copmix import loop, spectrum, wrdata
from copmix.figures import report


def chain_run(stem):
    """Chain figures from <stem>.txt and <stem>.par in the run folder."""
    txt, parfile = wrdata.run_file(stem + ".txt"), wrdata.run_file(stem + ".par")
    cols = wrdata.read_table(txt)
    wrdata.need(cols, spectrum.CHAIN_COLUMNS, txt)
    par = wrdata.read_par(parfile)
    wrdata.need(par, spectrum.CHAIN_PARAMS, parfile)
    try:
        return spectrum.chain_figures(cols["time"], cols, par)
    except ValueError as e:
        raise ValueError(f"{txt}: {e}") from None


def chain():
    return chain_run("chain"), []


def lo_drive():
    hi, lo = chain_run("lo_hi"), chain_run("lo_lo")
    return {
        "cg_hi_db": hi["cg_db"],
        "cg_lo_db": lo["cg_db"],
        "gain_delta_db": abs(hi["cg_db"] - lo["cg_db"]),
        "vds_min_q1_hi": hi["vds_min_q1"],
        "vds_min_q1_lo": lo["vds_min_q1"],
    }, []


LOOP_STATES = ("50ohm", "open")


def loop_gain():
    states, paths = {}, []
    for label in LOOP_STATES:
        path = wrdata.run_file(f"loop_{label}.txt")
        cols = wrdata.read_table(path)
        wrdata.need(cols, ("frequency", "t_re", "t_im"), path)
        states[label] = (cols["frequency"], cols["t_re"] + 1j * cols["t_im"])
        paths.append(path)
    try:
        return loop.least_margins(states)
    except ValueError as e:
        raise ValueError(f"{' and '.join(paths)}: {e}") from None


KINDS = {"chain": chain, "lo_drive": lo_drive, "loop": loop_gain}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in KINDS:
        print("usage: SIGNOFF_DIR=<run folder> python3 -m copmix.post chain|lo_drive|loop",
              file=sys.stderr)
        return 2
    kind = argv[0]
    return report(f"copmix.post {kind}", KINDS[kind])


if __name__ == "__main__":
    sys.exit(main())
