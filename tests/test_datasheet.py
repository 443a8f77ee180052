import math

import pytest

from receiver_measure import datasheet, datasheet_figures, estimates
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
    (folder / "run.log").write_text("Doing analysis at TEMP = 85.000000 and TNOM = 27.000000\n")
    (folder / "post.log.cmd").write_text("python3 -m receiver_measure loops\n")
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


MODEL_LIMITS = LIMITS + '''
[[spec]]
name = "model_gm_agreement"
figure = "model.gm_error_db"
max = 0.5
unit = "dB"
about = "Model Gm"
'''


def test_model_rows_read_model(tmp_path):
    (tmp_path / "limits.toml").write_text(MODEL_LIMITS)
    records = ["iip3,tt,-7.2,dBm,schematic", "iip3,ss_hot,-8.4,dBm,schematic", "model_gm_agreement,tt,0.12,dB,schematic"]
    (tmp_path / "values.csv").write_text("\n".join(["row,where,value,unit,netlist"] + records) + "\n")
    folder = run_folder_with(tmp_path, "model", {"tt": EXTRACTED_CORE})
    text = datasheet.table(tmp_path / "limits.toml", tmp_path / "values.csv", "a test run", folder)
    assert "| In-band IIP3 | at least -10 dBm | -7.2 | -8.4 | ss_hot | model | met |" in text
    assert "| Model Gm | at most 0.5 dB | 0.12 | 0.12 | tt | model | met |" in text
    assert "Model means" in text


def test_log_with_a_garbled_figure_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("gm_ms = 47.6\ngm_450_ms = 4.8e+O1\n")
    with pytest.raises(MeasurementError, match="gm_450_ms is not a number"):
        datasheet.read_log(log)
    log.write_text("gm_ms = nan\n")
    with pytest.raises(MeasurementError, match="gm_ms is nan"):
        datasheet.read_log(log)
    log.write_text("gm_ms = 47.6\ngm_ms = 12.0\n")
    with pytest.raises(MeasurementError, match="twice"):
        datasheet.read_log(log)


def test_run_folder_without_its_logs_fails(tmp_path):
    assert datasheet.bench_figures(tmp_path / "absent") is None
    folder = tmp_path / "rf_noise" / "tt"
    folder.mkdir(parents=True)
    with pytest.raises(MeasurementError, match="neither run.log nor command.log"):
        datasheet.bench_figures(folder)
    (folder / "run.log").write_text("No. of Data Rows : 1\n")
    (folder / "post.log.cmd").write_text("python3 -m receiver_measure rf_noise\n")
    with pytest.raises(MeasurementError, match="no post.log"):
        datasheet.bench_figures(folder)
    (folder / "post.log").write_text("measurement failed: the noise totals are not positive\n")
    with pytest.raises(MeasurementError, match="no figures"):
        datasheet.bench_figures(folder)


def test_command_bench_reads_its_command_log(tmp_path):
    (tmp_path / "command.log").write_text("fitting the LNTA\nlnta_gm_p_ms = -70.9\niip3_dbm = 0.0104\n")
    assert datasheet.bench_figures(tmp_path) == {"lnta_gm_p_ms": -70.9, "iip3_dbm": 0.0104}


# generated datasheet figures

RUN_LIMITS = '''
[[corner]]
name = "tt"
temp = 27

[[corner]]
name = "ss_hot"
temp = 85

[[spec]]
name = "nf"
figure = "rf_noise.nf_db"
max = 4.5
unit = "dB"
about = "Noise figure"

[[spec]]
name = "iip3"
figure = "model.iip3_dbm"
min = -10
unit = "dBm"
about = "In-band IIP3"

[[spec]]
name = "model_gm_agreement"
figure = "model.gm_error_db"
max = 0.5
unit = "dB"
about = "Model Gm"
'''

RUN_LOGS = {
    "rf_ac": ("s11_max_db = -14.8\ngm_ms = {gm}\ngm_450_ms = 48.0\n", False),
    "rf_blocker": ("wanted_ua = 147\ndrop_db = 0.28\n", True),
    "loops": ("am_pm_deg = 146\ngmp_bias_pm_deg = 77.4\n", True),
    "rx_tran": ("settle_us = 0.2\npower_mw = 26.6\nconversion_gain_db = 26.1\n", True),
}
CORNER_FIGURES = {"tt": {"gm": 47.6}, "ss_hot": {"gm": 33.5}}

# The RF path is worse at tt and the whole estimate at ss_hot, so that a table
# that picks its worst corner by the wrong figure shows it.
NOISE_CORNERS = {
    "tt": {"f_rf": 1.95, "folds": (0.18, 0.04, 0.016, 0.008), "f_bb": 0.3, "gain": 3.2},
    "ss_hot": {"f_rf": 1.8, "folds": (0.2, 0.05, 0.02, 0.01), "f_bb": 0.9, "gain": 3.6},
}
FLIPPED_NOISE = {"tt": NOISE_CORNERS["ss_hot"], "ss_hot": NOISE_CORNERS["tt"]}


