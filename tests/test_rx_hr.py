import math
import re
from pathlib import Path

import numpy as np
import pytest

from receiver_measure import benches, hr_tones
from receiver_measure.figures import swings
from receiver_measure.waveform import MeasurementError, read_wrdata

from test_benches import CASES, write_table

LO = 960e6
STEP = 25e-12

# mixed-mode currents into the mixer, A: wanted, 3 LO, 5 LO, LO - 2 MHz, LO - 3 MHz
MIXER_LEVELS = (10e-6, 30e-6, 30e-6, 10e-6, 12e-6)

# the LNTA's transconductance at each of those tones, S
LNTA_GAIN = (0.03, 0.015, 0.006, 0.03, 0.03)


def start_window(t):
    """sense_en's window of a start and the register's trim, which stays low."""
    return {"v(trim)": np.zeros_like(t), "v(sense_en)": np.where((t > 0.15e-6) & (t < 0.61e-6), 1.8, 0.0)}


def figures_of(capsys):
    printed = capsys.readouterr().out
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", printed, re.M)}


def rf_frequencies():
    return hr_tones.rf_frequencies(LO) + hr_tones.calibration_frequencies(LO)


def sideband_pair(t, amplitude, frequency, phase, image=False):
    """I and Q of one baseband tone, Q leading I in the wanted sideband and lagging in the image."""
    argument = 2 * math.pi * frequency * t + phase
    v_i = amplitude * np.cos(argument)
    v_q = amplitude * np.sin(argument) if image else -amplitude * np.sin(argument)
    return v_i, v_q


def baseband(t, scale, roll_off, hr3, hr5, levels=MIXER_LEVELS):
    """Outputs of a receiver whose transfer falls by roll_off at 2 and 3 MHz, with the given HR3 and HR5."""
    wanted, third, fifth, calibration_2, calibration_3 = levels
    tones = [
        (scale * wanted, 1e6, 0.3, False),
        (scale * roll_off[0] * third / hr3, 2e6, -1.1, False),
        (scale * roll_off[1] * fifth / hr5, 3e6, 2.0, False),
        (scale * roll_off[0] * calibration_2, 2e6, 0.7, True),
        (scale * roll_off[1] * calibration_3, 3e6, -0.4, True),
    ]
    v_i = np.zeros_like(t)
    v_q = np.zeros_like(t)
    for amplitude, frequency, phase, image in tones:
        i, q = sideband_pair(t, amplitude, frequency, phase, image)
        v_i += i
        v_q += q
    return v_i, v_q


def hr_ramp_run(path, stop=2e-6, tau=100e-9, start_offset=0.2, i_shift=0.0, q_shift=0.0, hr3=1000.0, hr5=3000.0,
                mixer_name="i(v.xrx.xcpl.vmix_p)"):
    t = np.linspace(0.0, stop, int(round(stop / STEP)) + 1)
    settle = 0.6 + start_offset * np.exp(-np.maximum(t - 100e-9, 0) / tau)
    v_i, v_q = baseband(t, 1e3, (0.7, 0.5), hr3, hr5)

    mixer = np.zeros_like(t)
    pin = np.zeros_like(t)
    for frequency, level, gain in zip(rf_frequencies(), MIXER_LEVELS, LNTA_GAIN):
        mixer += level * np.cos(2 * math.pi * frequency * t + 0.2)
        pin += level / gain * np.cos(2 * math.pi * frequency * t)
    columns = {
        "v(bb_ip)": settle + i_shift + v_i / 2, "v(bb_in)": settle + i_shift - v_i / 2,
        "v(bb_qp)": settle + q_shift + v_q / 2, "v(bb_qn)": settle + q_shift - v_q / 2,
        "v(rf_in)": pin,
        "v(xrx.am_out)": 0.2 + settle, "v(xrx.out_p)": 0.3 + settle, "v(xrx.out_n)": 0.3 + settle,
        "v(xrx.vcm)": np.full_like(t, 0.6),
        "v(vdd)": np.full_like(t, 1.8), "i(vdd)": np.full_like(t, -18e-3),
        mixer_name: 1e-3 + mixer, "i(v.xrx.xcpl.vmix_n)": 1e-3 - mixer,
        **start_window(t),
    }
    write_table(path, "time", t, columns)
    (Path(path).parent / "run.log").write_text("trim_op = 0\n")


# rejection in the wanted sideband

