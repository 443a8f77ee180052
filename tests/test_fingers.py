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



SWITCHED = (CASES / "fingers_switched_extracted.spice").read_text()
SWITCHED_SCHEMATIC = (CASES / "fingers_switched_schematic.spice").read_text()


def test_one_model_in_two_sizes_merges_by_finger_width():
    text = fingers.merge(SWITCHED, SWITCHED_SCHEMATIC, "core")
    found = {}
    for words in devices(text):
        values = fingers.parameters(words[6:])
        found[(tuple(sorted((words[1], words[3]))), words[2], values["w"])] = values["m"]
    assert found == {
        (("out", "s1"), "in", "5"): "1", (("out", "s2"), "in", "5"): "1", (("out", "s3"), "in", "5"): "1",
        (("s1", "vss"), "en_a", "120"): "1", (("s2", "vss"), "en_a", "120"): "1", (("s3", "vss"), "en_b", "120"): "1",
    }
    assert "C0 s1 s2 0.1f" in text
    assert fingers.count_fingers(text, "core") == fingers.count_fingers(SWITCHED, "core") == 24


def test_two_sizes_of_one_finger_width_fail():
    with pytest.raises(MeasurementError, match="two geometries of one finger width"):
        fingers.merge(SWITCHED, SWITCHED_SCHEMATIC.replace(".ends\n", "XM4 source en vss vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=60 nf=2\n.ends\n"), "core")

def test_scaled_numbers_as_magic_writes_them():
    assert fingers.number({"ps": "5.33688k"}, "ps", "X0") == pytest.approx(5336.88)
    assert fingers.number({"ad": "2.5u"}, "ad", "X0") == pytest.approx(2.5e-6)
    with pytest.raises(MeasurementError, match="no number for ps"):
        fingers.number({"ps": "5.3x"}, "ps", "X0")
