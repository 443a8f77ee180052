import pytest

from receiver_measure import fingers
from receiver_measure.waveform import MeasurementError

from test_benches import CASES

EXTRACTED = (CASES / "fingers_extracted.spice").read_text()
SCHEMATIC = (CASES / "fingers_schematic.spice").read_text()


def devices(text):
    _, body = fingers.subcircuit(text, "core")
    return [line.split() for line in body if line.startswith("Xm")]


def test_fingers_merge_into_schematic_devices():
    text = fingers.merge(EXTRACTED, SCHEMATIC, "core")
    merged = {tuple(words[1:5]): fingers.parameters(words[6:]) for words in devices(text)}
    assert set(merged) == {("out", "in", "vss", "vss"), ("vss", "vss", "vss", "vss")}

    unit = merged[("out", "in", "vss", "vss")]
    assert (unit["w"], unit["nf"], unit["m"], unit["mult"]) == ("5", "4", "2", "2")
    # areas follow their nets whichever way round a finger was written
    assert float(unit["ad"]) == pytest.approx(0.2 * 8 / 2)
    assert float(unit["as"]) == pytest.approx((0.2 * 4 + 0.4 * 4) / 2)
    assert float(unit["pd"]) == pytest.approx(1.5 * 8 / 2)
    assert float(unit["ps"]) == pytest.approx((1.5 * 4 + 3.0 * 4) / 2)

    dummy = merged[("vss", "vss", "vss", "vss")]
    assert dummy["m"] == "1"
    assert float(dummy["ad"]) + float(dummy["as"]) == pytest.approx(0.6 * 4)


def test_capacitors_and_other_devices_are_kept():
    text = fingers.merge(EXTRACTED, SCHEMATIC, "core")
    assert "C0 out vss 1.5f" in text
    assert "C1 in out 0.25f" in text
    assert "X12 out vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert fingers.count_fingers(text, "core") == fingers.count_fingers(EXTRACTED, "core") == 12


def test_odd_finger_count_fails():
    text = EXTRACTED.replace("X7 vss in out", "X7 vss in vdd")
    with pytest.raises(MeasurementError, match="no whole number"):
        fingers.merge(text, SCHEMATIC, "core")


def test_finger_width_unlike_the_schematic_fails():
    with pytest.raises(MeasurementError, match="wide"):
        fingers.merge(EXTRACTED, SCHEMATIC.replace("W=5 nf=4", "W=5 nf=2"), "core")


def test_missing_cell_and_garbled_parameter_fail():
    with pytest.raises(MeasurementError, match="no subcircuit"):
        fingers.merge(EXTRACTED, SCHEMATIC, "other")
    with pytest.raises(MeasurementError, match="number"):
        fingers.merge(EXTRACTED.replace("ad=0.3 pd=2.0 as=0.3 ps=2.0\n+", "ad=0.3 pd=two as=0.3 ps=2.0\n+"), SCHEMATIC, "core")
    with pytest.raises(MeasurementError, match="not in the schematic"):
        fingers.merge(EXTRACTED, SCHEMATIC.replace("nfet_01v8_lvt", "nfet_01v8"), "core")
