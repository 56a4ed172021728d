"""Start-up time and trigger chatter of the carrier from the start-up bench's waveforms."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

from luntri.measure import CarrierError, read_columns

FILE_NAME = "startup.txt"

# A half-period counts once it lies within this share of the settled one and
# iout crosses both levels in it.
TOLERANCE = 0.2
LOW_CROSSING = 3e-6
HIGH_CROSSING = 9e-6
RUN_LENGTH = 3
SETTLED_HALVES = 4

# sq pulses shorter than RUNT_WIDTH count as chatter once the supply has
# passed RUNT_SUPPLY of its final value.
RUNT_WIDTH = 100e-9
RUNT_SUPPLY = 0.9


def edges(time, sq):
    """Times where sq crosses the middle of its swing, either way."""
    level = 0.5 * (sq.max() + sq.min())
    above = sq > level
    index = np.flatnonzero(above[1:] != above[:-1])
    fraction = (level - sq[index]) / (sq[index + 1] - sq[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def start_up(time, iout, sq, ramp_end):
    """Time from ramp_end to the first of RUN_LENGTH good half-periods, or None."""
    crossings = edges(time, sq)
    crossings = crossings[crossings > ramp_end]
    if crossings.size < RUN_LENGTH + SETTLED_HALVES:
        return None
    halves = np.diff(crossings)
    settled = np.median(halves[-SETTLED_HALVES:])

    # A carrier that stops before the end of the record has not started.
    if time[-1] - crossings[-1] > 2.5 * settled:
        return None

    good = []
    for start, end in zip(crossings[:-1], crossings[1:]):
        inside = (time >= start) & (time <= end)
        span = iout[inside]
        swings = span.size > 0 and span.min() < LOW_CROSSING and span.max() > HIGH_CROSSING
        good.append(bool(swings) and abs((end - start) / settled - 1) <= TOLERANCE)

    for index in range(len(good) - RUN_LENGTH + 1):
        if all(good[index:index + RUN_LENGTH]):
            return float(crossings[index] - ramp_end)
    return None


def ramp_end(time, supply):
    """First time the supply reaches 99.9% of its final value."""
    return float(time[np.argmax(supply >= 0.999 * supply[-1])])


def supply_time(time, supply, share):
    """First time the supply passes a share of its final value, between samples."""
    level = share * supply[-1]
    index = int(np.argmax(supply >= level))
    if index == 0:
        return float(time[0])
    fraction = (level - supply[index - 1]) / (supply[index] - supply[index - 1])
    return float(time[index - 1] + fraction * (time[index] - time[index - 1]))


def runts(time, sq, supply):
    """Count of sq pulses shorter than RUNT_WIDTH that end at or after the RUNT_SUPPLY time."""
    crossings = edges(time, sq)
    widths = np.diff(crossings)
    late = crossings[1:] >= supply_time(time, supply, RUNT_SUPPLY)
    return int(np.count_nonzero(late & (widths < RUNT_WIDTH)))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luntri.startup",
                                     description="Start-up time and sq runts from the start-up bench's waveforms.")
    parser.add_argument("path", nargs="?", help=f"{FILE_NAME} or its folder (default: $SIGNOFF_DIR)")
    arguments = parser.parse_args(argv)

    folder = arguments.path or os.environ.get("SIGNOFF_DIR")
    try:
        if not folder:
            raise CarrierError(f"SIGNOFF_DIR is not set and no {FILE_NAME} was given")
        path = Path(folder)
        path = path / FILE_NAME if path.is_dir() else path
        columns = read_columns(path, ("time", "iout", "sq", "supply"))
    except CarrierError as exc:
        print(f"startup: error: {exc}", file=sys.stderr)
        return 1

    time, sq, supply = columns["time"], columns["sq"], columns["supply"]
    chatter = runts(time, sq, supply)
    delay = start_up(time, columns["iout"], sq, ramp_end(time, supply))
    if delay is None:
        print(f"startup: error: no {RUN_LENGTH} regular half-periods with iout across "
              f"{1e6 * LOW_CROSSING:g} and {1e6 * HIGH_CROSSING:g} uA after the ramp", file=sys.stderr)
        return 1
    print(f"osc_us = {1e6 * delay:.6g}")
    print(f"runts = {chatter}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