def noise_figures(values):
    """What rf_noise prints for known noise factors, rounded as it prints them."""
    f_rf, folds, f_bb = values["f_rf"], values["folds"], values["f_bb"]
    f_fold = sum(folds)
    figures = {
        "nf_db": 10 * math.log10(f_rf + f_fold + f_bb),
        "nf_rf_db": 10 * math.log10(f_rf),
        "nf_rf_bb_db": 10 * math.log10(f_rf + f_bb),
        "f_rf": f_rf,
        "f_fold": f_fold,
        **{f"f_fold_{harmonic}": part for harmonic, part in zip((3, 5, 7, 9), folds)},
        "f_bb": f_bb,
        "f_bb_inner": 2 * f_bb,
        "f_bb_held": f_bb / 3,
        "noise_gain_running": values["gain"],
        "noise_gain_held": 1.0,
        "conversion_gain_running_db": 20.0,
        "bb_ota_pct": 97.5,
        "bb_feedback_pct": 2.4,
        "bb_bias_pct": 0.1,
        "bb_excluded_pct": 0.01,
        "source_k": 290,
        "source_noise_pct": 50,
        "am_noise_pct": 6.5,
        "rf_noise_pct": 12.4,
        "gmn_noise_pct": 22.4,
        "gmp_noise_pct": 6.8,
        "bias_resistors_noise_pct": 0.08,
    }
    return {name: float(f"{value:.6g}") for name, value in figures.items()}


def noise_log(figures):
    return "".join(f"{name} = {value:.6g}\n" for name, value in figures.items())


def write_run_folder(folder, bench, corner, text, post):
    folder = folder / bench / corner
    folder.mkdir(parents=True)
    (folder / "cells.spice").write_text(EXTRACTED_CORE)
    if post:
        (folder / "run.log").write_text("No. of Data Rows : 1\n")
        (folder / "post.log.cmd").write_text(f"python3 -m receiver_measure {bench}\n")
        (folder / "post.log").write_text(text)
    else:
        (folder / "run.log").write_text("Circuit: * run\n" + text)
    return folder


def make_run(tmp_path, figures=CORNER_FIGURES, noise=NOISE_CORNERS):
    spec = tmp_path / "spec"
    for bench, (text, post) in RUN_LOGS.items():
        for corner, values in figures.items():
            write_run_folder(spec, bench, corner, text.format(**values), post)
    printed = {corner: noise_figures(values) for corner, values in noise.items()}
    for corner, figures_at in printed.items():
        write_run_folder(spec, "rf_noise", corner, noise_log(figures_at), True)
    (spec / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        + "".join(f"nf,{corner},{figures_at['nf_db']},dB,schematic\n" for corner, figures_at in printed.items())
    )
    (tmp_path / "limits.toml").write_text(RUN_LIMITS)
    (tmp_path / "unit_table.txt").write_text(
        "unit tt: unit_gm_ms=2.92, unit_ma=0.299, unit_cin_ff=26.1, trip_v=0.859\n"
        "unit ss_hot: unit_gm_ms=2.14, unit_ma=0.192, unit_cin_ff=25.3, trip_v=0.844\n"
    )
    return spec


IR_DROP_LOG = """current_ma = 11.96
current_c_ma = 12.66
vdd_pins = 2
vss_pins = 2
vdd_drop_mv = 1.45
vss_drop_mv = 2.47
drop_mv = 2.47
vdd_contact_drop_mv = 13.3
vss_contact_drop_mv = 10.8
gm_ms = 39.5
gm_c_ms = 46.9
gm_no_contacts_ms = 43.1
gm_loss_pct = 15.7
contact_gm_loss_pct = 7.65
rg_am_n_ohm = {am}
rg_am_p_ohm = {am}
rg_gmn_n_ohm = {gmn}
rg_gmn_p_ohm = {gmn}
rg_gmp_n_ohm = {gmp}
rg_gmp_p_ohm = {gmp}
"""


def make_core_run(tmp_path, corners=("tt", "ss_hot"), gates=None):
    gates = gates or {"am": 3.0, "gmn": 2.0, "gmp": 9.0}
    core = tmp_path / "core_spec"
    for corner in corners:
        folder = core / "ir_drop" / corner
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(IR_DROP_LOG.format(**gates))
    return core


