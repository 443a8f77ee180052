"""Post scripts of the benches: each reads the tables its deck wrote and prints its figures."""

import math
import os
import sys
from pathlib import Path

import numpy as np

from . import budget, diagnosis, figures, gain_step, gm_sense, hr_noise, hr_tones, hr_weights, im3_split, linearity, noise_estimate, noise_gain, supply_leads, tones
from . import hr_estimate, hr_noise_gain, trim_decision
from .figures import CM_TOLERANCE_V, read_loop_gain
from .noise_table import read_printed, report, single_point
from .waveform import MeasurementError, period_averages, phasor, read_wrdata

LO_HZ = 960e6
TONE_OFFSET_HZ = 1e6
SETTLE_TOLERANCE_V = 10e-3
RAMP_END_S = 100e-9
WANTED_HZ = 900e6
BLOCKER_WINDOW_S = 10e-9
SETTLE_BLOCK_S = 100e-9


def rf_balance(folder):
    table = read_wrdata(folder / "balance.txt")
    gain_db, phase_deg = figures.imbalance(single_point(table, "i_p"), single_point(table, "i_n"))
    report("imbalance_db", gain_db)
    report("imbalance_deg", phase_deg)


def rf_blocker(folder):
    amplitudes = {}
    for case in ("alone", "blocked"):
        table = read_wrdata(folder / f"blocker_{case}.txt")
        t = table.scale
        current = (table["i_p"] - table["i_n"]) / 2.0
        amplitudes[case] = phasor(t, current, WANTED_HZ, t[-1] - BLOCKER_WINDOW_S, t[-1])
    report("wanted_ua", abs(amplitudes["alone"]) * 1e6)
    report("wanted_blocked_ua", abs(amplitudes["blocked"]) * 1e6)
    report("drop_db", figures.drop_db(amplitudes["blocked"], amplitudes["alone"]))


def loops(folder, channels=("i", "q"), each=False):
    frequency, gain = read_loop_gain(folder, "am")
    margin, crossing = figures.phase_margin(frequency, gain)
    report("am_pm_deg", margin)
    report("am_crossing_mhz", crossing / 1e6 if math.isfinite(crossing) else 0.0)
    report("am_gain_db", figures.gain_db_at(frequency, gain, 450e6))

    for bank in ("gmn", "gmp"):
        frequency, gain = read_loop_gain(folder, f"{bank}_bias")
        margin, _ = figures.phase_margin(frequency, gain)
        report(f"{bank}_bias_pm_deg", margin)
        report(f"{bank}_bias_gain_db", figures.gain_db_at(frequency, gain, frequency[0]))

    for mode, prefix in (("dm", "tia"), ("cm", "tia_cm")):
        named = [(f"tia_{channel}_{mode}", f"{prefix}_{channel}") for channel in channels]
        report_worst_loops(folder, named, prefix, each)
    report_first_stage_loops(folder, channels, each)


def report_worst_loops(folder, named, prefix, each=True):
    """Margin and 100 kHz gain of each (table, printed name) loop, then the worst of each as prefix."""
    margins = []
    gains = []
    for table, name in named:
        frequency, gain = read_loop_gain(folder, table)
        margins.append(figures.phase_margin(frequency, gain)[0])
        gains.append(figures.gain_db_at(frequency, gain, 100e3))
        if each:
            report(f"{name}_pm_deg", margins[-1])
            report(f"{name}_gain_db", gains[-1])
    report(f"{prefix}_pm_deg", min(margins))
    report(f"{prefix}_gain_db", min(gains))


def report_first_stage_loops(folder, channels, each=False):
    """Each OTA's first-stage CM loop, broken at cmx: the worst margin with its 0 dB crossing, and the worst 100 kHz gain."""
    loops = []
    gains = []
    for channel in channels:
        frequency, gain = read_loop_gain(folder, f"tia_{channel}_cmx")
        margin, crossing = figures.phase_margin(frequency, gain)
        crossing_mhz = crossing / 1e6 if math.isfinite(crossing) else 0.0
        loops.append((margin, crossing_mhz))
        gains.append(figures.gain_db_at(frequency, gain, 100e3))
        if each:
            report(f"tia_cmx_{channel}_pm_deg", margin)
            report(f"tia_cmx_{channel}_crossing_mhz", crossing_mhz)
    margin, crossing_mhz = min(loops)
    report("tia_cmx_pm_deg", margin)
    report("tia_cmx_crossing_mhz", crossing_mhz)
    report("tia_cmx_gain_db", min(gains))


