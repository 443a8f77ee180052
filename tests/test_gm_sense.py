import numpy as np
import pytest

from receiver_measure import gm_sense
from receiver_measure.waveform import MeasurementError

VDD = 1.8
START = 20e-9
END = 480e-9
RAMP_BEGIN = 520e-9
RAMP_LENGTH = 1e-6


def write_run(folder, ratio=1.25, weak_edges=(), source_ua=750.0, sink_ua=760.0, idle_ma=7e-6, on_ma=4.4):
    """A run folder as benches/gm_sense.sp writes it, for an arrays' current ratio times the injections."""
    t = np.linspace(0, RAMP_BEGIN + RAMP_LENGTH, 4001)
    enable = np.where(t > START, VDD, 0.0)
    weak = np.zeros_like(t)
    level = 0.0
    for moment in weak_edges:
        level = VDD - level
        weak[t > moment] = level
    # the comparator's input difference falls through zero where the test
    # current makes up the difference, 16 mV for each percent
    test = np.clip(gm_sense.RAMP_FROM_A + gm_sense.RAMP_SPAN_A * (t - RAMP_BEGIN) / RAMP_LENGTH, gm_sense.RAMP_FROM_A, None)
    test[t < END] = 0.0
    total = (source_ua + sink_ua) * 1e-6
    difference = 1.6 * ((total + 2 * test) / (ratio * total) - 1)
    supply = np.where(t > START, on_ma, idle_ma)
    columns = [enable, weak, 0.9 + difference / 2, 0.9 - difference / 2, supply,
               np.full_like(t, source_ua), np.full_like(t, sink_ua)]
    names = ["v(sense_en)", "v(weak)", "v(xsense.out_high)", "v(xsense.out_low)", "supply_ma", "source_ua", "sink_ua"]
    lines = [" ".join(["time"] + names)]
    lines += [" ".join(f"{value:.9e}" for value in [t[k]] + [column[k] for column in columns]) for k in range(len(t))]
    (folder / "gm_sense.txt").write_text("\n".join(lines) + "\n")
    (folder / "gm_sense_times.txt").write_text(
        f"ramp_begin = {RAMP_BEGIN:e}\nramp_length = {RAMP_LENGTH:e}\nwindow_end = {END:e}\n")
    (folder / "gm_sense_unit.txt").write_text("unit_gm_ms = 2.925\nunit_trip_v = 0.8586\n")


def test_the_reading_comes_from_the_ramp_crossing(tmp_path):
    write_run(tmp_path, ratio=1.25)
    values = gm_sense.figures(tmp_path, 27.0)
    assert values["margin_pct"] == pytest.approx(25.0, abs=0.05)
    assert values["reading_us_per_k"] == pytest.approx(1.25 * gm_sense.THRESHOLD_US_PER_K, rel=1e-3)
    assert values["unit_gm_t_us_per_k"] == pytest.approx(2.925e3 / 300.15)
    assert values["threshold_us_per_k"] == pytest.approx(values["unit_gm_t_us_per_k"] / 1.25, rel=1e-3)
    assert values["weak"] == 0.0
    assert values["settle_ns"] == 0.0


def test_a_weak_sensor_reads_below_one_and_its_last_edge_is_the_settling(tmp_path):
    write_run(tmp_path, ratio=0.88, weak_edges=(60e-9, 90e-9, 150e-9))
    values = gm_sense.figures(tmp_path, 85.0)
    assert values["margin_pct"] == pytest.approx(-12.0, abs=0.05)
    assert values["weak"] == 1.0
    assert values["settle_ns"] == pytest.approx(130.0, abs=0.5)


def test_supply_currents_are_averaged_in_each_state(tmp_path):
    write_run(tmp_path, idle_ma=3e-6, on_ma=4.25)
    values = gm_sense.figures(tmp_path, 27.0)
    assert values["on_ma"] == pytest.approx(4.25)
    assert values["idle_ua"] == pytest.approx(3e-3)


def test_a_ramp_that_never_balances_fails(tmp_path):
    write_run(tmp_path, ratio=3.0)
    with pytest.raises(MeasurementError, match="cross 0 times"):
        gm_sense.figures(tmp_path, 27.0)


def test_missing_injections_fail(tmp_path):
    write_run(tmp_path, source_ua=0.0)
    with pytest.raises(MeasurementError, match="PTAT injections"):
        gm_sense.figures(tmp_path, 27.0)


def test_the_points_table_has_a_row_a_point(tmp_path):
    for k, point in enumerate(gm_sense.POINTS):
        (tmp_path / point).mkdir()
        (tmp_path / point / "post.log").write_text("".join(
            f"{name} = {k + 0.5}\n" for name in gm_sense.COLUMNS if name != "weak") + f"weak = {k % 2}\n")
    lines = gm_sense.points_table(tmp_path, tmp_path / "table.md")
    assert len(lines) == 2 + len(gm_sense.POINTS)
    assert lines[2].startswith("| ff_cold | 0.50 |")
    assert lines[-1].startswith("| ss_hot |")
    assert (tmp_path / "table.md").read_text().count("\n") == len(lines)


def test_a_point_without_its_log_fails(tmp_path):
    with pytest.raises(MeasurementError, match="ff_cold"):
        gm_sense.points_table(tmp_path, tmp_path / "table.md")
