import math
import re
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import benches
from receiver_measure.waveform import MeasurementError, Table, read_wrdata

CASES = Path(__file__).parent / "cases"


def write_table(path, scale_name, scale, columns):
    """Write a table as ngspice's wrdata does with wr_vecnames and wr_singlescale."""
    names = [scale_name]
    data = [np.asarray(scale, dtype=float)]
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values.astype(float))
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for row in np.column_stack(data):
            handle.write(" ".join(f"{value:.10e}" for value in row) + "\n")


def figures_of(capsys):
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


# table reading

def test_read_complex_and_real_columns(tmp_path):
    write_table(tmp_path / "t.txt", "frequency", [1e6, 2e6], {"a": np.array([1 + 2j, 3 - 1j]), "b": [0.5, 0.25]})
    table = read_wrdata(tmp_path / "t.txt")
    assert table["a"][1] == 3 - 1j
    assert table["b"][0] == 0.5
    with pytest.raises(MeasurementError, match="missing"):
        table["c"]


@pytest.mark.parametrize("case", ["garbled_table.txt", "short_row_table.txt", "header_only_table.txt"])
def test_bad_tables_fail(case):
    with pytest.raises(MeasurementError):
        read_wrdata(CASES / case)


def test_missing_table_fails(tmp_path):
    with pytest.raises(MeasurementError, match="not written"):
        benches.run("rf_balance", tmp_path)


def test_unknown_bench_and_unset_folder_fail(monkeypatch):
    with pytest.raises(MeasurementError):
        benches.run("rf_nothing", ".")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    with pytest.raises(MeasurementError, match="SIGNOFF_DIR"):
        benches.run("rf_balance")


# rf_balance and rf_blocker

def test_rf_balance_prints_magnitudes(tmp_path, capsys):
    i_p = 0.9 * np.exp(-1j * math.radians(8)) * 1e-3
    write_table(tmp_path / "balance.txt", "frequency", [960e6], {"i_p": np.array([i_p]), "i_n": np.array([-1e-3 + 0j])})
    benches.run("rf_balance", tmp_path)
    figures = figures_of(capsys)
    assert figures["imbalance_db"] == pytest.approx(-20 * math.log10(0.9), abs=1e-4)
    assert figures["imbalance_deg"] == pytest.approx(8.0, abs=1e-4)


def test_rf_blocker_drop(tmp_path, capsys):
    t = np.linspace(0, 30e-9, 30001)
    blocker = 5e-3 * np.cos(2 * math.pi * 800e6 * t)
    for case, wanted in (("alone", 1e-4), ("blocked", 0.8e-4)):
        i_d = wanted * np.cos(2 * math.pi * 900e6 * t) + (blocker if case == "blocked" else 0)
        write_table(tmp_path / f"blocker_{case}.txt", "time", t, {"i_p": i_d + 1e-3, "i_n": -i_d + 1e-3})
    benches.run("rf_blocker", tmp_path)
    figures = figures_of(capsys)
    assert figures["drop_db"] == pytest.approx(-20 * math.log10(0.8), abs=0.01)
    assert figures["wanted_ua"] == pytest.approx(100, rel=1e-3)


# loops

def write_loop(folder, name, frequency, gain, source=50.0, load=5e3):
    """Injection ratios that a driver of gain -A(f), Zs, into Zl would give, for the loop A Zl/(Zs+Zl)."""
    drive = gain * (source + load) / load
    write_table(folder / f"{name}_tv.txt", "frequency", frequency, {"tv": drive + source / load})
    write_table(folder / f"{name}_ti.txt", "frequency", frequency, {"ti": (1 + drive) * load / source})


def two_pole(frequency, dc_gain, first, second):
    return dc_gain / ((1 + 1j * frequency / first) * (1 + 1j * frequency / second))


