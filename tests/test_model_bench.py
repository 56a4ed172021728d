"""Model fitting on synthetic carriers with known slopes, levels and turns."""

import numpy as np
import pytest

from luntri import model_bench
from luntri.model_bench import ModelError, Thresholds

SETTLE = 10e-6


def triangle(slope_up, slope_dn, low=1.5, high=10.5, dwell=0.0, start=2e-6, stop=60e-6, seed=0):
    """Time in s and iout in A of a triangle with slopes in uA/us and levels in uA.

    dwell (in us) holds the current at each turn, which stands for the
    rounded turns of the transistor carrier. Samples are uneven, as the
    solver leaves them.
    """
    rise = (high - low) / slope_up * 1e-6
    fall = (high - low) / slope_dn * 1e-6
    hold = dwell * 1e-6
    times, levels = [0.0, start], [0.0, low]
    while times[-1] < stop:
        times += [times[-1] + rise, times[-1] + rise + hold]
        levels += [high, high]
        times += [times[-1] + fall, times[-1] + fall + hold]
        levels += [low, low]
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2, 1.8, size=int(stop / 20e-9) + 10) * 20e-9
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time < stop]
    return time, 1e-6 * np.interp(time, times, levels)


def period_us(slope_up, slope_dn, low=1.5, high=10.5, dwell=0.0):
    return (high - low) / slope_up + (high - low) / slope_dn + 2 * dwell


def write_record(path, time, iout, itun_v=0.55):
    rows = "".join(f"{t:.9e} {i:.9e} {itun_v:.6f}\n" for t, i in zip(time, iout))
    path.write_text("time iout itun_v\n" + rows)


# fitting

def test_slopes_levels_and_frequency():
    time, iout = triangle(3.5, 3.5)
    fit = model_bench.fit_carrier(time, iout, SETTLE)
    assert fit.slope_up == pytest.approx(3.5, rel=1e-3)
    assert fit.slope_dn == pytest.approx(3.5, rel=1e-3)
    assert fit.peak_ua == pytest.approx(10.5, abs=0.01)
    assert fit.trough_ua == pytest.approx(1.5, abs=0.01)
    assert fit.freq_khz == pytest.approx(1e3 / period_us(3.5, 3.5), rel=1e-3)
    assert fit.periods >= model_bench.MIN_PERIODS


@pytest.mark.parametrize("slope_up, slope_dn", [(3.9, 3.1), (3.1, 3.9)])
def test_unequal_slopes_in_both_orders(slope_up, slope_dn):
    time, iout = triangle(slope_up, slope_dn)
    fit = model_bench.fit_carrier(time, iout, SETTLE)
    assert fit.slope_up == pytest.approx(slope_up, rel=1e-3)
    assert fit.slope_dn == pytest.approx(slope_dn, rel=1e-3)

    # thresholds inside the turns give the delays back
    parameters = model_bench.model_parameters(fit, Thresholds(high_ua=10.2, low_ua=1.8), itun_mid_ua=1.0)
    assert parameters.k_up == pytest.approx(slope_up, rel=1e-3)
    assert parameters.k_dn == pytest.approx(slope_dn, rel=1e-3)
    assert parameters.t_hi == pytest.approx(0.3 / slope_up, rel=0.05)
    assert parameters.t_lo == pytest.approx(0.3 / slope_dn, rel=0.05)
    assert model_bench.model_khz(parameters, 1.0) == pytest.approx(fit.freq_khz, rel=1e-3)

    # a model with the up slope alone is off by 1/(2D) - 1
    duty = (1 / slope_up) / (1 / slope_up + 1 / slope_dn)
    single = 1e3 * slope_up / (2 * (10.5 - 1.5))
    assert single / fit.freq_khz - 1 == pytest.approx(1 / (2 * duty) - 1, rel=0.01)


def test_rounded_turns_keep_the_period():
    time, iout = triangle(3.5, 3.6, dwell=0.1)
    fit = model_bench.fit_carrier(time, iout, SETTLE)
    parameters = model_bench.model_parameters(fit, Thresholds(high_ua=10.0, low_ua=2.0), itun_mid_ua=1.0)
    assert fit.peak_ua > 10.5
    assert fit.trough_ua < 1.5
    assert model_bench.model_khz(parameters, 1.0) == pytest.approx(1e3 / period_us(3.5, 3.6, dwell=0.1),
                                                                   rel=2e-3)


def test_model_scales_with_tuning_current():
    parameters = model_bench.ModelParameters(k_up=3.3, k_dn=3.3, i_hi=10.0, i_lo=2.0, t_hi=0.0, t_lo=0.0,
                                             i_mid=1.0, t_start=2.0)
    assert model_bench.model_khz(parameters, 1.0) == pytest.approx(1e3 * 3.3 / 16)
    assert model_bench.model_khz(parameters, 1.5) == pytest.approx(1.5e3 * 3.3 / 16)


