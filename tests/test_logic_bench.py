"""Report parsing of the logic bench."""

import pytest

from luntri import logic_bench
from luntri.logic_bench import BenchError, parse_count


def test_count_is_read():
    log = "case 200k: code 32\nfailures = 3\nlogic_tb.sv:81: $finish called\n"
    assert parse_count(log, "failures") == 3


def test_zero_is_read():
    assert parse_count("unknown_outputs = 0\n", "unknown_outputs") == 0


@pytest.mark.parametrize("log", [
    "",
    "FATAL: logic_tb: cases still running\n",
    "failures =\n",
    "failures = x\n",
    "failures = -1\n",
    "failures = 2.5\n",
    "failures = 0 1\n",
    "failures: 0\n",
    "FAIL 200k: failures = 0\n",
    "failures = 0\nfailures = 0\n",
])
def test_garbled_or_missing_report_fails(log):
    with pytest.raises(BenchError):
        parse_count(log, "failures")


def test_other_name_is_not_taken():
    with pytest.raises(BenchError):
        parse_count("unknown_outputs = 0\n", "failures")


def test_failed_tool_fails(tmp_path):
    with pytest.raises(BenchError):
        logic_bench.run(["python3", "-c", "import sys; print('failures = 0'); sys.exit(1)"],
                        tmp_path / "tool.log", tmp_path)


def test_broken_bench_prints_nothing(tmp_path, monkeypatch, capsys):
    def broken(work):
        raise BenchError("simulation failed")

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(logic_bench, "bench", broken)
    assert logic_bench.main([]) != 0
    assert capsys.readouterr().out == ""