def generate(tmp_path, records=(), core=True):
    output = tmp_path / "datasheet_figures.rst"
    core_spec = make_core_run(tmp_path) if core and not (tmp_path / "core_spec").exists() else tmp_path / "core_spec"
    datasheet_figures.write(tmp_path / "limits.toml", tmp_path / "spec", tmp_path / "unit_table.txt", output, "a test run",
                            records, core_spec, "core run")
    return output.read_text()


def section(text, name):
    return text.split(f".. <{name}>", 1)[1].split(f".. </{name}>", 1)[0]


def table_row(text, printed):
    """Cells after the name column of the list-table row that prints a figure."""
    lines = text.splitlines()
    start = lines.index(f"     - ``{printed}``")
    cells = []
    for line in lines[start + 1 :]:
        if not line.startswith("     -"):
            break
        cells.append(line[len("     -") :].strip())
    return cells


def test_figures_file_says_it_is_generated(tmp_path):
    make_run(tmp_path)
    text = generate(tmp_path)
    assert text.splitlines()[0].startswith(".. Generated by make datasheet (python/receiver_measure/datasheet_figures.py)")
    assert "a test run" in text.splitlines()[0]
    for name in ("rows", "unit", "rf", "noise", "loops", "transient", "power", "model", "supply", "gate-resistance", "self-bias"):
        assert text.count(f".. <{name}>") == 1 and text.count(f".. </{name}>") == 1
    for name in ("folding", "baseband", "clocked-noise"):
        assert f".. <{name}>" not in text


def test_missing_model_run_reads_not_run(tmp_path):
    make_run(tmp_path)
    model = section(generate(tmp_path), "model")
    assert table_row(model, "iip3_dbm") == ["dBm", "not run", "not run"]
    assert table_row(model, "gm_error_db") == ["dB", "not run", "not run"]
    assert "model figures" in model
    assert "every model figure is not yet run" in model


def test_model_figures_are_read_generically(tmp_path):
    make_run(tmp_path)
    folder = tmp_path / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("python3 -m receiver_measure.model_bench\n")
    (folder / "command.log").write_text("lnta_pole1_ghz = 3.83\nlnta_c3_per_v2 = -14.8\niip3_dbm = -7.46\ncubic_fit_spread = 0.02\n")
    model = section(generate(tmp_path), "model")
    assert table_row(model, "iip3_dbm") == ["dBm", "-7.46", "not run"]
    assert table_row(model, "lnta_pole1_ghz") == ["GHz", "3.83", "not run"]
    assert table_row(model, "lnta_c3_per_v2") == ["1/V^2", "-14.8", "not run"]
    assert table_row(model, "cubic_fit_spread") == ["", "0.02", "not run"]
    assert table_row(model, "gm_error_db") == ["dB", "not printed", "not run"]
    assert "no folder of the command bench model at ss_hot" in model


def test_garbled_model_log_fails(tmp_path):
    make_run(tmp_path)
    folder = tmp_path / "spec" / "model" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("iip3_dbm = -7.46 dBm\n")
    with pytest.raises(MeasurementError, match="iip3_dbm is not a number"):
        generate(tmp_path)


def test_missing_bench_corner_fails(tmp_path):
    make_run(tmp_path)
    for item in (tmp_path / "spec" / "loops" / "ss_hot").iterdir():
        item.unlink()
    (tmp_path / "spec" / "loops" / "ss_hot").rmdir()
    with pytest.raises(MeasurementError, match="no loops at ss_hot"):
        generate(tmp_path)


def test_missing_bench_log_fails(tmp_path):
    make_run(tmp_path)
    (tmp_path / "spec" / "rf_ac" / "tt" / "run.log").unlink()
    with pytest.raises(MeasurementError, match="neither run.log"):
        generate(tmp_path)


def test_bench_tables_name_run_and_view(tmp_path):
    make_run(tmp_path)
    text = generate(tmp_path)
    noise = section(text, "noise")
    assert "rf_noise, extracted core, a test run" in noise
    assert table_row(noise, "am_noise_pct") == ["%", "6.5", "6.5"]
    assert table_row(section(text, "loops"), "gmp_bias_pm_deg") == ["deg", "77.4", "77.4"]
    power = section(text, "power")
    assert table_row(power, "power_mw") == ["mW", "26.6", "26.6"]
    assert "power_split testbench) is not yet run" in power
    assert "``power_mw``" not in section(text, "transient")


def test_power_record_fills_the_power_table(tmp_path):
    make_run(tmp_path)
    records = tmp_path / "records"
    write_run_folder(records, "power_split", "tt", "core_mw = 21.0\ntia_i_mw = 2.0\ntotal_mw = 25.1\n", True)
    write_run_folder(records, "bb_noise", "tt", "bb_nf_db = 5.5\nnf_with_bb_db = 6.6\n", True)
    text = generate(tmp_path, [records])
    power = section(text, "power")
    assert "power_split, extracted core, make power_split, outside a test run" in power
    assert table_row(power, "total_mw") == ["mW", "25.1", "not run"]
    assert "bb_noise" not in text and "nf_with_bb_db" not in text


