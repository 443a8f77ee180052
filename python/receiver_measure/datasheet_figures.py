"""Figures of the datasheet (doc/datasheet_figures.rst), from a sign-off run's folders and the locked limits."""

import argparse
import sys
import tomllib
from pathlib import Path

from . import estimates
from .datasheet import MODEL_BENCH, ROW_HEADER, bench_figures, core_view, rows_note, spec_rows, summary_figures
from .waveform import MeasurementError

GENERATOR = "python/receiver_measure/datasheet_figures.py"

# benches that no row runs, with the make target that records them into signoff sim folders
RECORD_BENCHES = {"power_split": "make power_split"}

LABELS = {
    "hr_weights": {
        "gain_error_pct": "Worst error of a path's share in I or Q",
        "hr3_100khz_db": "HR3 from the path gains at 100 kHz",
        "hr3_1mhz_db": "HR3 from the path gains at 1 MHz",
        "hr5_100khz_db": "HR5 from the path gains at 100 kHz",
        "hr5_1mhz_db": "HR5 from the path gains at 1 MHz",
        "hr3_db": "HR3 from the path gains, worse of 100 kHz and 1 MHz",
        "hr5_db": "HR5 from the path gains, worse of 100 kHz and 1 MHz",
    },
    "rf_ac": {
        "s11_max_db": "S11, worst from 450 to 960 MHz",
        "s11_960_db": "S11 at 960 MHz",
        "gm_ms": "Transconductance at 960 MHz",
        "gm_450_ms": "Transconductance at 450 MHz",
    },
    "rf_noise": {
        "f_rf": "F_rf, held-on RF path at 960 MHz",
        "f_fold": "F_fold, folded from 3 to 9 LO",
        "f_fold_3": "Part of F_fold from 3 LO",
        "f_fold_5": "Part of F_fold from 5 LO",
        "f_fold_7": "Part of F_fold from 7 LO",
        "f_fold_9": "Part of F_fold from 9 LO",
        "f_bb": "F_bb, baseband noise over 1 to 90 kHz",
        "f_bb_inner": "F_bb over 1 to 15 kHz",
        "noise_gain_running": "I OTA noise gain with the LO running, at 1 MHz",
        "noise_gain_held": "I OTA noise gain held on, mean over 1 to 90 kHz",
        "nf_rf_db": "Noise figure of the held-on RF path, F_rf",
        "nf_rf_bb_db": "Noise figure without folding, F_rf + F_bb",
        "nf_db": "Noise figure estimate, F_rf + F_fold + F_bb",
        "f_bb_held": "F_bb with the I OTA's noise gain held on",
        "conversion_gain_running_db": "Conversion gain with the LO running, per volt of source EMF",
        "bb_ota_pct": "Share of the I OTA in F_bb",
        "bb_feedback_pct": "Share of the I TIA's feedback network in F_bb",
        "bb_bias_pct": "Share of the bias mirror in F_bb",
        "bb_excluded_pct": "Held-on baseband noise of the LNTA, mixer and Q TIA, left out of F_bb",
        "source_k": "Noise temperature of the 50 ohm source",
        "source_noise_pct": "Share of the 50 ohm source",
        "am_noise_pct": "Share of Am, residual after cancellation",
        "rf_noise_pct": "Share of Rf",
        "gmn_noise_pct": "Share of the gmn bank",
        "gmp_noise_pct": "Share of the gmp bank",
        "switches_noise_pct": "Share of the segment headers, footers, enable inverters and shunt loads",
        "bias_resistors_noise_pct": "Share of Rbn and Rbp",
        "dummy_noise_pct": "Share of the dummy units",
        "mixer_noise_pct": "Share of the mixer switches",
        "tia_noise_pct": "Share of the TIAs",
        "bias_noise_pct": "Share of the bias mirror",
        "lo_drivers_noise_pct": "Share of the LO driver resistors",
    },
    "rf_blocker": {
        "wanted_ua": "Wanted 900 MHz current at -40 dBm, alone",
        "wanted_blocked_ua": "Wanted current under a -20 dBm blocker at 800 MHz",
        "drop_db": "Drop of the wanted current",
    },
    "loops": {
        "am_pm_deg": "Am loop phase margin",
        "am_crossing_mhz": "Am loop 0 dB crossing",
        "am_gain_db": "Am loop gain at 450 MHz",
        "gmn_bias_pm_deg": "gmn self-bias loop phase margin",
        "gmn_bias_gain_db": "gmn self-bias loop gain at 100 Hz",
        "gmp_bias_pm_deg": "gmp self-bias loop phase margin",
        "gmp_bias_gain_db": "gmp self-bias loop gain at 100 Hz",
        "tia_pm_deg": "TIA differential loop phase margin, worse of I and Q",
        "tia_gain_db": "TIA differential loop gain at 100 kHz, worse of I and Q",
        "tia_cm_pm_deg": "TIA common-mode loop phase margin, worse of I and Q",
        "tia_cm_gain_db": "TIA common-mode loop gain at 100 kHz, worse of I and Q",
        "tia_cmx_pm_deg": "OTA first-stage common-mode loop phase margin, broken at cmx, worst OTA",
        "tia_cmx_crossing_mhz": "OTA first-stage common-mode loop 0 dB crossing at that margin",
        "tia_cmx_gain_db": "OTA first-stage common-mode loop gain at 100 kHz, worst OTA",
    },
    "rx_tran": {
        "settle_ramp_us": "Settling after the 100 ns supply ramp",
        "settle_preset_us": "Settling from the TIA nodes preset to vdd",
        "settle_us": "Settling, worse of the two starts",
        "cm_excursion_ramp_us": "Last excursion of the TIA output common modes beyond 5 mV, ramp start",
        "cm_excursion_preset_us": "Last excursion of the TIA output common modes beyond 5 mV, preset start",
        "cm_excursion_us": "Last excursion of the TIA output common modes beyond 5 mV after the release",
        "power_mw": "Supply power with the LO running, LO drivers excluded",
        "cm_offset_ramp_mv": "TIA output common mode from vcm, ramp start",
        "cm_offset_preset_mv": "TIA output common mode from vcm, preset start",
        "conversion_gain_ramp_db": "Conversion gain at LO + 1 MHz, ramp start",
        "conversion_gain_preset_db": "Conversion gain at LO + 1 MHz, preset start",
        "conversion_gain_db": "Conversion gain at LO + 1 MHz, lower of the two starts",
        "image_rejection_db": "Image rejection at LO + 1 MHz",
    },
    "power_split": {
        "core_mw": "LNTA core",
        "tia_i_mw": "I TIA",
        "tia_q_mw": "Q TIA",
        "bias_mw": "Bias mirror, VDD/3 divider and the 20 uA reference",
        "total_mw": "Total",
    },
    "ir_drop": {
        "current_c_ma": "Core current, capacitance-only extraction",
        "current_ma": "Core current, resistance-extracted",
        "vdd_drop_mv": "Drop on vdd, pins to the top of each source contact stack",
        "vss_drop_mv": "Rise on vss, pins to the top of each source contact stack",
        "drop_mv": "Supply drop, worse of vdd and vss",
        "vdd_contact_drop_mv": "Drop across the units' own source contacts, vdd, worst",
        "vss_contact_drop_mv": "Drop across the units' own source contacts, vss, worst",
        "gm_c_ms": "Gm at 960 MHz, capacitance-only extraction",
        "gm_no_contacts_ms": "Gm at 960 MHz, resistance-extracted, source contacts shorted",
        "gm_ms": "Gm at 960 MHz, resistance-extracted",
        "gm_loss_pct": "Gm lost to wire and contact resistance",
        "contact_gm_loss_pct": "Part of that lost to the units' source contacts",
        "rg_am_n_ohm": "Am nfet gates from the rf pin, extracted",
        "rg_am_p_ohm": "Am pfet gates from the rf pin, extracted",
        "rg_gmn_n_ohm": "gmn nfet gates from the gate_n pin, extracted",
        "rg_gmn_p_ohm": "gmn pfet gates from the gate_n pin, extracted",
        "rg_gmp_n_ohm": "gmp nfet gates from the gate_p pin, extracted",
        "rg_gmp_p_ohm": "gmp pfet gates from the gate_p pin, extracted",
    },
    MODEL_BENCH: {
        "iip3_dbm": "In-band IIP3 at the RF input pin, worse IM3 side",
        "iip3_low_dbm": "In-band IIP3 from the lower IM3 product",
        "iip3_high_dbm": "In-band IIP3 from the upper IM3 product",
        "gm_error_db": "Model Gm against the held-on receiver at 960 MHz, magnitude",
        "gm_model_ms": "Model Gm at 960 MHz",
        "gm_receiver_ms": "Held-on receiver Gm at 960 MHz, transistors",
        "conversion_gain_db": "Model conversion gain",
        "lnta_rin_ohm": "LNTA input resistance at the pin",
        "lnta_crf_pf": "LNTA input capacitance at the pin",
        "lnta_gm_p_ms": "LNTA short-circuit current of out_p per volt at the pin, signed",
        "lnta_gm_n_ms": "LNTA short-circuit current of out_n per volt at the pin, signed",
        "lnta_f_in_mhz": "Corner of the antenna coupler",
        "lnta_f_p_ghz": "Pole of the p output",
        "lnta_f_n_ghz": "Pole of the n output",
        "lnta_gout_p_ms": "Output conductance of the p side",
        "lnta_cout_p_pf": "Output capacitance of the p side",
        "lnta_gout_n_ms": "Output conductance of the n side",
        "lnta_cout_n_pf": "Output capacitance of the n side",
        "lnta_fit_error_db": "Residual of the LNTA fit",
        "lnta_c3_per_v2": "LNTA cubic term of the pin voltage",
        "lnta_iip3_dbm": "LNTA IIP3 from its cubic term",
        "mixer_ron_ohm": "Mixer on-resistance of each side",
        "mixer_cin_pf": "Mixer input shunt of each side",
        "mixer_c3_per_a2": "Mixer cubic term of its input current",
        "tia_rf_ohm": "TIA R_F of each side, fitted",
        "tia_cf_pf": "TIA effective C_F of each side, fitted",
        "tia_rin_ohm": "TIA virtual-ground resistance of each input",
        "tia_csh_pf": "TIA shunt capacitance of each input",
        "tia_c3_per_v2": "TIA cubic term of the differential output",
    },
}

