import shutil
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import trim_decision
from receiver_measure.waveform import MeasurementError, Table

CASES = Path(__file__).parent / "cases"
VDD = 1.8
WINDOW = (0.15e-6, 0.61e-6)


def start(trim, sense_end=0.0, window=True, trim_end=None):
    t = np.linspace(0, 1e-6, 1001)
    sense = np.where((t > WINDOW[0]) & (t < WINDOW[1]) & window, VDD, 0.0)
    sense[-1] = sense_end
    trim_level = np.where(t > WINDOW[1], VDD * trim, 0.0)
    if trim_end is not None:
        trim_level[-1] = trim_end
    return Table(t, {"v(vdd)": np.full_like(t, VDD), "v(trim)": trim_level, "v(sense_en)": sense})


def with_log(tmp_path, case):
    shutil.copy(CASES / case, tmp_path / "run.log")
    return tmp_path


@pytest.mark.parametrize("level, expected", [(0.05, 0), (1.75, 1)])
def test_logic_level_near_each_rail(level, expected):
    table = start(0, trim_end=level)
    assert trim_decision.logic_level(table, "v(trim)") == expected


def test_logic_level_between_the_rails_fails():
    with pytest.raises(MeasurementError, match="between the logic levels"):
        trim_decision.logic_level(start(0, trim_end=0.9), "v(trim)")


def test_start_trim_agrees_with_the_operating_point(tmp_path):
    folder = with_log(tmp_path, "trim_op_one.log")
    assert trim_decision.start_trim(folder, {"ramp": start(1), "preset": start(1)}) == 1


@pytest.mark.parametrize("ramp, preset", [(0, 1), (1, 0), (0, 0)])
def test_start_trim_that_differs_from_another_decision_fails(tmp_path, ramp, preset):
    folder = with_log(tmp_path, "trim_op_one.log")
    with pytest.raises(MeasurementError, match="decisions differ"):
        trim_decision.start_trim(folder, {"ramp": start(ramp), "preset": start(preset)})


@pytest.mark.parametrize("case", ["trim_op_twice.log", "trim_op_garbled.log"])
def test_start_trim_without_one_printed_decision_fails(tmp_path, case):
    with pytest.raises(MeasurementError, match="not one 0 or 1"):
        trim_decision.start_trim(with_log(tmp_path, case), {"ramp": start(1)})


def test_start_trim_without_a_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="missing"):
        trim_decision.start_trim(tmp_path, {"ramp": start(1)})


@pytest.mark.parametrize("options, message", [({"sense_end": VDD}, "still high"), ({"sense_end": VDD / 2}, "between"),
                                              ({"window": False}, "never rose")])
def test_start_trim_without_a_closed_window_fails(tmp_path, options, message):
    folder = with_log(tmp_path, "trim_op_one.log")
    with pytest.raises(MeasurementError, match=message):
        trim_decision.start_trim(folder, {"ramp": start(1, **options)})


def test_start_timing_reads_the_window_edges():
    opened, closed = trim_decision.start_timing(start(1), "ramp start")
    assert opened == pytest.approx(WINDOW[0], abs=1e-9)
    assert closed == pytest.approx(WINDOW[1], abs=1e-9)


def test_start_timing_with_trim_moving_away_from_the_last_edge_fails():
    table = start(1)
    t = table.scale
    table.columns["v(trim)"] = np.where(t > 0.5e-6, VDD, 0.0)
    with pytest.raises(MeasurementError, match="not on the window's last edge"):
        trim_decision.start_timing(table, "ramp start")


def test_start_timing_with_two_windows_fails():
    table = start(0)
    t = table.scale
    table.columns["v(sense_en)"] = np.where((t > 0.7e-6) & (t < 0.8e-6), VDD, table["v(sense_en)"])
    with pytest.raises(MeasurementError, match="one window"):
        trim_decision.start_timing(table, "ramp start")
