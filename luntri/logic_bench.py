"""Logic bench: the self-checking trim testbench and the reset test, in Icarus Verilog."""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

RTL = ["rtl/trim_calibration.sv"]
MODEL = ["model/carrier_model.sv"]
TRIM_BENCH = ["tb/calibration_case.sv", "tb/logic_tb.sv"]
RESET_BENCH = ["tb/logic_reset_tb.sv"]


class BenchError(Exception):
    pass


def parse_count(text, name):
    """The one value printed as `name = N` in a simulation log, as an int."""
    values = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, flags=re.MULTILINE)
    if len(values) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(values)}")
    if not re.fullmatch(r"\d+", values[0]):
        raise BenchError(f"'{name} = {values[0]}' is not a count")
    return int(values[0])


def run(command, log, cwd):
    """Run one tool, keep its output in `log`, and fail on a non-zero exit."""
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = "\n".join((result.stdout + result.stderr).strip().splitlines()[-5:])
        raise BenchError(f"{command[0]} exited with {result.returncode} (log {log}):\n{tail}")
    return result.stdout


def simulate(work, name, top, sources):
    """Compile and run one testbench, returning what it printed."""
    image = work / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", str(image), "-s", top, *sources],
        work / f"{name}.compile.log", ROOT)
    return run(["vvp", "-n", str(image)], work / f"{name}.log", ROOT)


def gate_netlist(work):
    """Synthesise the logic with Yosys into generic gates for the reset test."""
    netlist = work / "trim_calibration_gates.v"
    script = (f"read_verilog -sv {RTL[0]}; synth -top trim_calibration; "
              f"write_verilog -noattr {netlist}")
    run(["yosys", "-q", "-p", script], work / "yosys.log", ROOT)
    datdir = run(["yosys-config", "--datdir"], work / "yosys-config.log", ROOT).strip()
    return [str(netlist), str(Path(datdir) / "simcells.v")]


def bench(work):
    trim_log = simulate(work, "logic_tb", "logic_tb", MODEL + RTL + TRIM_BENCH)
    failures = parse_count(trim_log, "failures")

    # The reset test runs on the RTL and on Yosys's gates, whose X
    # propagation differs from the behavioural code.
    rtl_log = simulate(work, "logic_reset_rtl", "logic_reset_tb", RTL + RESET_BENCH)
    gates_log = simulate(work, "logic_reset_gates", "logic_reset_tb",
                         gate_netlist(work) + RESET_BENCH)
    unknown = parse_count(rtl_log, "unknown_outputs") + parse_count(gates_log, "unknown_outputs")

    for line in (trim_log + rtl_log + gates_log).splitlines():
        if line.startswith(("FAIL", "UNKNOWN")):
            print(line, file=sys.stderr)
    return failures, unknown


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog="python3 -m luntri.logic_bench",
        description="Run the trim logic testbench and reset test, print failures and unknown_outputs.")
    parser.add_argument("--keep", action="store_true",
                        help="keep the temporary folder when $SIGNOFF_DIR is not set")
    arguments = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR")
    temporary = None
    if folder:
        work = Path(folder).resolve()
        work.mkdir(parents=True, exist_ok=True)
    else:
        temporary = tempfile.mkdtemp(prefix="logic_bench_")
        work = Path(temporary)

    # Nothing is printed before both benches have been parsed, so a broken
    # run leaves no partial figure behind.
    try:
        failures, unknown = bench(work)
    except (BenchError, OSError) as exc:
        print(f"logic_bench: error: {exc}", file=sys.stderr)
        return 1
    finally:
        if temporary and not arguments.keep:
            shutil.rmtree(temporary, ignore_errors=True)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
