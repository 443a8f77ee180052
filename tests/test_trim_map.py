import json
import shutil
from pathlib import Path

import pytest

from receiver_measure import trim_map
from receiver_measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CASE = ROOT / "tests" / "cases" / "trim_map"
LIMITS = ROOT / "signoff" / "rx.limits.toml"
POINTS = {
    "tt_1v7_85": {"process": "tt", "vdd": 1.7, "temp": 85, "passive": "nominal"},
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "passive": "nominal"},
}


def test_table_known_answer(tmp_path):
    found = trim_map.collect(CASE, CASE, POINTS, LIMITS)
    assert [record["point"] for record in found["points"]] == ["tt", "tt_1v7_85"]
    assert found["core"] == "extracted"
    hot = found["points"][1]
    assert hot["missed"] == ["nf"]
    assert hot["rows"]["nf"] == {"value": 4.912, "status": "missed"}
    assert hot["rows"]["gm"]["status"] == "met"

    output = tmp_path / "map" / "table.md"
    lines = trim_map.write({"lnta_rx": found}, output)
    text = output.read_text()
    assert lines[0] == "### lnta_rx untrimmed, imbalance of the nominal circuit (no mismatch sample)"
    assert "not landed" in text and "no mismatch sample" in text
    assert "| Limit | | | | | | | | at most 4.5 dB | at most -10 dB | at least 30 mS | at most 25 deg | at most 2 dB | |" in text
    assert "| tt_1v7_85 | tt | 1.7 | 85 | 7.06 | 6.98 | 1 | 1 | 4.912 missed | -14.01 met | 42.80 met | 17.20 met | 0.210 met | nf |" in text
    assert ("1 of 2 points miss a row, and the receiver's sensor decides to trim at 1 of them. It would trim 0 points where "
            "every row is met, and leaves 0 points with a missed row untrimmed. The receiver's own sensor and the sensor "
            "bench decide alike at every point.") in text
    record = json.loads(output.with_suffix(".json").read_text())
    assert record["receivers"]["lnta_rx"]["points"][0]["rows"]["s11"]["value"] == -14.06


def test_a_figure_not_measured_fails(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE, runs)
    (runs / "rf_balance" / "tt" / "post.log").write_text("imbalance_db = 0.063\n")
    with pytest.raises(MeasurementError, match="rf_balance at tt printed no imbalance_deg"):
        trim_map.collect(runs, runs, POINTS, LIMITS)
    shutil.rmtree(runs / "rf_noise" / "tt_1v7_85")
    with pytest.raises(MeasurementError, match="rf_noise did not run at tt_1v7_85"):
        trim_map.collect(runs, runs, {"tt_1v7_85": POINTS["tt_1v7_85"]}, LIMITS)


def test_the_receiver_decision_sits_beside_the_sensor_bench(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE, runs)
    for bench in trim_map.DECISION_BENCHES:
        log = runs / bench / "tt" / "run.log"
        log.write_text(log.read_text().replace("trim = 0", "trim = 1"))
    found = trim_map.collect(runs, runs, POINTS, LIMITS)
    assert [record["trim"] for record in found["points"]] == [1, 1]
    assert "decide differently at 1 point (tt)" in trim_map.summary(found["points"])


@pytest.mark.parametrize("bench", ["rf_noise", "rf_balance"])
def test_receiver_decisions_that_differ_or_are_missing_fail(tmp_path, bench):
    runs = tmp_path / "runs"
    shutil.copytree(CASE, runs)
    log = runs / bench / "tt" / "run.log"
    log.write_text(log.read_text().replace("trim = 0", "trim = 1"))
    with pytest.raises(MeasurementError, match="decisions at tt are not one 0 or 1"):
        trim_map.collect(runs, runs, POINTS, LIMITS)
    log.write_text(log.read_text().replace("trim = 1", ""))
    with pytest.raises(MeasurementError, match=f"{bench} at tt printed no trim"):
        trim_map.collect(runs, runs, POINTS, LIMITS)


def test_the_map_has_28_points_with_their_passive_corners():
    for _, limits in trim_map.RECEIVERS:
        points = trim_map.map_points(ROOT / limits, ROOT / trim_map.POINTS_FILE)
        assert len(points) == 28
        assert {name for name, where in points.items() if where["vdd"] == 1.8} == {"tt", "sf_1v8_27", "fs_1v8_27", "tt_1v8_40"}
        assert {where["passive"] for where in points.values() if where["process"] == "ss"} == {"high"}
        assert {where["passive"] for where in points.values() if where["process"] == "ff"} == {"low"}
        grid = {(where["process"], where["vdd"], where["temp"]) for where in points.values() if where["vdd"] != 1.8}
        assert grid == {(process, vdd, temp) for process in ("tt", "ss", "ff") for vdd in (1.7, 1.9) for temp in (-40, 27, 55, 85)}
