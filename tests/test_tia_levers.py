import re
from pathlib import Path

import pytest

from receiver_measure import tia_levers
from receiver_measure.waveform import MeasurementError

OTA = '''v {xschem version=3.4.5 file_version=1.2}
K {type=subcircuit
format="@name @pinlist @symname"
}
T {tails: 160 units for the pair} -60 -690 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -600 0 0 {name=MT
L=1
W=8
nf=2
mult=160
ad="'int((nf+1)/2) * W/nf * 0.29'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
model=pfet_01v8
spiceprefix=X
}
C {devices/lab_pin.sym} 220 -630 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -500 0 0 {name=MTC
L=1
W=8
nf=2
mult=4
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 20 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=32 spiceprefix=X}
C {devices/lab_pin.sym} 700 -10 0 1 {name=l73 sig_type=std_logic lab=zp}
'''

CORE = '''v {xschem version=3.4.5 file_version=1.2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1160 420 0 0 {name=Clag model=cap_mim_m3_1 W=17.3 L=17.3 MF=2 spiceprefix=X}
C {devices/lab_pin.sym} 1160 390 0 1 {name=l155 sig_type=std_logic lab=out_n}
'''

DECK = '''* tia: baseband TIA
.subckt tia inp inn outp outn vcm ib vdd vss
xota ota_p ota_n outp outn vcm ib vdd vss tia_ota
xrfp fbp inn vss sky130_fd_pr__res_high_po w=5.73 l=11.8
xrfn fbn inp vss sky130_fd_pr__res_high_po w=5.73 l=11.8
xcfp inn fbp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=29 m=29
xcfn inp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=29 m=29
xcdp inp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=32 m=32
cbfp fbp vss {29*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbfn fbn vss {29*(12.4e-18*30*30 + 41e-18*2*(30+30))}
cbdp inn vss {32*(12.4e-18*30*30 + 41e-18*2*(30+30))}
.ends tia
'''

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

[[spec]]
name = "gm"
figure = "rf_ac.gm_ms"
min = 30

[[spec]]
name = "imbalance_phase"
figure = "rf_balance.imbalance_deg"
max = 25
samples = 20

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10

