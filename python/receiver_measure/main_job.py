"""The receiver's main job: rx_tran at one corner, with its progress, every row's verdict and the picture."""

import re
import subprocess
import sys
import time
from pathlib import Path

from .start_plot import start_plot
from .waveform import MeasurementError

ROW = re.compile(r"^row (\S+), (met|missed|not measured)\b(.*)$")
STAGE = re.compile(r"^progress: (.+)$")
POLL_S = 5.0
REPORT_S = 30.0


def rows_of(text):
    """Each row line that signoff sim printed, as (name, verdict, rest)."""
    return [match.groups() for match in map(ROW.match, text.splitlines()) if match]


def ran(text):
    """True when signoff gave every row of the bench a figure, met or missed.

    signoff sim exits non-zero on a missed row as well as on a failed run, so
    the verdicts decide whether the job ran.
    """
    rows = rows_of(text)
    if not rows or any(line.startswith("SIGNOFF ERROR") for line in text.splitlines()):
        return False
    return all(verdict != "not measured" for _, verdict, _ in rows)


def stage_of(log_text):
    """The last stage that the deck announced in its log, or None before the first."""
    stages = [match.group(1) for match in map(STAGE.match, log_text.splitlines()) if match]
    return stages[-1] if stages else None


def minutes_seconds(seconds):
    return f"{int(seconds // 60)} min {int(seconds % 60):02d} s"


def watch(process, run_log, corner, out=sys.stdout):
    """Print the deck's stage and the elapsed time while signoff runs."""
    started = time.monotonic()
    last_stage, last_report = None, started
    while process.poll() is None:
        time.sleep(POLL_S)
        now = time.monotonic()
        stage = stage_of(run_log.read_text(errors="replace")) if run_log.exists() else None
        if stage != last_stage or now - last_report >= REPORT_S:
            print(f"rx_tran {corner}, {minutes_seconds(now - started)}: {stage or 'building the run'}", file=out, flush=True)
            last_stage, last_report = stage, now
    return time.monotonic() - started


def main(argv):
    if len(argv) != 3:
        sys.exit("usage: python3 -m receiver_measure.main_job CORNER FOLDER")
    corner, top = argv[1], Path(argv[2])
    top.mkdir(parents=True, exist_ok=True)

    # signoff wants an --out folder of its own, so the log and the picture sit beside it
    out = top / corner
    folder = out / "spec" / "rx_tran" / corner
    log = top / f"rx_tran_{corner}.log"
    png = top / f"rx_tran_{corner}.png"
    command = ["signoff", "sim", "signoff/rx.toml", "rx_tran", "--corner", corner, "-j", "1", "--out", str(out)]
    print(" ".join(command), flush=True)
    with open(log, "w") as sink:
        process = subprocess.Popen(command, stdout=sink, stderr=subprocess.STDOUT)
        elapsed = watch(process, folder / "run.log", corner)
    text = log.read_text(errors="replace")
    print(text, end="" if text.endswith("\n") else "\n")
    print(f"rx_tran {corner}: signoff sim ended with status {process.returncode} after {minutes_seconds(elapsed)}")

    pictured = False
    try:
        settle = start_plot(folder, png)
        print(f"wrote {png} (ramp start settled {settle * 1e6:.3f} us after the ramp)")
        pictured = True
    except (MeasurementError, OSError, KeyError, ValueError) as error:
        print(f"no picture: {error}")

    if not ran(text):
        sys.exit(f"rx_tran {corner} did not run to its figures (see {log} and {folder / 'run.log'})")
    if not pictured:
        sys.exit(f"rx_tran {corner} ran, but its picture could not be drawn")
    missed = [name for name, verdict, _ in rows_of(text) if verdict == "missed"]
    print(f"rx_tran {corner} ran: {len(rows_of(text)) - len(missed)} rows met, {len(missed)} missed" + (f" ({', '.join(missed)})" if missed else ""))


if __name__ == "__main__":
    main(sys.argv)
