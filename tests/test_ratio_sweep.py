import re
import tomllib
from pathlib import Path

import pytest

from receiver_measure import ratio_sweep
from receiver_measure.waveform import MeasurementError

CASES = Path(__file__).parent / "cases"
NETLIST = (CASES / "lnta_core_netlist.spice").read_text()

REFERENCE = '''
include = "signoff/rx.limits.toml"

[library]
cells = ["lnta_core", "mixer_quad", "tia_ota", "bias_mirror"]
schematic = "build/xschem/{cell}.spice"

[[bench]]
name = "rf_ac"
deck = "benches/rf_ac.sp"

[[bench]]
name = "rf_balance"
deck = "benches/rf_balance.sp"
post = "env PYTHONPATH=python python3 -m receiver_measure rf_balance"

[[bench]]
name = "rf_noise"
deck = "benches/rf_noise.sp"
post = "env PYTHONPATH=python python3 -m receiver_measure rf_noise"

[[bench]]
name = "rx_tran"
deck = "benches/rx_tran.sp"
minutes = 20
'''


def subckt_lines(text, name):
    lines = text.splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith(f".subckt {name} "))
    end = next(number for number in range(start, len(lines)) if lines[number].startswith(".ends"))
    return lines[start:end + 1]


# the netlisted core

def test_reads_the_schematic_core():
    core = ratio_sweep.read_core(NETLIST)
    assert (core.count("am"), core.count("gmn"), core.count("gmp")) == (13, 22, 4)
    assert (core.rf_width, core.rf_length) == (5.73, 3.57)
    assert core.rf_ohm == pytest.approx(275.3, abs=0.1)
    assert core.lag == (22.0, 22.0)


def segmented(text):
    """The case netlist with its bank units made switchable, the first of each bank always on."""
    out = []
    for line in text.splitlines():
        words = line.split()
        if words and words[-1] == "lnta_unit" and words[1] in ("gate_n", "gate_p"):
            on = words[0] in ("xgn1", "xgp1")
            enables = "vdd vss" if on else "seg_en_0 seg_en_0_b"
            segment = 0 if on else 1
            sources = f"source_n_{words[0][1:3]}_{segment} source_p_{words[0][1:3]}_{segment}"
            line = f"{words[0]} {words[1]} {words[2]} {enables} {sources} {words[3]} {words[4]} lnta_unit_sw"
        out.append(line)
    return "\n".join(out) + "\n"


def test_reads_the_segmented_core():
    core = ratio_sweep.read_core(segmented(NETLIST))
    assert (core.count("am"), core.count("gmn"), core.count("gmp")) == (13, 22, 4)


def test_segmented_unit_with_a_net_missing_is_no_unit():
    text = segmented(NETLIST).replace("xgp1 gate_p out_p vdd vss source_n_gp_0", "xgp1 gate_p out_p vdd source_n_gp_0")
    text = re.sub(r"(?m)^xgp\d+ gate_p out_p seg_en_0 seg_en_0_b .* lnta_unit_sw\n", "", text)
    with pytest.raises(MeasurementError, match="no gmp unit"):
        ratio_sweep.read_core(text)


@pytest.mark.parametrize("gmn, gmp, lag", [(20, 4, False), (23, 4, True), (21, 5, False), (26, 3, True)])
def test_variant_has_the_units_and_lag(gmn, gmp, lag):
    text = ratio_sweep.variant(ratio_sweep.read_core(NETLIST), gmn, gmp, lag)
    core = ratio_sweep.read_core(text)
    assert (core.count("am"), core.count("gmn"), core.count("gmp")) == (13, gmn, gmp)
    assert core.lag == ((22.0, 22.0) if lag else None)
    assert core.rf_length == 3.57

    names = [line.split()[0] for line in subckt_lines(text, "lnta_core")[1:-1] if not line.startswith("*")]
    assert len(names) == len(set(names))
    assert f"xgn{gmn}" in names and f"xgn{gmn + 1}" not in names
    assert subckt_lines(text, "lnta_unit") == subckt_lines(NETLIST, "lnta_unit")
    assert subckt_lines(text, "lnta_core")[0] == subckt_lines(NETLIST, "lnta_core")[0]


