import pytest

from receiver_measure import datasheet
from receiver_measure.waveform import MeasurementError

LIMITS = '''
[[spec]]
name = "nf"
figure = "rf_noise.nf_db"
max = 4.5
unit = "dB"
about = "Noise figure"

[[spec]]
name = "gm"
figure = "rf_ac.gm_ms"
min = 30
unit = "mS"
about = "Transconductance"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
about = "In-band IIP3"
'''


def write_case(tmp_path, records):
    (tmp_path / "limits.toml").write_text(LIMITS)
    lines = ["row,where,value,unit,netlist"] + records
    (tmp_path / "values.csv").write_text("\n".join(lines) + "\n")
    return datasheet.table(tmp_path / "limits.toml", tmp_path / "values.csv", "a test run")


@pytest.mark.parametrize("flip", [False, True])
def test_worst_corner_in_both_orders(tmp_path, flip):
    nf = ["nf,tt,2.8,dB,schematic", "nf,ss_hot,3.8,dB,schematic"]
    gm = ["gm,tt,49,mS,schematic", "gm,ss_hot,37,mS,schematic"]
    if flip:
        nf.reverse()
        gm.reverse()
    text = write_case(tmp_path, nf + gm)
    assert "| Noise figure | at most 4.5 dB | 2.8 | 3.8 | ss_hot | schematic | met |" in text
    assert "| Transconductance | at least 30 mS | 49 | 37 | ss_hot | schematic | met |" in text
    assert "| In-band IIP3 | at least -10 dBm | not run |" in text
    assert "Extracted core means" not in text


def test_missed_row_reads_missed(tmp_path):
    text = write_case(tmp_path, ["nf,tt,2.8,dB,schematic", "nf,ss_hot,4.7,dB,schematic"])
    assert "| 4.7 | ss_hot | schematic | missed |" in text


def test_missing_or_garbled_values_fail(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    with pytest.raises(MeasurementError, match="missing"):
        datasheet.table(tmp_path / "limits.toml", tmp_path / "none.csv", "x")
    with pytest.raises(MeasurementError, match="unreadable"):
        write_case(tmp_path, ["nf,tt,two,dB,schematic"])


def test_shown_table_reads_run_logs(tmp_path):
    folder = tmp_path / "loops" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("gmn_bias_pm_deg = 91.7\nnoise line\ngmp_bias_pm_deg = 80.4\n")
    text = datasheet.shown_table(tmp_path, "a test run")
    row = [line for line in text.splitlines() if line.startswith("| gmn bank self-bias")][0]
    assert row == "| gmn bank self-bias loop phase margin | deg | not run | not run | 91.7 | not run |"


def test_shown_table_takes_unit_figures_from_sim_summary(tmp_path):
    summary = tmp_path / "unit_table.txt"
    summary.write_text("unit tt: unit_gm_ms=3.0855, unit_ma=0.32262\nunit ss_hot: unit_gm_ms=2.3039, unit_ma=0.20924\n")
    text = datasheet.shown_table(tmp_path, "a test run", summary, "make unit_table")
    row = [line for line in text.splitlines() if line.startswith("| Unit inverter gm")][0]
    assert row == "| Unit inverter gm at its trip point | mS | 3.086 | not run | 2.304 | not run |"
    assert "make unit_table" in text


SCHEMATIC_CORE = """.subckt lnta_core rf rf_fb am_out vdd vss
xam1 rf am_out vdd vss lnta_unit
.ends
"""
EXTRACTED_CORE = """.subckt lnta_core rf rf_fb am_out vdd vss
X0 am_out rf vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2.5 l=0.35
C0 am_out vss 1.2f
.ends
"""


def run_folder_with(tmp_path, bench, cores):
    for corner, core in cores.items():
        folder = tmp_path / "run" / bench / corner
        folder.mkdir(parents=True)
        (folder / "cells.spice").write_text(core + ".subckt mixer_quad a b\n.ends\n")
    return tmp_path / "run"


def test_rows_name_the_extracted_core(tmp_path):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\ngm,tt,47,mS,schematic\nnf,tt,3.0,dB,schematic\n")
    folder = run_folder_with(tmp_path, "rf_ac", {"tt": EXTRACTED_CORE, "ss_hot": EXTRACTED_CORE})
    (folder / "rf_noise" / "tt").mkdir(parents=True)
    (folder / "rf_noise" / "tt" / "cells.spice").write_text(SCHEMATIC_CORE)
    text = datasheet.table(tmp_path / "limits.toml", tmp_path / "values.csv", "a test run", folder)
    assert "| 47 | tt | extracted core | met |" in text
    assert "| 3 | tt | schematic | met |" in text
    assert "Extracted core means" in text


def test_mixed_core_views_fail(tmp_path):
    folder = run_folder_with(tmp_path, "rf_ac", {"tt": EXTRACTED_CORE, "ss_hot": SCHEMATIC_CORE})
    with pytest.raises(MeasurementError, match="different"):
        datasheet.bench_source(folder, "rf_ac", "schematic")


def test_core_without_devices_fails(tmp_path):
    path = tmp_path / "cells.spice"
    path.write_text(".subckt lnta_core rf vss\nC0 rf vss 1f\n.ends\n")
    with pytest.raises(MeasurementError, match="neither"):
        datasheet.core_view(path)
