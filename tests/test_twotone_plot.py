import pytest

from receiver_measure import twotone_plot
from receiver_measure.waveform import MeasurementError

HEADER = "input_dbm,conversion_gain_db,fundamental_low_v,fundamental_high_v,im3_low_v,im3_high_v,iip3_low_dbm,iip3_high_dbm\n"


def model_run(folder, rows):
    folder.mkdir(parents=True)
    (folder / "model_tones.csv").write_text(HEADER + "".join(rows))
    return folder


def transistor_run(folder, level, iip3):
    folder.mkdir(parents=True)
    (folder / "post.log").write_text(f"input_dbm = {level}\nfundamental_low_dbv = -14\nim3_low_dbv = -66\niip3_dbm = {iip3}\n")
    return folder


def test_plot_gives_both_intercepts(tmp_path):
    model = model_run(tmp_path / "model", ["-35,26,0.11,0.11,5e-5,5e-5,-3.1,-3.0\n", "-30,26,0.2,0.2,3e-4,3e-4,-2.9,-3.2\n"])
    runs = [transistor_run(tmp_path / f"tt_level_{level}", level, iip3) for level, iip3 in ((-35, -4.2), (-30, -4.4))]
    model_iip3, transistor_iip3 = twotone_plot.draw(twotone_plot.read_model(model), twotone_plot.read_transistors(runs),
                                                    tmp_path / "twotone.png")
    assert model_iip3 == -3.2
    assert transistor_iip3 == -4.4
    assert (tmp_path / "twotone.png").stat().st_size > 0


def test_a_missing_or_garbled_input_fails(tmp_path):
    with pytest.raises(MeasurementError, match="was not written"):
        twotone_plot.read_model(tmp_path / "absent")
    model = model_run(tmp_path / "garbled", ["-35,26,0.11,0.11,n/a,5e-5,-3.1,-3.0\n", "-30,26,0.2,0.2,3e-4,3e-4,-2.9,-3.2\n"])
    with pytest.raises(MeasurementError, match="not a number"):
        twotone_plot.read_model(model)
    (tmp_path / "short").mkdir()
    (tmp_path / "short" / "post.log").write_text("input_dbm = -30\n")
    with pytest.raises(MeasurementError, match="does not print"):
        twotone_plot.read_transistors([tmp_path / "short"])
    with pytest.raises(MeasurementError, match="no two-tone run"):
        twotone_plot.read_transistors([])