def test_rf_length_follows_the_kit_model():
    shorter = ratio_sweep.res_high_po_length(5.73, 250)
    longer = ratio_sweep.res_high_po_length(5.73, 300)
    assert shorter == pytest.approx(3.124, abs=0.002)
    assert longer == pytest.approx(4.005, abs=0.002)
    core = ratio_sweep.read_core(ratio_sweep.variant(ratio_sweep.read_core(NETLIST), 22, 4, True, longer))
    assert core.rf_ohm == pytest.approx(300, abs=0.5)
    with pytest.raises(MeasurementError):
        ratio_sweep.res_high_po_length(5.73, 20)


def test_sweep_points():
    points = ratio_sweep.sweep_points(ratio_sweep.read_core(NETLIST))
    ratio_points = [point for point in points if point.rf_length is None]
    assert sorted((point.gmn, point.lag) for point in ratio_points) == [
        (gmn, lag) for gmn in range(20, 27) for lag in (False, True)
    ]
    assert all(point.gmp == 4 for point in points)
    roles = {(point.gmn, point.lag): point.role for point in ratio_points}
    assert roles[(22, True)] == "chosen" and roles[(22, False)] == ""
    assert roles[(20, False)] == "balance" and roles[(26, True)] == "cancellation"
    assert roles[(21, True)] == roles[(23, False)] == ""

    steps = sorted((point for point in points if point.rf_length is not None), key=lambda point: point.rf_ohm)
    assert [round(point.rf_ohm) for point in steps] == [250, 300]
    assert all((point.gmn, point.lag) == (22, True) for point in steps)
    assert len({point.slug for point in points}) == len(points)


def test_sweep_reaches_past_a_chosen_ratio_outside_the_span():
    text = NETLIST.replace("xgn22 gate_n out_n vdd vss lnta_unit", "\n".join(
        f"xgn{index} gate_n out_n vdd vss lnta_unit" for index in range(22, 29)))
    core = ratio_sweep.read_core(text)
    assert core.count("gmn") == 28
    counts = sorted({point.gmn for point in ratio_sweep.sweep_points(core) if point.rf_length is None})
    assert counts == list(range(20, 30))


def test_missing_or_garbled_core_fails():
    without_gmp = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("xgp"))
    with pytest.raises(MeasurementError, match="gmp"):
        ratio_sweep.read_core(without_gmp)
    without_rf = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XRf"))
    with pytest.raises(MeasurementError, match="rf_fb"):
        ratio_sweep.read_core(without_rf)
    with pytest.raises(MeasurementError, match="subckt"):
        ratio_sweep.read_core(NETLIST.replace(".subckt lnta_core", ".subckt lnta_kore"))
    unended = NETLIST.replace(".ends\n", "", 1)
    with pytest.raises(MeasurementError, match="ends"):
        ratio_sweep.read_core(unended)
    stray = NETLIST.replace("xgn3 gate_n out_n", "xgn3 gate_x out_n")
    with pytest.raises(MeasurementError, match="gate_x"):
        ratio_sweep.read_core(stray)


def test_lag_cannot_be_kept_when_absent():
    without_lag = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XClag"))
    core = ratio_sweep.read_core(without_lag)
    assert core.lag is None
    with pytest.raises(MeasurementError, match="C_lag"):
        ratio_sweep.variant(core, 22, 4, True)
    assert {point.lag for point in ratio_sweep.sweep_points(core)} == {False}


# configuration of a point

def test_point_config():
    text = ratio_sweep.point_config(tomllib.loads(REFERENCE), "ratio_sweep-22_4-lag", "build/ratio_sweep/x/lnta_core.spice")
    config = tomllib.loads(text)
    assert config["name"] == "ratio_sweep-22_4-lag"
    assert config["include"] == "signoff/rx.limits.toml"
    cells = {cell["name"]: cell["schematic"] for cell in config["cell"]}
    assert cells["lnta_core"] == "build/ratio_sweep/x/lnta_core.spice"
    assert cells["tia_ota"] == "build/xschem/tia_ota.spice"
    assert [bench["name"] for bench in config["bench"]] == ["rf_ac", "rf_balance", "rf_noise"]
    assert config["bench"][2]["post"].endswith("receiver_measure rf_noise")

    without_noise = REFERENCE.replace('name = "rf_noise"', 'name = "rf_noise_old"')
    with pytest.raises(MeasurementError, match="rf_noise"):
        ratio_sweep.point_config(tomllib.loads(without_noise), "x", "x.spice")


# signoff sim output