def write_all_loops(folder, tia_i_second_pole, tia_q_second_pole):
    frequency = np.logspace(2, 10.3, 167)
    write_loop(folder, "am", frequency, two_pole(frequency, 20.0, 5e6, 5e9))
    write_loop(folder, "gmn_bias", frequency, two_pole(frequency, 19.0, 3e5, 1e8))
    write_loop(folder, "gmp_bias", frequency, two_pole(frequency, 19.0, 3e5, 2e8))
    write_loop(folder, "tia_i_dm", frequency, two_pole(frequency, 1000.0, 1e4, tia_i_second_pole))
    write_loop(folder, "tia_q_dm", frequency, two_pole(frequency, 1000.0, 1e4, tia_q_second_pole))
    write_loop(folder, "tia_i_cm", frequency, two_pole(frequency, 300.0, 1e4, tia_q_second_pole))
    write_loop(folder, "tia_q_cm", frequency, two_pole(frequency, 300.0, 1e4, tia_i_second_pole))
    write_loop(folder, "tia_i_cmx", frequency, two_pole(frequency, 100.0, 1e5, tia_i_second_pole))
    write_loop(folder, "tia_q_cmx", frequency, two_pole(frequency, 100.0, 1e5, tia_q_second_pole))


@pytest.mark.parametrize("order", ["i_worse", "q_worse"])
def test_loops_take_worse_channel(tmp_path, capsys, order):
    worse, better = 1e6, 1e8
    if order == "i_worse":
        write_all_loops(tmp_path, worse, better)
    else:
        write_all_loops(tmp_path, better, worse)
    benches.run("loops", tmp_path)
    figures = figures_of(capsys)
    assert figures["tia_pm_deg"] < 60
    assert figures["tia_cm_pm_deg"] < 70
    assert figures["am_pm_deg"] > 80
    assert figures["gmn_bias_pm_deg"] > figures["gmp_bias_pm_deg"] - 20