# waveforms that must fail

def test_missing_record(tmp_path):
    with pytest.raises(ModelError, match="no such file"):
        model_bench.fit_carrier_file(tmp_path / "carrier.txt", SETTLE)


def test_garbled_record(tmp_path):
    time, iout = triangle(3.5, 3.5)
    path = tmp_path / "carrier.txt"
    write_record(path, time, iout)
    lines = path.read_text().splitlines()
    lines[len(lines) // 2] = "1.2e-05 nan?? 0.55"
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(ModelError, match="non-numeric"):
        model_bench.fit_carrier_file(path, SETTLE)


def test_record_without_column(tmp_path):
    time, iout = triangle(3.5, 3.5)
    path = tmp_path / "carrier.txt"
    path.write_text("time iout\n" + "".join(f"{t:.9e} {i:.9e}\n" for t, i in zip(time, iout)))
    with pytest.raises(ModelError, match="itun_v"):
        model_bench.fit_carrier_file(path, SETTLE)


def test_stalled_carrier():
    time = np.linspace(0, 60e-6, 3000)
    with pytest.raises(ModelError, match="complete periods"):
        model_bench.fit_carrier(time, np.full_like(time, 5e-6), SETTLE)


def test_carrier_cut_short():
    time, iout = triangle(3.5, 3.5, stop=18e-6)
    with pytest.raises(ModelError, match="complete periods"):
        model_bench.fit_carrier(time, iout, SETTLE)


def test_unsettled_carrier():
    time, iout = triangle(3.5, 3.5, stop=80e-6)

    # a carrier still speeding up by a few percent a period
    warped = time + 0.15 * time ** 2 / time[-1]
    inside = warped < 60e-6
    with pytest.raises(ModelError, match="not settled"):
        model_bench.fit_carrier(time[inside], np.interp(warped[inside], time, iout), SETTLE)


def test_record_read_back(tmp_path):
    time, iout = triangle(3.2, 3.8)
    path = tmp_path / "carrier.txt"
    write_record(path, time, iout, itun_v=0.61)
    fit, itun_v = model_bench.fit_carrier_file(path, SETTLE)
    assert fit.slope_up == pytest.approx(3.2, rel=1e-3)
    assert itun_v == pytest.approx(0.61)


# simulator output

def test_tuning_sweep_needs_every_code():
    output = "".join(f"itun_code {code} {0.5 + code / 64:.6f}\n" for code in range(64))
    assert model_bench.parse_itun(output)[32] == pytest.approx(1.0)
    with pytest.raises(ModelError, match="63 of 64"):
        model_bench.parse_itun(output.replace("itun_code 40 ", "itun_code 4O "))


def test_thresholds_must_be_printed():
    assert model_bench.parse_thresholds("threshold_hi_ua 10.1\nthreshold_lo_ua 2.0\n").high_ua == 10.1
    with pytest.raises(ModelError, match="threshold_lo_ua"):
        model_bench.parse_thresholds("threshold_hi_ua 10.1\n")
    with pytest.raises(ModelError, match="positive"):
        model_bench.parse_thresholds("threshold_hi_ua 10.1\nthreshold_lo_ua 0\n")


def test_bench_outside_signoff():
    assert model_bench.main(environ={}) == 1


def test_worst_trimmed_frequency():
    assert model_bench.farthest_from_target([199.0, 203.5, 197.0]) == 203.5


@pytest.mark.parametrize("target", [140.0, 200.0, 280.0])
def test_slopes_scaled_to_a_frequency(target):
    parameters = model_bench.ModelParameters(k_up=3.0, k_dn=3.6, i_hi=10.0, i_lo=2.0, t_hi=0.15,
                                             t_lo=0.12, i_mid=1.0, t_start=1.0)
    scaled = model_bench.scaled_to(parameters, 1.0, target)
    assert model_bench.model_khz(scaled, 1.0) == pytest.approx(target, rel=1e-5)
    assert scaled.k_dn / scaled.k_up == pytest.approx(1.2)
    assert (scaled.t_hi, scaled.i_hi) == (parameters.t_hi, parameters.i_hi)


def test_unreachable_frequency():
    parameters = model_bench.ModelParameters(k_up=3.0, k_dn=3.0, i_hi=10.0, i_lo=2.0, t_hi=1.0,
                                             t_lo=1.0, i_mid=1.0, t_start=1.0)
    # the delays alone take 4 us a period, so 600 kHz cannot be reached
    with pytest.raises(ModelError):
        model_bench.scaled_to(parameters, 1.0, 600.0)