# noise estimate

ESTIMATE_ORDER = ["f_rf", "f_fold", "f_fold_3", "f_fold_5", "f_fold_7", "f_fold_9", "f_bb", "f_bb_inner",
                  "noise_gain_running", "noise_gain_held", "nf_rf_db", "nf_rf_bb_db", "nf_db"]


def printed_names(text):
    return [line.strip()[len("- ``"):-len("``")] for line in text.splitlines() if line.startswith("     - ``")]


@pytest.mark.parametrize("noise", [NOISE_CORNERS, FLIPPED_NOISE], ids=["rf_worst_at_tt", "rf_worst_at_ss_hot"])
def test_noise_table_from_run_folders(tmp_path, noise):
    make_run(tmp_path, noise=noise)
    text = section(generate(tmp_path), "noise")
    printed = {corner: noise_figures(values) for corner, values in noise.items()}
    tables = text.split(".. list-table:: ")[1:]
    assert len(tables) == 3

    # the estimate, in its own order, with a label for every figure
    estimate = tables[0]
    assert estimate.startswith("Noise figure estimate at 960 MHz") and "rf_noise, extracted core, a test run" in estimate
    assert printed_names(estimate) == ESTIMATE_ORDER
    for name in ESTIMATE_ORDER:
        unit = "dB" if name.endswith("_db") else ""
        assert table_row(estimate, name) == [unit] + [datasheet_figures.number(printed[corner][name]) for corner in ("tt", "ss_hot")]
        label = datasheet_figures.LABELS["rf_noise"][name]
        assert f"   * - {datasheet_figures.escape(label)}" in estimate

    worst = max(printed, key=lambda corner: printed[corner]["nf_db"])
    figures = printed[worst]
    total = figures["f_rf"] + figures["f_fold"] + figures["f_bb"]
    assert (f"At {worst}, where the estimate is highest, F = {figures['f_rf']:.3f} + {figures['f_fold']:.3f}"
            f" + {figures['f_bb']:.3f} = {total:.3f}, or {figures['nf_db']:.2f} dB.") in estimate
    assert f"without it the estimate would read {figures['nf_rf_bb_db']:.2f} dB" in estimate

    # the baseband part and the RF path's shares
    baseband, shares = tables[1], tables[2]
    assert baseband.startswith("Baseband part of the estimate")
    assert printed_names(baseband) == ["f_bb_held", "conversion_gain_running_db", "bb_ota_pct", "bb_feedback_pct", "bb_bias_pct",
                                       "bb_excluded_pct"]
    assert table_row(baseband, "bb_ota_pct") == ["%", "97.5", "97.5"]
    assert shares.startswith("Shares of the held-on RF path's output noise power at 960 MHz")
    assert printed_names(shares)[:2] == ["source_k", "source_noise_pct"]
    assert table_row(shares, "am_noise_pct") == ["%", "6.5", "6.5"]


def test_every_noise_figure_has_a_label():
    printed = noise_figures(NOISE_CORNERS["tt"])
    assert set(printed) <= set(datasheet_figures.LABELS["rf_noise"])


@pytest.mark.parametrize("name", ["f_fold_7", "f_bb_inner", "noise_gain_running", "nf_rf_db", "nf_rf_bb_db", "am_noise_pct"])
def test_missing_noise_figure_fails(tmp_path, name):
    make_run(tmp_path)
    log = tmp_path / "spec" / "rf_noise" / "ss_hot" / "post.log"
    log.write_text("".join(line + "\n" for line in log.read_text().splitlines() if not line.startswith(f"{name} =")))
    with pytest.raises(MeasurementError, match=f"rf_noise at ss_hot printed no {name}"):
        generate(tmp_path)


def test_missing_noise_corner_fails(tmp_path):
    make_run(tmp_path)
    for item in (tmp_path / "spec" / "rf_noise" / "tt").iterdir():
        item.unlink()
    (tmp_path / "spec" / "rf_noise" / "tt").rmdir()
    with pytest.raises(MeasurementError, match="no rf_noise at tt"):
        generate(tmp_path)


@pytest.mark.parametrize(
    "name, value, match",
    [("nf_db", "4.9", "nf_db = 4.9 dB, but F_rf \\+ F_fold \\+ F_bb"), ("nf_rf_db", "2.7", "nf_rf_db = 2.7 dB, but F_rf is"),
     ("f_fold", "0.35", "not the sum of its parts"), ("f_bb", "0", "negative or zero")],
)
def test_noise_parts_that_do_not_add_up_fail(tmp_path, name, value, match):
    make_run(tmp_path)
    log = tmp_path / "spec" / "rf_noise" / "ss_hot" / "post.log"
    lines = [f"{name} = {value}" if line.startswith(f"{name} =") else line for line in log.read_text().splitlines()]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasurementError, match=f"rf_noise at ss_hot.*{match}"):
        generate(tmp_path)