@pytest.mark.parametrize("order", ["i_worse", "q_worse"])
def test_loops_first_stage_cm_takes_worse_channel(tmp_path, capsys, order):
    write_all_loops(tmp_path, *((1e6, 1e8) if order == "i_worse" else (1e8, 1e6)))
    benches.run("loops", tmp_path)
    figures = figures_of(capsys)
    # 100 with poles at 100 kHz and 1 MHz crosses 0 dB near 3.1 MHz with about 20 degrees left
    frequency = np.logspace(6, 7, 100001)
    crossing = frequency[np.argmin(np.abs(np.abs(two_pole(frequency, 100.0, 1e5, 1e6)) - 1))]
    margin = 180 - math.degrees(math.atan(crossing / 1e5) + math.atan(crossing / 1e6))
    assert figures["tia_cmx_pm_deg"] == pytest.approx(margin, abs=0.5)
    assert figures["tia_cmx_crossing_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["tia_cmx_gain_db"] == pytest.approx(20 * math.log10(abs(two_pole(1e5, 100.0, 1e5, 1e6))), abs=0.05)


def test_loops_without_the_first_stage_cm_tables_fail(tmp_path):
    write_all_loops(tmp_path, 1e6, 1e8)
    (tmp_path / "tia_q_cmx_ti.txt").unlink()
    with pytest.raises(MeasurementError, match="tia_q_cmx_ti"):
        benches.run("loops", tmp_path)


def test_first_stage_cm_loops_from_case_tables(capsys):
    # Every fourth point of the loops runs at tt: lnta_rx's I OTA and lnta_rx_hr's
    # path 0 OTA, which read 35.38 and 67.33 degrees (3.12 and 7.90 MHz) at full density.
    benches.report_first_stage_loops(CASES / "first_stage_cm", ("i", 0), each=True)
    figures = figures_of(capsys)
    assert figures["tia_cmx_i_pm_deg"] == pytest.approx(35.38, abs=0.5)
    assert figures["tia_cmx_0_pm_deg"] == pytest.approx(67.33, abs=0.5)
    assert figures["tia_cmx_i_crossing_mhz"] == pytest.approx(3.12, rel=0.01)
    assert figures["tia_cmx_0_crossing_mhz"] == pytest.approx(7.90, rel=0.01)
    assert figures["tia_cmx_pm_deg"] == figures["tia_cmx_i_pm_deg"]
    assert figures["tia_cmx_crossing_mhz"] == figures["tia_cmx_i_crossing_mhz"]


def test_loops_with_mismatched_sweeps_fail(tmp_path):
    write_all_loops(tmp_path, 1e6, 1e8)
    write_table(tmp_path / "am_ti.txt", "frequency", [1e3, 1e4], {"ti": np.array([1 + 0j, 1 + 0j])})
    with pytest.raises(MeasurementError, match="different frequencies"):
        benches.run("loops", tmp_path)


# rx_tran

def receiver_run(path, stop, release, tau, start_offset, gain=20.0, supply_current=14e-3, q_shift=0.0, end_offset=0.0,
                 trim=0, trim_op=None):
    t = np.linspace(0, stop, int(stop / 25e-12) + 1)
    f_rf = 961e6
    settle = 0.6 + end_offset + (start_offset - end_offset) * np.exp(-np.maximum(t - release, 0) / tau)
    v_rf = 1e-3 * np.cos(2 * math.pi * f_rf * t)
    v_i = gain * 1e-3 * np.cos(2 * math.pi * 1e6 * t)
    v_q = gain * 1e-3 * np.cos(2 * math.pi * 1e6 * t + math.pi / 2)
    columns = {
        "v(bb_ip)": settle + v_i / 2, "v(bb_in)": settle - v_i / 2,
        "v(bb_qp)": settle + q_shift + v_q / 2, "v(bb_qn)": settle + q_shift - v_q / 2,
        "v(rf_in)": v_rf,
        "v(xrx.am_out)": 0.2 + settle, "v(xrx.out_p)": 0.3 + settle, "v(xrx.out_n)": 0.3 + settle,
        "v(xrx.vcm)": np.full_like(t, 0.6),
        "v(vdd)": np.full_like(t, 1.8), "i(vdd)": np.full_like(t, -supply_current),
        "v(trim)": np.where(t > 0.612e-6, 1.8 * trim, 0.0), "v(sense_en)": np.where((t > 0.15e-6) & (t < 0.61e-6), 1.8, 0.0),
    }
    write_table(path, "time", t, columns)
    log = Path(path).parent / "run.log"
    if not log.exists():
        log.write_text(f"Note: a line that ngspice prints\ntrim_op = {trim if trim_op is None else trim_op}\n")


@pytest.mark.parametrize("slower", ["ramp", "preset"])
def test_rx_tran_figures_and_worse_start(tmp_path, capsys, slower):
    slow, fast = 200e-9, 50e-9
    ramp_gain, preset_gain = (20.0, 14.0) if slower == "ramp" else (14.0, 20.0)
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, slow if slower == "ramp" else fast, 0.2, gain=ramp_gain)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, slow if slower == "preset" else fast, 1.2, gain=preset_gain)
    benches.run("rx_tran", tmp_path)
    figures = figures_of(capsys)
    assert figures["conversion_gain_ramp_db"] == pytest.approx(20 * math.log10(ramp_gain), abs=0.02)
    assert figures["conversion_gain_preset_db"] == pytest.approx(20 * math.log10(preset_gain), abs=0.02)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(14.0), abs=0.02)
    assert figures["power_mw"] == pytest.approx(1.8 * 14, rel=1e-4)
    start_offset = 0.2 if slower == "ramp" else 1.2
    expected = slow * math.log(start_offset / 10e-3) * 1e6
    assert figures["settle_us"] == pytest.approx(expected, abs=0.01)
    assert figures["settle_us"] == max(figures["settle_ramp_us"], figures["settle_preset_us"])
    assert figures["cm_offset_preset_mv"] < 10
    # Each start is judged against its own final common mode. The slow preset's
    # last microsecond still holds about 1 mV of its decay, which reads it 14 ns short.
    ramp_tau, preset_tau = (slow, fast) if slower == "ramp" else (fast, slow)
    assert figures["cm_excursion_ramp_us"] == pytest.approx(ramp_tau * math.log(0.2 / 5e-3) * 1e6, abs=0.01)
    assert figures["cm_excursion_preset_us"] == pytest.approx(preset_tau * math.log(1.2 / 5e-3) * 1e6, abs=0.02)
    assert figures["cm_excursion_us"] == max(figures["cm_excursion_ramp_us"], figures["cm_excursion_preset_us"])