# unit of a figure from the end of its name
SUFFIX_UNITS = {
    "nv_rthz": "nV/sqrt(Hz)",
    "per_v2": "1/V^2",
    "per_a2": "1/A^2",
    "pa_rthz": "pA/sqrt(Hz)",
    "dbm": "dBm",
    "db": "dB",
    "deg": "deg",
    "pct": "%",
    "ms": "mS",
    "ohm": "ohm",
    "kohm": "kohm",
    "ghz": "GHz",
    "mhz": "MHz",
    "khz": "kHz",
    "pf": "pF",
    "ff": "fF",
    "ua": "uA",
    "ma": "mA",
    "mw": "mW",
    "mv": "mV",
    "us": "us",
    "ns": "ns",
    "k": "K",
    "v": "V",
}

UNIT_LABELS = (
    ("unit_gm_ms", "Unit inverter gm at its trip point"),
    ("unit_ma", "Unit inverter current"),
    ("unit_cin_ff", "Unit inverter input capacitance, output at AC ground"),
    ("trip_v", "Unit inverter trip point"),
)


def unit_of(name):
    words = name.split("_")
    for count in (2, 1):
        if len(words) > count and "_".join(words[-count:]) in SUFFIX_UNITS:
            return SUFFIX_UNITS["_".join(words[-count:])]
    return ""