STRETCH_ROW = '''
[[spec]]
name = "nf_typical"
figure = "rf_noise.nf_db"
max = 3.5
unit = "dB"
stretch = true
corners = ["tt"]
about = "Noise figure, typical corner"
'''
TEMPS = {"tt": 27.0, "ss_hot": 85.0}
UNIT_GM = {"tt": 2.92, "ss_hot": 2.14}
EXTRACTED_GATES = {f"rg_{bank}_{polarity}_ohm": value for bank, value in (("am", 3.0), ("gmn", 2.0), ("gmp", 9.0))
                   for polarity in ("n", "p")}


def cells_after(text, label):
    lines = text.splitlines()
    row = lines.index(f"   * - {label}")
    return [line[len("     -") :].strip() for line in lines[row + 1 : row + 4]]


@pytest.mark.parametrize("noise", [NOISE_CORNERS, FLIPPED_NOISE], ids=["rf_worst_at_tt", "rf_worst_at_ss_hot"])
def test_gate_resistance_corrects_the_rf_path(tmp_path, noise):
    make_run(tmp_path, noise=noise)
    gate = section(generate(tmp_path), "gate-resistance")
    printed = {corner: noise_figures(values) for corner, values in noise.items()}
    banks = estimates.bank_gate_ohm(EXTRACTED_GATES)
    results = {corner: estimates.gate_resistance(printed[corner]["nf_rf_db"], 6.5, UNIT_GM[corner], TEMPS[corner], banks)
               for corner in printed}
    whole = {corner: 10 * math.log10(10 ** (printed[corner]["nf_db"] / 10) + results[corner]["added"]) for corner in printed}
    corners = ("tt", "ss_hot")

    assert cells_after(gate, "RF path held on, nf_rf_db (rf_noise)") == ["dB"] + [
        datasheet_figures.number(printed[corner]["nf_rf_db"]) for corner in corners]
    assert cells_after(gate, "RF path with the gate resistance") == ["dB"] + [
        datasheet_figures.number(results[corner]["nf_db"]) for corner in corners]
    assert cells_after(gate, "Whole estimate, nf_db (rf_noise)") == ["dB"] + [
        datasheet_figures.number(printed[corner]["nf_db"]) for corner in corners]
    assert cells_after(gate, "Whole estimate with the gate resistance") == ["dB"] + [
        datasheet_figures.number(whole[corner]) for corner in corners]

    # worked where the RF path is worst, which is not where the whole estimate is
    worst = max(printed, key=lambda corner: printed[corner]["nf_rf_db"])
    assert worst != max(printed, key=lambda corner: printed[corner]["nf_db"])
    factor = 10 ** (printed[worst]["nf_rf_db"] / 10)
    assert f"Worked at {worst}, where the RF path's noise figure is highest: F_rf = 10^(" in gate
    assert f"= {factor:.3f}." in gate
    assert f"the whole estimate {whole[worst]:.3f} dB against the" in gate


@pytest.mark.parametrize("noise", [NOISE_CORNERS, FLIPPED_NOISE], ids=["over_at_ss_hot", "over_at_tt"])
def test_gate_block_names_the_noise_rows_it_exceeds(tmp_path, noise):
    make_run(tmp_path, noise=noise)
    (tmp_path / "limits.toml").write_text(RUN_LIMITS + STRETCH_ROW)
    gate = section(generate(tmp_path), "gate-resistance")
    over = "ss_hot" if noise is NOISE_CORNERS else "tt"
    assert f"exceeds the limit of row nf (at most 4.5 dB) at {over} (" in gate
    assert "at most 4.5 dB) at tt and ss_hot" not in gate and "at most 4.5 dB) at ss_hot and tt" not in gate
    # the stretch row holds at tt only, and both estimates at tt are above 3.5 dB
    assert "row nf_typical (at most 3.5 dB, stretch) at tt (" in gate
    assert "nf_typical (at most 3.5 dB, stretch) at tt and" not in gate


def test_gate_block_says_when_every_noise_row_holds(tmp_path):
    quiet = {corner: dict(values, f_bb=0.05) for corner, values in NOISE_CORNERS.items()}
    make_run(tmp_path, noise=quiet)
    gate = section(generate(tmp_path), "gate-resistance")
    assert "the whole estimate stays within the limit of every noise row" in gate


