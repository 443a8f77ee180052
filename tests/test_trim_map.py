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
    "ss_1v9_85": {"process": "ss", "vdd": 1.9, "temp": 85, "passive": "high"},
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "passive": "nominal"},
}
THRESHOLD = 9.06
BAND = 0.062


def collected(runs=CASE, points=POINTS):
    return trim_map.collect(runs, runs, points, LIMITS, THRESHOLD, BAND)


def copied(tmp_path):
    runs = tmp_path / "runs"
    shutil.copytree(CASE, runs)
    return runs


def test_table_known_answer(tmp_path):
    found = collected()
    assert [record["point"] for record in found["points"]] == ["tt", "ss_1v9_85", "tt_1v7_85"]
    assert found["core"] == "extracted"
    typical, band, hot = found["points"]
    assert [record["band"] for record in found["points"]] == [False, True, False]
    assert [record["trim"] for record in found["points"]] == [0, 0, 1]
    assert band["sensed"]["missed"] == ["nf"] and band["other"]["missed"] == []
    assert band["sensed"]["rows"]["nf"] == {"value": 4.62, "status": "missed"}
    assert hot["other"]["rows"]["nf"] == {"value": 5.102, "status": "missed"}
    assert hot["sensed"]["rows"]["nf"]["status"] == "met"
    assert (typical["sensed"]["power_mw"], typical["other"]["power_mw"]) == (31.52, 41.24)

    output = tmp_path / "map" / "table.md"
    lines = trim_map.write({"lnta_rx": found}, output)
    text = output.read_text()
    assert lines[0] == "### lnta_rx in both trim states, imbalance of the nominal circuit (no mismatch sample)"
    assert "The threshold is 9.06 uS/K, and a reading from 8.53 to 9.66 uS/K" in text
    assert ("| ss_1v9_85 | ss | 1.9 | 85 | high | 7.14 | 8.90 band | -345.1 | 0 | 0 | 4.620 missed | -12.23 met | "
            "64.98 met | 17.87 met | 0.321 met | 3.921 met | -11.85 met | 86.72 met | 19.02 met | 0.290 met | "
            "30.05 | 39.80 | nf | none |") in text
    assert ("| tt_1v7_85 | tt | 1.7 | 85 | nominal | 7.06 | 6.98 | 95.3 | 1 | 1 | 3.950 met | -11.40 met | 80.10 met | "
            "17.20 met | 0.210 met | 5.102 missed | -14.01 met | 58.20 met | 15.40 met | 0.696 met | 33.10 | 24.60 | "
            "none | nf |") in text
    assert ("The receiver's sensor trims at 1 point of 3 (tt_1v7_85). In the state that it picks, 1 point misses a row "
            "(ss_1v9_85). 1 point reads within the sensor's band of the threshold (ss_1v9_85), and 1 of them misses a "
            "row in one state or the other (ss_1v9_85). The receiver's own sensor and the sensor bench decide alike "
            "at every point.") in text
    record = json.loads(output.with_suffix(".json").read_text())
    assert record["receivers"]["lnta_rx"]["points"][0]["other"]["rows"]["s11"]["value"] == -11.71


def test_the_band_edges():
    assert trim_map.in_band(9.06, THRESHOLD, BAND)
    assert trim_map.in_band(9.06 / 1.062 + 0.001, THRESHOLD, BAND)
    assert not trim_map.in_band(9.06 / 1.062 - 0.001, THRESHOLD, BAND)
    assert trim_map.in_band(9.06 / 0.938 - 0.001, THRESHOLD, BAND)
    assert not trim_map.in_band(9.74, THRESHOLD, BAND)


def test_a_figure_not_measured_fails(tmp_path):
    runs = copied(tmp_path)
    (runs / "rf_balance_other" / "tt" / "post.log").write_text("imbalance_db = 0.063\n")
    with pytest.raises(MeasurementError, match="rf_balance_other at tt printed no imbalance_deg"):
        collected(runs)
    shutil.rmtree(runs / "power_split_other" / "tt_1v7_85")
    with pytest.raises(MeasurementError, match="power_split_other did not run at tt_1v7_85"):
        collected(runs, {"tt_1v7_85": POINTS["tt_1v7_85"]})


def test_the_receiver_decision_sits_beside_the_sensor_bench(tmp_path):
    runs = copied(tmp_path)
    for bench in trim_map.DECISION_BENCHES:
        log = runs / bench / "tt" / "run.log"
        log.write_text(log.read_text().replace("trim = 0", "trim = 1"))
        log = runs / (bench + trim_map.OTHER) / "tt" / "run.log"
        log.write_text(log.read_text().replace("trim = 1", "trim = 0").replace("trim_sensed = 0", "trim_sensed = 1"))
    found = collected(runs)
    assert [record["trim"] for record in found["points"]] == [1, 0, 1]
    assert "decide differently at 1 point (tt)" in trim_map.summary(found["points"])


