import shutil
import subprocess
from pathlib import Path

import pytest

from receiver_measure import gain_logic
from receiver_measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def test_gm_table_reads_each_pattern():
    table = gain_logic.gm_table((CASES / "gain_logic_model.log").read_text())
    assert table == {"00": 25.0, "01": 37.5, "10": 37.5, "11": 50.0}
    assert gain_logic.table_text(table).splitlines() == ["0 0 25", "0 1 37.5", "1 0 37.5", "1 1 50"]


def test_a_missing_pattern_fails():
    with pytest.raises(MeasurementError, match="gm_10_ms"):
        gain_logic.gm_table((CASES / "gain_logic_model_missing.log").read_text())


def test_a_garbled_gm_fails():
    with pytest.raises(MeasurementError, match="not a number"):
        gain_logic.gm_table((CASES / "gain_logic_model_garbled.log").read_text())


def test_counts_are_read_and_garbled_ones_fail():
    assert gain_logic.count((CASES / "gain_logic_bench.log").read_text(), "failures") == 3
    with pytest.raises(MeasurementError, match="not a number"):
        gain_logic.count((CASES / "gain_logic_bench_garbled.log").read_text(), "failures")
    with pytest.raises(MeasurementError, match="unknown_outputs"):
        gain_logic.count((CASES / "gain_logic_bench.log").read_text(), "unknown_outputs")
    with pytest.raises(MeasurementError, match="not a count"):
        gain_logic.count("failures = 1.5\n", "failures")


def run_bench(tmp_path, table):
    shutil.copy(table, tmp_path / "gm_table.txt")
    sources = [str(ROOT / gain_logic.RTL), str(ROOT / gain_logic.TESTBENCHES["bench"])]
    subprocess.run(["iverilog", "-g2012", "-o", "bench.vvp", *sources], cwd=tmp_path, check=True)
    done = subprocess.run(["vvp", "-n", "bench.vvp", "+gm_table=gm_table.txt"], cwd=tmp_path,
                          capture_output=True, text=True)
    return done.returncode, done.stdout


def test_the_testbench_passes_the_model_table(tmp_path):
    (tmp_path / "table.txt").write_text(gain_logic.table_text(
        gain_logic.gm_table((CASES / "gain_logic_model.log").read_text())))
    status, output = run_bench(tmp_path, tmp_path / "table.txt")
    assert status == 0
    assert gain_logic.count(output, "failures") == 0
    assert gain_logic.count(output, "checks") > 40


def test_the_testbench_counts_a_gm_twice_too_small(tmp_path):
    status, output = run_bench(tmp_path, CASES / "gain_logic_table_half.txt")
    assert status == 0
    assert gain_logic.count(output, "failures") > 0


def test_the_testbench_stops_on_a_short_table(tmp_path):
    status, output = run_bench(tmp_path, CASES / "gain_logic_model_missing.log")
    assert status != 0
    assert "failures" not in output
