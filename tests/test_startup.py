"""Start-up measurement on synthetic power-ups with a known start."""

import numpy as np
import pytest

from luntri import startup

RAMP_US = 10.0
HALF = 2.5e-6
LOW = 2e-6
HIGH = 10e-6
GLITCH = 130e-9


def power_up(start, halves=12, glitches=(), runts=(), growth=0, stall_after=None, seed=1):
    """Time, iout and sq of a carrier whose first full half-period begins at `start`.

    `growth` half-periods before `start` swing only between 4 and 8 uA, each
    glitch is a 130 ns sq pulse with an iout spike, as a power-up can give, and
    each runt is a (time, width) pulse of sq alone.
    """
    times = [0.0, start - growth * HALF]
    levels = [0.0, 6e-6]
    level_sq = [0.0, 0.0]
    for index in range(growth):
        rising = index % 2 == (growth % 2)
        times.append(times[-1] + HALF)
        levels.append(8e-6 if rising else 4e-6)
        level_sq.append(1.8 if rising else 0.0)
    times.append(start)
    levels.append(LOW)
    level_sq.append(0.0)
    for index in range(halves):
        if stall_after is not None and index >= stall_after:
            break
        times.append(times[-1] + HALF)
        levels.append(HIGH if index % 2 == 0 else LOW)
        level_sq.append(1.8 if index % 2 == 0 else 0.0)
    end = start + halves * HALF + HALF

    rng = np.random.default_rng(seed)
    time = np.cumsum(rng.uniform(5e-9, 25e-9, size=int(end / 15e-9)))
    pulses = [(glitch, GLITCH, True) for glitch in glitches] + [(begin, width, False) for begin, width in runts]

    # Sample every pulse edge and 1 ns ahead of it, so that each pulse
    # measures within 1 ns of its set width.
    corners = [t for begin, width, _ in pulses for t in (begin - 1e-9, begin, begin + width - 1e-9, begin + width)]
    time = np.union1d(time[time < end], [t for t in times + corners if t < end])
    iout = np.interp(time, times, levels)

    # sq is high while the ramp rises
    segment = np.clip(np.searchsorted(times, time, side="right") - 1, 0, len(times) - 2)
    sq = np.where(np.diff(levels)[segment] > 0, 1.8, 0.0)
    sq[time < times[1]] = 0.0
    for begin, width, spike in pulses:
        pulse = (time >= begin) & (time < begin + width)
        sq[pulse] = 1.8 - sq[pulse]
        if spike:
            iout[pulse] = 40e-6
    return time, iout, sq


def write(folder, columns, ramp_us=RAMP_US, supply=1.8):
    time = columns[0]
    vdd = supply * np.clip(time / (1e-6 * ramp_us), 0, 1)
    lines = [" time  iout  sq  supply"] + [" %.10e %.10e %.10e %.10e" % row for row in zip(*columns, vdd)]
    path = folder / "startup.txt"
    path.write_text("\n".join(lines) + "\n")
    return path


def run(folder, capsys):
    code = startup.main([str(folder)])
    captured = capsys.readouterr()
    return code, captured


def figures(captured):
    pairs = [line.split(" = ") for line in captured.out.splitlines()]
    assert [name for name, _ in pairs] == ["osc_us", "runts"]
    return {name: int(value) if name == "runts" else float(value) for name, value in pairs}


@pytest.mark.parametrize("delay_us", [1.5, 7.0])
def test_clean_start(tmp_path, capsys, delay_us):
    write(tmp_path, power_up(1e-6 * (RAMP_US + delay_us)))
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    assert figures(captured) == {"osc_us": pytest.approx(delay_us, abs=0.03), "runts": 0}


def test_glitch_before_the_carrier_is_not_a_start(tmp_path, capsys):
    write(tmp_path, power_up(16e-6, glitches=(10.4e-6, 11.0e-6)))
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    assert figures(captured) == {"osc_us": pytest.approx(6.0, abs=0.03), "runts": 0}


def test_growing_swing_is_not_a_start(tmp_path, capsys):
    write(tmp_path, power_up(20e-6, growth=3))
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    assert figures(captured) == {"osc_us": pytest.approx(10.0, abs=0.03), "runts": 0}


# runts

def test_one_runt(tmp_path, capsys):
    write(tmp_path, power_up(11.5e-6, runts=[(10.5e-6, 40e-9)]))
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    assert figures(captured) == {"osc_us": pytest.approx(1.5, abs=0.03), "runts": 1}


def test_high_and_low_runts(tmp_path, capsys):
    # The second runt drops sq inside the first high half-period, which
    # delays the start by that half-period.
    write(tmp_path, power_up(11.5e-6, runts=[(10.5e-6, 40e-9), (12.5e-6, 40e-9)]))
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    assert figures(captured) == {"osc_us": pytest.approx(4.0, abs=0.03), "runts": 2}


@pytest.mark.parametrize("width_ns, count", [(4, 1), (40, 1), (60, 1), (99, 1), (101, 0), (150, 0), (250, 0)])
def test_runt_width(tmp_path, capsys, width_ns, count):
    write(tmp_path, power_up(11.5e-6, runts=[(10.5e-6, 1e-9 * width_ns)]))
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    assert figures(captured)["runts"] == count


@pytest.mark.parametrize("ramp_us, supply", [(10.0, 1.8), (20.0, 1.4)])
@pytest.mark.parametrize("begin_ns, count", [(-50, 0), (-20, 1), (100, 1)])
def test_runts_after_ninety_percent_of_the_supply(tmp_path, capsys, ramp_us, supply, begin_ns, count):
    # A 40 ns runt that starts 20 ns ahead of the 90% time ends after it, and
    # only the later edge decides.
    ninety = 0.9e-6 * ramp_us
    columns = power_up(1e-6 * (ramp_us + 1.5), runts=[(ninety + 1e-9 * begin_ns, 40e-9)])
    write(tmp_path, columns, ramp_us=ramp_us, supply=supply)
    code, captured = run(tmp_path, capsys)
    assert code == 0, captured.err
    assert figures(captured) == {"osc_us": pytest.approx(1.5, abs=0.03), "runts": count}


@pytest.mark.parametrize("stall_after, runts", [
    (0, ()),
    (4, ()),
    (4, [(10.5e-6, 40e-9)]),
    (8, ()),
])
def test_stall_fails(tmp_path, capsys, stall_after, runts):
    write(tmp_path, power_up(11.5e-6, runts=runts, stall_after=stall_after))
    code, captured = run(tmp_path, capsys)
    assert code == 1
    assert captured.out == "" and "regular half-periods" in captured.err


def test_stall_after_a_glitch_fails(tmp_path, capsys):
    write(tmp_path, power_up(12e-6, glitches=(10.4e-6,), stall_after=2))
    code, captured = run(tmp_path, capsys)
    assert code != 0
    assert captured.out == "" and "error" in captured.err


@pytest.mark.parametrize("content, message", [
    (None, "no such file"),
    (" time  iout  supply\n" + "".join(f" {k}e-9 1e-6 1.8\n" for k in range(20)), "sq"),
    (" time  iout  sq  supply\n" + "".join(f" {k}e-9 1e-6 x 1.8\n" for k in range(20)), "non-numeric"),
])
def test_bad_file(tmp_path, capsys, content, message):
    if content is not None:
        (tmp_path / "startup.txt").write_text(content)
    code, captured = run(tmp_path, capsys)
    assert code != 0
    assert captured.out == "" and message in captured.err
