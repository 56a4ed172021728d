"""Model testbench: fit the real-number carrier to the transistors and trim it in Icarus."""

import os
import re
import subprocess
import sys
import time as clock
from dataclasses import dataclass, field, replace
from pathlib import Path

import numpy as np

from luntri.measure import CarrierError, complete_periods, find_extremes, fit_line, read_columns

ROOT = Path(__file__).resolve().parent.parent
MID_CODE = 32
CHECK_CODES = (16, 32, 48)
TRIM_TEMPERATURES = (0, 70)
TARGET_KHZ = 200.0

# carrier runs
RAMP_US = 2.0
SETTLE_US = 12.0
FIT_PERIODS = 4
SLOWEST_KHZ = 140.0
MIN_PERIODS = 3

# A settled carrier repeats itself closely, so a period further than this
# from the later ones means it had not settled or is not a clean triangle.
PERIOD_SPREAD = 0.01

# Icarus counts the model over 32 periods with 1 ps resolution, so it must
# agree with the closed-form frequency far better than this.
MODEL_CHECK_PCT = 0.2

# Untrimmed carriers that the specification allows, trimmed with this
# corner's tuning DAC and fitted model.
RANGE_KHZ = tuple(range(140, 281, 10))

SOURCES = ("tb/trim_run.sv", "model/carrier_model.sv", "rtl/trim_calibration.sv")


class ModelError(Exception):
    """A simulation failed or a figure cannot be read."""


@dataclass
class CarrierFit:
    freq_khz: float
    peak_ua: float
    trough_ua: float
    slope_up: float
    slope_dn: float
    start_us: float
    periods: int


@dataclass
class Thresholds:
    high_ua: float
    low_ua: float


@dataclass
class ModelParameters:
    k_up: float
    k_dn: float
    i_hi: float
    i_lo: float
    t_hi: float
    t_lo: float
    i_mid: float
    t_start: float

    def as_verilog(self):
        return {"K_UP": self.k_up, "K_DN": self.k_dn, "I_HI": self.i_hi, "I_LO": self.i_lo,
                "T_HI": self.t_hi, "T_LO": self.t_lo, "I_MID": self.i_mid, "T_START": self.t_start}


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environ(cls, environ):
        names = ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_DIR", "SIGNOFF_HEADER",
                 "SIGNOFF_NETLIST")
        missing = [name for name in names if not environ.get(name)]
        if missing:
            raise ModelError(f"{', '.join(missing)} not set; run this through signoff")
        try:
            vdd, temp = float(environ["SIGNOFF_VDD"]), float(environ["SIGNOFF_TEMP"])
        except ValueError:
            raise ModelError("SIGNOFF_VDD and SIGNOFF_TEMP must be numbers") from None
        return cls(name=environ["SIGNOFF_CORNER"], vdd=vdd, temp=temp,
                   folder=Path(environ["SIGNOFF_DIR"]).resolve(),
                   header=Path(environ["SIGNOFF_HEADER"]).resolve(),
                   netlist=Path(environ["SIGNOFF_NETLIST"]).resolve())

    def temperatures(self):
        temps = [self.temp] + [temp for temp in TRIM_TEMPERATURES if temp != self.temp]
        return [int(temp) if float(temp).is_integer() else temp for temp in temps]


@dataclass
class TrimResult:
    temp: float
    code: int
    fault: int
    done_us: float
    model_khz: float
    transistor_khz: float
    agreement_pct: float
    parameters: ModelParameters
    fit: CarrierFit
    thresholds: Thresholds
    itun_mid_ua: float
    code_errors: dict = field(default_factory=dict)
    range_results: dict = field(default_factory=dict)


# fitting