def escape(text):
    return str(text).replace("\\", "\\\\").replace("|", "\\|").replace("*", "\\*").replace("`", "\\`")


def number(value, digits=4):
    return f"{value:.{digits}g}"


def list_table(caption, header, rows):
    lines = [f".. list-table:: {escape(caption)}", "   :header-rows: 1", ""]
    for row in [header] + rows:
        for position, cell in enumerate(row):
            bullet = "   * -" if position == 0 else "     -"
            lines.append(f"{bullet} {cell}" if cell != "" else bullet)
    lines.append("")
    return lines


def block(name, lines):
    return [f".. <{name}>", ""] + lines + [f".. </{name}>", ""]


class Run:
    """The folders of one sign-off run, with its corners and the record folders beside it."""

    def __init__(self, limits_path, spec_folder, run_name, unit_table=None, records=(), core_spec=None):
        self.limits = tomllib.loads(Path(limits_path).read_text())
        self.core_spec = Path(core_spec) if core_spec is not None else None
        self.limits_path = Path(limits_path)
        self.spec = Path(spec_folder)
        self.name = run_name
        self.records = [Path(folder) for folder in records]
        self.corners = [corner["name"] for corner in self.limits.get("corner", [])]
        if not self.corners:
            raise MeasurementError(f"{limits_path} lists no corners")
        self.temps = {corner["name"]: float(corner["temp"]) for corner in self.limits["corner"]}
        self.units = summary_figures(unit_table)

    def corner_folder(self, bench, corner):
        """Run folder of a bench at a corner: the sign-off run's, else a record's; None where neither has it."""
        if bench not in RECORD_BENCHES or (self.spec / bench).is_dir():
            return self.spec / bench / corner
        for folder in self.records:
            if (folder / bench / corner).is_dir():
                return folder / bench / corner
        return None

    def figures(self, bench, required):
        """Figures of a bench at each corner, None at a corner without a run folder."""
        found = {}
        for corner in self.corners:
            folder = self.corner_folder(bench, corner)
            figures = bench_figures(folder) if folder is not None else None
            if figures is None and required:
                raise MeasurementError(f"{self.spec / bench / corner} is missing: the run has no {bench} at {corner}")
            found[corner] = figures
        return found

    def source(self, bench):
        """View of the core that a bench simulated, from the cells.spice of each of its run folders."""
        if bench == MODEL_BENCH:
            return "model figures"
        views = set()
        for corner in self.corners:
            folder = self.corner_folder(bench, corner)
            if folder is not None and (folder / "cells.spice").is_file():
                views.add(core_view(folder / "cells.spice"))
        if len(views) > 1:
            raise MeasurementError(f"the runs of {bench} simulated different lnta_core views: {sorted(map(str, views))}")
        return "extracted core" if views == {"extracted"} else "schematic"

    def core_figures(self, bench):
        """Figures of a bench of the drawn core's own sign-off run at each corner; a missing one fails."""
        if self.core_spec is None:
            raise MeasurementError(f"no sign-off run of the drawn core was given, so {bench} has no figures")
        found = {}
        for corner in self.corners:
            figures = bench_figures(self.core_spec / bench / corner)
            if figures is None:
                raise MeasurementError(f"{self.core_spec / bench / corner} is missing: the core's run has no {bench} at {corner}")
            found[corner] = figures
        return found

    def origin(self, bench):
        if bench in RECORD_BENCHES and not (self.spec / bench).is_dir():
            return f"{RECORD_BENCHES[bench]}, outside {self.name}"
        return self.name

    def unit_figure(self, corner, name):
        key = ("unit", corner, name)
        if key not in self.units:
            raise MeasurementError(f"the unit table has no {name} at {corner}: run make unit_table")
        return self.units[key]