def test_summary_figures_and_failures():
    figures, reason, missed = ratio_sweep.summary("rf_ac", "tt", 0, "rf_ac tt: s11_max_db=-15.36, gm_ms=46.49\nrow s11, met\n")
    assert (figures, reason, missed) == ({"s11_max_db": -15.36, "gm_ms": 46.49}, "", [])

    figures, reason, _ = ratio_sweep.summary("rf_ac", "tt", 1, "rf_ac tt: the schematic of lnta_core has no .subckt x\n")
    assert figures == {} and "exit 1" in reason and "no .subckt x" in reason

    assert ratio_sweep.summary("rf_ac", "ss_hot", 0, "rf_ac tt: gm_ms=46.49\n") == ({}, "no summary line", [])
    assert "unreadable" in ratio_sweep.summary("rf_ac", "tt", 0, "rf_ac tt: gm_ms=forty\n")[1]
    assert "unreadable" in ratio_sweep.summary("rf_ac", "tt", 0, "rf_ac tt: gm_ms\n")[1]
    assert "timed out" in ratio_sweep.summary("rf_ac", "tt", None, "timed out after 900 s")[1]

    # a summary line cut after 30 figures
    figures, reason, _ = ratio_sweep.summary("rf_noise", "tt", 0, "rf_noise tt: nf_db=4.26, nf_rf_db=2.88 and 1 more\n")
    assert (figures, reason) == ({"nf_db": 4.26, "nf_rf_db": 2.88}, "")


def test_missed_row_is_a_figure_not_a_failure():
    output = ("rf_noise ss_hot: nf_db=4.5172, nf_rf_db=3.9, am_noise_pct=13.54\n"
              "row nf, missed on the schematic: 4.51718 dB (at most 4.5) at ss_hot\n"
              "row nf_typical, missed on the schematic: 4.51718 dB (at most 3.5) at ss_hot\n")
    figures, reason, missed = ratio_sweep.summary("rf_noise", "ss_hot", 1, output)
    assert (figures, reason) == ({"nf_db": 4.5172, "nf_rf_db": 3.9, "am_noise_pct": 13.54}, "")
    assert missed == ["nf", "nf_typical"]

    unmeasured = output + "row s11, not measured: 1 of 1 runs gave no value\n"
    assert ratio_sweep.summary("rf_noise", "ss_hot", 1, unmeasured)[:2] == ({}, f"exit 1, {unmeasured.splitlines()[-1]}")
    assert "every row met" in ratio_sweep.summary("rf_noise", "ss_hot", 1, output.splitlines()[0])[1]

    rows = {"nf": {}, "nf_typical": {"stretch": True, "corners": ["tt"]}, "power": {"corners": ["tt"]}}
    assert ratio_sweep.judged(rows, "nf", "ss_hot")
    assert not ratio_sweep.judged(rows, "nf_typical", "tt")
    assert not ratio_sweep.judged(rows, "power", "ss_hot") and ratio_sweep.judged(rows, "power", "tt")


GOOD = {
    "rf_ac": "s11_max_db=-15.36, gm_ms=46.49",
    "rf_balance": "imbalance_db=0.37, imbalance_deg=6.16",
    "rf_noise": "nf_db=4.12, nf_rf_db=2.97, nf_rf_bb_db=3.9, am_noise_pct=5.05",
}


def fake_runs(failing=(), short=""):
    """signoff sim stand-in with fixed figures; exit 1 for the listed (point, bench, corner), no Am share for short."""
    def run(config, bench, corner, options):
        point = Path(config).parent.name
        if bench == "rf_balance":
            assert options == ("--samples", "0")
        if (point, bench, corner) in failing:
            return 1, f"{bench} {corner}: ngspice found no operating point\n"
        if point == "22_4-rf250-lag" and (bench, corner) == ("rf_noise", "ss_hot"):
            return 1, (f"{bench} {corner}: nf_db=4.52, nf_rf_db=3.71, am_noise_pct=13.5\n"
                       "row nf, missed on the schematic: 4.52 dB (at most 4.5) at ss_hot\n"
                       "row nf_typical, missed on the schematic: 4.52 dB (at most 3.5) at ss_hot\n")
        if short and point.startswith(short) and bench == "rf_noise":
            return 0, f"{bench} {corner}: nf_db=3.96, nf_rf_db=2.85\n"
        return 0, f"{bench} {corner}: {GOOD[bench]}\n"
    return run


LIMITS = '''
[[spec]]
name = "nf"
figure = "rf_noise.nf_db"
max = 4.5

[[spec]]
name = "nf_typical"
figure = "rf_noise.nf_db"
max = 3.5
stretch = true
corners = ["tt"]
'''