HR_PATHS = (0, 45, 90, 135)


def rx_hr_loops(folder):
    loops(folder, channels=HR_PATHS, each=True)


# the patterns of cm_patterns.sp: paths 0, 45, 90 and 135 at (+, +, +, +),
# (+, -, +, -), (+, 0, -, 0) and (0, +, 0, -)
CM_PATTERNS = ("common", "alternating", "split_0_90", "split_45_135")


def rx_hr_cm_patterns(folder):
    report_worst_loops(folder, [(f"cm_{pattern}", f"cm_{pattern}") for pattern in CM_PATTERNS], "cm")


HR_LOOP_PATHS = (0, 45)


def hr_loops(folder):
    supply = read_printed(folder / "supply.txt")
    powers = []
    for path in (0, 45, 90, 135):
        name = f"tia_{path}_mw"
        if name not in supply:
            raise MeasurementError(f"supply.txt has no {name}")
        powers.append(supply[name])
    if min(powers) <= 0:
        raise MeasurementError("a path TIA draws no supply current")
    if "baseband_mw" not in supply:
        raise MeasurementError("supply.txt has no baseband_mw")
    report("tia_mw", max(powers))
    report("baseband_mw", supply["baseband_mw"])

    for mode, prefix in (("dm", "tia"), ("cm", "tia_cm")):
        report_worst_loops(folder, [(f"tia_{path}_{mode}", f"{prefix}_{path}") for path in HR_LOOP_PATHS], prefix)


def settle_of(table, release, finals):
    t = table.scale
    period = 1.0 / LO_HZ
    worst = 0.0
    for name, signal in figures.settle_signals(table).items():
        ends, means = period_averages(t, signal, period, 0.0, t[-1])
        worst = max(worst, figures.settle_time(ends, means, finals[name], SETTLE_TOLERANCE_V, release))
    return worst


# a common-mode swing counts once it passes this far beyond the final value
SWING_BAND_V = 5e-3


def common_mode_swings(table, release, finals):
    """The larger count of swings of cm_i and cm_q about their final values after release, from LO-period averages."""
    t = table.scale
    counts = []
    for name in ("cm_i", "cm_q"):
        signal = figures.settle_signals(table)[name]
        ends, means = period_averages(t, signal, 1.0 / LO_HZ, 0.0, t[-1])
        counts.append(figures.swings(ends, means, finals[name], SWING_BAND_V, release))
    return max(counts)


# the starts' common modes must stay within this of their final values from 0.5 us after the release
EXCURSION_BAND_V = 5e-3


def common_mode_excursion(table, release, finals):
    """Time after release of the last LO-period average of cm_i or cm_q beyond EXCURSION_BAND_V of its final value."""
    t = table.scale
    signals = figures.settle_signals(table)
    latest = 0.0
    for name in ("cm_i", "cm_q"):
        ends, means = period_averages(t, signals[name], 1.0 / LO_HZ, 0.0, t[-1])
        latest = max(latest, figures.settle_time(ends, means, finals[name], EXCURSION_BAND_V, release))
    return latest


def finals_over(table, start, stop):
    """Mean of each settling level over [start, stop], from its LO-period averages."""
    finals = {}
    for name, signal in figures.settle_signals(table).items():
        _, means = period_averages(table.scale, signal, 1.0 / LO_HZ, start, stop)
        finals[name] = float(np.mean(means))
    return finals


def last_baseband_period(table):
    stop = table.scale[-1]
    return stop - 1.0 / TONE_OFFSET_HZ, stop


def wanted_gain(table):
    """Conversion gain and image rejection of one start over its last whole baseband period, in dB."""
    t = table.scale
    start, stop = last_baseband_period(table)
    v_i = phasor(t, table["v(bb_ip)"] - table["v(bb_in)"], TONE_OFFSET_HZ, start, stop)
    v_q = phasor(t, table["v(bb_qp)"] - table["v(bb_qn)"], TONE_OFFSET_HZ, start, stop)
    v_rf = phasor(t, table["v(rf_in)"], LO_HZ + TONE_OFFSET_HZ, start, stop)
    rejection = figures.db20(abs(v_i - 1j * v_q) / max(abs(v_i + 1j * v_q), 1e-30))
    return figures.conversion_gain_db(v_i, v_q, v_rf), rejection


def mean_over(t, x, start, stop):
    return float(period_averages(t, x, stop - start, start, stop)[1][0])