def test_sideband_rejection_known_answer():
    t = np.linspace(0.0, 1.2e-6, 48001)
    v_i, v_q = baseband(t, 1e3, (0.7, 0.5), 1000.0, 3000.0)
    rejection = hr_tones.sideband_rejection(t, v_i, v_q, 0.1e-6, MIXER_LEVELS[:3], MIXER_LEVELS[3:])
    assert rejection.reading.hr3_db == pytest.approx(60.0, abs=0.01)
    assert rejection.reading.hr5_db == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert rejection.transfer[1] / rejection.transfer[0] == pytest.approx(0.7, rel=1e-4)
    assert rejection.transfer[2] / rejection.transfer[0] == pytest.approx(0.5, rel=1e-4)
    assert rejection.floor < 1e-9
    assert rejection.hr3_db == pytest.approx(60.0, abs=0.01)
    assert rejection.hr5_db == pytest.approx(20 * math.log10(3000), abs=0.01)


def test_floor_and_leak_count_against_the_residue():
    # a 4 MHz tone of half the 3 LO residue, and 40 dB of image rejection
    t = np.linspace(0.0, 1.2e-6, 48001)
    v_i, v_q = baseband(t, 1e3, (0.7, 0.5), 1000.0, 3000.0)
    residue = 1e3 * 0.7 * MIXER_LEVELS[1] / 1000.0
    for amplitude, frequency, image in ((residue / 2, 4e6, False), (0.01 * 1e3 * MIXER_LEVELS[0], 1e6, True)):
        extra_i, extra_q = sideband_pair(t, amplitude, frequency, 1.3, image=image)
        v_i, v_q = v_i + extra_i, v_q + extra_q
    rejection = hr_tones.sideband_rejection(t, v_i, v_q, 0.1e-6, MIXER_LEVELS[:3], MIXER_LEVELS[3:])
    assert rejection.reading.hr3_db == pytest.approx(60.0, abs=0.01)
    # a sideband sum holds twice the amplitude of its I and Q tones
    assert rejection.floor == pytest.approx(residue, rel=1e-3)
    leak = 0.01 * 2 * 1e3 * 0.7 * MIXER_LEVELS[3]
    assert rejection.leaks[0] == pytest.approx(leak, rel=1e-3)
    assert rejection.hr3_db == pytest.approx(60.0 - 20 * math.log10((3 * residue + leak) / (2 * residue)), abs=0.01)


def test_swapped_q_fails():
    # bb_qp and bb_qn swapped put the wanted tone into the image sideband
    t = np.linspace(0.0, 1.2e-6, 48001)
    v_i, v_q = baseband(t, 1e3, (0.7, 0.5), 1000.0, 3000.0)
    with pytest.raises(MeasurementError, match="image sideband"):
        hr_tones.sideband_rejection(t, v_i, -v_q, 0.1e-6, MIXER_LEVELS[:3], MIXER_LEVELS[3:])


@pytest.mark.parametrize("calibration", [(1e-6,), (1e-6, -1e-6), (1e-6, "x"), (1e-6, math.nan)])
def test_bad_calibration_levels_fail(calibration):
    t = np.linspace(0.0, 1.2e-6, 48001)
    v_i, v_q = baseband(t, 1e3, (0.7, 0.5), 1000.0, 3000.0)
    with pytest.raises(MeasurementError, match="calibration"):
        hr_tones.sideband_rejection(t, v_i, v_q, 0.1e-6, MIXER_LEVELS[:3], calibration)


def test_calibration_frequencies():
    assert hr_tones.calibration_frequencies(960e6) == pytest.approx((958e6, 957e6))


# rx_tran of lnta_rx_hr

