"""Where the model's in-band IIP3 parts from the transistors': the RF path's own two-tone runs and the clocked mixer's load."""

from pathlib import Path

from . import linearity, tones
from .waveform import MeasurementError, read_wrdata

TONES_TABLE = "tones.txt"
TONE_TABLE = "tone.txt"
WINDOW = (0.5e-6, 5.5e-6)
CURRENTS = {
    "lnta_tones": ("i(vshort_p)", "i(vshort_n)", None),
    "held_tones": ("i(v.xrx.xcpl.vmix_p)", "i(v.xrx.xcpl.vmix_n)", "v(xrx.mix_p)"),
    "linear_tones": ("i(v.xcpl.vmix_p)", "i(v.xcpl.vmix_n)", "v(mix_p)"),
}


def rf_intercept(table, current_p, current_n, start, stop):
    """IIP3 of the differential current (ip - in)/2 at RF, referred to the available power of each tone."""
    t = table.scale
    current = (table[current_p] - table[current_n]) / 2
    low_im3, high_im3 = tones.intermod_frequencies(linearity.LOW_TONE_HZ, linearity.HIGH_TONE_HZ)
    products = {name: abs(tones.phasor(t, current, linearity.LO_HZ + offset, start, stop)) for name, offset in (
        ("low", linearity.LOW_TONE_HZ), ("high", linearity.HIGH_TONE_HZ), ("im3_low", low_im3), ("im3_high", high_im3))}
    powers = [linearity.source_dbm(table, offset, start, stop) for offset in (linearity.LOW_TONE_HZ, linearity.HIGH_TONE_HZ)]
    if abs(powers[0] - powers[1]) > linearity.EQUAL_TONES_DB:
        raise MeasurementError(f"the two source tones differ: {powers[0]:.3f} and {powers[1]:.3f} dBm")
    input_dbm = (powers[0] + powers[1]) / 2
    return input_dbm, tones.intercepts(input_dbm, products["low"], products["high"], products["im3_low"], products["im3_high"])


def mixer_input_ohm(table, voltage, current, frequency, start, stop):
    """Magnitude of the mixer's input impedance at one tone, from the node voltage and the current into it."""
    t = table.scale
    into = abs(tones.phasor(t, table[current], frequency, start, stop))
    if into == 0:
        raise MeasurementError(f"no current at {frequency:.6g} Hz into the mixer")
    return abs(tones.phasor(t, table[voltage], frequency, start, stop)) / into


def rf_tones(bench, folder):
    current_p, current_n, node = CURRENTS[bench]
    table = read_wrdata(Path(folder) / TONES_TABLE)
    input_dbm, sides = rf_intercept(table, current_p, current_n, *WINDOW)
    linearity.report("input_dbm", input_dbm)
    linearity.report("iip3_low_dbm", sides.low_dbm)
    linearity.report("iip3_high_dbm", sides.high_dbm)
    linearity.report("iip3_dbm", sides.worse_dbm)
    if node is not None:
        frequency = linearity.LO_HZ + linearity.LOW_TONE_HZ
        linearity.report("mixer_input_ohm", mixer_input_ohm(table, node, current_p, frequency, *WINDOW))


def clocked_tone(folder):
    table = read_wrdata(Path(folder) / TONE_TABLE)
    stop = table.scale[-1]
    start = stop - 1e-6
    frequency = linearity.LO_HZ + linearity.COMPRESSION_TONE_HZ
    for node in ("out_p", "out_n", "mix_p"):
        linearity.report(f"{node}_mv", abs(tones.phasor(table.scale, table[f"v(xrx.{node})"], frequency, start, stop)) * 1e3)
    linearity.report("mixer_input_ohm", mixer_input_ohm(table, "v(xrx.mix_p)", "i(v.xrx.xcpl.vmix_p)", frequency, start, stop))


def lnta_tones(folder):
    rf_tones("lnta_tones", folder)


def held_tones(folder):
    rf_tones("held_tones", folder)


def linear_tones(folder):
    rf_tones("linear_tones", folder)