def common_mode_offsets(table):
    """Each TIA output common mode less vcm over the last whole baseband period, in volts."""
    t = table.scale
    start, stop = last_baseband_period(table)
    vcm = mean_over(t, table["v(xrx.vcm)"], start, stop)
    offsets = {}
    for channel in ("i", "q"):
        common = (table[f"v(bb_{channel}p)"] + table[f"v(bb_{channel}n)"]) / 2.0
        offsets[channel] = mean_over(t, common, start, stop) - vcm
    return offsets


def rx_tran(folder):
    starts = {"ramp": read_wrdata(folder / "rx_ramp.txt"), "preset": read_wrdata(folder / "rx_preset.txt")}
    report("trim", trim_decision.start_trim(folder, starts))
    ramp = starts["ramp"]
    t = ramp.scale
    start, stop = last_baseband_period(ramp)

    # final values from the ramp start, which both starts must reach
    finals = finals_over(ramp, start, stop)
    settle_ramp = settle_of(ramp, RAMP_END_S, finals)
    settle_preset = settle_of(starts["preset"], 0.0, finals)
    report("settle_ramp_us", settle_ramp * 1e6)
    report("settle_preset_us", settle_preset * 1e6)
    report("settle_us", max(settle_ramp, settle_preset) * 1e6)

    excursions = []
    for name, release in (("ramp", RAMP_END_S), ("preset", 0.0)):
        own = finals_over(starts[name], *last_baseband_period(starts[name]))
        excursions.append(common_mode_excursion(starts[name], release, own))
        report(f"cm_excursion_{name}_us", excursions[-1] * 1e6)
    report("cm_excursion_us", max(excursions) * 1e6)

    supply_current = -ramp["i(vdd)"]
    report("power_mw", figures.mean_power(t, ramp["v(vdd)"], supply_current, start, stop) * 1e3)

    # both starts end a quarter microsecond past their settling, so the window must hold still
    for name, table in starts.items():
        require_settled(table, f"the {name} start")

    # and each window opens after the trim edge and the banks' settling from it
    for name, release in (("ramp", RAMP_END_S), ("preset", 0.0)):
        table = starts[name]
        trim_load = report_start_timing(table, name)
        settled = require_settled_before(table, release, last_baseband_period(table)[0], trim_load, f"the {name} start")
        report(f"settled_at_{name}_us", settled * 1e6)

    # a start that ends away from vcm has found another operating point
    stuck = []
    for name, table in starts.items():
        offsets = common_mode_offsets(table)
        report(f"cm_offset_{name}_mv", max(abs(value) for value in offsets.values()) * 1e3)
        stuck += [(name, channel, value) for channel, value in offsets.items() if abs(value) > CM_TOLERANCE_V]
    if stuck:
        described = ", ".join(f"{channel.upper()} after the {name} start {value * 1e3:+.1f} mV" for name, channel, value in stuck)
        raise MeasurementError(
            f"TIA output common mode away from vcm by more than {CM_TOLERANCE_V * 1e3:.0f} mV ({described}), "
            "so that start has not reached the operating point"
        )

    gains = {}
    rejections = {}
    for name, table in starts.items():
        gains[name], rejections[name] = wanted_gain(table)
        report(f"conversion_gain_{name}_db", gains[name])
    report("conversion_gain_db", min(gains.values()))
    report("image_rejection_db", min(rejections.values()))


def drift_in_window(table):
    """Largest move of each node's 100 ns averages over the last baseband period, in volts."""
    t = table.scale
    start, stop = last_baseband_period(table)
    drift = {}
    for name, signal in figures.settle_signals(table).items():
        _, means = period_averages(t, signal, SETTLE_BLOCK_S, start, stop)
        drift[name] = float(np.max(np.abs(means - means[-1])))
    return drift


def report_start_timing(table, name):
    """sense_en's rise and the trim register's load edge of one start, in us; the load edge is returned, in s."""
    opened, closed = trim_decision.start_timing(table, f"{name} start")
    suffix = f"_{name}" if name else ""
    report(f"sense_open{suffix}_us", opened * 1e6)
    report(f"trim_load{suffix}_us", closed * 1e6)
    return closed