def test_rx_hr_tran_figures(tmp_path, capsys):
    hr_ramp_run(tmp_path / "rx_ramp.txt")
    benches.run("rx_hr_tran", tmp_path)
    figures = figures_of(capsys)
    assert figures["settle_us"] == pytest.approx(0.1 * math.log(0.2 / 10e-3), abs=0.01)
    assert figures["cm_swings"] == 0
    assert figures["cm_excursion_us"] == pytest.approx(0.1 * math.log(0.2 / 5e-3), abs=0.01)
    assert figures["power_mw"] == pytest.approx(1.8 * 18, rel=1e-4)
    assert figures["conversion_gain_db"] == pytest.approx(20 * math.log10(1e3 * 0.03), abs=0.01)
    assert figures["image_rejection_db"] > 100
    assert figures["mixer_3lo_ua"] == pytest.approx(30, rel=1e-4)
    assert figures["mixer_cal_3mhz_ua"] == pytest.approx(12, rel=1e-4)
    assert figures["transfer_2mhz_db"] == pytest.approx(20 * math.log10(0.7), abs=0.01)
    assert figures["hr3_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["hr5_db"] == pytest.approx(20 * math.log10(3000), abs=0.01)
    assert figures["hr3_read_db"] == pytest.approx(60.0, abs=0.01)
    assert figures["floor_uv"] < 1e-3
    # the LNTA passes the 3 LO tone at half and the 5 LO tone at a fifth of its gain at the LO
    assert figures["hr3_pin_db"] == pytest.approx(60.0 + 20 * math.log10(2), abs=0.01)
    assert figures["hr5_pin_db"] == pytest.approx(20 * math.log10(3000 * 5), abs=0.01)


def test_rx_hr_tran_still_settling_fails(tmp_path, capsys):
    hr_ramp_run(tmp_path / "rx_ramp.txt", tau=600e-9)
    with pytest.raises(MeasurementError, match="ramp start is still settling"):
        benches.run("rx_hr_tran", tmp_path)
    assert figures_of(capsys)["settle_us"] == pytest.approx(1.9, abs=1e-3)


@pytest.mark.parametrize("i_shift, q_shift, named", [(40e-3, 5e-3, "\\+40.0"), (5e-3, -40e-3, "-40.0")])
def test_rx_hr_tran_common_mode_worse_output(tmp_path, capsys, i_shift, q_shift, named):
    hr_ramp_run(tmp_path / "rx_ramp.txt", i_shift=i_shift, q_shift=q_shift)
    with pytest.raises(MeasurementError, match=f"{named} mV from vcm"):
        benches.run("rx_hr_tran", tmp_path)
    assert figures_of(capsys)["cm_offset_mv"] == pytest.approx(40, abs=0.1)


def test_rx_hr_tran_garbled_levels_leave_rejection_out(tmp_path, capsys):
    hr_ramp_run(tmp_path / "rx_ramp.txt", mixer_name="i(vmix_p)")
    benches.run("rx_hr_tran", tmp_path)
    captured = capsys.readouterr()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", captured.out, re.M))
    assert "settle_us" in figures and "conversion_gain_db" in figures
    assert "hr3_db" not in figures and "hr5_db" not in figures
    assert "harmonic rejection not measured" in captured.err and "i(v.xrx.xcpl.vmix_p)" in captured.err


def test_rx_hr_tran_without_supply_fails(tmp_path):
    t = np.linspace(0.0, 2e-6, 80001)
    write_table(tmp_path / "rx_ramp.txt", "time", t, {"v(bb_ip)": np.zeros_like(t)})
    with pytest.raises(MeasurementError, match="missing"):
        benches.run("rx_hr_tran", tmp_path)


def test_rx_hr_tran_missing_record_fails(tmp_path):
    with pytest.raises(MeasurementError, match="rx_ramp.txt was not written"):
        benches.run("rx_hr_tran", tmp_path)


# rx_preset of lnta_rx_hr

def preset_run(path, stop=1.2e-6, taus=None, end=None, drift=0.0, ring=None):
    """The TIA nodes start at 1.8 V and the core's levels 0.2 V off; taus and end per level.

    ring maps cm_i or cm_q to a count of 100 ns blocks from 300 ns on, alternately
    20 mV above and below the final value.
    """
    taus = {"am_out": 50e-9, "cm": 50e-9, **(taus or {})}
    end = {"cm": 0.6, **(end or {})}
    t = np.linspace(0.0, stop, int(round(stop / STEP)) + 1)

    def level(final, start, tau):
        return final + (start - final) * np.exp(-t / tau) + drift * t / stop

    def ringing(blocks):
        block = np.floor((t - 300e-9) / 100e-9)
        inside = (block >= 0) & (block < blocks)
        return np.where(inside, np.where(block % 2 == 0, 20e-3, -20e-3), 0.0)

    ring = ring or {}
    common = level(end["cm"], 1.8, taus["cm"]) + ringing(ring.get("cm_i", 0))
    common_q = level(end["cm"], 1.8, taus.get("cm_q", taus["cm"])) + ringing(ring.get("cm_q", 0))
    v_i, v_q = sideband_pair(t, 0.02, 1e6, 0.3)
    columns = {
        "v(bb_ip)": common + v_i / 2, "v(bb_in)": common - v_i / 2,
        "v(bb_qp)": common_q + v_q / 2, "v(bb_qn)": common_q - v_q / 2,
        "v(rf_in)": 1e-3 * np.cos(2 * math.pi * 961e6 * t),
        "v(xrx.am_out)": level(0.8, 1.0, taus["am_out"]), "v(xrx.out_p)": np.full_like(t, 0.9),
        "v(xrx.out_n)": np.full_like(t, 0.9), "v(xrx.vcm)": np.full_like(t, 0.6),
        "v(vdd)": np.full_like(t, 1.8), "i(vdd)": np.full_like(t, -18e-3),
        **start_window(t),
    }
    write_table(path, "time", t, columns)
    (Path(path).parent / "run.log").write_text("trim_op = 0\n")


@pytest.mark.parametrize("slower", ["am_out", "cm_q"])
def test_rx_hr_preset_takes_slower_level(tmp_path, capsys, slower):
    preset_run(tmp_path / "rx_preset.txt", taus={slower: 120e-9})
    benches.run("rx_hr_preset", tmp_path)
    figures = figures_of(capsys)
    start_offset = 0.2 if slower == "am_out" else 1.2
    assert figures["settle_us"] == pytest.approx(0.12 * math.log(start_offset / 10e-3), abs=0.01)
    assert figures["cm_offset_mv"] < 1


@pytest.mark.parametrize("ringing, quiet", [("cm_i", "cm_q"), ("cm_q", "cm_i")])
def test_rx_hr_preset_counts_swings_of_the_ringing_output(tmp_path, capsys, ringing, quiet):
    # the decay from vdd ends above the band, then blocks +, -, +, - give three swings
    preset_run(tmp_path / "rx_preset.txt", ring={ringing: 4, quiet: 0})
    benches.run("rx_hr_preset", tmp_path)
    figures = figures_of(capsys)
    assert figures["cm_swings"] == 3
    assert figures["settle_us"] == pytest.approx(0.7, abs=0.002)
    # the last block 20 mV below the final value ends at 0.7 us
    assert figures["cm_excursion_us"] == pytest.approx(0.7, abs=0.002)


def test_swings_count_only_beyond_the_band():
    ends = np.arange(1, 9) * 1e-8
    means = 0.6 + np.array([0.02, -0.02, 0.02, 0.001, -0.003, 0.02, -0.001, 0.0])
    assert swings(ends, means, 0.6, 5e-3, 0.0) == 2
    # after the release only the last swing beyond the band is left
    assert swings(ends, means, 0.6, 5e-3, 1.5e-8) == 1
    assert swings(ends, means, 0.6, 25e-3, 0.0) == 0


def test_swings_with_no_band_or_no_data_fail():
    ends = np.arange(1, 5) * 1e-8
    with pytest.raises(MeasurementError, match="band"):
        swings(ends, np.zeros(4), 0.0, 0.0, 0.0)
    with pytest.raises(MeasurementError, match="after the release"):
        swings(ends, np.zeros(4), 0.0, 5e-3, 1e-6)


def test_common_mode_excursion_of_the_case_ring():
    # The case is sampled every 5 ns, so each LO period takes its 5 ns segment's
    # trapezoid mean. cm_i's last lobe peaks 9 mV over 0.6 V at 550 ns, and its
    # last segment beyond 5 mV ends at 570 ns, the period across that edge at
    # 570.83 ns. cm_q's 4 mV bump at 750 ns stays inside the band.
    table = read_wrdata(CASES / "cm_excursion_ring.txt")
    finals = {"cm_i": 0.6, "cm_q": 0.6}
    assert benches.common_mode_excursion(table, 0.0, finals) == pytest.approx(570.83e-9, abs=0.1e-9)
    assert benches.common_mode_excursion(table, 100e-9, finals) == pytest.approx(470.83e-9, abs=0.1e-9)
    # against a final value 3 mV lower the bump passes the band until 775 ns
    assert benches.common_mode_excursion(table, 0.0, {"cm_i": 0.6, "cm_q": 0.597}) == pytest.approx(775.0e-9, abs=0.1e-9)


def test_rx_hr_preset_latched_at_vdd_fails(tmp_path, capsys):
    preset_run(tmp_path / "rx_preset.txt", end={"cm": 1.8})
    with pytest.raises(MeasurementError, match="from vcm at the end of the preset start"):
        benches.run("rx_hr_preset", tmp_path)
    assert figures_of(capsys)["cm_offset_mv"] == pytest.approx(1200, rel=1e-3)


def test_rx_hr_preset_still_moving_fails(tmp_path):
    preset_run(tmp_path / "rx_preset.txt", drift=30e-3)
    with pytest.raises(MeasurementError, match="still moves"):
        benches.run("rx_hr_preset", tmp_path)


def test_rx_hr_preset_too_short_fails(tmp_path):
    preset_run(tmp_path / "rx_preset.txt", stop=0.15e-6)
    with pytest.raises(MeasurementError, match="too short"):
        benches.run("rx_hr_preset", tmp_path)


def test_rx_hr_preset_missing_vector_fails(tmp_path):
    write_table(tmp_path / "rx_preset.txt", "time", np.linspace(0, 1.2e-6, 1001), {"v(bb_ip)": np.zeros(1001)})
    with pytest.raises(MeasurementError, match="missing"):
        benches.run("rx_hr_preset", tmp_path)
