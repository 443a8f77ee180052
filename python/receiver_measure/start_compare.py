"""The record start with the real sensor beside the start that carries its port behaviour."""

import sys
from pathlib import Path

from . import benches, trim_decision
from .waveform import MeasurementError, read_wrdata

STARTS = ("rx_ramp.txt", "rx_preset.txt")


def start_levels(table):
    """Register decision, conversion gain in dB and each level's mean over the last baseband period, in V."""
    start, stop = benches.last_baseband_period(table)
    levels = benches.finals_over(table, start, stop)
    return trim_decision.logic_level(table, "v(trim)"), benches.wanted_gain(table)[0], levels


def compare(port_folder, sensor_folder):
    """Rows of (start, figure, port, sensor, difference) for every start that both runs wrote."""
    rows = []
    for name in STARTS:
        if not (Path(port_folder) / name).is_file() and not (Path(sensor_folder) / name).is_file():
            continue
        port = start_levels(read_wrdata(Path(port_folder) / name))
        sensor = start_levels(read_wrdata(Path(sensor_folder) / name))
        start = name[3:-4]
        rows.append((start, "trim", port[0], sensor[0], sensor[0] - port[0]))
        rows.append((start, "conversion gain, dB", port[1], sensor[1], sensor[1] - port[1]))
        for level in port[2]:
            rows.append((start, f"{level}, mV", 1e3 * port[2][level], 1e3 * sensor[2][level],
                         1e3 * (sensor[2][level] - port[2][level])))
    if not rows:
        raise MeasurementError(f"neither {port_folder} nor {sensor_folder} holds a start")
    return rows


def table_text(rows, title):
    lines = [f"| {title} | figure | port behaviour | real sensor | difference |", "|---|---|---|---|---|"]
    for start, figure, port, sensor, difference in rows:
        if figure == "trim":
            lines.append(f"| {start} | {figure} | {port} | {sensor} | {difference:+d} |")
        else:
            lines.append(f"| {start} | {figure} | {port:.3f} | {sensor:.3f} | {difference:+.4f} |")
    return "\n".join(lines) + "\n"


def main(arguments):
    if len(arguments) != 4:
        sys.exit("usage: python3 -m receiver_measure.start_compare PORT_RUN SENSOR_RUN TITLE OUTPUT.md")
    port_folder, sensor_folder, title, output = arguments
    try:
        text = table_text(compare(port_folder, sensor_folder), title)
    except MeasurementError as error:
        sys.exit(f"comparison failed: {error}")
    Path(output).write_text(text)
    print(text, end="")


if __name__ == "__main__":
    main(sys.argv[1:])