[[spec]]
name = "tia_loop_gain"
figure = "loops.tia_gain_db"
stretch = true
'''

GOOD = {
    "rf_noise": "nf_db=4.23, nf_rf_db=2.81, f_rf=1.908, f_fold=0.316, f_bb=0.422, f_bb_inner=0.707, noise_gain_running=3.68",
    "model": "gm_error_db=0.01, iip3_dbm=2.03",
    "rf_ac": "s11_max_db=-14.4, gm_ms=53.7",
    "rf_balance": "imbalance_db=0.005, imbalance_deg=8.7",
    "loops": "am_pm_deg=151.2, tia_pm_deg=61.8, tia_gain_db=46.5, tia_cm_pm_deg=77.1",
    "power_split": "core_mw=23.2, total_mw=32.44",
}


def texts():
    return dict(zip(tia_levers.EDITED, (OTA, CORE, DECK)))


# schematic properties

def test_properties_are_set_by_instance():
    text = tia_levers.set_properties(OTA, {"MT": {"L": "0.5", "mult": "10"}, "CCP": {"MF": "1"}})
    assert tia_levers.get_property(text, "MT", "mult") == "10"
    assert tia_levers.get_property(text, "MT", "L") == "0.5"
    assert tia_levers.get_property(text, "MT", "W") == "8"
    assert tia_levers.get_property(text, "MTC", "mult") == "4"
    assert tia_levers.get_property(text, "MTC", "L") == "1"
    assert "{name=CCP model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}" in text
    assert "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"" in text
    assert text.replace("mult=10", "mult=160").replace("L=0.5", "L=1").replace("MF=1 ", "MF=32 ") == OTA


def test_missing_instance_or_property_fails():
    with pytest.raises(MeasurementError, match="M1P"):
        tia_levers.set_properties(OTA, {"M1P": {"L": "1"}})
    with pytest.raises(MeasurementError, match="MT has 0 properties ad2"):
        tia_levers.set_properties(OTA, {"MT": {"ad2": "1"}})
    with pytest.raises(MeasurementError, match="CCP has 0 properties mult"):
        tia_levers.set_properties(OTA, {"CCP": {"mult": "1"}})
    doubled = OTA + "C {sky130_fd_pr/cap_mim_m3_1.sym} 900 20 0 0 {name=CCP model=cap_mim_m3_1 W=30 L=30 MF=32}\n"
    with pytest.raises(MeasurementError, match="2 instances called CCP"):
        tia_levers.set_properties(doubled, {"CCP": {"MF": "1"}})
    with pytest.raises(MeasurementError, match="no end"):
        tia_levers.set_properties(OTA + "C {sym} 0 0 0 0 {name=MX L=1\n", {"MT": {"L": "1"}})


def test_lag_is_resized_or_removed():
    text = tia_levers.set_properties(CORE, {"Clag": {"W": "24.5", "L": "24.5"}})
    assert "W=24.5 L=24.5 MF=2" in text
    removed = tia_levers.remove_instance(CORE, "Clag")
    assert "Clag" not in removed
    assert removed.splitlines() == [CORE.splitlines()[0], CORE.splitlines()[2]]
    with pytest.raises(MeasurementError, match="Clag"):
        tia_levers.remove_instance(removed, "Clag")


# the TIA deck

def test_feedback_is_set_on_both_sides():
    assert tia_levers.feedback(DECK) == (5.73, 11.8, 29)
    text = tia_levers.set_feedback(DECK, 7.5, 44)
    assert tia_levers.feedback(text) == (5.73, 7.5, 44)
    lines = text.splitlines()
    assert "xrfn fbn inp vss sky130_fd_pr__res_high_po w=5.73 l=7.5" in lines
    assert "xcfn inp fbn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=44 m=44" in lines
    assert "cbfp fbp vss {44*(12.4e-18*30*30 + 41e-18*2*(30+30))}" in lines
    assert "cbfn fbn vss {44*(12.4e-18*30*30 + 41e-18*2*(30+30))}" in lines
    assert "xcdp inp inn sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=32 m=32" in lines
    assert "cbdp inn vss {32*(12.4e-18*30*30 + 41e-18*2*(30+30))}" in lines


def test_missing_feedback_line_fails():
    with pytest.raises(MeasurementError, match="xrfn"):
        tia_levers.set_feedback(DECK.replace("xrfn", "* xrfn"), 7.5, 44)
    with pytest.raises(MeasurementError, match="no m "):
        tia_levers.set_feedback(DECK.replace("mult=29 m=29", "mult=29"), 7.5, 44)
    with pytest.raises(MeasurementError, match="cbfn has no unit count"):
        tia_levers.set_feedback(DECK.replace("cbfn fbn vss {29*", "cbfn fbn vss {"), 7.5, 44)


# points

def test_points_from_the_design():
    design = tia_levers.read_design(texts())
    assert (design.rf_ohm, design.cf_units, design.tail_units, design.lag_side) == (pytest.approx(742.2, abs=0.1), 29, 160, 17.3)
    points = {point.slug: point for point in tia_levers.lever_points(design)}
    assert [point.name for point in points.values()] == [
        "landed", "quiet OTA", "R_F 742 ohm", "chosen", "R_F 1000 ohm", "tail 2.0 mA", "C_lag off"]

    side = points["rf_side"].edit(texts())
    width, length, units = tia_levers.feedback(side[tia_levers.TIA_DECK])
    assert tia_levers.res_high_po_ohm(width, length) == pytest.approx(1000, abs=1)
    assert units == 22

    assert points["chosen"].edit(texts()) == texts()
    assert "Clag" not in points["no_lag"].edit(texts())[tia_levers.CORE_SCHEMATIC]
    assert tia_levers.get_property(points["tail"].edit(texts())[tia_levers.OTA_SCHEMATIC], "MT", "mult") == "200"
    quiet = points["quiet_ota"].edit(texts())
    assert quiet[tia_levers.OTA_SCHEMATIC] == OTA
    assert tia_levers.feedback(quiet[tia_levers.TIA_DECK])[1:] == (7.5, 44)
    assert "W=24.5 L=24.5 MF=2" in quiet[tia_levers.CORE_SCHEMATIC]
    assert points["rf_chosen"].edit(texts())[tia_levers.TIA_DECK] == DECK
    assert "2.44 pF" in points["rf_chosen"].changes(design)


def test_landed_ota_needs_every_instance():
    with pytest.raises(MeasurementError, match="M1P"):
        tia_levers.lever_points(tia_levers.read_design(texts()))[0].edit(texts())


# signoff sim output

def test_cut_summary_line_still_parses():
    output = "rf_noise tt: nf_db=4.2262, f_rf=1.9082, bias_noise_pct=2.376e-05 and 1 more\nrow nf, met\n"
    figures, reason, _ = tia_levers.summary("rf_noise", "tt", 0, tia_levers.uncut("rf_noise", "tt", output))
    assert reason == ""
    assert figures == {"nf_db": 4.2262, "f_rf": 1.9082, "bias_noise_pct": 2.376e-05}


def rows():
    import tomllib
    return {row["name"]: row for row in tomllib.loads(LIMITS)["spec"]}


def test_rows_missed_either_side():
    assert tia_levers.row_misses(rows(), "rf_noise", "tt", {"nf_db": 4.6}) == (["nf"], [])
    assert tia_levers.row_misses(rows(), "rf_noise", "tt", {"nf_db": 4.4}) == ([], [])
    assert tia_levers.row_misses(rows(), "rf_ac", "ss_hot", {"gm_ms": 29.9}) == (["gm"], [])
    assert tia_levers.row_misses(rows(), "rf_ac", "ss_hot", {"gm_ms": 30.1}) == ([], [])
    assert tia_levers.row_misses(rows(), "rf_balance", "tt", {"imbalance_deg": 26}) == (["imbalance_phase"], [])
    assert tia_levers.row_misses(rows(), "model", "tt", {"gm_error_db": 0.1}) == ([], ["iip3"])
    assert tia_levers.row_misses(rows(), "loops", "tt", {"tia_gain_db": 10}) == ([], [])


@pytest.mark.parametrize("flip", [False, True])
def test_noise_sentence_takes_the_worse_corner_in_both_orders(flip):
    points = []
    for name, tt, ss_hot in (("chosen", 4.23, 4.41), ("landed", 4.9, 4.6)):
        point = tia_levers.Point(name, name)
        corners = [("tt", tt), ("ss_hot", ss_hot)]
        for corner, value in reversed(corners) if flip else corners:
            point.figures[(corner, "nf_db")] = value
        points.append(point)
    points.append(tia_levers.Point("failed", "failed", figures={("tt", "nf_db"): 4.0}))
    text = tia_levers.noise_sentence(points, rows()["nf"])
    assert "chosen 4.41 dB (ss_hot)" in text
    assert "landed 4.90 dB (tt)" in text
    assert "failed not measured at both corners" in text
    assert "nf row's 4.5 dB" in text


# the record

def fake_runs(failing=(), missing=()):
    """signoff sim stand-in with fixed figures; exit 1 for the listed (point, bench, corner)."""
    calls = []

    def run(place, config, bench, corner, options):
        point = Path(place).name
        calls.append((point, bench, corner))
        assert config == "signoff/rx.toml"
        assert options == (("--samples", "0") if bench == "rf_balance" else ())
        if (point, bench, corner) in failing:
            return 1, f"{bench} {corner}: ngspice found no operating point\n"
        if (point, bench, corner) in missing:
            return 0, f"{bench} {corner}: s11_max_db=-14.4\n"
        if point == "rf_side" and (bench, corner) == ("model", "ss_hot"):
            return 1, f"{bench} {corner}: gm_error_db=0.01, iip3_dbm=-10.5\nrow iip3, missed on the schematic: -10.5 dBm\n"
        if point == "landed" and bench == "rf_noise":
            nf = 4.9 if corner == "tt" else 4.6
            return 1, (f"{bench} {corner}: nf_db={nf}, f_rf=1.9, f_fold=0.3, f_bb=1.2, f_bb_inner=2.0, "
                       f"noise_gain_running=5.1 and 20 more\nrow nf, missed on the schematic: {nf} dB\n")
        return 0, f"{bench} {corner}: {GOOD[bench]}\n"
    run.calls = calls
    return run


def write_project(tmp_path):
    for path, text in texts().items():
        (tmp_path / path).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / path).write_text(text.replace(
            "C {sky130_fd_pr/cap_mim_m3_1.sym} 700", LANDED_INSTANCES + "C {sky130_fd_pr/cap_mim_m3_1.sym} 700"))
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "rx.limits.toml").write_text(LIMITS)
    (tmp_path / "signoff" / "rx.toml").write_text('include = "signoff/rx.limits.toml"\n')
    (tmp_path / "build" / "old").mkdir(parents=True)
    (tmp_path / ".git").mkdir()


# every instance the landed point sets, so that the edits of a test project succeed
LANDED_INSTANCES = "".join(
    f"C {{sym}} 0 0 0 0 {{name={name} " + " ".join(f"{key}=0" for key in values) + "}\n"
    for name, values in tia_levers.LANDED_OTA.items() if name not in ("MT", "CCP"))


def run_levers(tmp_path, monkeypatch, run, make=lambda place: ""):
    write_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    return tia_levers.sweep("signoff/rx.toml", "build/tia_levers", "doc.rst", run=run, make=make,
                            state=lambda root: "a test tree")


def table_rows(text):
    lines = text.splitlines()
    rule = next(line for line in lines if line.startswith("==") and " =" in line)
    spans = [(match.start(), match.end()) for match in re.finditer("=+", rule)]
    header = next(number for number, line in enumerate(lines) if line == rule)
    body = lines[header + 3:]
    body = body[:body.index(rule)]
    return [[line[start:stop].strip() for start, stop in spans[:-1]] + [line[spans[-1][0]:].strip()] for line in body]


def test_failed_point_keeps_its_row(tmp_path, monkeypatch):
    run = fake_runs(failing=[("tail", "rf_noise", "ss_hot")], missing=[("no_lag", "rf_ac", "tt")])
    points = run_levers(tmp_path, monkeypatch, run)
    text = (tmp_path / "doc.rst").read_text()
    flat = " ".join(text.split())
    assert text.startswith(".. Generated by make tia_levers")
    assert "from a test tree, 84 runs in 0 minutes, 3 at a time." in flat
    assert len(run.calls) == 84 and len(set(run.calls)) == 84

    rows = table_rows(text)
    assert len(rows) == 14
    assert [row[:2] for row in rows[:7]] == [[point.name, "tt"] for point in points]
    by_place = {(row[0], row[1]): row for row in rows}

    failed = by_place[("tail 2.0 mA", "ss_hot")]
    assert failed[2:8] == ["failed"] * 6
    assert failed[8:14] == ["53.7", "8.7", "61.8", "77.1", "32.44", "2.0"]
    assert failed[14] == "rf_noise failed (exit 1, ngspice found no operating point)"
    assert by_place[("tail 2.0 mA", "tt")][14] == "met"

    chosen = by_place[("chosen", "tt")]
    assert chosen[2:14] == ["4.23", "1.908", "0.316", "0.422", "0.707", "3.68", "53.7", "8.7", "61.8", "77.1", "32.44", "2.0"]
    assert chosen[14] == "met"
    assert by_place[("landed", "tt")][14] == "misses nf"
    assert by_place[("landed", "ss_hot")][2] == "4.60"
    assert by_place[("R_F 1000 ohm", "ss_hot")][14] == "misses iip3"
    assert by_place[("C_lag off", "tt")][8] == "failed"
    assert by_place[("C_lag off", "tt")][14] == "rf_ac printed no gm_ms"

    assert "landed 4.90 dB (tt), quiet OTA 4.23 dB (tt)" in flat and "tail 2.0 mA not measured" in flat
    assert "- R_F 1000 ohm: R_F of 1000 ohm (L 16.34 um) with C_F of 22 units (40 pF)." in flat
    assert sum(bool(point.failures) for point in points) == 2


def test_copies_hold_the_point(tmp_path, monkeypatch):
    stale = tmp_path / "build" / "tia_levers" / "gone"
    stale.mkdir(parents=True)
    (stale / tia_levers.POINT_FILE).write_text("")
    made = []
    run_levers(tmp_path, monkeypatch, fake_runs(), make=lambda place: made.append(place) or "")
    folder = tmp_path / "build" / "tia_levers"
    assert not stale.exists()
    assert sorted(place.name for place in made) == sorted(path.name for path in folder.iterdir())
    assert not (folder / "landed" / "build").exists() and not (folder / "landed" / ".git").exists()
    assert "l=7.5" in (folder / "landed" / tia_levers.TIA_DECK).read_text()
    assert "Clag" not in (folder / "no_lag" / tia_levers.CORE_SCHEMATIC).read_text()
    assert (folder / "tail" / tia_levers.POINT_FILE).read_text() == "tail 2.0 mA: a first-stage tail of 200 units (2.0 mA)\n"


def test_netlist_failure_fails_the_point_at_every_corner(tmp_path, monkeypatch):
    run = fake_runs()
    make = lambda place: "make netlist exit 2, xschem wrote no .subckt tia_ota" if place.name == "landed" else ""
    points = run_levers(tmp_path, monkeypatch, run, make)
    assert len(run.calls) == 72 and not any(point == "landed" for point, _, _ in run.calls)
    rows = [row for row in table_rows((tmp_path / "doc.rst").read_text()) if row[0] == "landed"]
    assert len(rows) == 2
    assert all(row[2:14] == ["failed"] * 12 and "xschem wrote no .subckt tia_ota" in row[14] for row in rows)
    assert [point.slug for point in points if point.failures] == ["landed"]


def test_main_fails_when_a_point_failed(tmp_path, monkeypatch):
    write_project(tmp_path)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(SystemExit, match="1 points failed"):
        tia_levers.main(["signoff/rx.toml", "build/tia_levers", "doc.rst"],
                        run=fake_runs(failing=[("chosen", "loops", "tt")]), make=lambda place: "")
    assert "loops failed" in (tmp_path / "doc.rst").read_text()
    with pytest.raises(SystemExit, match="usage"):
        tia_levers.main(["signoff/rx.toml"])
