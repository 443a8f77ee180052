"""Picture of rx_tran's ramp start: supply, settling levels and the baseband I and Q tones."""

import sys
from pathlib import Path

import numpy as np

from . import figures
from .benches import LO_HZ, RAMP_END_S, TONE_OFFSET_HZ, finals_over, last_baseband_period, settle_of
from .waveform import MeasurementError, period_averages, read_wrdata


def start_plot(folder, png):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    folder = Path(folder)
    ramp = read_wrdata(folder / "rx_ramp.txt")
    t = ramp.scale
    start, stop = last_baseband_period(ramp)
    finals = finals_over(ramp, start, stop)
    settle = settle_of(ramp, RAMP_END_S, finals)

    fig, (levels, tones) = plt.subplots(2, 1, figsize=(7.5, 6.5))
    levels.plot(t * 1e6, ramp["v(vdd)"], color="0.6", lw=0.8, label="vdd")
    for name, signal in figures.settle_signals(ramp).items():
        ends, means = period_averages(t, signal, 1.0 / LO_HZ, 0.0, t[-1])
        levels.plot(ends * 1e6, means, lw=1.0, label=name)
    levels.axvline((RAMP_END_S + settle) * 1e6, color="k", ls="--", lw=0.8, label=f"settled {settle * 1e6:.2f} us after the ramp")
    levels.set_xlabel("time (us)")
    levels.set_ylabel("LO-period average (V)")
    levels.set_title("Ramp start with the LO running")
    levels.legend(fontsize=7, ncol=4, loc="lower right")
    levels.grid(alpha=0.3)

    window = (t >= start) & (t <= stop)
    v_i = ramp["v(bb_ip)"] - ramp["v(bb_in)"]
    v_q = ramp["v(bb_qp)"] - ramp["v(bb_qn)"]
    tones.plot((t[window] - start) * 1e6, v_i[window] * 1e3, lw=1.0, label="I (bb_ip - bb_in)")
    tones.plot((t[window] - start) * 1e6, v_q[window] * 1e3, lw=1.0, label="Q (bb_qp - bb_qn)")
    tones.set_xlabel(f"time in the last {1e6 / TONE_OFFSET_HZ:.0f} us (us)")
    tones.set_ylabel("baseband output (mV)")
    tones.set_title("LO + 1 MHz at -50 dBm: Q leads I by 90 degrees")
    tones.legend(fontsize=8)
    tones.grid(alpha=0.3)

    fig.tight_layout()
    fig.savefig(png, dpi=90)
    plt.close(fig)
    return settle


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m receiver_measure.start_plot RUN_FOLDER PNG")
    try:
        settle = start_plot(argv[1], argv[2])
    except MeasurementError as error:
        sys.exit(f"start_plot: {error}")
    print(f"wrote {argv[2]} (ramp start settled {settle * 1e6:.3f} us after the ramp)")


if __name__ == "__main__":
    main(sys.argv)