def corner_cells(found, name):
    cells = []
    for figures in found.values():
        if figures is None:
            cells.append("not run")
        elif name in figures:
            cells.append(number(figures[name]))
        else:
            cells.append("not printed")
    return cells


def figure_names(found, first=(), keep=lambda name: True):
    names = [name for name in first]
    for figures in found.values():
        for name in figures or {}:
            if name not in names and keep(name):
                names.append(name)
    return names


def figure_rows(bench, found, names):
    labels = LABELS.get(bench, {})
    return [[escape(labels.get(name, name)), f"``{name}``", unit_of(name)] + corner_cells(found, name) for name in names]


def corner_table(run, bench, found, names, caption):
    header = ["Figure", "Printed as", "Unit"] + run.corners
    name = f"command bench {bench}" if bench == MODEL_BENCH else bench
    text = f"{caption}, {name}, {run.source(bench)}, {run.origin(bench)}"
    return list_table(text, header, figure_rows(bench, found, names))


def rows_block(run, values_path):
    rows = spec_rows(run.limits_path, values_path, run.spec)
    cells = [[escape(row[0])] + [escape(cell) for cell in row[1:]] for row in rows]
    return block("rows", list_table(f"Rows of the specification, {run.name}", list(ROW_HEADER), cells) + [rows_note(run.name, rows), ""])


def unit_block(run):
    header = ["Figure", "Printed as", "Unit"] + run.corners
    rows = []
    for name, label in UNIT_LABELS:
        cells = [number(run.units[("unit", corner, name)]) if ("unit", corner, name) in run.units else "not run" for corner in run.corners]
        rows.append([label, f"``{name}``", unit_of(name)] + cells)
    return block("unit", list_table("The unit inverter at each corner, unit testbench on the schematic, make unit_table", header, rows))


def simple_block(run, name, benches):
    lines = []
    for bench, caption in benches:
        found = run.figures(bench, required=True)
        lines += corner_table(run, bench, found, figure_names(found, keep=lambda figure: unit_of(figure) != "mW"), caption)
    return block(name, lines)


# the estimate and its parts, which rf_noise must print at every corner
ESTIMATE_FIGURES = ("f_rf", "f_fold", "f_fold_3", "f_fold_5", "f_fold_7", "f_fold_9", "f_bb", "f_bb_inner",
                    "noise_gain_running", "noise_gain_held", "nf_rf_db", "nf_rf_bb_db", "nf_db")
FOLD_FIGURES = ("f_fold_3", "f_fold_5", "f_fold_7", "f_fold_9")
BASEBAND_FIGURES = ("f_bb_held", "conversion_gain_running_db", "bb_ota_pct", "bb_feedback_pct", "bb_bias_pct", "bb_excluded_pct")
NOISE_FIGURES = ESTIMATE_FIGURES + ("am_noise_pct",)

# rf_noise prints six digits, so its sums agree far closer than this
SUM_TOLERANCE_DB = 0.005


def is_share(name):
    return name == "source_k" or name.endswith("_noise_pct")


def worst_corner(found, name):
    return max(found, key=lambda corner: found[corner][name])


def check_parts(noise):
    """Each printed noise figure must be the sum of the printed noise factors."""
    for corner, figures in noise.items():
        f_rf, f_fold, f_bb = figures["f_rf"], figures["f_fold"], figures["f_bb"]
        if not (f_rf > 0 and f_bb > 0 and f_fold >= 0 and all(figures[name] >= 0 for name in FOLD_FIGURES)):
            raise MeasurementError(f"rf_noise at {corner} printed a negative or zero noise factor")
        folded = sum(figures[name] for name in FOLD_FIGURES)
        if abs(estimates.db10((f_rf + folded + f_bb) / (f_rf + f_fold + f_bb))) > SUM_TOLERANCE_DB:
            raise MeasurementError(f"rf_noise at {corner}: f_fold = {f_fold:.4g} is not the sum of its parts, {folded:.4g}")
        sums = (
            ("nf_rf_db", f_rf, "F_rf"),
            ("nf_rf_bb_db", f_rf + f_bb, "F_rf + F_bb"),
            ("nf_db", f_rf + f_fold + f_bb, "F_rf + F_fold + F_bb"),
        )
        for name, factor, formula in sums:
            if abs(figures[name] - estimates.db10(factor)) > SUM_TOLERANCE_DB:
                raise MeasurementError(
                    f"rf_noise at {corner}: {name} = {figures[name]:.4g} dB, but {formula} is {estimates.db10(factor):.4g} dB"
                )