def test_rx_tran_preset_latched_at_vdd_fails(tmp_path, capsys):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, 1.0, 1.2)
    with pytest.raises(MeasurementError, match="common mode .* preset start"):
        benches.run("rx_tran", tmp_path)
    figures = figures_of(capsys)
    assert figures["settle_preset_us"] == pytest.approx(2.3, abs=1e-3)
    assert figures["settle_us"] >= figures["settle_preset_us"]
    assert figures["cm_offset_preset_mv"] == pytest.approx(1200, rel=1e-3)


def test_rx_tran_preset_that_never_arrives_reads_whole_span(tmp_path, capsys):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, 100e-9, 1.2, end_offset=25e-3)
    benches.run("rx_tran", tmp_path)
    figures = figures_of(capsys)
    assert figures["settle_preset_us"] == pytest.approx(2.3, abs=1e-3)
    assert figures["settle_us"] == pytest.approx(2.3, abs=1e-3)
    assert figures["cm_offset_preset_mv"] == pytest.approx(25, abs=0.1)


@pytest.mark.parametrize("q_shift, fails", [(-40e-3, True), (40e-3, True), (-20e-3, False)])
def test_rx_tran_q_common_mode_check(tmp_path, capsys, q_shift, fails):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, 50e-9, 1.2, q_shift=q_shift)
    if fails:
        with pytest.raises(MeasurementError, match="Q after the preset start"):
            benches.run("rx_tran", tmp_path)
    else:
        benches.run("rx_tran", tmp_path)
    assert figures_of(capsys)["cm_offset_preset_mv"] == pytest.approx(abs(q_shift) * 1e3, abs=0.1)


@pytest.mark.parametrize("slower", ["ramp", "preset"])
def test_rx_tran_start_still_moving_in_its_window_fails(tmp_path, capsys, slower):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 500e-9 if slower == "ramp" else 50e-9, 0.2)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, 300e-9 if slower == "preset" else 50e-9, 1.2)
    with pytest.raises(MeasurementError, match=f"the {slower} start is still settling"):
        benches.run("rx_tran", tmp_path)
    assert figures_of(capsys)["settle_us"] > 1.2


def test_rx_tran_reports_the_window_and_the_load_edge(tmp_path, capsys):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2, trim=1)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, 50e-9, 1.2, trim=1)
    benches.run("rx_tran", tmp_path)
    figures = figures_of(capsys)
    assert figures["trim"] == 1
    assert figures["sense_open_ramp_us"] == pytest.approx(0.15, abs=1e-4)
    assert figures["trim_load_preset_us"] == pytest.approx(0.61, abs=1e-4)
    # 50 ns from 0.2 V to 10 mV after the ramp's end
    assert figures["settled_at_ramp_us"] == pytest.approx(0.1 + 0.05 * math.log(0.2 / 10e-3), abs=0.002)


def window_step_run(step_at):
    """A settled start whose out_n steps by 20 mV at step_at, and its window from 1.4 us."""
    t = np.linspace(0, 2.4e-6, 96001)
    columns = {name: np.full_like(t, 0.6) for name in ("v(bb_ip)", "v(bb_in)", "v(bb_qp)", "v(bb_qn)", "v(xrx.am_out)", "v(xrx.out_p)")}
    columns["v(xrx.out_n)"] = np.where(t < step_at, 0.62, 0.6)
    return Table(t, columns)


def test_window_opening_before_the_levels_settle_fails():
    assert benches.require_settled_before(window_step_run(1.39e-6), 0.1e-6, 1.4e-6, 0.7e-6, "the ramp start") < 1.4e-6
    with pytest.raises(MeasurementError, match="after its measurement window opens"):
        benches.require_settled_before(window_step_run(1.41e-6), 0.1e-6, 1.4e-6, 0.7e-6, "the ramp start")


def test_trim_load_inside_the_window_fails():
    with pytest.raises(MeasurementError, match="loads at 1.5000 us"):
        benches.require_settled_before(window_step_run(0.5e-6), 0.1e-6, 1.4e-6, 1.5e-6, "the ramp start")


