"""The model's conversion gain against rx_tran's at each corner of one sign-off run."""

import re
import sys
from pathlib import Path

from .waveform import MeasurementError

LIMIT_DB = 0.5
FIGURE = re.compile(r"(?m)^\s*conversion_gain_db\s*=\s*(\S+)\s*$")


def conversion_gain(log):
    log = Path(log)
    if not log.is_file():
        raise MeasurementError(f"{log} was not written")
    found = FIGURE.findall(log.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasurementError(f"{log} prints conversion_gain_db {len(found)} times, not once")
    try:
        return float(found[0])
    except ValueError:
        raise MeasurementError(f"{log}: conversion_gain_db is not a number ({found[0]!r})") from None


def compare(spec_folder):
    """(corner, model, rx_tran, difference) for every corner that either bench ran at."""
    spec_folder = Path(spec_folder)
    model_corners = {path.name for path in (spec_folder / "model").glob("*") if path.is_dir()}
    tran_corners = {path.name for path in (spec_folder / "rx_tran").glob("*") if path.is_dir()}
    if not model_corners:
        raise MeasurementError(f"{spec_folder / 'model'} holds no corner")
    if model_corners != tran_corners:
        raise MeasurementError(f"the model ran at {sorted(model_corners)} and rx_tran at {sorted(tran_corners)}")
    rows = []
    for corner in sorted(model_corners):
        model = conversion_gain(spec_folder / "model" / corner / "command.log")
        transistors = conversion_gain(spec_folder / "rx_tran" / corner / "post.log")
        rows.append((corner, model, transistors, model - transistors))
    return rows


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m receiver_measure.model_check SIGNOFF_SPEC_FOLDER")
    try:
        rows = compare(sys.argv[1])
    except MeasurementError as error:
        sys.exit(f"model check failed: {error}")
    print("corner    model dB  rx_tran dB  difference dB")
    for corner, model, transistors, difference in rows:
        print(f"{corner:8s}  {model:8.2f}  {transistors:10.2f}  {difference:+13.2f}")
    worst = max(abs(row[3]) for row in rows)
    if worst > LIMIT_DB:
        sys.exit(f"model check failed: the model's conversion gain is {worst:.2f} dB from rx_tran's, more than {LIMIT_DB} dB")
    print(f"model conversion gain within {LIMIT_DB} dB of rx_tran at every corner (worst {worst:.2f} dB)")


if __name__ == "__main__":
    main()