def write_inputs(tmp_path):
    (tmp_path / "core.spice").write_text(NETLIST)
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "rx.toml").write_text(REFERENCE.replace("signoff/rx.limits.toml", str(tmp_path / "limits.toml")))


def run_sweep(tmp_path, run):
    write_inputs(tmp_path)
    return ratio_sweep.sweep(tmp_path / "core.spice", tmp_path / "rx.toml", tmp_path / "points",
                             tmp_path / "sweep.rst", run=run)


def table_rows(text):
    """Cells of each data row, cut at the column rules so that an empty cell stays."""
    lines = text.splitlines()
    rule = next(line for line in lines if line.startswith("==") and " =" in line)
    spans = [(match.start(), match.end()) for match in re.finditer("=+", rule)]
    rows = []
    for line in lines:
        if line[:2].isdigit():
            cells = [line[start:stop].strip() for start, stop in spans[:-1]]
            rows.append(cells + [line[spans[-1][0]:].strip()])
    return rows


def test_failed_point_keeps_its_row(tmp_path):
    points = run_sweep(tmp_path, fake_runs([("21_4-lag", "rf_noise", "ss_hot")]))
    text = (tmp_path / "sweep.rst").read_text()
    assert text.startswith(".. Generated by make ratio_sweep")
    rows = table_rows(text)
    assert len(rows) == 2 * len(points) == 32

    failed = [row for row in rows if row[0] == "21/4" and row[2] == "on" and row[4] == "ss_hot"]
    assert len(failed) == 1
    assert failed[0][5:11] == ["-15.36", "46.5", "failed", "failed", "0.37", "6.2"]
    assert "rf_noise at ss_hot failed" in failed[0][11] and "no operating point" in failed[0][11]

    same_at_tt = [row for row in rows if row[0] == "21/4" and row[2] == "on" and row[4] == "tt"]
    assert same_at_tt[0][7:9] == ["2.97", "5.05"] and same_at_tt[0][11] == "met"
    assert sum(row[11] != "met" for row in rows) == 2

    missing = [row for row in rows if row[1] == "250" and row[4] == "ss_hot"]
    assert missing[0][7:9] == ["3.71", "13.50"] and missing[0][11] == "misses nf"
    assert [point.misses for point in points if point.slug == "22_4-rf250-lag"] == [[("ss_hot", "nf")]]


def test_nf_column_is_the_rf_path(tmp_path):
    run_sweep(tmp_path, fake_runs())
    text = (tmp_path / "sweep.rst").read_text()
    assert sorted({row[7] for row in table_rows(text)}) == ["2.97", "3.71"]
    prose = " ".join(text.split())
    assert "The NF column is the held-on RF path at 960 MHz (F_rf, rf_noise's nf_rf_db)" in prose
    assert "The noise rows judge the whole estimate" in prose


def test_stale_points_are_removed(tmp_path):
    stale = tmp_path / "points" / "21_5-lag"
    stale.mkdir(parents=True)
    (stale / "point.toml").write_text("")
    run_sweep(tmp_path, fake_runs())
    assert not stale.exists()
    assert len(list((tmp_path / "points").glob("*/point.toml"))) == 16


def test_missing_figure_fails_instead_of_zero(tmp_path):
    points = run_sweep(tmp_path, fake_runs(short="26_4"))
    short = [point for point in points if point.gmn == 26]
    assert len(short) == 2 and all(len(point.failures) == 2 for point in short)
    assert all("printed no am_noise_pct" in point.failures[0] for point in short)
    rows = [row for row in table_rows((tmp_path / "sweep.rst").read_text()) if row[0] == "26/4"]
    assert len(rows) == 4
    for row in rows:
        assert row[7:9] == ["2.85", "failed"]
        assert "printed no am_noise_pct" in row[11]


def test_main_fails_when_a_point_failed(tmp_path):
    write_inputs(tmp_path)
    arguments = [str(tmp_path / name) for name in ("core.spice", "rx.toml", "points", "sweep.rst")]
    with pytest.raises(SystemExit, match="points failed"):
        ratio_sweep.main(arguments, run=fake_runs([("22_4-rf300-lag", "rf_ac", "tt")]))
    assert "rf_ac at tt failed" in (tmp_path / "sweep.rst").read_text()
    with pytest.raises(SystemExit, match="usage"):
        ratio_sweep.main(arguments[:3])