def test_rx_tran_missing_vector_fails(tmp_path):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2)
    write_table(tmp_path / "rx_preset.txt", "time", [0, 1e-9], {"v(bb_ip)": [0.0, 0.1]})
    with pytest.raises(MeasurementError):
        benches.run("rx_tran", tmp_path)


# clocked_blocker

def blocker_run(path, gain, blocker=0.0, common_mode=0.6, drift_tau=None):
    t = np.linspace(0.6e-6, 1.6e-6, 40001)
    node = np.full_like(t, 0.85)
    if drift_tau:
        node = node + 0.3 * np.exp(-t / drift_tau)
    v_rf = 1e-3 * np.cos(2 * math.pi * 961e6 * t) + blocker * np.cos(2 * math.pi * 860e6 * t)
    product = 30 * blocker * np.cos(2 * math.pi * 100e6 * t)
    v_i = gain * 1e-3 * np.cos(2 * math.pi * 1e6 * t + 0.3) + product
    v_q = gain * 1e-3 * np.cos(2 * math.pi * 1e6 * t + 0.3 + math.pi / 2) - product
    columns = {
        "v(bb_ip)": common_mode + v_i / 2, "v(bb_in)": common_mode - v_i / 2,
        "v(bb_qp)": common_mode + v_q / 2, "v(bb_qn)": common_mode - v_q / 2,
        "v(rf_in)": v_rf, "v(xrx.vcm)": np.full_like(t, 0.6),
        "v(xrx.am_out)": np.full_like(t, 0.85), "v(xrx.out_p)": node, "v(xrx.out_n)": np.full_like(t, 0.85),
    }
    write_table(path, "time", t, columns)


@pytest.mark.parametrize("blocked_gain", [18.0, 22.0])
def test_clocked_blocker_drop(tmp_path, capsys, blocked_gain):
    blocker_run(tmp_path / "alone.txt", 20.0)
    blocker_run(tmp_path / "blocked.txt", blocked_gain, blocker=31.6e-3)
    benches.run("clocked_blocker", tmp_path)
    figures = figures_of(capsys)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(20), abs=0.01)
    assert figures["conversion_gain_blocked_db"] == pytest.approx(20 * math.log10(blocked_gain), abs=0.01)
    assert figures["drop_db"] == pytest.approx(abs(20 * math.log10(blocked_gain / 20)), abs=0.01)


def test_clocked_blocker_away_from_vcm_fails(tmp_path):
    blocker_run(tmp_path / "alone.txt", 20.0)
    blocker_run(tmp_path / "blocked.txt", 18.0, blocker=31.6e-3, common_mode=0.65)
    with pytest.raises(MeasurementError, match="blocked"):
        benches.run("clocked_blocker", tmp_path)


def test_clocked_blocker_missing_run_fails(tmp_path):
    blocker_run(tmp_path / "alone.txt", 20.0)
    with pytest.raises(MeasurementError, match="blocked.txt"):
        benches.run("clocked_blocker", tmp_path)


def test_clocked_blocker_still_settling_fails(tmp_path):
    blocker_run(tmp_path / "alone.txt", 20.0, drift_tau=0.3e-6)
    blocker_run(tmp_path / "blocked.txt", 18.0, blocker=31.6e-3)
    with pytest.raises(MeasurementError, match="alone is still settling .*out_p"):
        benches.run("clocked_blocker", tmp_path)


# hr_blocker

