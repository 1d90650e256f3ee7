"""The figures of a bench script, printed for signoff as "name = number"."""

import math
import sys


def report(program, measure):
    """Print what measure() returns, (figures, notes), and return the exit status.

    Notes go to stderr. A missing file, an OSError or a ValueError, and a figure that is not
    finite, print one error line on stderr and no figure, and give 1."""
    try:
        figures, notes = measure()
        for name, value in figures.items():
            if not math.isfinite(value):
                raise ValueError(f"{name} is not a finite number ({value})")
    except FileNotFoundError as e:
        print(f"{program}: error: missing file {e.filename}", file=sys.stderr)
        return 1
    except (OSError, ValueError) as e:
        print(f"{program}: error: {e}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"{program}: note: {note}", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.6g}")
    return 0


def command(program, measure, argv=None):
    """The command line of a bench script that signoff runs in SIGNOFF_DIR. With --read-only,
    measure(True) reads the outputs of an earlier run again and simulates nothing."""
    argv = sys.argv[1:] if argv is None else argv
    if argv not in ([], ["--read-only"]):
        print(f"usage: python3 -m {program} [--read-only]   (run by signoff, in SIGNOFF_DIR)", file=sys.stderr)
        return 2
    return report(program, lambda: measure(bool(argv)))
