"""Print the carrier figures of one carrier bench run as name = number lines."""

import argparse
import os
import sys
from pathlib import Path

from luntri.measure import CarrierError, format_figures, measure_file

FILE_NAME = "carrier.txt"


def carrier_file(argument=None, environ=None):
    """The waveform file named on the command line, else the one in $SIGNOFF_DIR."""
    if argument:
        path = Path(argument)
        return path / FILE_NAME if path.is_dir() else path

    environ = os.environ if environ is None else environ
    folder = environ.get("SIGNOFF_DIR")
    if not folder:
        raise CarrierError(f"SIGNOFF_DIR is not set and no {FILE_NAME} was given")
    return Path(folder) / FILE_NAME


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m luntri.carrier_post",
        description="Measure the carrier waveform written by the carrier bench.")
    parser.add_argument("path", nargs="?",
                        help=f"{FILE_NAME} or the run folder holding it (default: $SIGNOFF_DIR/{FILE_NAME})")
    arguments = parser.parse_args(argv)

    # Every figure is computed before the first is printed, so a bad file
    # leaves no partial result for the run to judge.
    try:
        figures = measure_file(carrier_file(arguments.path))
    except CarrierError as exc:
        print(f"carrier_post: error: {exc}", file=sys.stderr)
        return 1

    sys.stdout.write(format_figures(figures))
    return 0


if __name__ == "__main__":
    sys.exit(main())