def hr_blocker_run(path, wanted, residue=0.0, residue_phase=0.0, swapped=False, common_mode=0.6):
    t = np.linspace(1.0e-6, 2.0e-6, 80001)
    lo = 960e6
    blocker = 10e-3 if residue else 0.0
    v_rf = 1e-3 * np.cos(2 * math.pi * (lo - 1e6) * t) + blocker * np.cos(2 * math.pi * (3 * lo + 1e6) * t)

    # a tone below the LO has Q lagging I by a quarter period
    lag = -math.pi / 2 if not swapped else math.pi / 2
    w = 2 * math.pi * 1e6 * t
    v_i = wanted * np.cos(w + 0.4) + residue * np.cos(w + residue_phase)
    v_q = wanted * np.cos(w + 0.4 + lag) + residue * np.cos(w + residue_phase + lag)
    columns = {
        "v(bb_ip)": common_mode + v_i / 2, "v(bb_in)": common_mode - v_i / 2,
        "v(bb_qp)": common_mode + v_q / 2, "v(bb_qn)": common_mode - v_q / 2,
        "v(rf_in)": v_rf, "v(xrx.vcm)": np.full_like(t, 0.6),
        "v(xrx.am_out)": np.full_like(t, 0.85), "v(xrx.out_p)": np.full_like(t, 0.85), "v(xrx.out_n)": np.full_like(t, 0.85),
    }
    write_table(path, "time", t, columns)


@pytest.mark.parametrize("wanted, residue", [(20e-3, 2e-3), (2e-3, 20e-3)])
def test_hr_blocker_residue_on_the_channel(tmp_path, capsys, wanted, residue):
    hr_blocker_run(tmp_path / "alone.txt", wanted)
    hr_blocker_run(tmp_path / "blocked.txt", wanted, residue=residue, residue_phase=1.1)
    benches.run("hr_blocker", tmp_path)
    figures = figures_of(capsys)
    assert figures["wanted_uv"] == pytest.approx(wanted * 1e6, rel=1e-3)
    assert figures["blocker_uv"] == pytest.approx(residue * 1e6, rel=1e-3)
    assert figures["blocker_to_wanted_db"] == pytest.approx(20 * math.log10(residue / wanted), abs=0.01)
    assert figures["pin_ratio_db"] == pytest.approx(20.0, abs=0.01)
    assert figures["rejection_pin_db"] == pytest.approx(20.0 - 20 * math.log10(residue / wanted), abs=0.01)


def test_hr_blocker_swapped_outputs_fail(tmp_path):
    hr_blocker_run(tmp_path / "alone.txt", 20e-3, swapped=True)
    hr_blocker_run(tmp_path / "blocked.txt", 20e-3, residue=2e-3, swapped=True)
    with pytest.raises(MeasurementError, match="swapped"):
        benches.run("hr_blocker", tmp_path)


def test_hr_blocker_run_without_blocker_fails(tmp_path):
    hr_blocker_run(tmp_path / "alone.txt", 20e-3)
    hr_blocker_run(tmp_path / "blocked.txt", 20e-3)
    with pytest.raises(MeasurementError, match="blocker is missing"):
        benches.run("hr_blocker", tmp_path)


def test_hr_blocker_away_from_vcm_fails(tmp_path):
    hr_blocker_run(tmp_path / "alone.txt", 20e-3)
    hr_blocker_run(tmp_path / "blocked.txt", 20e-3, residue=2e-3, common_mode=0.66)
    with pytest.raises(MeasurementError, match="blocked"):
        benches.run("hr_blocker", tmp_path)


def test_hr_blocker_missing_run_fails(tmp_path):
    hr_blocker_run(tmp_path / "blocked.txt", 20e-3, residue=2e-3)
    with pytest.raises(MeasurementError, match="alone.txt"):
        benches.run("hr_blocker", tmp_path)


# hr_loops

def write_hr_loops(folder, path_0_second_pole, path_45_second_pole, powers=(2.3, 2.3, 2.4, 2.3)):
    frequency = np.logspace(2, 10.3, 167)
    for path, second in ((0, path_0_second_pole), (45, path_45_second_pole)):
        write_loop(folder, f"tia_{path}_dm", frequency, two_pole(frequency, 1000.0, 1e4, second))
        write_loop(folder, f"tia_{path}_cm", frequency, two_pole(frequency, 300.0, 1e4, second))
    lines = [f"tia_{path}_mw = {power:.10e}" for path, power in zip((0, 45, 90, 135), powers)]
    (folder / "supply.txt").write_text("\n".join(lines + ["baseband_mw = 9.5"]) + "\n")


