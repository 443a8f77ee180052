from pathlib import Path

from receiver_measure.main_job import minutes_seconds, ran, rows_of, stage_of

CASES = Path(__file__).parent / "cases" / "main_job"


def test_a_missed_row_still_ran():
    text = (CASES / "missed.log").read_text()
    assert ran(text)
    verdicts = {name: verdict for name, verdict, _ in rows_of(text)}
    assert verdicts == {"power": "met", "conversion_gain_typical": "met", "startup": "met", "startup_cm_excursion": "missed"}


def test_an_unmeasured_row_did_not_run():
    assert not ran((CASES / "unmeasured.log").read_text())


def test_no_rows_or_an_error_did_not_run():
    assert not ran("")
    assert not ran("rx_tran tt: power_mw=30.1\n")
    met = (CASES / "missed.log").read_text()
    assert not ran("SIGNOFF ERROR: the deck of bench rx_tran does not instantiate gm_sense\n" + met)


def test_stage_is_the_last_announced():
    log = "Circuit: x\nprogress: operating point\nnoise\nprogress: ramp start, 2.4 us\nprogress: preset start, 2.3 us\n"
    assert stage_of(log) == "preset start, 2.3 us"
    assert stage_of("Circuit: x\n") is None


def test_minutes_seconds():
    assert minutes_seconds(0) == "0 min 00 s"
    assert minutes_seconds(125.9) == "2 min 05 s"
