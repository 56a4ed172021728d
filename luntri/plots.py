"""Datasheet curves from the run folders of a signoff run."""

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from luntri.measure import CarrierError, find_extremes, read_waveform  # noqa: E402
from luntri.model_bench import ModelParameters, model_khz  # noqa: E402

CORNERS = ("typical", "slow_cold", "fast_hot")
CORNER_TEMPS = {"typical": 27, "slow_cold": 0, "fast_hot": 70}
COLOURS = {"typical": "tab:blue", "slow_cold": "tab:green", "fast_hot": "tab:red"}
FIGURE_SIZE = (6.0, 3.4)
DPI = 110


class PlotError(Exception):
    pass


def figures_of(path):
    """name = number lines of a bench's log, as a dict."""
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    figures = {}
    for line in path.read_text().splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def save(figure, axis, xlabel, ylabel, path, legend="upper right"):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.grid(True, alpha=0.3)
    if legend:
        axis.legend(loc=legend, fontsize=8)
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    print(f"wrote {path}")


# carrier at three corners
def carrier_corners(spec, out):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        path = spec / "carrier" / corner / "carrier.txt"
        waveform = read_waveform(path)
        time, current = np.asarray(waveform.time), np.asarray(waveform.iout)
        extremes = find_extremes(time, current)
        troughs = extremes.time[~extremes.is_peak]
        if len(troughs) < 4:
            raise PlotError(f"{path} holds fewer than four troughs")

        # two periods from a settled trough
        start, end = troughs[-3], troughs[-1]
        window = (time >= start) & (time <= end)
        axis.plot(1e6 * (time[window] - start), 1e6 * current[window],
                  color=COLOURS[corner], label=corner)
    save(figure, axis, "time from a trough (us)", "iout (uA)", out / "carrier_corners.png")


# untrimmed frequency over temperature
def frequency_temperature(spec, out):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        points = {}
        for temp, folder in ((0, f"{corner}_temp_0"), (70, f"{corner}_temp_70"),
                             (CORNER_TEMPS[corner], corner)):
            figures = figures_of(spec / "carrier" / folder / "post.log")
            if "freq_khz" not in figures:
                raise PlotError(f"no freq_khz in {folder}")
            points[temp] = figures["freq_khz"]
        temps = sorted(points)
        freqs = [points[temp] for temp in temps]
        axis.plot(temps, freqs, "o-", color=COLOURS[corner], label=corner)
    axis.axhspan(140, 280, color="0.9", zorder=0)
    axis.set_ylim(120, 300)
    save(figure, axis, "temperature (C)", "untrimmed frequency (kHz)",
         out / "frequency_temperature.png")


# frequency against trim code, model with transistor points
def frequency_code(spec, out):
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    for corner in CORNERS:
        folder = spec / "model" / corner
        figures = figures_of(folder / "command.log")
        suffix = f"_{CORNER_TEMPS[corner]}c"
        parameters = ModelParameters(
            k_up=figures[f"k_up{suffix}"], k_dn=figures[f"k_dn{suffix}"],
            i_hi=figures[f"i_hi_ua{suffix}"], i_lo=figures[f"i_lo_ua{suffix}"],
            t_hi=1e-3 * figures[f"t_hi_ns{suffix}"], t_lo=1e-3 * figures[f"t_lo_ns{suffix}"],
            i_mid=figures[f"itun_mid_ua{suffix}"], t_start=0.0)
        itun_path = folder / f"itun_{CORNER_TEMPS[corner]}c.txt"
        if not itun_path.is_file():
            raise PlotError(f"{itun_path} is missing")
        itun = np.loadtxt(itun_path)
        if itun.shape != (64,):
            raise PlotError(f"{itun_path} does not hold 64 codes")
        codes = np.arange(64)
        axis.plot(codes, [model_khz(parameters, value) for value in itun],
                  color=COLOURS[corner], label=f"{corner}, model")
        axis.plot([32, figures[f"code{suffix}"]],
                  [figures[f"untrimmed_khz{suffix}"], figures[f"transistor_khz{suffix}"]],
                  "o", color=COLOURS[corner], markerfacecolor="none")
        checks = [(code, figures[f"transistor_khz_code{code}"]) for code in (16, 48)
                  if f"transistor_khz_code{code}" in figures]
        if checks:
            axis.plot(*zip(*checks), "o", color=COLOURS[corner], markerfacecolor="none")
    axis.axhline(200, color="0.5", linewidth=0.8)
    axis.legend(loc="upper left", fontsize=8, title="circles: transistors", title_fontsize=8)
    save(figure, axis, "trim code", "frequency (kHz)", out / "frequency_code.png", legend=None)


# trim search on the model at typical
def trim_search(spec, out):
    path = spec / "model" / "typical" / "trim_run_27c.log"
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    steps = [(float(time), int(code)) for time, code in
             re.findall(r"^trace ([-0-9.]+) us code (\d+)$", path.read_text(), re.MULTILINE)]
    done = figures_of(path).get("done_us")
    if not steps or done is None:
        raise PlotError(f"{path} holds no search trace")
    # the held code runs on past done
    times = [0.0] + [time for time, _ in steps] + [1.08 * done]
    codes = [32] + [code for _, code in steps] + [steps[-1][1]]
    figure, axis = plt.subplots(figsize=FIGURE_SIZE)
    axis.step(times, codes, where="post", color=COLOURS["typical"])
    axis.axvline(done, color="0.5", linewidth=0.8, linestyle="--")
    axis.annotate("done", (done, codes[-1]), textcoords="offset points", xytext=(4, 6), fontsize=8)
    axis.set_ylim(0, 63)
    save(figure, axis, "time from reset release (us)", "trim code", out / "trim_search.png",
         legend=None)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m luntri.plots", description=__doc__)
    parser.add_argument("spec", nargs="?", default="build/signoff/luntri/spec",
                        help="the spec folder of a signoff run")
    parser.add_argument("--out", default="doc", help="folder for the PNG files")
    arguments = parser.parse_args(argv)
    spec, out = Path(arguments.spec), Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)

    try:
        carrier_corners(spec, out)
        frequency_temperature(spec, out)
        frequency_code(spec, out)
        trim_search(spec, out)
    except (PlotError, CarrierError, KeyError) as exc:
        print(f"plots: error: {exc}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
