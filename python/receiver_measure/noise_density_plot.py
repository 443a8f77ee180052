"""Plot of the I output's noise density from rf_noise runs: the baseband estimate beside the source and the held-on parts."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from .noise_estimate import BAND_HZ, DENSITY_COLUMNS, DENSITY_TABLE  # noqa: E402
from .waveform import MeasurementError, read_wrdata  # noqa: E402

CURVES = (
    ("bb_noise", "-", "baseband estimate"),
    ("source_noise", "--", "50 ohm source"),
    ("ota_held_noise", ":", "OTA, held on"),
    ("feedback_noise", "-.", "R_F and bias"),
)


def read_density(folder):
    path = Path(folder) / DENSITY_TABLE
    table = read_wrdata(path)
    missing = [name for name in DENSITY_COLUMNS if name not in table.columns]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    return table


def draw(runs, path):
    if not runs:
        raise MeasurementError("no rf_noise run was given")
    frequency = next(iter(runs.values())).scale
    figure, axes = plt.subplots(figsize=(6.4, 4.4), dpi=90)
    axes.axvspan(*BAND_HZ, color="0.92", linewidth=0)
    for index, (corner, table) in enumerate(runs.items()):
        for name, style, label in CURVES:
            axes.loglog(table.scale, table[name] * 1e9, color=f"C{index}", linestyle=style, linewidth=1.0,
                        label=f"{label}, {corner}")
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("baseband frequency (Hz)")
    axes.set_ylabel("noise density at the I output (nV/sqrt(Hz))")
    axes.set_title(f"I output noise, LO running, F_bb band {BAND_HZ[0] / 1e3:.0f} to {BAND_HZ[1] / 1e3:.0f} kHz shaded",
                   fontsize=9)
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=len(runs))
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    if len(argv) < 2:
        sys.exit("usage: python3 -m receiver_measure.noise_density_plot OUTPUT_PNG RF_NOISE_RUN...")
    try:
        runs = {Path(folder).name: read_density(folder) for folder in argv[1:]}
        draw(runs, argv[0])
    except MeasurementError as error:
        sys.exit(f"noise density plot failed: {error}")


if __name__ == "__main__":
    main(sys.argv[1:])