@pytest.mark.parametrize(
    "name, unit",
    [("lnta_pole1_ghz", "GHz"), ("gm_ms", "mS"), ("iip3_dbm", "dBm"), ("drop_db", "dB"), ("output_noise_nv_rthz", "nV/sqrt(Hz)"),
     ("lnta_c3_per_v2", "1/V^2"), ("am_noise_pct", "%"), ("source_k", "K"), ("tia_cf_pf", "pF"), ("mixer_ohm", "ohm"), ("cubic", "")],
)
def test_unit_follows_the_name(name, unit):
    assert datasheet_figures.unit_of(name) == unit


@pytest.mark.parametrize("flip", [False, True])
def test_worst_corner_of_a_figure_in_both_orders(flip):
    items = [("tt", {"nf_db": 2.9, "nf_rf_db": 2.8}), ("ss_hot", {"nf_db": 4.1, "nf_rf_db": 2.6})]
    if flip:
        items.reverse()
    assert datasheet_figures.worst_corner(dict(items), "nf_db") == "ss_hot"
    assert datasheet_figures.worst_corner(dict(items), "nf_rf_db") == "tt"


# hand estimates, each against a figure worked by hand


GATES = {"am": 1.9, "gmn": 1.0, "gmp": 6.1}


def test_gate_resistance_of_the_banks():
    # at 290 K with no residual Am noise only the banks count
    result = estimates.gate_resistance(3.0, 0.0, 2.0, 16.85, GATES)
    share = 24 / (24 + 4.9 * 4)
    assert result["gmn"] == pytest.approx((2 * share) ** 2 * 1.0 / 50, rel=1e-6)
    assert result["gmn"] == pytest.approx(0.02424, rel=1e-3)
    assert result["gmp"] == pytest.approx((2 * 4 / 43.6) ** 2 * 6.1 / 50, rel=1e-6)
    assert result["am"] == 0
    factor = 10 ** 0.3
    assert result["added"] == pytest.approx(result["gmn"] + result["gmp"], rel=1e-12)
    assert result["nf_db"] == pytest.approx(10 * math.log10(factor + result["gmn"] + result["gmp"]), rel=1e-9)


def test_gate_resistance_scales_residual_am_noise():
    result = estimates.gate_resistance(3.0, 10.0, 2.0, 85, GATES)
    # 10% of F = 1.995, times 1.9 ohm x 15 x 2 mS
    assert result["am"] == pytest.approx(0.1 * 1.9953 * 1.9 * 0.030, rel=1e-3)
    assert result["gmn"] == pytest.approx(0.02424 * 358.15 / 290, rel=1e-3)


def test_self_bias_drift():
    assert estimates.blocker_swing_v() == pytest.approx(0.031623, rel=1e-4)
    result = estimates.self_bias_drift(2.0, 0.2)
    assert result["overdrive_v"] == pytest.approx(0.4)
    swing = 4.9 * 0.031623
    assert result["shift_v"]["gmp"] == pytest.approx(0.5 * swing**2 / 1.6, rel=1e-4)
    assert result["change"]["gmp"] == pytest.approx(-0.25 * swing**2 / 0.64, rel=1e-4)
    assert result["gm_change"] < 0 and result["gm_change_db"] < 0


def test_model_conversion_gain_beside_rx_tran(tmp_path):
    make_run(tmp_path)
    folder = tmp_path / "spec" / "model" / "ss_hot"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text("conversion_gain_db = 25.8\n")
    model = section(generate(tmp_path), "model")
    lines = model.splitlines()
    row = lines.index("   * - Model less rx_tran")
    assert [line[len("     -") :].strip() for line in lines[row + 1 : row + 4]] == ["dB", "not run", "-0.3"]


def test_estimate_without_its_figure_fails(tmp_path):
    make_run(tmp_path)
    log = tmp_path / "spec" / "rf_noise" / "ss_hot" / "post.log"
    log.write_text(log.read_text().replace("am_noise_pct = 6.5\n", ""))
    with pytest.raises(MeasurementError, match="rf_noise at ss_hot printed no am_noise_pct"):
        generate(tmp_path)


def test_bank_gate_resistance_takes_off_the_lumped_channel_excess():
    extracted = {f"rg_{bank}_{polarity}_ohm": value for bank, value in (("am", 3.0), ("gmn", 1.0), ("gmp", 9.0))
                 for polarity in ("n", "p")}
    extracted["rg_gmn_p_ohm"] = 3.0
    banks = estimates.bank_gate_ohm(extracted)
    # excess a finger: nfet 48.2 x 1.25/(6 x 0.15) = 66.94 ohm, pfet 48.2 x 2.5/(6 x 0.35) = 57.38 ohm
    assert banks["gmn"] == pytest.approx((1.0 - 66.944 / 96 + 3.0 - 57.381 / 96) / 4, rel=1e-4)
    assert banks["gmp"] == pytest.approx((18.0 - (66.944 + 57.381) / 16) / 4, rel=1e-4)
    assert banks["am"] == pytest.approx((6.0 - (66.944 + 57.381) / 60) / 4, rel=1e-4)