def require_settled_before(table, release, window_start, trim_load, run):
    """A start's levels must stay within SETTLE_TOLERANCE_V of their values in its window from before the window opens.

    The trim register must load before then too, so that the banks have
    settled from the trim edge wherever the trim engages. The time at which
    they settle, from t = 0, is returned.
    """
    if trim_load >= window_start:
        raise MeasurementError(f"the trim register loads at {trim_load * 1e6:.4f} us in {run}, "
                               f"after its measurement window opens at {window_start * 1e6:.4f} us")
    finals = finals_over(table, window_start, table.scale[-1])
    settled = release + settle_of(table, release, finals)
    if settled > window_start:
        raise MeasurementError(f"{run} settles at {settled * 1e6:.4f} us, after its measurement window opens "
                               f"at {window_start * 1e6:.4f} us")
    return settled


def require_settled(table, run):
    moving = {name: value for name, value in drift_in_window(table).items() if value > SETTLE_TOLERANCE_V}
    if moving:
        described = ", ".join(f"{name} by {value * 1e3:.1f} mV" for name, value in sorted(moving.items()))
        raise MeasurementError(f"{run} is still settling in its measurement window ({described})")


def clocked_blocker(folder):
    gains = {}
    for case in ("alone", "blocked"):
        table = read_wrdata(folder / f"{case}.txt")
        require_settled(table, f"the run {case}")
        offsets = common_mode_offsets(table)
        worst = max(offsets.values(), key=abs)
        if abs(worst) > CM_TOLERANCE_V:
            raise MeasurementError(
                f"TIA output common mode {worst * 1e3:+.1f} mV from vcm in the run {case}, so the receiver is not at its operating point"
            )
        gains[case] = wanted_gain(table)[0]
    report("conversion_gain_db", gains["alone"])
    report("conversion_gain_blocked_db", gains["blocked"])
    report("drop_db", abs(gains["alone"] - gains["blocked"]))


def held_at_operating_point(table, run):
    require_settled(table, run)
    offsets = common_mode_offsets(table)
    worst = max(offsets.values(), key=abs)
    if abs(worst) > CM_TOLERANCE_V:
        raise MeasurementError(
            f"TIA output common mode {worst * 1e3:+.1f} mV from vcm in the run {run}, so the receiver is not at its operating point"
        )


def hr_blocker(folder):
    """What a blocker at 3 LO + 1 MHz puts on the channel of a wanted tone at LO - 1 MHz.

    Both land at -1 MHz, in the sideband V_I + j V_Q, so the blocker's part is
    the change of that sideband between the runs with and without it. Any
    compression of the wanted tone by the blocker is counted in that change.
    """
    channels = {}
    pins = {}
    for case in ("alone", "blocked"):
        table = read_wrdata(folder / f"{case}.txt")
        held_at_operating_point(table, case)
        t = table.scale
        start, stop = last_baseband_period(table)
        v_i = phasor(t, table["v(bb_ip)"] - table["v(bb_in)"], TONE_OFFSET_HZ, start, stop)
        v_q = phasor(t, table["v(bb_qp)"] - table["v(bb_qn)"], TONE_OFFSET_HZ, start, stop)
        channels[case] = (v_i + 1j * v_q, v_i - 1j * v_q)
        pins[case] = tuple(abs(phasor(t, table["v(rf_in)"], frequency, start, stop))
                           for frequency in (LO_HZ - TONE_OFFSET_HZ, 3 * LO_HZ + TONE_OFFSET_HZ))

    wanted, other = channels["alone"]
    if abs(wanted) <= abs(other):
        raise MeasurementError(
            "the wanted tone at LO - 1 MHz did not land in the sideband V_I + j V_Q, so the I and Q outputs are swapped"
        )
    blocker = channels["blocked"][0] - wanted
    if pins["blocked"][1] <= 10 * pins["alone"][1]:
        raise MeasurementError("the blocker is missing at the RF pin in the run blocked")
    report("wanted_uv", abs(wanted) / 2 * 1e6)
    report("blocker_uv", abs(blocker) / 2 * 1e6)
    report("blocker_to_wanted_db", figures.db20(abs(blocker) / abs(wanted)))
    pin_ratio_db = figures.db20(pins["blocked"][1] / pins["blocked"][0])
    report("pin_ratio_db", pin_ratio_db)
    report("rejection_pin_db", pin_ratio_db - figures.db20(abs(blocker) / abs(wanted)))


# lnta_rx_hr starts

MIXER_P = "i(v.xrx.xcpl.vmix_p)"
MIXER_N = "i(v.xrx.xcpl.vmix_n)"
PRESET_BLOCK_S = 100e-9

# A level that moves by less than this between the last two 100 ns blocks,
# against 10 mV of settling tolerance, has stopped moving for the preset start.
PRESET_DRIFT_V = 2e-3