@pytest.mark.parametrize("bench", ["rf_noise", "power_split"])
def test_receiver_decisions_that_differ_or_are_missing_fail(tmp_path, bench):
    runs = copied(tmp_path)
    log = runs / bench / "tt" / "run.log"
    log.write_text(log.read_text().replace("trim = 0", "trim = 1"))
    with pytest.raises(MeasurementError, match="decisions at tt are not one 0 or 1"):
        collected(runs)
    log.write_text(log.read_text().replace("trim = 1", ""))
    with pytest.raises(MeasurementError, match=f"{bench} at tt printed no trim"):
        collected(runs)


def test_an_other_state_that_ran_the_sensed_state_fails(tmp_path):
    runs = copied(tmp_path)
    for bench in trim_map.DECISION_BENCHES:
        log = runs / (bench + trim_map.OTHER) / "tt" / "run.log"
        log.write_text(log.read_text().replace("trim = 1", "trim = 0"))
    with pytest.raises(MeasurementError, match="the other state at tt ran with trim 0"):
        collected(runs)
    log = runs / "rf_ac_other" / "ss_1v9_85" / "run.log"
    log.write_text(log.read_text().replace("trim_sensed = 0", "trim_sensed = 1"))
    with pytest.raises(MeasurementError, match="decisions of the other state's runs at ss_1v9_85"):
        collected(runs, {"ss_1v9_85": POINTS["ss_1v9_85"]})


DECK = """* rf_ac: input match
.control
op
let sensed = v(weak) gt 0.5*v(vdd)
echo "trim = $&sensed"
alterparam sensed_trim=$&sensed
reset
.endc
.end
"""


def test_the_other_deck_inverts_the_decision_only():
    text = trim_map.other_deck(DECK)
    lines = text.splitlines()
    assert lines[0] == "* trim map record, the state that the sensor did not pick: rf_ac: input match"
    assert lines[4:8] == ["let other = 1 - sensed", 'echo "trim = $&other"', 'echo "trim_sensed = $&sensed"',
                          "alterparam sensed_trim=$&other"]
    assert "sensed_trim=$&sensed" not in text
    assert len(lines) == len(DECK.splitlines()) + 2


@pytest.mark.parametrize("broken", [DECK.replace("alterparam sensed_trim=$&sensed\n", ""),
                                    DECK.replace('echo "trim = $&sensed"\n', 'echo "trim = $&sensed"\n' * 2),
                                    DECK.replace("* rf_ac: input match\n", "")])
def test_a_deck_without_one_decision_line_fails(broken):
    with pytest.raises(MeasurementError):
        trim_map.other_deck(broken)


def test_every_judged_deck_of_the_map_has_its_record():
    for folder in ("benches", "benches/hr"):
        for bench in trim_map.DECISION_BENCHES:
            trim_map.other_deck((ROOT / folder / f"{bench}.sp").read_text())


def test_the_map_has_33_points_with_their_passive_corners():
    for _, limits in trim_map.RECEIVERS:
        points = trim_map.map_points(ROOT / limits, ROOT / trim_map.POINTS_FILE)
        assert len(points) == 33
        assert {name for name, where in points.items() if where["vdd"] == 1.8} == {
            "tt", "sf_1v8_27", "fs_1v8_27", "tt_1v8_40", "tt_1v8_70", "tt_1v8_85", "ss_1v8_55",
            "tt_1v8_27_res_low", "tt_1v8_27_res_high"}
        assert {where["passive"] for where in points.values() if where["process"] == "ss"} == {"high"}
        assert {where["passive"] for where in points.values() if where["process"] == "ff"} == {"low"}
        assert {name for name, where in points.items() if where["process"] == "tt" and where["passive"] != "nominal"} == {
            "tt_1v8_27_res_low", "tt_1v8_27_res_high"}
        grid = {(where["process"], where["vdd"], where["temp"]) for where in points.values() if where["vdd"] != 1.8}
        assert grid == {(process, vdd, temp) for process in ("tt", "ss", "ff") for vdd in (1.7, 1.9) for temp in (-40, 27, 55, 85)}


def test_a_map_of_named_points_only():
    every = trim_map.map_points(LIMITS, ROOT / trim_map.POINTS_FILE)
    assert list(trim_map.chosen_points(every, ["tt,ss_1v9_85"])) == ["tt", "ss_1v9_85"]
    assert trim_map.chosen_points(every) == every
    with pytest.raises(MeasurementError, match="no map point tt_2v0_27"):
        trim_map.chosen_points(every, ["tt,tt_2v0_27"])
