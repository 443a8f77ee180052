import pytest

from receiver_measure.wiring import main, net_totals, spice_number
from receiver_measure.waveform import MeasurementError

CASES = "tests/cases/"


def test_spice_numbers():
    assert spice_number("0.25f") == pytest.approx(0.25e-15)
    assert spice_number("3p") == pytest.approx(3e-12)
    assert spice_number("2e-15") == pytest.approx(2e-15)
    assert spice_number("1.5MEG") == pytest.approx(1.5e6)
    with pytest.raises(ValueError):
        spice_number("3.x5f")


def test_sums_of_known_nets():
    totals = net_totals(CASES + "wiring_netlist.spice", ["out_n", "out_p", "a"])
    # the MIM and the transistor are devices, not wiring
    assert totals["out_n"] == pytest.approx(41.5)
    assert totals["out_p"] == pytest.approx(3.75)
    assert totals["a"] == pytest.approx(3002.0)


def test_difference_keeps_its_sign(capsys):
    main([CASES + "wiring_netlist.spice", "--difference", "out_p", "out_n"])
    assert "-37.75 fF" in capsys.readouterr().out
    main([CASES + "wiring_netlist.spice", "--difference", "out_n", "out_p"])
    assert " 37.75 fF" in capsys.readouterr().out


def test_missing_net_fails():
    with pytest.raises(MeasurementError, match="am_out"):
        net_totals(CASES + "wiring_netlist.spice", ["out_n", "am_out"])


def test_garbled_value_fails():
    with pytest.raises(MeasurementError, match="3.x5f"):
        net_totals(CASES + "wiring_garbled.spice", ["out_n"])


def test_missing_netlist_fails():
    with pytest.raises(MeasurementError):
        net_totals(CASES + "no_such_netlist.spice", ["out_n"])
