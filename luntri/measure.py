"""Carrier figures from the iout, sq and idd waveforms that the carrier bench writes."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

REQUIRED_COLUMNS = ("time", "iout", "idd")
MIN_ROWS = 10
SETTLE_PERIODS = 2
SETTLE_SHARE = 0.2
MIN_PERIODS = 3
CENTRAL_SHARE = 0.8

# Hysteresis levels as shares of the settled swing
LOWER_LEVEL = 0.3
UPPER_LEVEL = 0.7

# A stalled carrier sits at one level with solver ripple on it. Below this
# swing (in A) we find no extremes at all, so the ripple never reads as
# oscillation.
MIN_SWING = 0.1e-6


class CarrierError(Exception):
    """The waveform file cannot be measured."""


@dataclass
class Waveform:
    time: np.ndarray
    iout: np.ndarray
    idd: np.ndarray


@dataclass
class Extremes:
    time: np.ndarray
    value: np.ndarray
    is_peak: np.ndarray


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def read_columns(path, required):
    """Named columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise CarrierError(f"{path}: no such file") from None
    except UnicodeDecodeError:
        raise CarrierError(f"{path}: not a text file") from None
    except OSError as exc:
        raise CarrierError(f"{path}: cannot be read ({exc.strerror})") from None

    lines = [(number, line) for number, line in enumerate(text.splitlines(), 1) if line.strip()]
    if not lines:
        raise CarrierError(f"{path}: empty file")

    # header
    header_number, header = lines[0]
    names = header.lower().split()
    if any(_is_number(name) for name in names):
        raise CarrierError(f"{path}, line {header_number}: no header of column names "
                           "(wrdata needs wr_vecnames set)")
    missing = [name for name in required if name not in names]
    if missing:
        raise CarrierError(f"{path}: no column {', '.join(missing)} in header '{header.strip()}'")
    for name in required:
        if names.count(name) > 1:
            raise CarrierError(f"{path}: column {name} appears more than once "
                               "(wrdata needs wr_singlescale set)")

    # rows
    body = lines[1:]
    if len(body) < MIN_ROWS:
        raise CarrierError(f"{path}: {len(body)} data rows, at least {MIN_ROWS} needed")
    rows = []
    for number, line in body:
        fields = line.split()
        if len(fields) != len(names):
            raise CarrierError(f"{path}, line {number}: {len(fields)} values "
                               f"under {len(names)} column names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise CarrierError(f"{path}, line {number}: non-numeric value in '{line.strip()}'") from None
    data = np.array(rows)

    bad = np.flatnonzero(~np.all(np.isfinite(data), axis=1))
    if bad.size:
        raise CarrierError(f"{path}, line {body[bad[0]][0]}: value is not finite")

    columns = {name: data[:, names.index(name)] for name in required}
    stalled = np.flatnonzero(np.diff(columns["time"]) <= 0)
    if stalled.size:
        raise CarrierError(f"{path}, line {body[stalled[0] + 1][0]}: time does not increase")
    return columns


def read_waveform(path):
    columns = read_columns(path, REQUIRED_COLUMNS)
    return Waveform(time=columns["time"], iout=columns["iout"], idd=columns["idd"])


def _refine_corner(time, current, index, sign):
    """Corner of a sampled triangle as the meeting point of its two flanking segments."""
    sample = (time[index], current[index])
    if index < 2 or index > len(time) - 3:
        return sample

    t = time[index - 2:index + 3]
    y = sign * current[index - 2:index + 3]
    slope_left = (y[1] - y[0]) / (t[1] - t[0])
    slope_right = (y[4] - y[3]) / (t[4] - t[3])
    if slope_left <= 0 or slope_right >= 0:
        return sample

    # The true corner of a straight-sided triangle lies between the two
    # neighbours of the extreme sample, so anything outside that or below the
    # sample itself means the sides are not straight there.
    corner_time = (y[3] - y[1] + slope_left * t[1] - slope_right * t[3]) / (slope_left - slope_right)
    if not t[1] <= corner_time <= t[3]:
        return sample
    corner = y[1] + slope_left * (corner_time - t[1])
    if corner < y[2]:
        return sample
    return corner_time, sign * corner


def find_extremes(time, current, min_swing=MIN_SWING):
    """Peaks and troughs of a triangle, alternating, in time order.

    The swing is taken over the later half of the record so that start-up
    does not set the levels. Each extreme is the largest or smallest sample
    between a crossing of the upper level and the next crossing of the lower
    one (or the reverse), then refined to the corner of the triangle.
    """
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    none = Extremes(np.empty(0), np.empty(0), np.empty(0, dtype=bool))

    # levels
    settled = current[time >= 0.5 * (time[0] + time[-1])]
    low, high = settled.min(), settled.max()
    swing = high - low
    if swing < min_swing:
        return none
    lower = low + LOWER_LEVEL * swing
    upper = low + UPPER_LEVEL * swing

    # crossings with hysteresis
    state = np.where(current > upper, 1, np.where(current < lower, -1, 0))
    marked = np.flatnonzero(state)
    if marked.size == 0:
        return none
    changes = np.flatnonzero(np.diff(state[marked])) + 1
    crossings = marked[changes]
    rising = state[crossings] > 0

    # extremes between crossings
    times, values, peaks = [], [], []
    for start, end, is_peak in zip(crossings[:-1], crossings[1:], rising[:-1]):
        segment = current[start:end]
        index = start + (np.argmax(segment) if is_peak else np.argmin(segment))
        corner_time, corner = _refine_corner(time, current, index, 1 if is_peak else -1)
        times.append(corner_time)
        values.append(corner)
        peaks.append(bool(is_peak))
    return Extremes(np.array(times), np.array(values), np.array(peaks, dtype=bool))


def complete_periods(extremes):
    """Index triples (trough, peak, next trough) into the extremes."""
    flags = extremes.is_peak
    return [(index, index + 1, index + 2) for index in range(len(flags) - 2)
            if not flags[index] and flags[index + 1] and not flags[index + 2]]


def _window(time, values, start, end):
    inside = (time > start) & (time < end)
    t = np.concatenate(([start], time[inside], [end]))
    y = np.concatenate(([np.interp(start, time, values)], values[inside], [np.interp(end, time, values)]))
    return t, y


def mean_between(time, values, start, end):
    """Time average of a sampled waveform from start to end."""
    t, y = _window(time, values, start, end)
    return float(np.sum(np.diff(t) * (y[1:] + y[:-1])) / (2 * (end - start)))


def fit_ramp(time, current, start, end, share=CENTRAL_SHARE):
    """Slope and largest deviation of a straight-line fit over the central share of a ramp."""
    slope, _, _, deviation = fit_line(time, current, start, end, share)
    return slope, deviation


def fit_line(time, current, start, end, share=CENTRAL_SHARE):
    """Slope, a point (time, current) on the line, and largest deviation of the fit of fit_ramp."""
    margin = 0.5 * (1 - share) * (end - start)
    t, y = _window(time, current, start + margin, end - margin)

    # Weight each sample by the time it stands for, because the solver crowds
    # its steps near events and an unweighted fit would lean towards them.
    steps = np.diff(t)
    weight = np.zeros_like(t)
    weight[:-1] += 0.5 * steps
    weight[1:] += 0.5 * steps

    t_mean = np.sum(weight * t) / np.sum(weight)
    y_mean = np.sum(weight * y) / np.sum(weight)
    slope = np.sum(weight * (t - t_mean) * (y - y_mean)) / np.sum(weight * (t - t_mean) ** 2)
    deviation = np.max(np.abs(y - y_mean - slope * (t - t_mean)))
    return float(slope), float(t_mean), float(y_mean), float(deviation)


def largest_retrace(time, current, start, end, rising):
    """Largest move against the ramp's direction between two times, in A."""
    inside = (time >= start) & (time <= end)
    values = current[inside] if rising else -current[inside]
    if values.size < 2:
        return 0.0
    return float(np.max(np.maximum.accumulate(values) - values))


def measure(waveform, settle_periods=SETTLE_PERIODS, min_periods=MIN_PERIODS):
    """Carrier figures by name, in print order."""
    time, iout, idd = waveform.time, waveform.iout, waveform.idd
    extremes = find_extremes(time, iout)

    # A power-up can leave a few wild swings, so the first periods and the
    # first part of the record are both left out.
    settled = time[0] + SETTLE_SHARE * (time[-1] - time[0])
    periods = [period for period in complete_periods(extremes)[settle_periods:]
               if extremes.time[period[0]] >= settled]

    # not oscillating
    if len(periods) < min_periods:
        middle = 0.5 * (time[0] + time[-1])
        return {"idd_ua": 1e6 * mean_between(time, idd, middle, time[-1]), "oscillating": 0}

    # periods
    troughs = np.array([period[0] for period in periods] + [periods[-1][2]])
    peaks = np.array([period[1] for period in periods])
    starts = extremes.time[troughs[:-1]]
    tops = extremes.time[peaks]
    ends = extremes.time[troughs[1:]]
    lengths = ends - starts
    p2p = extremes.value[peaks].mean() - extremes.value[troughs].mean()

    # ramps
    up = np.array([fit_ramp(time, iout, start, top) for start, top in zip(starts, tops)])
    down = np.array([fit_ramp(time, iout, top, end) for top, end in zip(tops, ends)])
    worst = max(up[:, 1].max(), down[:, 1].max())

    # A turn that is not clean moves back against the new direction, so a
    # comparator level near the turn is crossed three times.
    retrace = max(max(largest_retrace(time, iout, start, top, True),
                      largest_retrace(time, iout, top, end, False))
                  for start, top, end in zip(starts, tops, ends))

    # One A/s is exactly one uA/us, so the slopes need no scaling.
    return {
        "freq_khz": float(1e-3 / lengths.mean()),
        "p2p_ua": float(1e6 * p2p),
        "duty_pct": float(100 * np.mean((tops - starts) / lengths)),
        "linearity_pct": float(100 * worst / p2p),
        "turn_reversal_pct": float(100 * retrace / p2p),
        "slope_up_ua_us": float(up[:, 0].mean()),
        "slope_dn_ua_us": float(-down[:, 0].mean()),
        "idd_ua": 1e6 * mean_between(time, idd, starts[0], ends[-1]),
        "oscillating": 1,
    }


def measure_file(path):
    return measure(read_waveform(path))


def format_figures(figures):
    lines = []
    for name, value in figures.items():
        text = str(value) if isinstance(value, int) else f"{float(value):.6g}"
        lines.append(f"{name} = {text}\n")
    return "".join(lines)
