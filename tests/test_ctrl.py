import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from lna.ctrl import read_bench, read_reset
from lna.errors import MeasurementError

ROOT = Path(__file__).parent.parent

BENCH_LOG = """FAIL 2089.5 ns frame 7 load again: trim is 0000110, expected 0000011
FAIL 2089.5 ns frame 12 sleep: test_en is 0000001, expected 0000000
summary frames=2000 sleep_frames=162 checks=217642 failures=2
lna_ctrl_tb.sv:237: $finish called at 1800612500 (1ps)
"""

RESET_LOG = """UNKNOWN 12.0 ns power-up reset, sclk unknown: trim[3] is x
UNKNOWN 12.0 ns power-up reset, sclk unknown: spare is z
UNKNOWN 80.0 ns power-up reset, sclk running: trim[3] is x
FAIL 300.0 ns bare load after power-up: trim[0] is 1, expected 0
summary checks=19 unknown=3 failures=1
"""


def tool_run(cwd, path=None):
    env = dict(os.environ, PYTHONPATH=str(ROOT), SIGNOFF_DIR=str(cwd / "run"))
    if path is not None:
        env["PATH"] = str(path)
    return subprocess.run([sys.executable, "benches/ctrl.py"], cwd=cwd, env=env, capture_output=True, text=True)


# known logs

def test_bench_counts():
    assert read_bench(BENCH_LOG) == {"frames": 2000, "sleep_frames": 162, "checks": 217642, "failures": 2}


def test_reset_counts_unknown_apart_from_failures():
    counts = read_reset(RESET_LOG)
    assert counts["unknown"] == 3
    assert counts["failures"] == 1
    assert counts["checks"] == 19


def test_clean_log_reads_zero():
    counts = read_bench("summary frames=10 sleep_frames=2 checks=400 failures=0\n")
    assert counts["failures"] == 0


# garbled or missing

def test_missing_summary_fails():
    with pytest.raises(MeasurementError, match="0 summary lines"):
        read_bench(BENCH_LOG.replace("summary frames=2000 sleep_frames=162 checks=217642 failures=2\n", ""))


def test_garbled_summary_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        read_bench(BENCH_LOG.replace("failures=2", "failures=two"))


def test_summary_of_other_bench_fails():
    with pytest.raises(MeasurementError, match="unreadable"):
        read_reset(BENCH_LOG)


def test_two_summaries_fail():
    with pytest.raises(MeasurementError, match="2 summary lines"):
        read_reset(RESET_LOG + RESET_LOG)


def test_count_unlike_listed_lines_fails():
    with pytest.raises(MeasurementError, match="counts 2 unknown, the log lists 3"):
        read_reset(RESET_LOG.replace("unknown=3", "unknown=2"))
    with pytest.raises(MeasurementError, match="counts 3 failures, the log lists 2"):
        read_bench(BENCH_LOG.replace("failures=2", "failures=3"))


def test_no_checks_fails():
    with pytest.raises(MeasurementError, match="no checks"):
        read_bench("summary frames=0 sleep_frames=0 checks=0 failures=0\n")


def test_no_sleep_frames_fails():
    with pytest.raises(MeasurementError, match="no frame set sleep"):
        read_bench(BENCH_LOG.replace("sleep_frames=162", "sleep_frames=0"))


def test_empty_log_fails():
    with pytest.raises(MeasurementError):
        read_reset("")


# whole bench

def copy_project(tmp_path):
    for name in ("rtl/lna_ctrl.sv", "benches/ctrl.py", "benches/lna_ctrl_tb.sv", "benches/lna_ctrl_reset_tb.sv"):
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(ROOT / name, tmp_path / name)
    return tmp_path


def test_missing_tool_fails(tmp_path):
    done = tool_run(copy_project(tmp_path), path=tmp_path / "empty")
    assert done.returncode != 0
    assert "not found" in done.stderr
    assert "failures" not in done.stdout


def test_compile_error_fails(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl/lna_ctrl.sv"
    rtl.write_text(rtl.read_text().replace("endmodule", ""))
    done = tool_run(project)
    assert done.returncode != 0
    assert "failures" not in done.stdout


def test_test_en_not_gated_by_sleep_counts_failures(tmp_path):
    project = copy_project(tmp_path)
    rtl = project / "rtl/lna_ctrl.sv"
    gated = "test_en_awake <= shift[4] & ~shift[8];"
    assert gated in rtl.read_text()
    rtl.write_text(rtl.read_text().replace(gated, "test_en_awake <= shift[4];"))
    done = tool_run(project)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["failures_rtl"]) > 0
    assert int(figures["failures_gates"]) > 0


def test_planted_fault_counts_failures(tmp_path):
    project = copy_project(tmp_path)
    subprocess.run(["patch", "-p1", "-s", "-i", str(ROOT / "tests/faults/load_shifts.patch")], cwd=project, check=True)
    done = tool_run(project)
    assert done.returncode == 0, done.stderr
    figures = dict(line.split(" = ") for line in done.stdout.splitlines())
    assert int(figures["failures"]) > 0
    assert int(figures["unknown_outputs"]) == 0
