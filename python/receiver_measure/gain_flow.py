"""gain_control through the stock OpenROAD flow, and its figures from the flow's own reports of the run."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .waveform import MeasurementError

SCRIPT = Path("flow/gain_control/run")
CORNERS = ("slow", "fast")
STEM = "sky130hd/gain_control/base"

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def read(path):
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} was not written")
    return path.read_text(errors="replace")


def last_number(text, pattern, what):
    """The number in the last line matching pattern, whose one group is the number."""
    found = re.findall(pattern, text, re.M)
    if not found:
        raise MeasurementError(f"no {what} in the report")
    if not re.fullmatch(NUMBER, found[-1]):
        raise MeasurementError(f"{what} {found[-1]!r} is not a number")
    return float(found[-1])


def worst_slack(text):
    """Worst slack of the setup and hold paths in one corner's report_checks output, with their count."""
    slacks = re.findall(r"^\s*(\S+)\s+slack \((?:MET|VIOLATED)\)\s*$", text, re.M)
    if not slacks:
        raise MeasurementError("the corner report holds no slack")
    for slack in slacks:
        if not re.fullmatch(NUMBER, slack):
            raise MeasurementError(f"slack {slack!r} is not a number")
    kinds = set(re.findall(r"^Path Type: (max|min)\s*$", text, re.M))
    if kinds != {"max", "min"}:
        raise MeasurementError(f"the corner report needs setup and hold paths, has {sorted(kinds) or 'none'}")
    return min(float(slack) for slack in slacks)


def clock_period(sdc):
    periods = re.findall(rf"^create_clock\b.*-period\s+({NUMBER})\b", sdc, re.M)
    if len(periods) != 1:
        raise MeasurementError(f"the final SDC has {len(periods)} clocks, not one")
    return float(periods[0])


def derate_pct(sdc):
    """The smaller of the early and late derates, in percent; both must be there."""
    early = re.findall(rf"^set_timing_derate\s+-early\s+({NUMBER})\s*$", sdc, re.M)
    late = re.findall(rf"^set_timing_derate\s+-late\s+({NUMBER})\s*$", sdc, re.M)
    if len(early) != 1 or len(late) != 1:
        raise MeasurementError("the final SDC needs one early and one late set_timing_derate")
    return 100 * min(1 - float(early[0]), float(late[0]) - 1)


def route_violations(log):
    drc = last_number(log, r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$", "detailed-route violation count")
    nets = last_number(log, r"\[INFO ANT-0002\] Found (\S+) net violations", "antenna net count")
    pins = last_number(log, r"\[INFO ANT-0001\] Found (\S+) pin violations", "antenna pin count")
    return int(drc), int(nets + pins)


def drc_markers(report):
    """Markers in the detailed router's DRC report, which is empty when it is clean."""
    return len(re.findall(r"^\s*violation type:", report, re.M))


def design_rule_violators(finish):
    """Max slew, capacitance and fanout violators that the finish report lists."""
    section = re.search(r"^finish report_check_types -max_slew -max_cap -max_fanout -violators\n-+\n(.*?)^=+$",
                        finish, re.M | re.S)
    if not section:
        raise MeasurementError("the finish report has no report_check_types section")
    return len(re.findall(r"\(VIOLATED\)", section.group(1)))


def cell_usage(log):
    """Area in um^2 and the count of cells other than fill and taps, from the final report."""
    area = last_number(log, rf"^Design area ({NUMBER}) um\^2", "design area")
    total = last_number(log, r"^\s*Total\s+(\d+)\s+\S+\s*$", "cell total")
    fill = re.findall(r"^\s*Fill cell\s+(\d+)\s", log, re.M)
    tap = re.findall(r"^\s*Tap cell\s+(\d+)\s", log, re.M)
    return area, int(total) - sum(int(value) for value in fill[-1:] + tap[-1:])


def figures(work):
    reports = work / "reports" / STEM
    logs = work / "logs" / STEM
    sdc = read(work / "results" / STEM / "6_final.sdc")
    drc, antenna = route_violations(read(logs / "5_2_route.log"))
    markers = drc_markers(read(reports / "5_route_drc.rpt"))
    if markers != drc:
        raise MeasurementError(f"the router logs {drc} violations, its DRC report lists {markers}")
    violators = design_rule_violators(read(reports / "6_finish.rpt"))
    area, cells = cell_usage(read(logs / "6_report.log"))
    slacks = {corner: worst_slack(read(reports / f"6_slack_{corner}.rpt")) for corner in CORNERS}
    return {
        "violations": drc + antenna + violators,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "design_rule_violators": violators,
        "period_ns": clock_period(sdc),
        "derate_pct": round(derate_pct(sdc), 6),
        "slack_slow_ns": slacks["slow"],
        "slack_fast_ns": slacks["fast"],
        "area_um2": area,
        "cells": cells,
    }


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
    except KeyError:
        sys.exit("gain_flow: SIGNOFF_DIR is not set; run it through signoff")
    work = folder / "flow"
    done = subprocess.run([str(SCRIPT.resolve())], env={**os.environ, "GAIN_FLOW_WORK": str(work)})
    if done.returncode != 0:
        sys.exit(f"gain_flow failed: the flow exited with {done.returncode}; see {work / 'flow.log'}")
    try:
        values = figures(work)
    except MeasurementError as error:
        sys.exit(f"gain_flow failed: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    main()