def estimate_sentence(noise):
    corner = worst_corner(noise, "nf_db")
    figures = noise[corner]
    total = figures["f_rf"] + figures["f_fold"] + figures["f_bb"]
    parts = [f"{figures[name]:.3f}" for name in FOLD_FIGURES]
    parts = ", ".join(parts[:-1]) + " and " + parts[-1]
    return (
        f"At {corner}, where the estimate is highest, F = {figures['f_rf']:.3f} + {figures['f_fold']:.3f}"
        f" + {figures['f_bb']:.3f} = {total:.3f}, or {figures['nf_db']:.2f} dB. F_fold takes {parts} from 3, 5, 7"
        f" and 9 LO, and without it the estimate would read {figures['nf_rf_bb_db']:.2f} dB."
    )


def noise_block(run, noise):
    lines = corner_table(run, "rf_noise", noise, ESTIMATE_FIGURES,
                         "Noise figure estimate at 960 MHz, noise factors in units of the source noise")
    lines += [estimate_sentence(noise), ""]
    baseband = figure_names(noise, first=BASEBAND_FIGURES, keep=lambda name: name not in ESTIMATE_FIGURES and not is_share(name))
    lines += corner_table(run, "rf_noise", noise, baseband, "Baseband part of the estimate")
    shares = figure_names(noise, keep=is_share)
    lines += corner_table(run, "rf_noise", noise, shares, "Shares of the held-on RF path's output noise power at 960 MHz")
    return block("noise", lines)


def power_block(run):
    transient = run.figures("rx_tran", required=True)
    names = figure_names(transient, keep=lambda name: unit_of(name) == "mW")
    lines = corner_table(run, "rx_tran", transient, names, "Supply power with the LO running")
    split = run.figures("power_split", required=False)
    if all(figures is None for figures in split.values()):
        lines += [
            "The power of each block (power_split testbench) is not yet run, so only the total above is given.",
            "",
        ]
    else:
        lines += corner_table(run, "power_split", split, figure_names(split), "Supply power of each block, I switches held on")
    return block("power", lines)


def model_block(run):
    found = run.figures(MODEL_BENCH, required=False)
    judged = [row["figure"].split(".", 1)[1] for row in run.limits["spec"] if row["figure"].startswith(MODEL_BENCH + ".")]
    lines = corner_table(run, MODEL_BENCH, found, figure_names(found, first=judged), "Behavioural model figures and fitted parameters")
    missing = [corner for corner, figures in found.items() if figures is None]
    if len(missing) == len(found):
        lines += ["The run has no folder of the command bench model, so every model figure is not yet run.", ""]
        return block("model", lines)
    if missing:
        lines += [f"The run has no folder of the command bench model at {', '.join(missing)}.", ""]

    # the model's conversion gain beside the transistors'
    transient = run.figures("rx_tran", required=True)
    name = "conversion_gain_db"
    model = corner_cells(found, name)
    transistors = corner_cells(transient, name)
    difference = []
    for corner in run.corners:
        figures = found[corner]
        if figures is None or name not in figures:
            difference.append("not run")
        else:
            difference.append(number(figures[name] - transient[corner][name], 3))
    rows = [
        ["Model (model figure)", "dB"] + model,
        [f"rx_tran ({run.source('rx_tran')})", "dB"] + transistors,
        ["Model less rx_tran", "dB"] + difference,
    ]
    lines += list_table(f"Conversion gain at LO + 1 MHz, model against rx_tran, {run.name}", ["Figure", "Unit"] + run.corners, rows)
    return block("model", lines)


def require(found, bench, names):
    for corner, figures in found.items():
        missing = [name for name in names if name not in figures]
        if missing:
            raise MeasurementError(f"{bench} at {corner} printed no {', '.join(missing)}, which the datasheet needs")
    return found