def test_bank_gate_resistance_below_its_channel_fails():
    extracted = {f"rg_{bank}_{polarity}_ohm": 5.0 for bank in ("am", "gmn", "gmp") for polarity in ("n", "p")}
    extracted["rg_gmp_n_ohm"] = 66.944 / 16 - 0.1
    with pytest.raises(MeasurementError):
        estimates.bank_gate_ohm(extracted)


def test_bank_gate_resistance_needs_every_figure():
    extracted = {f"rg_{bank}_{polarity}_ohm": 1.0 for bank in ("am", "gmn", "gmp") for polarity in ("n", "p")}
    del extracted["rg_gmp_p_ohm"]
    with pytest.raises(MeasurementError):
        estimates.bank_gate_ohm(extracted)
    extracted["rg_gmp_p_ohm"] = -1.0
    with pytest.raises(MeasurementError):
        estimates.bank_gate_ohm(extracted)


def test_supply_table_and_a_missing_core_run(tmp_path):
    make_run(tmp_path)
    supply = section(generate(tmp_path), "supply")
    assert table_row(supply, "drop_mv") == ["mV", "2.47", "2.47"]
    assert table_row(supply, "gm_ms") == ["mS", "39.5", "39.5"]
    assert "core run" in supply
    other = tmp_path / "other"
    other.mkdir()
    make_run(other)
    make_core_run(other, corners=("tt",))
    with pytest.raises(MeasurementError):
        generate(other)


def test_core_table_names_the_resistance_extraction(tmp_path, monkeypatch):
    limits = tmp_path / "core.limits.toml"
    limits.write_text('[[spec]]\nname = "core_gm"\nfigure = "core_ac.gm_ms"\nmin = 30\nunit = "mS"\nabout = "Gm"\n')
    config = tmp_path / "core.toml"
    config.write_text('[[spec]]\nname = "ir_drop"\nfigure = "ir_drop.drop_mv"\nmax = 10\nunit = "mV"\nabout = "Drop"\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "core_gm,tt,52.5,mS,layout\ncore_gm,ss_hot,36.7,mS,layout\n"
                                         "ir_drop,tt,2.5,mV,layout\nir_drop,ss_hot,12.0,mV,layout\n")
    monkeypatch.setattr(datasheet, "CORE_LIMITS", limits)
    monkeypatch.setattr(datasheet, "CORE_CONFIG", config)
    lines = datasheet.core_table(tmp_path, "a run").splitlines()
    assert lines[2].split("|")[1:-1] == [" Gm ", " at least 30 mS ", " 52.5 ", " 36.7 ", " ss_hot ", " extracted core ", " met "]
    assert lines[3].split("|")[1:-1] == [" Drop ", " at most 10 mV ", " 2.5 ", " 12 ", " ss_hot ", " resistance-extracted core ",
                                         " missed "]


def test_logic_benches_name_their_tools():
    assert datasheet.bench_source(None, "gain_flow", "configured") == "OpenROAD flow"
    assert datasheet.bench_source(None, "gain_logic", "configured") == "Icarus, with the model's Gm"
    assert datasheet.bench_source(None, "rf_ac", "schematic") == "schematic"


def test_hr_table_puts_own_rows_after_the_locked_ones(tmp_path, monkeypatch):
    rows = {"HR_LIMITS": ("gm", "rf_ac.gm_ms", "mS", "Gm", 30), "HR_CONFIG": ("hr3", "rx_tran.hr3_db", "dB", "HR3", 40)}
    for attribute, (name, figure, unit, about, least) in rows.items():
        path = tmp_path / f"{attribute}.toml"
        path.write_text(f'[[spec]]\nname = "{name}"\nfigure = "{figure}"\nmin = {least}\nunit = "{unit}"\nabout = "{about}"\n')
        monkeypatch.setattr(datasheet, attribute, path)
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n"
                                         "gm,tt,52.2,mS,schematic\ngm,ss_hot,37.2,mS,schematic\n"
                                         "hr3,ss_hot,38.5,dB,schematic\nhr3,tt,61.2,dB,schematic\n")
    lines = datasheet.hr_table(tmp_path, "a run").splitlines()
    assert lines[2].split("|")[1:-1] == [" Gm ", " at least 30 mS ", " 52.2 ", " 37.2 ", " ss_hot ", " schematic ", " met "]
    assert lines[3].split("|")[1:-1] == [" HR3 ", " at least 40 dB ", " 61.2 ", " 38.5 ", " ss_hot ", " schematic ", " missed "]


