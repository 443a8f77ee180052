import math

import numpy as np
import pytest

from receiver_measure import benches, hr_weights
from receiver_measure.waveform import MeasurementError

FREQUENCIES = np.arange(1, 11) * 100e3
# transimpedance common to every path, which the figures must ignore
COMMON = 1300.0 - 80.0j


def write_run(folder, weights_100k=None, weights_1m=None):
    """wrdata tables of the four paths, with the given 2 x 4 weights at 100 kHz and 1 MHz."""
    weights_100k = hr_weights.NOMINAL if weights_100k is None else np.asarray(weights_100k)
    weights_1m = weights_100k if weights_1m is None else np.asarray(weights_1m)
    for column, path in enumerate(hr_weights.PATHS):
        lines = [" frequency v_i v_i v_q v_q"]
        for frequency in FREQUENCIES:
            weights = weights_1m if frequency == 1e6 else weights_100k
            v_i, v_q = COMMON * weights[:, column]
            lines.append(f" {frequency:.10e} {v_i.real:.10e} {v_i.imag:.10e} {v_q.real:.10e} {v_q.imag:.10e}")
        (folder / f"weights_{path}.txt").write_text("\n".join(lines) + "\n")


def figures_of(folder, capsys):
    benches.run("hr_weights", folder)
    values = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def with_error(entries):
    """Nominal weights with relative errors on some (channel row, path column) entries."""
    weights = hr_weights.NOMINAL.astype(complex)
    for (row, column), error in entries.items():
        weights[row, column] *= 1.0 + error
    return weights


def hr3_of_sqrt2_error(error):
    """HR3 for a relative error on one sqrt2 weight, from the 12.5% pulse's harmonics."""
    fundamental_over_third = 3 * math.sin(math.pi / 8) / math.sin(3 * math.pi / 8)
    return 20 * math.log10((4 + error) / (2 * error) * fundamental_over_third)


def test_exact_weights_read_no_error(tmp_path, capsys):
    write_run(tmp_path)
    values = figures_of(tmp_path, capsys)
    assert values["gain_error_pct"] == pytest.approx(0.0, abs=1e-9)
    assert values["hr3_db"] > 200
    assert values["hr5_db"] > 200


def test_one_weight_one_percent_high(tmp_path, capsys):
    write_run(tmp_path, with_error({(0, 0): 0.01}))
    values = figures_of(tmp_path, capsys)
    # the mean of the six shares rises by 1/6 %
    assert values["error_1mhz_i_0_pct"] == pytest.approx((1.01 / (1 + 0.01 / 6) - 1) * 100, rel=1e-5)
    assert values["error_1mhz_q_45_pct"] == pytest.approx((1 - 1 / (1 + 0.01 / 6)) * 100, rel=1e-5)
    assert values["hr3_db"] == pytest.approx(hr3_of_sqrt2_error(0.01), abs=1e-3)
    assert values["hr3_db"] == pytest.approx(20 * math.log10(2.5 / 0.01), abs=0.3)
    assert values["hr5_db"] == pytest.approx(20 * math.log10(4.1 / 0.01), abs=0.3)


def test_sqrt2_drawn_as_a_unit(tmp_path, capsys):
    weights = hr_weights.NOMINAL.copy()
    weights[0, 0] = weights[1, 2] = hr_weights.UNIT_WEIGHT
    write_run(tmp_path, weights)
    values = figures_of(tmp_path, capsys)
    reference = (4 + 2 / math.sqrt(2)) / 6
    assert values["gain_error_pct"] == pytest.approx((1 - 1 / (math.sqrt(2) * reference)) * 100, rel=1e-5)
    assert values["gain_error_pct"] > 20


def test_uncrossed_pair_is_caught(tmp_path, capsys):
    weights = hr_weights.NOMINAL.copy()
    weights[0, 3] = -weights[0, 3]
    write_run(tmp_path, weights)
    values = figures_of(tmp_path, capsys)
    assert values["error_1mhz_i_135_pct"] > 150
    assert values["hr3_db"] < 20


def test_path_gain_doubled_is_caught(tmp_path, capsys):
    weights = hr_weights.NOMINAL.copy()
    weights[:, 1] *= 2
    write_run(tmp_path, weights)
    values = figures_of(tmp_path, capsys)
    reference = (4 + 2 * 2) / 6
    assert values["error_1mhz_i_45_pct"] == pytest.approx((2 / reference - 1) * 100, rel=1e-5)


def test_cross_talk_counts_against_a_unit_weight(tmp_path, capsys):
    weights = hr_weights.NOMINAL.copy()
    weights[1, 0] = 0.004 * hr_weights.UNIT_WEIGHT
    write_run(tmp_path, weights)
    values = figures_of(tmp_path, capsys)
    assert values["error_1mhz_q_0_pct"] == pytest.approx(0.4, rel=1e-5)


@pytest.mark.parametrize("first, second", [(0.003, 0.008), (0.008, 0.003)])
def test_worst_entry_in_either_order(tmp_path, capsys, first, second):
    write_run(tmp_path, with_error({(0, 0): first, (1, 2): second}))
    values = figures_of(tmp_path, capsys)
    reference = 1 + (first + second) / 6
    assert values["gain_error_pct"] == pytest.approx(((1 + 0.008) / reference - 1) * 100, rel=1e-5)
    # the larger error sets HR3 in its own channel, with the other channel's
    # wanted share slightly high
    assert values["hr3_db"] < hr3_of_sqrt2_error(0.008) + 0.1
    assert values["hr3_db"] > hr3_of_sqrt2_error(0.008) - 0.1


@pytest.mark.parametrize("worse_at_1m", [True, False])
def test_worst_frequency_in_either_order(tmp_path, capsys, worse_at_1m):
    small = with_error({(0, 1): 0.002})
    large = with_error({(0, 1): 0.02})
    if worse_at_1m:
        write_run(tmp_path, small, large)
    else:
        write_run(tmp_path, large, small)
    values = figures_of(tmp_path, capsys)
    worse, better = ("1mhz", "100khz") if worse_at_1m else ("100khz", "1mhz")
    assert values["gain_error_pct"] == values[f"gain_error_{worse}_pct"]
    assert values[f"gain_error_{worse}_pct"] > 5 * values[f"gain_error_{better}_pct"]
    assert values["hr3_db"] == values[f"hr3_{worse}_db"]
    assert values["hr5_db"] == values[f"hr5_{worse}_db"]


def test_missing_table_fails(tmp_path):
    write_run(tmp_path)
    (tmp_path / "weights_90.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.run("hr_weights", tmp_path)


def test_garbled_table_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "weights_45.txt"
    table.write_text(table.read_text().replace("e+05", "e+0x", 1))
    with pytest.raises(MeasurementError):
        benches.run("hr_weights", tmp_path)


def test_missing_frequency_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "weights_0.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(MeasurementError, match="1e\\+06"):
        benches.run("hr_weights", tmp_path)


def test_missing_channel_fails(tmp_path):
    write_run(tmp_path)
    table = tmp_path / "weights_135.txt"
    lines = table.read_text().splitlines()
    table.write_text("\n".join(" ".join(line.split()[:3]) for line in lines) + "\n")
    with pytest.raises(MeasurementError, match="v_q"):
        benches.run("hr_weights", tmp_path)


def test_dead_outputs_fail(tmp_path):
    write_run(tmp_path, np.zeros((2, 4)))
    with pytest.raises(MeasurementError):
        benches.run("hr_weights", tmp_path)