def tone_levels(t, signal, frequencies, start, stop):
    return tuple(abs(tones.phasor(t, signal, frequency, start, stop)) for frequency in frequencies)


def rx_hr_tran(folder):
    ramp = read_wrdata(folder / "rx_ramp.txt")
    report("trim", trim_decision.start_trim(folder, {"ramp": ramp}))
    t = ramp.scale
    start, stop = last_baseband_period(ramp)

    finals = finals_over(ramp, start, stop)
    report("settle_us", settle_of(ramp, RAMP_END_S, finals) * 1e6)
    report("cm_swings", common_mode_swings(ramp, RAMP_END_S, finals))
    report("cm_excursion_us", common_mode_excursion(ramp, RAMP_END_S, finals) * 1e6)
    report("power_mw", figures.mean_power(t, ramp["v(vdd)"], -ramp["i(vdd)"], start, stop) * 1e3)

    require_settled(ramp, "the ramp start")
    trim_load = report_start_timing(ramp, "")
    report("settled_at_us", require_settled_before(ramp, RAMP_END_S, start, trim_load, "the ramp start") * 1e6)
    offsets = common_mode_offsets(ramp)
    worst = max(offsets.values(), key=abs)
    report("cm_offset_mv", abs(worst) * 1e3)
    if abs(worst) > CM_TOLERANCE_V:
        raise MeasurementError(
            f"TIA output common mode {worst * 1e3:+.1f} mV from vcm after the ramp start, so the receiver is not at its operating point"
        )

    gain, image = wanted_gain(ramp)
    report("conversion_gain_db", gain)
    report("image_rejection_db", image)

    # A rejection that can't be read leaves hr3_db and hr5_db unprinted, so
    # that their rows fail while the start's own rows are still judged.
    try:
        harmonic_rejection(ramp, start, stop)
    except MeasurementError as error:
        print(f"harmonic rejection not measured: {error}", file=sys.stderr)


def harmonic_rejection(ramp, start, stop):
    t = ramp.scale

    # The levels are the tones' mixed-mode currents into mixer_oct, so that the
    # LNTA's roll-off at 3 and 5 LO stays out of the rejection.
    v_i = ramp["v(bb_ip)"] - ramp["v(bb_in)"]
    v_q = ramp["v(bb_qp)"] - ramp["v(bb_qn)"]
    tone_hz = hr_tones.rf_frequencies(LO_HZ)
    calibration_hz = hr_tones.calibration_frequencies(LO_HZ)
    mixer_current = (ramp[MIXER_P] - ramp[MIXER_N]) / 2.0
    levels = tone_levels(t, mixer_current, tone_hz, start, stop)
    calibration = tone_levels(t, mixer_current, calibration_hz, start, stop)
    for name, level in zip(("wanted", "3lo", "5lo", "cal_2mhz", "cal_3mhz"), levels + calibration):
        report(f"mixer_{name}_ua", level * 1e6)
    rejection = hr_tones.sideband_rejection(t, v_i, v_q, start, levels, calibration)
    report("transfer_2mhz_db", figures.db20(rejection.transfer[1] / rejection.transfer[0]))
    report("transfer_3mhz_db", figures.db20(rejection.transfer[2] / rejection.transfer[0]))
    report("residue_3lo_uv", rejection.reading.amplitudes[1] * 1e6)
    report("residue_5lo_uv", rejection.reading.amplitudes[2] * 1e6)
    report("floor_uv", rejection.floor * 1e6)
    report("leak_uv", max(rejection.leaks) * 1e6)
    report("hr3_read_db", rejection.reading.hr3_db)
    report("hr5_read_db", rejection.reading.hr5_db)
    report("hr3_db", rejection.hr3_db)
    report("hr5_db", rejection.hr5_db)

    # the same tones referred to the RF pin, with the LNTA's response in the figure
    pin = ramp["v(rf_in)"]
    pin_rejection = hr_tones.sideband_rejection(
        t, v_i, v_q, start, tone_levels(t, pin, tone_hz, start, stop), tone_levels(t, pin, calibration_hz, start, stop)
    )
    report("hr3_pin_db", pin_rejection.hr3_db)
    report("hr5_pin_db", pin_rejection.hr5_db)