def test_readme_without_the_hr_markers_fails(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text(f"{datasheet.BEGIN}\nold\n{datasheet.END}\n")
    with pytest.raises(MeasurementError, match="markers"):
        datasheet.update_readme(readme, "new", datasheet.BEGIN_HR, datasheet.END_HR)
    datasheet.update_readme(readme, "new")
    assert "new" in readme.read_text() and "old" not in readme.read_text()


HR_LOGS = {
    "rf_ac": ("s11_max_db = -14.1\ngm_ms = 52.2\n", False),
    "rf_blocker": ("drop_db = 0.30\n", True),
    "loops": ("am_pm_deg = 146\ntia_pm_deg = 54.0\n", True),
    "rx_tran": ("settle_us = 0.92\npower_mw = 33.3\nconversion_gain_db = 31.4\nhr3_db = 61.2\nhr5_db = 54.3\n"
                "hr3_read_db = 68.1\nhr5_read_db = 59.0\nhr3_pin_db = 64.8\nhr5_pin_db = 59.4\nresidue_3lo_uv = 38.8\n"
                "residue_5lo_uv = 65.8\nfloor_uv = 41.8\nleak_uv = 5.7\ntransfer_2mhz_db = -1.05\n"
                "transfer_3mhz_db = -1.38\nimage_rejection_db = 78.9\n", True),
    "rx_preset": ("settle_us = 1.01\n", True),
}
HR_WEIGHTS = "gain_error_pct = {error}\nhr3_100khz_db = 63.1\nhr3_1mhz_db = {hr3}\nhr5_100khz_db = 67.6\nhr5_1mhz_db = 67.6\nhr3_db = {hr3}\nhr5_db = 67.6\n"


def make_hr_run(tmp_path, samples):
    spec = tmp_path / "hr_spec"
    for bench, (text, post) in HR_LOGS.items():
        for corner in ("tt", "ss_hot"):
            write_run_folder(spec, bench, corner, text, post)
    for corner in ("tt", "ss_hot"):
        write_run_folder(spec, "hr_weights", corner, HR_WEIGHTS.format(error=0.116, hr3=63.1), True)
        for index, (error, hr3) in enumerate(samples[corner], start=1):
            write_run_folder(spec, "hr_weights", f"{corner}_sample_{index}", HR_WEIGHTS.format(error=error, hr3=hr3), True)
    (spec / "values.csv").write_text("row,where,value,unit,netlist\ngm,tt,52.2,mS,schematic\n")
    limits = tmp_path / "rx_hr.limits.toml"
    limits.write_text(RUN_LIMITS.split("[[spec]]")[0]
                      + '[[spec]]\nname = "gm"\nfigure = "rf_ac.gm_ms"\nmin = 30\nunit = "mS"\nabout = "Gm"\n')
    return spec, limits


@pytest.mark.parametrize("order", [1, -1])
def test_hr_figures_take_the_worst_sample(tmp_path, monkeypatch, order):
    monkeypatch.setattr(datasheet_figures, "HR_CONFIG", tmp_path / "rx_hr.toml")
    (tmp_path / "rx_hr.toml").write_text("")
    samples = {"tt": [(0.9, 45.2), (2.5, 38.4), (0.3, 52.0)][::order], "ss_hot": [(0.8, 44.0), (1.1, 41.0)][::order]}
    spec, limits = make_hr_run(tmp_path, samples)
    output = tmp_path / "hr.rst"
    datasheet_figures.write_hr(limits, spec, output, "a test run")
    text = output.read_text()
    assert text.splitlines()[0].startswith(".. Generated by make datasheet")
    for name in ("hr_rows", "hr_rf", "hr_noise", "hr_loops", "hr_tones", "hr_starts", "hr_weights", "hr_samples", "hr_power", "hr_model"):
        assert text.count(f".. <{name}>") == 1
    samples_block = text.split(".. <hr_samples>")[1].split(".. </hr_samples>")[0]
    assert "38.4 (3)" in samples_block and "41 (2)" in samples_block
    assert "2.5 (3)" in samples_block and "1.1 (2)" in samples_block
    assert "The run has no folder of rf_noise" in text


def test_hr_figures_with_a_garbled_sample_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(datasheet_figures, "HR_CONFIG", tmp_path / "rx_hr.toml")
    (tmp_path / "rx_hr.toml").write_text("")
    spec, limits = make_hr_run(tmp_path, {"tt": [(0.9, 45.2)], "ss_hot": [(0.8, 44.0)]})
    log = spec / "hr_weights" / "tt_sample_1" / "post.log"
    log.write_text(log.read_text().replace("hr3_db = 45.2", "hr3_db = nan"))
    with pytest.raises(MeasurementError):
        datasheet_figures.write_hr(limits, spec, tmp_path / "hr.rst", "a test run")