def fit_carrier(time, iout, settle_time, min_periods=MIN_PERIODS):
    """Turn levels and slopes of a free-running carrier, in uA and uA/us.

    time is in seconds and iout in amperes. Only periods that begin after
    settle_time count, and they must repeat within PERIOD_SPREAD.
    """
    time = np.asarray(time, dtype=float)
    iout = np.asarray(iout, dtype=float)
    if time.size != iout.size or time.size < 10:
        raise ModelError("carrier record too short to fit")
    if not np.all(np.isfinite(iout)) or not np.all(np.diff(time) > 0):
        raise ModelError("carrier record is not a clean time series")

    # settled periods, each trough shared with the next period
    extremes = find_extremes(time, iout)
    periods = [period for period in complete_periods(extremes) if extremes.time[period[0]] >= settle_time]
    run = []
    for period in periods:
        if run and run[-1][2] != period[0]:
            break
        run.append(period)
    if len(run) < min_periods:
        raise ModelError(f"carrier shows {len(run)} complete periods in a row after "
                         f"{1e6 * settle_time:.1f} us, at least {min_periods} needed")

    # Start-up at slow corners and 70 C can outlast settle_time, so the fit
    # starts where the periods stay within the spread of the later ones.
    lengths = np.array([extremes.time[period[2]] - extremes.time[period[0]] for period in run])
    reference = np.median(lengths[len(lengths) // 2:])
    regular = np.abs(lengths / reference - 1) <= PERIOD_SPREAD
    first = len(run)
    while first > 0 and regular[first - 1]:
        first -= 1
    if len(run) - first < min_periods:
        raise ModelError(f"carrier has not settled: {len(run) - first} periods in a row within "
                         f"{100 * PERIOD_SPREAD:g}% of the last ones after {1e6 * settle_time:.1f} us, "
                         f"at least {min_periods} needed")
    run = run[first:]

    starts = np.array([extremes.time[period[0]] for period in run])
    tops = np.array([extremes.time[period[1]] for period in run])
    ends = np.array([extremes.time[period[2]] for period in run])
    lengths = ends - starts

    # straight ramps
    up = [fit_line(time, iout, start, top) for start, top in zip(starts, tops)]
    down = [fit_line(time, iout, top, end) for top, end in zip(tops, ends)]
    if any(line[0] <= 0 for line in up) or any(line[0] >= 0 for line in down):
        raise ModelError("a fitted ramp runs the wrong way")

    # The turns are rounded, so the extremes of iout lie inside the triangle
    # and a model turning there would run fast. The model turns where the
    # fitted ramps meet instead, which keeps the period of the transistors.
    peaks = [_meeting(rise, fall) for rise, fall in zip(up, down)]
    troughs = [_meeting(fall, rise) for fall, rise in zip(down[:-1], up[1:])]

    # Start-up is taken as the first trough from which every later period is
    # within the spread of the settled one.
    first = _first_regular_trough(extremes, np.median(lengths))

    # One A/s is one uA/us.
    return CarrierFit(freq_khz=float(1e-3 / lengths.mean()), peak_ua=float(1e6 * np.mean(peaks)),
                      trough_ua=float(1e6 * np.mean(troughs)),
                      slope_up=float(np.mean([line[0] for line in up])),
                      slope_dn=float(-np.mean([line[0] for line in down])),
                      start_us=float(1e6 * first), periods=len(run))


def _meeting(first, second):
    """Level at which two fitted lines (slope, time, level, deviation) cross."""
    slope_a, time_a, level_a, _ = first
    slope_b, time_b, level_b, _ = second
    crossing = (level_b - level_a + slope_a * time_a - slope_b * time_b) / (slope_a - slope_b)
    return level_a + slope_a * (crossing - time_a)


def _first_regular_trough(extremes, period):
    troughs = extremes.time[~extremes.is_peak]
    lengths = np.diff(troughs)
    regular = np.abs(lengths / period - 1) <= PERIOD_SPREAD
    index = len(regular)
    while index > 0 and regular[index - 1]:
        index -= 1
    return troughs[index] if index < len(troughs) else troughs[-1]


def model_parameters(fit, thresholds, itun_mid_ua, ramp_us=RAMP_US):
    """carrier_model parameters from the carrier at mid code and the static thresholds."""
    if itun_mid_ua <= 0:
        raise ModelError(f"tuning current at mid code is {itun_mid_ua:g} uA")
    return ModelParameters(
        k_up=fit.slope_up / itun_mid_ua,
        k_dn=fit.slope_dn / itun_mid_ua,
        i_hi=thresholds.high_ua,
        i_lo=thresholds.low_ua,
        t_hi=(fit.peak_ua - thresholds.high_ua) / fit.slope_up,
        t_lo=(thresholds.low_ua - fit.trough_ua) / fit.slope_dn,
        i_mid=itun_mid_ua,
        t_start=max(fit.start_us - ramp_us, 0.0),
    )


def model_khz(parameters, itun_ua):
    """Frequency of carrier_model at one tuning current."""
    s_up = parameters.k_up * itun_ua
    s_dn = parameters.k_dn * itun_ua
    swing = parameters.i_hi - parameters.i_lo + s_up * parameters.t_hi + s_dn * parameters.t_lo
    return 1e3 / (swing / s_up + swing / s_dn)


def scaled_to(parameters, itun_ua, target_khz):
    """The parameters with both slopes scaled so that the model runs at target_khz."""
    low, high = 1e-3, 1e3
    for _ in range(200):
        middle = (low * high) ** 0.5
        trial = replace(parameters, k_up=parameters.k_up * middle, k_dn=parameters.k_dn * middle)
        if model_khz(trial, itun_ua) < target_khz:
            low = middle
        else:
            high = middle
    scaled = replace(parameters, k_up=parameters.k_up * high, k_dn=parameters.k_dn * high)
    if error_pct(target_khz, model_khz(scaled, itun_ua)) > 1e-3:
        raise ModelError(f"no slope scale gives {target_khz:g} kHz at mid code")
    return scaled


def error_pct(transistor_khz, model):
    return 100 * abs(transistor_khz - model) / transistor_khz


def farthest_from_target(values):
    return max(values, key=lambda value: abs(value - TARGET_KHZ))


# ngspice decks

def _temp_text(temp):
    return f"{temp:g}"


def deck_head(title, corner, temp):
    return (f"{title}\n"
            f".include {corner.header}\n"
            f".temp {_temp_text(temp)}\n"
            f".include {corner.netlist}\n")


def trim_sources(code, vdd):
    lines = ["vlow low 0 0", f"vhigh high 0 pwl(0 0 {{tramp}} {vdd:g})"]
    for bit in range(6):
        level = "high" if code >> bit & 1 else "low"
        lines.append(f"xbuf{bit} {level} 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_1")
    return "\n".join(lines) + "\n"


def carrier_deck(corner, temp, code, stop_us, output):
    return (deck_head(f"luntri model testbench: carrier at code {code}, {_temp_text(temp)} C", corner, temp)
            + f".include {ROOT / 'spice/luntri.spice'}\n"
            + ".option method=gear\n"
            + f".param tramp={RAMP_US:g}u\n"
            + "\n* supply ramped from zero\n"
            + f"vdd vdd 0 pwl(0 0 {{tramp}} {corner.vdd:g})\n"
            + f".include {ROOT / 'benches/reference.spice'}\n"
            + "\n* trim through buffer cells\n"
            + trim_sources(code, corner.vdd)
            + "\nxdut vdd 0 iref trim0 trim1 trim2 trim3 trim4 trim5 iout sq luntri\n"
            + "\n* PWM comparator input\n"
            + "vsense iout load 0\n"
            + "xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58\n"
            + "cload iout 0 200f\n"
            + "\n* sq into a flip-flop D pin\n"
            + "xflop 0 sq 0 0 vdd vdd q sky130_fd_sc_hd__dfxtp_1\n"
            + "csq sq 0 20f\n"
            + "\n.control\n"
            + "save i(vsense) v(xdut.itun)\n"
            + f"tran 5n {stop_us:.3f}u 0 5n\n"
            + "let iout = i(vsense)\n"
            + "let itun_v = v(xdut.itun)\n"
            + "set wr_singlescale\n"
            + "set wr_vecnames\n"
            + f"wrdata {output} iout itun_v\n"
            + ".endc\n.end\n")


def dac_deck(corner, temp, itun_v):
    return (deck_head(f"luntri model testbench: tuning current sweep, {_temp_text(temp)} C", corner, temp)
            + f".param tramp={RAMP_US:g}u\n"
            + f"Vdd vdd 0 dc {corner.vdd:g}\n"
            + f".include {ROOT / 'benches/reference.spice'}\n"
            + "\n* trim bits through kit buffers\n"
            + "".join(f"Vc{bit} c{bit} 0 dc 0\n" for bit in range(6))
            + "".join(f"Xb{bit} c{bit} 0 0 vdd vdd trim{bit} sky130_fd_sc_hd__buf_1\n" for bit in range(6))
            + "\nXdut vdd 0 iref trim0 trim1 trim2 trim3 trim4 trim5 iref1 iref2 itun dump ith ibias icas bias_dac\n"
            + "\n* outputs held at mid-range levels, itun at its level in the carrier\n"
            + "Viref1 iref1 0 dc 0.6\n"
            + "Viref2 iref2 0 dc 0.6\n"
            + f"Vitun itun 0 dc {itun_v:.6g}\n"
            + "Vdump dump 0 dc 0.75\n"
            + "Vith ith 0 dc 0.6\n"
            + "Vibias ibias 0 dc 0.6\n"
            + "Vicas icas 0 dc 0.85\n"
            + "\n.control\n"
            + "let code = 0\n"
            + "while code < 64\n"
            + "  let bit = 0\n"
            + "  while bit < 6\n"
            + f"    let level = {corner.vdd:g} * (floor(code / 2^bit) - 2 * floor(code / 2^(bit + 1)))\n"
            + "    alter vc{$&bit} dc = $&level\n"
            + "    let bit = bit + 1\n"
            + "  end\n"
            + "  op\n"
            + "  let sample = i(vitun) * 1e6\n"
            + "  echo \"itun_code $&code $&sample\"\n"
            + "  destroy all\n"
            + "  let code = code + 1\n"
            + "end\n"
            + ".endc\n.end\n")


# The stimulus follows the static part of the schmitt testbench: slow
# segments through each threshold at a fortieth of the carrier slope.
SCHMITT_STIMULUS = """
* stimulus, seconds and amperes
.param slope = 3
.param slow = {slope / 40}
.param ipk = 12u
.param t0 = 2u
.param ia = 8.5u
.param ib = 11.5u
.param ic = 3.5u
.param id = 0.5u
.param t1 = {t0 + ia / slope}
.param t2 = {t1 + (ib - ia) / slow}
.param t3 = {t2 + (ipk - ib) / slope}
.param t4 = {t3 + (ipk - ic) / slope}
.param t5 = {t4 + (ic - id) / slow}
.param t6 = {t5 + id / slope}
.param tstop = {t6 + 1u}
.csparam t1_v = {t1}
.csparam t2_v = {t2}
.csparam t4_v = {t4}
.csparam t5_v = {t5}
.csparam tstop_v = {tstop}
"""

SCHMITT_CIRCUIT = """
* I_tri as the trigger and the output mirror see it
XM9 tri_m tri_gate vdd vdd sky130_fd_pr__pfet_01v8 W=100 L=1 nf=10 ad=29 as=29 pd=200.58 ps=200.58
Vm9 tri_m tri_gate 0
Cm4 tri_gate 0 120f
Iin tri_gate 0 PWL(0 0 {t0} 0 {t1} {ia} {t2} {ib} {t3} {ipk} {t4} {ic} {t5} {id} {t6} 0)
Rin tri_gate 0 100Meg

* 1 uA feeds from the bias DAC
Iith vdd ith 1u
Rith vdd ith 100Meg
Cith vdd ith 1p
Iibias vdd ibias 1u
Ribias vdd ibias 100Meg
Cibias vdd ibias 1p

Xdut vdd 0 tri_gate ith ibias dir dirb sq schmitt_trigger
Xout vdd 0 tri_gate iout output_mirror

* PWM comparator input
vsense iout load 0
xload load load 0 0 sky130_fd_pr__nfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cload iout 0 200f

* current switch as the dir and dirb load
Xsw vdd 0 vtri dump ic_gate idn dir dirb current_switch
XM8 ic_gate ic_gate vdd vdd sky130_fd_pr__pfet_01v8 W=120 L=2 ad=34.8 as=34.8 pd=240.58 ps=240.58
Iic ic_gate 0 1u
Iidn idn 0 1u
Ridn idn 0 1Meg
Vvtri vtri_s 0 0.6
Rvtri vtri_s vtri 10k
Vdump dump_s 0 0.6
Rdump dump_s dump 10k

* sq load
xff 0 sq 0 0 vdd vdd ffq sky130_fd_sc_hd__dfxtp_1
Csq sq 0 20f
"""


def schmitt_deck(corner, temp):
    half = corner.vdd / 2
    return (deck_head(f"luntri model testbench: static thresholds on iout, {_temp_text(temp)} C", corner, temp)
            + SCHMITT_STIMULUS
            + f"\nVdd vdd 0 {corner.vdd:g}\n"
            + SCHMITT_CIRCUIT
            + "\n.control\n"
            + "save v(dir) i(vsense) i(Vm9)\n"
            + "tran 2n $&tstop_v 0 5n\n"
            + "let t_hi = 0\n"
            + "let t_lo = 0\n"
            + f"meas tran t_hi when v(dir)={half:g} fall=1\n"
            + f"meas tran t_lo when v(dir)={half:g} rise=1\n"
            + "if t_hi > t1_v and t_hi < t2_v\n"
            + "  let hi_ua = 0\n"
            + "  meas tran hi_ua find i(vsense) at=$&t_hi\n"
            + "  let hi_ua = 1e6 * hi_ua\n"
            + "  echo \"threshold_hi_ua $&hi_ua\"\n"
            + "end\n"
            + "if t_lo > t4_v and t_lo < t5_v\n"
            + "  let lo_ua = 0\n"
            + "  meas tran lo_ua find i(vsense) at=$&t_lo\n"
            + "  let lo_ua = 1e6 * lo_ua\n"
            + "  echo \"threshold_lo_ua $&lo_ua\"\n"
            + "end\n"
            + ".endc\n.end\n")


# runs

def log(message):
    print(f"model_bench: {message}", file=sys.stderr, flush=True)


SPICEINIT = "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset ngbehavior=hsa\n"
FAILURE_PATTERN = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small"
                             r"|no such vector|cannot open|could not find", re.IGNORECASE | re.MULTILINE)


def run_ngspice(folder, name, deck):
    """Run one deck in folder, return its output; any ngspice error voids the run."""
    deck_path = folder / f"{name}.sp"
    log_path = folder / f"{name}.log"
    deck_path.write_text(deck)
    (folder / ".spiceinit").write_text(SPICEINIT)
    started = clock.monotonic()
    result = subprocess.run(["ngspice", "-b", deck_path.name], cwd=folder, capture_output=True, text=True,
                            check=False)
    output = result.stdout + result.stderr
    log_path.write_text(output)
    failure = FAILURE_PATTERN.search(output)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise ModelError(f"ngspice failed on {deck_path} ({reason}); see {log_path}")
    log(f"{name}: {clock.monotonic() - started:.1f} s")
    return output


def run_carrier(corner, temp, code, expected_khz=SLOWEST_KHZ):
    tag = f"carrier_{_temp_text(temp)}c_code{code}"
    output = f"{tag}.txt"

    # Run long enough for the fitted periods at a carrier 20% slower than expected.
    stop_us = RAMP_US + SETTLE_US + (FIT_PERIODS + 2) * 1e3 / (0.8 * expected_khz)
    run_ngspice(corner.folder, tag, carrier_deck(corner, temp, code, stop_us, output))
    return fit_carrier_file(corner.folder / output, 1e-6 * (RAMP_US + SETTLE_US))


def fit_carrier_file(path, settle_time):
    """Carrier fit and the mean level of itun after settle_time, from a carrier run's record."""
    try:
        columns = read_columns(path, ("time", "iout", "itun_v"))
    except CarrierError as exc:
        raise ModelError(str(exc)) from None
    fit = fit_carrier(columns["time"], columns["iout"], settle_time)
    settled = columns["time"] >= settle_time
    return fit, float(np.mean(columns["itun_v"][settled]))


def run_dac(corner, temp, itun_v):
    output = run_ngspice(corner.folder, f"dac_{_temp_text(temp)}c", dac_deck(corner, temp, itun_v))
    return parse_itun(output)


def parse_itun(output):
    table = {}
    for match in re.finditer(r"^itun_code\s+(\d+)\s+(\S+)\s*$", output, re.MULTILINE):
        table[int(match.group(1))] = float(match.group(2))
    if sorted(table) != list(range(64)):
        raise ModelError(f"tuning current sweep gave {len(table)} of 64 codes")
    itun = np.array([table[code] for code in range(64)])
    if not np.all(np.isfinite(itun)) or np.any(itun <= 0):
        raise ModelError("tuning current sweep gave a value that is not a positive current")
    return itun


def run_schmitt(corner, temp):
    output = run_ngspice(corner.folder, f"schmitt_{_temp_text(temp)}c", schmitt_deck(corner, temp))
    return parse_thresholds(output)


def parse_thresholds(output):
    values = {}
    for name in ("threshold_hi_ua", "threshold_lo_ua"):
        match = re.search(rf"^{name}\s+(\S+)\s*$", output, re.MULTILINE)
        if not match:
            raise ModelError(f"Schmitt run gave no {name}")
        values[name] = float(match.group(1))
    # A failed measure leaves the zero that the deck set before it.
    if not 0 < values["threshold_lo_ua"] < values["threshold_hi_ua"]:
        raise ModelError("Schmitt thresholds are not two positive currents in order")
    return Thresholds(high_ua=values["threshold_hi_ua"], low_ua=values["threshold_lo_ua"])


def compile_model(corner, temp, parameters, itun_path, tag=""):
    missing = [source for source in SOURCES if not (ROOT / source).is_file()]
    if missing:
        raise ModelError(f"{', '.join(missing)} missing, so the model cannot be run")
    binary = corner.folder / f"trim_run_{_temp_text(temp)}c{tag}.vvp"
    command = ["iverilog", "-g2012", "-s", "trim_run", "-o", str(binary)]
    for name, value in parameters.as_verilog().items():
        command += ["-P", f"trim_run.{name}={value:.9g}"]
    command += ["-P", f'trim_run.ITUN_FILE="{itun_path}"']
    command += [str(ROOT / source) for source in SOURCES]
    result = subprocess.run(command, capture_output=True, text=True, check=False)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed: {(result.stdout + result.stderr).strip()}")
    return binary


def run_model(binary, *plusargs):
    result = subprocess.run(["vvp", "-n", str(binary), *plusargs], capture_output=True, text=True,
                            check=False)
    output = result.stdout + result.stderr
    (binary.parent / f"{binary.stem}{''.join('_' + arg.lstrip('+').replace('=', '') for arg in plusargs)}.log"
     ).write_text(output)
    if result.returncode != 0 or re.search(r"^(FATAL|ERROR)", output, re.MULTILINE):
        raise ModelError(f"vvp {binary.name} {' '.join(plusargs)} failed: {output.strip()[-300:]}")
    values = {}
    for match in re.finditer(r"^(\w+) = (\S+)\s*$", output, re.MULTILINE):
        values[match.group(1)] = float(match.group(2))
    return values


def expect(values, names, what):
    missing = [name for name in names if name not in values or not np.isfinite(values[name])]
    if missing:
        raise ModelError(f"{what} printed no {', '.join(missing)}")
    return [values[name] for name in names]


def check_model(parameters, itun, code, icarus_khz):
    formula = model_khz(parameters, itun[code])
    if error_pct(formula, icarus_khz) > MODEL_CHECK_PCT:
        raise ModelError(f"carrier_model runs at {icarus_khz:.3f} kHz at code {code}, "
                         f"but its parameters give {formula:.3f} kHz")


def trim_at(corner, temp, check_codes=False, check_range=False):
    started = clock.monotonic()

    # block parameters at this temperature
    fit, itun_v = run_carrier(corner, temp, MID_CODE)
    itun = run_dac(corner, temp, itun_v)
    thresholds = run_schmitt(corner, temp)
    parameters = model_parameters(fit, thresholds, itun[MID_CODE])
    itun_path = corner.folder / f"itun_{_temp_text(temp)}c.txt"
    itun_path.write_text("".join(f"{value:.9g}\n" for value in itun))

    # trim search on the model
    binary = compile_model(corner, temp, parameters, itun_path)
    values = run_model(binary)
    code, fault, done_us, trimmed_khz = expect(values, ("code", "fault", "done_us", "model_khz"),
                                               "trim_run")
    code = int(code)
    if not 0 <= code <= 63:
        raise ModelError(f"trim_run chose code {code}")
    check_model(parameters, itun, code, trimmed_khz)

    # transistors at the chosen code
    transistor = {MID_CODE: fit.freq_khz}
    if code not in transistor:
        expected = fit.freq_khz * itun[code] / itun[MID_CODE]
        transistor[code] = run_carrier(corner, temp, code, expected)[0].freq_khz
    result = TrimResult(temp=temp, code=code, fault=int(fault), done_us=done_us, model_khz=trimmed_khz,
                        transistor_khz=transistor[code],
                        agreement_pct=error_pct(transistor[code], trimmed_khz), parameters=parameters,
                        fit=fit, thresholds=thresholds, itun_mid_ua=float(itun[MID_CODE]))

    # carriers over the untrimmed range, on this corner's DAC
    if check_range:
        for target in RANGE_KHZ:
            scaled = scaled_to(parameters, itun[MID_CODE], target)
            binary_range = compile_model(corner, temp, scaled, itun_path, f"range{target}")
            range_values = run_model(binary_range)
            range_code, range_fault, range_khz = expect(
                range_values, ("code", "fault", "model_khz"), "trim_run")
            result.range_results[target] = (int(range_code), int(range_fault), range_khz)

    # model against transistors over the trim range
    if check_codes:
        for check in CHECK_CODES:
            if check not in transistor:
                expected = fit.freq_khz * itun[check] / itun[MID_CODE]
                transistor[check] = run_carrier(corner, temp, check, expected)[0].freq_khz
            model = expect(run_model(binary, f"+fixed_code={check}"), ("model_khz",), "trim_run")[0]
            check_model(parameters, itun, check, model)
            result.code_errors[check] = (transistor[check], model, error_pct(transistor[check], model))

    log(f"{_temp_text(temp)} C: {clock.monotonic() - started:.1f} s")
    return result


def figures(corner, results):
    """Judged figures first, then each temperature's under its own names."""
    lines = {
        "trimmed_khz": farthest_from_target([result.model_khz for result in results]),
        "done_us": max(result.done_us for result in results),
        "agreement_pct": max(result.agreement_pct for result in results),
        "faults": sum(result.fault for result in results),
    }
    for result in results:
        if result.code_errors:
            lines["code_error_pct"] = max(error for _, _, error in result.code_errors.values())
        if result.range_results:
            lines["range_error_pct"] = max(100 * abs(khz - TARGET_KHZ) / TARGET_KHZ
                                           for _, _, khz in result.range_results.values())
            lines["range_faults"] = sum(fault for _, fault, _ in result.range_results.values())
    for result in results:
        suffix = f"_{_temp_text(result.temp)}c"
        parameters = result.parameters
        lines.update({
            f"trimmed_khz{suffix}": result.model_khz,
            f"done_us{suffix}": result.done_us,
            f"agreement_pct{suffix}": result.agreement_pct,
            f"code{suffix}": result.code,
            f"fault{suffix}": result.fault,
            f"transistor_khz{suffix}": result.transistor_khz,
            f"untrimmed_khz{suffix}": result.fit.freq_khz,
            f"slope_up_ua_us{suffix}": result.fit.slope_up,
            f"slope_dn_ua_us{suffix}": result.fit.slope_dn,
            f"peak_ua{suffix}": result.fit.peak_ua,
            f"trough_ua{suffix}": result.fit.trough_ua,
            f"i_hi_ua{suffix}": parameters.i_hi,
            f"i_lo_ua{suffix}": parameters.i_lo,
            f"t_hi_ns{suffix}": 1e3 * parameters.t_hi,
            f"t_lo_ns{suffix}": 1e3 * parameters.t_lo,
            f"itun_mid_ua{suffix}": result.itun_mid_ua,
            f"k_up{suffix}": parameters.k_up,
            f"k_dn{suffix}": parameters.k_dn,
        })
        for target, (code, fault, khz) in sorted(result.range_results.items()):
            lines[f"range_code_{target}khz"] = code
            lines[f"range_khz_{target}khz"] = khz
        for check, (transistor, model, error) in sorted(result.code_errors.items()):
            lines[f"transistor_khz_code{check}"] = transistor
            lines[f"model_khz_code{check}"] = model
            lines[f"code_error_pct_code{check}"] = error
    return lines


def format_lines(lines):
    text = []
    for name, value in lines.items():
        text.append(f"{name} = {value}\n" if isinstance(value, int) else f"{name} = {value:.6g}\n")
    return "".join(text)


def main(environ=None):
    environ = os.environ if environ is None else environ
    started = clock.monotonic()
    try:
        corner = Corner.from_environ(environ)
        corner.folder.mkdir(parents=True, exist_ok=True)
        results = [trim_at(corner, temp, check_codes=(corner.name == "typical" and temp == corner.temp),
                           check_range=(temp == corner.temp))
                   for temp in corner.temperatures()]
        lines = figures(corner, results)
    except (ModelError, OSError) as exc:
        print(f"model_bench: error: {exc}", file=sys.stderr)
        return 1
    log(f"corner {corner.name}: {clock.monotonic() - started:.1f} s")
    sys.stdout.write(format_lines(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
