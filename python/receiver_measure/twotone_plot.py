"""Generated plot of the datasheet: make twotone draws the two-tone output and IM3 of the model and the transistors."""

import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .plots import printed_figures  # noqa: E402
from .waveform import MeasurementError  # noqa: E402

MODEL_TABLE = "model_tones.csv"
MODEL_COLUMNS = ("input_dbm", "fundamental_low_v", "im3_low_v", "iip3_low_dbm", "iip3_high_dbm")
TRANSISTOR_FIGURES = ("input_dbm", "fundamental_low_dbv", "im3_low_dbv", "iip3_dbm")


def read_model(folder):
    path = Path(folder) / MODEL_TABLE
    if not path.is_file():
        raise MeasurementError(f"{path} was not written: run the model testbench at tt")
    with path.open() as table:
        rows = list(csv.DictReader(table))
    if len(rows) < 2:
        raise MeasurementError(f"{path} holds fewer than two levels")
    levels = []
    for number, row in enumerate(rows, start=2):
        try:
            levels.append({name: float(row[name]) for name in MODEL_COLUMNS})
        except (KeyError, TypeError, ValueError):
            raise MeasurementError(f"{path}:{number}: a column of {', '.join(MODEL_COLUMNS)} is missing or not a number") from None
    return levels


def read_transistors(folders):
    levels = []
    for folder in folders:
        figures = printed_figures(Path(folder) / "post.log")
        missing = [name for name in TRANSISTOR_FIGURES if name not in figures]
        if missing:
            raise MeasurementError(f"{folder}/post.log does not print {', '.join(missing)}")
        levels.append(figures)
    if not levels:
        raise MeasurementError("no two-tone run of the transistors was given")
    return sorted(levels, key=lambda figures: figures["input_dbm"])


def dbv(volts):
    if not volts > 0:
        raise MeasurementError(f"an output of {volts!r} V can't be drawn in dBV")
    return 20 * math.log10(volts)


JUDGED_LEVEL_DBM = -30


def draw(model, transistors, path):
    judged = [row for row in model if row["input_dbm"] == JUDGED_LEVEL_DBM]
    if not judged:
        raise MeasurementError(f"the model table has no level at {JUDGED_LEVEL_DBM} dBm, where its IIP3 is judged")
    model_iip3 = min(judged[0]["iip3_low_dbm"], judged[0]["iip3_high_dbm"])
    transistor_iip3 = min(figures["iip3_dbm"] for figures in transistors)

    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=100)
    inputs = [row["input_dbm"] for row in model]
    axes.plot(inputs, [dbv(row["fundamental_low_v"]) for row in model], color="black", label="tone, model")
    axes.plot(inputs, [dbv(row["im3_low_v"]) for row in model], color="tab:red", label="IM3 2f1 - f2, model")
    axes.plot([figures["input_dbm"] for figures in transistors], [figures["fundamental_low_dbv"] for figures in transistors],
              "o", color="black", label="tone, transistors")
    axes.plot([figures["input_dbm"] for figures in transistors], [figures["im3_low_dbv"] for figures in transistors],
              "s", color="tab:red", label="IM3 2f1 - f2, transistors")
    axes.axvline(model_iip3, color="gray", linestyle="--", linewidth=0.8)
    axes.axvline(transistor_iip3, color="gray", linestyle=":", linewidth=0.8)
    axes.set_xlabel("available power of each tone at rf_in (dBm)")
    axes.set_ylabel("wanted-sideband output of one channel (dBV)")
    axes.set_title(f"Two tones at LO + 1.0 and 1.2 MHz, tt: IIP3 {model_iip3:.1f} dBm model, "
                   f"{transistor_iip3:.1f} dBm transistors", fontsize=9)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=8)
    figure.text(0.01, 0.01, "model: Verilog-A fitted at tt (model testbench); transistors: make twotone, extracted core",
                fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(path)
    plt.close(figure)
    return model_iip3, transistor_iip3


def main(argv):
    if len(argv) < 3:
        sys.exit("usage: python3 -m receiver_measure.twotone_plot MODEL_RUN OUTPUT_PNG TWOTONE_RUN...")
    try:
        model = read_model(argv[0])
        transistors = read_transistors(argv[2:])
        model_iip3, transistor_iip3 = draw(model, transistors, argv[1])
    except (MeasurementError, ValueError) as error:
        sys.exit(f"two-tone plot failed: {error}")
    print(f"model_iip3_dbm = {model_iip3:.4g}")
    print(f"transistor_iip3_dbm = {transistor_iip3:.4g}")
    print(f"difference_db = {model_iip3 - transistor_iip3:.3g}")


if __name__ == "__main__":
    main(sys.argv[1:])