def gate_block(run, noise, banks):
    results = {
        corner: estimates.gate_resistance(
            figures["nf_rf_db"], figures["am_noise_pct"], run.unit_figure(corner, "unit_gm_ms"), run.temps[corner],
            banks[corner],
        )
        for corner, figures in noise.items()
    }
    whole = {corner: estimates.db10(10 ** (noise[corner]["nf_db"] / 10) + results[corner]["added"]) for corner in run.corners}
    header = ["Estimate", "Unit"] + run.corners
    rows = [
        ["RF path held on, nf_rf_db (rf_noise)", "dB"] + [number(noise[corner]["nf_rf_db"]) for corner in run.corners],
        ["Added noise factor, gmn gates", ""] + [number(results[corner]["gmn"], 3) for corner in run.corners],
        ["Added noise factor, gmp gates", ""] + [number(results[corner]["gmp"], 3) for corner in run.corners],
        ["Added noise factor, Am gates", ""] + [number(results[corner]["am"], 3) for corner in run.corners],
        ["RF path with the gate resistance", "dB"] + [number(results[corner]["nf_db"]) for corner in run.corners],
        ["Added by the gate resistance", "dB"] + [number(results[corner]["added_db"], 2) for corner in run.corners],
        ["Whole estimate, nf_db (rf_noise)", "dB"] + [number(noise[corner]["nf_db"]) for corner in run.corners],
        ["Whole estimate with the gate resistance", "dB"] + [number(whole[corner]) for corner in run.corners],
    ]
    corner = worst_corner(noise, "nf_rf_db")
    result = results[corner]
    gmn_share, gmp_share = estimates.path_shares()
    worked = (
        f"Worked at {corner}, where the RF path's noise figure is highest: F_rf = 10^({number(noise[corner]['nf_rf_db'])}/10)"
        f" = {result['factor']:.3f}. The gmn gates add {result['hot']:.3f} x (2 x {gmn_share:.3f})^2"
        f" x {number(result['gate_ohm']['gmn'], 3)}/{estimates.SOURCE_OHM:g} = {result['gmn']:.4f}, the gmp gates"
        f" {result['hot']:.3f} x (2 x {gmp_share:.3f})^2 x {number(result['gate_ohm']['gmp'], 3)}/{estimates.SOURCE_OHM:g}"
        f" = {result['gmp']:.4f}, and Am's gates {noise[corner]['am_noise_pct'] / 100:.4f} x {result['factor']:.3f}"
        f" x {number(result['gate_ohm']['am'], 3)} ohm x {result['am_gm_ms']:.1f} mS = {result['am']:.4f}."
        f" The RF path then reads {result['nf_db']:.3f} dB, {result['added_db']:.2f} dB above nf_rf_db, and the whole"
        f" estimate {whole[corner]:.3f} dB against the {number(noise[corner]['nf_db'])} dB that rf_noise printed."
    )
    caption = (f"Gate resistance, hand estimate on rf_noise of {run.name}, the banks' gate resistance of the"
               f" {run.core_name} and the unit's gm from make unit_table")
    return block("gate-resistance", list_table(caption, header, rows) + [worked + " " + limits_sentence(run, whole), ""])


def limits_sentence(run, whole):
    """Where the whole estimate with the gate resistance passes a noise row's limit, which no row judges."""
    sentences = []
    for row in run.limits["spec"]:
        if row["figure"] != "rf_noise.nf_db" or "max" not in row:
            continue
        over = [f"{corner} ({number(whole[corner], 3)} dB)" for corner in row.get("corners", run.corners)
                if corner in whole and whole[corner] > row["max"]]
        if over:
            places = over[0] if len(over) == 1 else ", ".join(over[:-1]) + " and " + over[-1]
            kind = ", stretch" if row.get("stretch") else ""
            sentences.append(f"With the gate resistance, the whole estimate exceeds the limit of row {row['name']}"
                             f" (at most {row['max']} dB{kind}) at {places}.")
    return " ".join(sentences) or "With the gate resistance, the whole estimate stays within the limit of every noise row."


SUPPLY_FIGURES = ("current_c_ma", "current_ma", "vdd_drop_mv", "vss_drop_mv", "drop_mv", "vdd_contact_drop_mv",
                  "vss_contact_drop_mv", "gm_c_ms", "gm_no_contacts_ms", "gm_ms", "gm_loss_pct", "contact_gm_loss_pct")
GATE_FIGURES = tuple(f"rg_{bank}_{polarity}_ohm" for bank in ("am", "gmn", "gmp") for polarity in ("n", "p"))


def supply_block(run, supply):
    require(supply, "ir_drop", SUPPLY_FIGURES + GATE_FIGURES)
    header = ["Figure", "Printed as", "Unit"] + run.corners
    caption = f"Supply network and wire resistance, ir_drop testbench on the resistance-extracted core, {run.core_name}"
    lines = list_table(caption, header, figure_rows("ir_drop", supply, SUPPLY_FIGURES))
    banks = {corner: estimates.bank_gate_ohm(figures) for corner, figures in supply.items()}
    rows = figure_rows("ir_drop", supply, GATE_FIGURES)
    for bank, label in (("am", "Am"), ("gmn", "gmn"), ("gmp", "gmp")):
        rows.append([f"{label} bank, (R_n + R_p)/4, channel poly taken as distributed", "", "ohm"]
                    + [number(banks[corner][bank], 3) for corner in run.corners])
    caption = f"Gate resistance of each bank, ir_drop testbench, {run.core_name}, with the channel poly corrected by hand"
    lines += list_table(caption, header, rows)
    return block("supply", lines), banks