@pytest.mark.parametrize("order", ["path_0_worse", "path_45_worse"])
def test_hr_loops_take_worse_path(tmp_path, capsys, order):
    worse, better = 1e6, 1e8
    write_hr_loops(tmp_path, *((worse, better) if order == "path_0_worse" else (better, worse)))
    benches.run("hr_loops", tmp_path)
    figures = figures_of(capsys)
    # 1000 at a 10 kHz pole with a second pole at 1 MHz crosses near 3 MHz with about 18 degrees
    assert figures["tia_pm_deg"] == pytest.approx(18.2, abs=0.5)
    assert max(figures["tia_0_pm_deg"], figures["tia_45_pm_deg"]) > 80
    # 1000 at a 10 kHz pole reads 40 dB at 100 kHz, within the second pole's share
    assert figures["tia_gain_db"] == pytest.approx(40.0, abs=0.1)
    assert figures["tia_cm_gain_db"] == pytest.approx(20 * math.log10(30), abs=0.1)
    assert figures["tia_mw"] == pytest.approx(2.4)


def test_hr_loops_without_supply_fail(tmp_path):
    write_hr_loops(tmp_path, 1e8, 1e8)
    (tmp_path / "supply.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.run("hr_loops", tmp_path)


def test_hr_loops_with_a_missing_path_fail(tmp_path):
    write_hr_loops(tmp_path, 1e8, 1e8)
    (tmp_path / "tia_45_cm_ti.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.run("hr_loops", tmp_path)


# rx_hr_loops

def assert_worst_loop(figures, prefix, worst, names):
    # 300 at a 10 kHz pole with a second pole at 1 MHz crosses near 1.6 MHz with
    # about 32 degrees; 300 reads 29.5 dB at 100 kHz, 1000 reads 40 dB
    assert figures[f"{prefix}_pm_deg"] == pytest.approx(32.5, abs=0.5)
    assert figures[f"{prefix}_{worst}_pm_deg"] == figures[f"{prefix}_pm_deg"]
    assert min(figures[f"{prefix}_{name}_pm_deg"] for name in names if name != worst) > 80

def write_rx_hr_loops(folder, worst_path):
    frequency = np.logspace(2, 10.3, 167)
    write_loop(folder, "am", frequency, two_pole(frequency, 20.0, 5e6, 5e9))
    write_loop(folder, "gmn_bias", frequency, two_pole(frequency, 19.0, 3e5, 1e8))
    write_loop(folder, "gmp_bias", frequency, two_pole(frequency, 19.0, 3e5, 2e8))
    for path in (0, 45, 90, 135):
        second, dc_gain = (1e6, 300.0) if path == worst_path else (1e8, 1000.0)
        write_loop(folder, f"tia_{path}_dm", frequency, two_pole(frequency, dc_gain, 1e4, second))
        write_loop(folder, f"tia_{path}_cm", frequency, two_pole(frequency, dc_gain / 10, 1e4, second))
        write_loop(folder, f"tia_{path}_cmx", frequency, two_pole(frequency, dc_gain, 1e4, second))


@pytest.mark.parametrize("worst_path", [0, 45, 90, 135])
def test_rx_hr_loops_take_worst_path(tmp_path, capsys, worst_path):
    write_rx_hr_loops(tmp_path, worst_path)
    benches.run("rx_hr_loops", tmp_path)
    figures = figures_of(capsys)
    assert_worst_loop(figures, "tia", worst_path, (0, 45, 90, 135))
    assert figures["tia_gain_db"] == pytest.approx(20 * math.log10(30), abs=0.1)
    assert figures["tia_cm_gain_db"] == pytest.approx(20 * math.log10(3), abs=0.1)
    assert_worst_loop(figures, "tia_cmx", worst_path, (0, 45, 90, 135))
    assert figures["tia_cmx_crossing_mhz"] == figures[f"tia_cmx_{worst_path}_crossing_mhz"]
    assert figures["tia_cmx_crossing_mhz"] == pytest.approx(1.6, abs=0.05)
    assert figures["am_pm_deg"] > 80


def test_rx_hr_loops_with_a_missing_path_fail(tmp_path):
    write_rx_hr_loops(tmp_path, 0)
    (tmp_path / "tia_135_dm_tv.txt").unlink()
    with pytest.raises(MeasurementError):
        benches.run("rx_hr_loops", tmp_path)


# rx_hr_cm_patterns

CM_PATTERN_NAMES = ("common", "alternating", "split_0_90", "split_45_135")


def write_cm_patterns(folder, worst_pattern):
    frequency = np.logspace(2, 10.3, 167)
    for pattern in CM_PATTERN_NAMES:
        second, dc_gain = (1e6, 300.0) if pattern == worst_pattern else (1e8, 1000.0)
        write_loop(folder, f"cm_{pattern}", frequency, two_pole(frequency, dc_gain, 1e4, second))


@pytest.mark.parametrize("worst_pattern", CM_PATTERN_NAMES)
def test_cm_patterns_take_worst_pattern(tmp_path, capsys, worst_pattern):
    write_cm_patterns(tmp_path, worst_pattern)
    benches.run("rx_hr_cm_patterns", tmp_path)
    figures = figures_of(capsys)
    assert_worst_loop(figures, "cm", worst_pattern, CM_PATTERN_NAMES)
    assert figures["cm_gain_db"] == pytest.approx(20 * math.log10(30), abs=0.1)
    assert figures[f"cm_{worst_pattern}_gain_db"] == figures["cm_gain_db"]


def test_cm_patterns_margin_and_gain_worst_in_other_patterns(tmp_path, capsys):
    # the smallest gain and the smallest margin come from different patterns
    frequency = np.logspace(2, 10.3, 167)
    write_loop(tmp_path, "cm_common", frequency, two_pole(frequency, 3000.0, 1e4, 2e6))
    write_loop(tmp_path, "cm_alternating", frequency, two_pole(frequency, 3.0, 1e4, 1e8))
    write_loop(tmp_path, "cm_split_0_90", frequency, two_pole(frequency, 1000.0, 1e4, 1e8))
    write_loop(tmp_path, "cm_split_45_135", frequency, two_pole(frequency, 1000.0, 1e4, 1e8))
    benches.run("rx_hr_cm_patterns", tmp_path)
    figures = figures_of(capsys)
    assert figures["cm_pm_deg"] == figures["cm_common_pm_deg"] < 45
    assert figures["cm_gain_db"] == figures["cm_alternating_gain_db"] == pytest.approx(20 * math.log10(3 / math.sqrt(101)), abs=0.1)


def test_cm_patterns_with_a_missing_pattern_fail(tmp_path):
    write_cm_patterns(tmp_path, "common")
    (tmp_path / "cm_split_45_135_ti.txt").unlink()
    with pytest.raises(MeasurementError, match="not written"):
        benches.run("rx_hr_cm_patterns", tmp_path)


def test_cm_patterns_with_a_garbled_table_fail(tmp_path):
    write_cm_patterns(tmp_path, "common")
    (tmp_path / "cm_alternating_tv.txt").write_text((CASES / "garbled_table.txt").read_text())
    with pytest.raises(MeasurementError):
        benches.run("rx_hr_cm_patterns", tmp_path)


# the starts' trim decision

@pytest.mark.parametrize("trim", [0, 1])
def test_rx_tran_reports_the_trim_that_every_decision_reached(tmp_path, capsys, trim):
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2, trim=trim)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, 50e-9, 1.2, trim=trim)
    benches.run("rx_tran", tmp_path)
    assert figures_of(capsys)["trim"] == trim


@pytest.mark.parametrize("ramp, preset, operating_point", [(1, 0, 1), (0, 1, 1), (1, 1, 0), (0, 0, 1)])
def test_rx_tran_decisions_that_differ_fail(tmp_path, ramp, preset, operating_point):
    (tmp_path / "run.log").write_text(f"trim_op = {operating_point}\n")
    receiver_run(tmp_path / "rx_ramp.txt", 2.4e-6, 100e-9, 50e-9, 0.2, trim=ramp)
    receiver_run(tmp_path / "rx_preset.txt", 2.3e-6, 0.0, 50e-9, 1.2, trim=preset)
    with pytest.raises(MeasurementError, match="decisions differ"):
        benches.run("rx_tran", tmp_path)