def rx_hr_preset(folder):
    preset = read_wrdata(folder / "rx_preset.txt")
    t = preset.scale
    stop = t[-1]
    if stop < 2 * PRESET_BLOCK_S:
        raise MeasurementError(f"the preset start ends at {stop:.4g} s, too short for its final values")
    report("trim", trim_decision.start_trim(folder, {"preset": preset}))

    # final values from the start's own last 100 ns, once it has stopped moving
    finals = finals_over(preset, stop - PRESET_BLOCK_S, stop)
    before = finals_over(preset, stop - 2 * PRESET_BLOCK_S, stop - PRESET_BLOCK_S)
    moving = {name: abs(finals[name] - before[name]) for name in finals}
    moving = {name: value for name, value in moving.items() if value > PRESET_DRIFT_V}
    if moving:
        described = ", ".join(f"{name} by {value * 1e3:.1f} mV" for name, value in sorted(moving.items()))
        raise MeasurementError(f"the preset start still moves over its last {2 * PRESET_BLOCK_S * 1e9:.0f} ns ({described})")

    # the last two blocks are the window, which opens after the trim edge's settling
    trim_load = report_start_timing(preset, "")
    window_start = stop - 2 * PRESET_BLOCK_S
    if trim_load >= window_start:
        raise MeasurementError(f"the trim register loads at {trim_load * 1e6:.4f} us in the preset start, "
                               f"after its last {2 * PRESET_BLOCK_S * 1e9:.0f} ns open at {window_start * 1e6:.4f} us")

    vcm = mean_over(t, preset["v(xrx.vcm)"], stop - PRESET_BLOCK_S, stop)
    offsets = {channel: finals[f"cm_{channel}"] - vcm for channel in ("i", "q")}
    worst = max(offsets.values(), key=abs)
    report("cm_offset_mv", abs(worst) * 1e3)
    if abs(worst) > CM_TOLERANCE_V:
        channel = max(offsets, key=lambda name: abs(offsets[name]))
        raise MeasurementError(
            f"{channel.upper()} TIA output common mode {worst * 1e3:+.1f} mV from vcm at the end of the preset start, "
            "so it has not reached the operating point"
        )
    settle = settle_of(preset, 0.0, finals)
    if settle > window_start:
        raise MeasurementError(f"the preset start settles at {settle * 1e6:.4f} us, after its last "
                               f"{2 * PRESET_BLOCK_S * 1e9:.0f} ns open at {window_start * 1e6:.4f} us")
    report("settle_us", settle * 1e6)
    report("cm_swings", common_mode_swings(preset, 0.0, finals))
    report("cm_excursion_us", common_mode_excursion(preset, 0.0, finals) * 1e6)


BENCHES = {
    "rf_noise": noise_estimate.rf_noise,
    "rf_balance": rf_balance,
    "rf_blocker": rf_blocker,
    "loops": loops,
    "hr_loops": hr_loops,
    "rx_hr_loops": rx_hr_loops,
    "rx_hr_cm_patterns": rx_hr_cm_patterns,
    "rx_tran": rx_tran,
    "clocked_blocker": clocked_blocker,
    "clocked_noise_gain": noise_gain.clocked_noise_gain,
    "twotone": linearity.twotone,
    "twotone_hr": linearity.twotone_hr,
    "compression": linearity.compression,
    "bb_noise": budget.bb_noise,
    "power_split": budget.power_split,
    "rx_hr_power_split": lambda folder: budget.power_split(folder, "lnta_rx_hr"),
    "supply_leads": supply_leads.supply_leads,
    "gain_step": gain_step.gain_step,
    "gm_sense": gm_sense.gm_sense,
    "lnta_tones": diagnosis.lnta_tones,
    "held_tones": diagnosis.held_tones,
    "linear_tones": diagnosis.linear_tones,
    "clocked_tone": diagnosis.clocked_tone,
    "im3_split": im3_split.post,
    "hr_weights": hr_weights.hr_weights,
    "hr_noise": hr_noise.hr_noise,
    "hr_commutation": hr_tones.hr_commutation,
    "rx_hr_tran": rx_hr_tran,
    "rx_hr_preset": rx_hr_preset,
    "hr_blocker": hr_blocker,
    "rx_hr_noise": hr_estimate.rx_hr_noise,
    "rx_hr_noise_gain": hr_noise_gain.clocked_noise_gain,
}


def run(bench, folder=None):
    if bench not in BENCHES:
        raise MeasurementError(f"no post script for bench {bench!r} (have {sorted(BENCHES)})")
    if folder is None:
        if "SIGNOFF_DIR" not in os.environ:
            raise MeasurementError("SIGNOFF_DIR is not set, so the run folder is unknown")
        folder = os.environ["SIGNOFF_DIR"]
    BENCHES[bench](Path(folder))