def drift_block(run):
    results = {
        corner: estimates.self_bias_drift(run.unit_figure(corner, "unit_gm_ms"), run.unit_figure(corner, "unit_ma"))
        for corner in run.corners
    }
    header = ["Estimate", "Unit"] + run.corners
    rows = [
        ["Effective overdrive 2I/gm of each unit device", "V"] + [number(results[corner]["overdrive_v"], 3) for corner in run.corners],
        ["gmn gate shift", "mV"] + [number(1e3 * results[corner]["shift_v"]["gmn"], 2) for corner in run.corners],
        ["gmp gate shift", "mV"] + [number(1e3 * results[corner]["shift_v"]["gmp"], 3) for corner in run.corners],
        ["gmn bank gm change", "%"] + [number(100 * results[corner]["change"]["gmn"], 2) for corner in run.corners],
        ["gmp bank gm change", "%"] + [number(100 * results[corner]["change"]["gmp"], 3) for corner in run.corners],
        ["Receiver Gm change", "dB"] + [number(results[corner]["gm_change_db"], 2) for corner in run.corners],
    ]
    corner = min(results, key=lambda name: results[name]["gm_change"])
    result = results[corner]
    swing = result["swing_v"]
    worked = (
        f"Worked at {corner}, where the loss is largest: the blocker puts {1e3 * swing['gmn']:.1f} mV peak on gate_n"
        f" and {estimates.AV} x {1e3 * swing['gmn']:.1f} = {1e3 * swing['gmp']:.0f} mV on gate_p. With an overdrive of"
        f" {result['overdrive_v']:.3f} V, the gmp gate moves by {estimates.CURVATURE_SPLIT} x {swing['gmp']:.3f}^2/(4 x"
        f" {result['overdrive_v']:.3f}) = {1e3 * result['shift_v']['gmp']:.1f} mV, and the gmp bank loses"
        f" {estimates.CURVATURE_SPLIT} x {1e3 * result['shift_v']['gmp']:.1f} mV/{result['overdrive_v']:.3f} V ="
        f" {-100 * result['change']['gmp']:.2f}% of its gm. The receiver's Gm falls by {-100 * result['gm_change']:.2f}%"
        f" ({-result['gm_change_db']:.2f} dB)."
    )
    caption = "Self-bias drift under a -20 dBm blocker, hand estimate on the unit's gm and current from make unit_table"
    return block("self-bias", list_table(caption, header, rows) + [worked, ""])


def write(limits_path, spec_folder, unit_table, output, run_name, records=(), core_spec=None, core_name=None):
    run = Run(limits_path, spec_folder, run_name, unit_table, records, core_spec)
    run.core_name = core_name or f"sign-off run of the drawn core beside {run.name}"
    noise = require(run.figures("rf_noise", required=True), "rf_noise", NOISE_FIGURES)
    check_parts(noise)
    supply_lines, banks = supply_block(run, run.core_figures("ir_drop"))

    lines = [
        f".. Generated by make datasheet ({GENERATOR}) from {run.name}. Do not edit by hand.",
        "",
    ]
    lines += rows_block(run, run.spec / "values.csv")
    lines += unit_block(run)
    lines += simple_block(run, "rf", [("rf_ac", "Input match and transconductance"), ("rf_blocker", "Blocker, I switches held on")])
    lines += noise_block(run, noise)
    lines += simple_block(run, "loops", [("loops", "Loop gains and margins")])
    lines += simple_block(run, "transient", [("rx_tran", "Whole receiver with the LO running")])
    lines += power_block(run)
    lines += model_block(run)
    lines += supply_lines
    lines += gate_block(run, noise, banks)
    lines += drift_block(run)
    Path(output).write_text("\n".join(lines).rstrip() + "\n")


# lnta_rx_hr

HR_CONFIG = Path("signoff/rx_hr.toml")
HR_WEIGHT_FIGURES = ("gain_error_pct", "hr3_100khz_db", "hr3_1mhz_db", "hr5_100khz_db", "hr5_1mhz_db", "hr3_db", "hr5_db")
HR_SAMPLE_FIGURES = (("hr_weights", "gain_error_pct", max), ("hr_weights", "hr3_db", min), ("hr_weights", "hr5_db", min))
HR_TONE_FIGURES = ("hr3_db", "hr5_db", "hr3_read_db", "hr5_read_db", "hr3_pin_db", "hr5_pin_db", "residue_3lo_uv",
                   "residue_5lo_uv", "floor_uv", "leak_uv", "transfer_2mhz_db", "transfer_3mhz_db", "image_rejection_db")


def sample_figures(run, bench, corner):
    """Figures of every mismatch sample of a bench at a corner, in the order of the samples."""
    folders = sorted((run.spec / bench).glob(f"{corner}_sample_*"), key=lambda folder: int(folder.name.rsplit("_", 1)[1]))
    return [bench_figures(folder) for folder in folders]


def sample_block(run):
    header = ["Figure", "Printed as", "Unit"] + run.corners
    rows = []
    for bench, name, pick in HR_SAMPLE_FIGURES:
        nominal, worst = [], []
        for corner in run.corners:
            folder = run.corner_folder(bench, corner)
            figures = bench_figures(folder) if folder is not None else None
            samples = sample_figures(run, bench, corner)
            nominal.append(number(figures[name]) if figures and name in figures else "not run")
            missing = [index for index, found in enumerate(samples, start=1) if name not in found]
            if missing:
                raise MeasurementError(f"{bench} at {corner} sample {missing[0]} printed no {name}")
            worst.append(f"{number(pick(found[name] for found in samples))} ({len(samples)})" if samples else "not run")
        label = LABELS.get(bench, {}).get(name, name)
        rows.append([f"{escape(label)}, nominal", f"``{name}``", unit_of(name)] + nominal)
        rows.append([f"{escape(label)}, worst sample (samples)", f"``{name}``", unit_of(name)] + worst)
    caption = f"Recombiner weights nominal and over the mismatch samples, hr_weights, {run.source('hr_weights')}, {run.name}"
    return block("hr_samples", list_table(caption, header, rows))


def optional_block(run, name, bench, caption, names=None):
    found = run.figures(bench, required=False)
    if all(figures is None for figures in found.values()):
        return block(name, [f"The run has no folder of {bench}, so its figures are not yet run.", ""])
    chosen = list(names) if names else figure_names(found)
    return block(name, corner_table(run, bench, found, chosen, caption))


def write_hr(limits_path, spec_folder, output, run_name, records=()):
    run = Run(limits_path, spec_folder, run_name, None, records)
    own = tomllib.loads(HR_CONFIG.read_text()).get("spec", [])
    rows = spec_rows(run.limits_path, run.spec / "values.csv", run.spec, own)
    cells = [[escape(row[0])] + [escape(cell) for cell in row[1:]] for row in rows]
    baseband = "the eight-phase mixer, the path TIAs, the recombiner and the bias mirror"
    lines = [
        f".. Generated by make datasheet ({GENERATOR}) from {run.name}. Do not edit by hand.",
        "",
    ]
    lines += block("hr_rows", list_table(f"Rows of lnta_rx_hr, {run.name}", list(ROW_HEADER), cells)
                   + [rows_note(run.name, rows, baseband), ""])
    lines += simple_block(run, "hr_rf", [("rf_ac", "Input match and transconductance"), ("rf_blocker", "Blocker, path 0 held on")])
    lines += optional_block(run, "hr_noise", "rf_noise", "Noise figure estimate at 960 MHz and its parts")
    lines += simple_block(run, "hr_loops", [("loops", "Loop gains and margins of Am, the banks and every path TIA")])
    lines += block("hr_tones", corner_table(run, "rx_tran", run.figures("rx_tran", required=True), HR_TONE_FIGURES,
                                            "Harmonic rejection of the ramp start's own tones"))
    lines += simple_block(run, "hr_starts", [("rx_tran", "Ramp start with the LO running"), ("rx_preset", "Preset start")])
    lines += block("hr_weights", corner_table(run, "hr_weights", run.figures("hr_weights", required=True), HR_WEIGHT_FIGURES,
                                              "Recombiner weights from the path gains, nominal"))
    lines += sample_block(run)
    lines += optional_block(run, "hr_power", "power_split", "Supply power of each block, path 0 held on")
    lines += optional_block(run, "hr_model", MODEL_BENCH, "Behavioural model figures")
    Path(output).write_text("\n".join(lines).rstrip() + "\n")


def main(arguments):
    parser = argparse.ArgumentParser(prog="python3 -m receiver_measure.datasheet_figures")
    parser.add_argument("limits")
    parser.add_argument("spec_folder", help="the spec folder of a signoff run of signoff/rx.toml")
    parser.add_argument("unit_table", help="the output of make unit_table")
    parser.add_argument("output")
    parser.add_argument("run_name")
    parser.add_argument("--records", action="append", default=[], help="a spec folder of a signoff sim run of a bench that no row runs")
    parser.add_argument("--core-run", required=True, help="the spec folder of a signoff run of signoff/lnta_core.toml")
    parser.add_argument("--hr-run", help="the spec folder of a signoff run of signoff/rx_hr.toml")
    parser.add_argument("--hr-limits", default="signoff/rx_hr.limits.toml")
    parser.add_argument("--hr-output", default="doc/datasheet_figures_hr.rst")
    parser.add_argument("--hr-records", action="append", default=[], help="a spec folder of a signoff sim run of lnta_rx_hr")
    options = parser.parse_args(arguments)
    write(options.limits, options.spec_folder, options.unit_table, options.output, options.run_name, options.records,
          options.core_run, f"sign-off run of the drawn core in {options.run_name}")
    if options.hr_run:
        write_hr(options.hr_limits, options.hr_run, options.hr_output, options.run_name, options.hr_records)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except MeasurementError as error:
        sys.exit(f"datasheet figures failed: {error}")
