"""The model testbench: block fits at the run's corner, the assembled model, and its figures."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

from . import model_fit as fit
from .waveform import MeasurementError, read_wrdata

DECKS = Path("benches/model")

# per tone at the pin, from well inside the cubic to near compression
TONE_LEVELS_DBM = (-40, -35, -30, -25, -20, -15)
JUDGED_LEVEL_DBM = -30
TONES_WINDOW = (2e-6, 7e-6)
LNTA_PERIODS = 24

# Tones for the TIAs' distortion, as fractions of the current per tone that
# the judged two-tone level gives a TIA in the model, so that the fit ends at
# the swing where the row is judged whatever R_F is. Past that swing the OTA's
# output stage leaves its cubic range at ss_hot, and a level there would set
# the whole fit.
TIA_TONE_FRACTIONS = (0.25, 0.5, 0.75, 1.0)
FOREACH = re.compile(r"(?m)^(\s*foreach\s+level\s+).+$")

SIMULATOR_FAULT = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|no such command|"
                             r"unable to open|cannot open|undefined parameter|incorrect model type", re.I | re.M)


# The run's gain code sets the mode of the assembled model and of its
# transistor reference. The block fits stay in full gain, because the model's
# own enables take the mode's share of the fitted Gm.
MODE_DECKS = ("model_ac", "receiver_ac", "hr_receiver_ac")
GAIN_CODES = (0, 1, 2, 3)


def gain_code(text):
    """The gain code as signoff gives it in SIGNOFF_GAIN_CODE (2.0 for --at gain_code=2), 0 when unset."""
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_GAIN_CODE is {text!r}, not a gain code") from None
    if value not in GAIN_CODES:
        raise MeasurementError(f"SIGNOFF_GAIN_CODE is {text!r}, not one of {GAIN_CODES}")
    return int(value)


def trim_state(text):
    """The TIAs' trim as signoff gives it in SIGNOFF_TRIM (1.0 for --at trim=1), 0 when unset."""
    if text is None:
        return 0
    try:
        value = float(text)
    except ValueError:
        raise MeasurementError(f"SIGNOFF_TRIM is {text!r}, not 0 or 1") from None
    if value not in (0, 1):
        raise MeasurementError(f"SIGNOFF_TRIM is {text!r}, not 0 or 1")
    return int(value)


def deck_text(name, header, netlist, code=0, sensed_trim=0):
    text = (DECKS / f"{name}.sp").read_text()
    text = text.replace(".include header.spice", f'.include "{header}"')
    text = text.replace(".include cells.spice", f'.include "{netlist}"')

    # A later .param wins in ngspice, so the deck's own gain_code=0 and
    # trim=0 would override the header's from --at. Each deck ends with its
    # mode and trim instead, and with the sensor off, as in reception.
    lines = text.rstrip().splitlines()
    if not lines or lines[-1].strip().lower() != ".end":
        raise MeasurementError(f"{DECKS / name}.sp does not end with .end")
    mode = code if name in MODE_DECKS else 0
    # the TIAs take the sensed trim as the receiver's do, or trim=1 from --at
    trim = trim_state(os.environ.get("SIGNOFF_TRIM")) or sensed_trim
    return "\n".join(lines[:-1] + [f".param trim={trim}", f".param gain_code={mode}", ".param sense=0",
                                   f".param sensed_trim={sensed_trim}", ".end"]) + "\n"


def swept_levels(name):
    """Values of the deck's foreach loop, which name its output files."""
    found = re.search(r"(?m)^\s*foreach\s+level\s+(.+)$", (DECKS / f"{name}.sp").read_text())
    if not found:
        raise MeasurementError(f"{DECKS / name}.sp has no foreach level loop")
    return found.group(1).split()


def simulate(name, folder, header, netlist, text=None, code=0, sensed_trim=0):
    """Run one deck in the run folder; any simulator error fails the bench."""
    deck = folder / f"{name}.sp"
    deck.write_text(text if text is not None else deck_text(name, header, netlist, code, sensed_trim))
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    report = log.read_text(errors="replace")
    fault = SIMULATOR_FAULT.search(report)
    if done.returncode != 0 or fault:
        reason = fault.group(0).strip() if fault else f"exit status {done.returncode}"
        raise MeasurementError(f"{name} failed ({reason}); see {log}")


def card(name, module, values):
    words = " ".join(f"{key}={value:.9g}" for key, value in values.items())
    return f".model {name} {module} {words}"


def write_parameters(folder, lnta, mixer, tia, carrier_gm=None):
    lines = ["* fitted at this corner by the model testbench", card("lnta_fit", "lnta", vars(lnta)),
             card("mixer_held", "mixer", {**vars(mixer), "share": 1}),
             card("mixer_channel", "mixer", {**vars(mixer), "share": fit.CHANNEL_SHARE}),
             card("tia_fit", "tia", vars(tia))]
    if carrier_gm is not None:
        # the whole RF path at the carrier as one balanced gain, with the LNTA's cubic
        lines.append(card("lnta_carrier", "lnta", {"rin": 1e6, "gm_p": abs(carrier_gm) , "gm_n": -abs(carrier_gm),
                                                   "c3": lnta.c3}))
    (folder / "model_parameters.spice").write_text("\n".join(lines) + "\n")
    (folder / "model_parameters.json").write_text(json.dumps(
        {**fit.parameters(lnta, mixer, tia), "carrier_gm_s": abs(carrier_gm) if carrier_gm is not None else None},
        indent=2, default=float) + "\n")


def fit_lnta_blocks(folder):
    """The LNTA into short circuits: small signal, cubic, and the levels of its swept tone."""
    lnta, fit_error = fit.fit_lnta_small_signal(read_wrdata(folder / "lnta_forward.txt"),
                                                read_wrdata(folder / "lnta_reverse.txt"))
    levels = [fit.tone_phasors(read_wrdata(folder / f"lnta_tone_{level}"), "v(rf_in)",
                               ("i(vshort_p)", "i(vshort_n)"), fit.CARRIER, LNTA_PERIODS)
              for level in swept_levels("lnta_tran")]
    lnta.c3 = fit.fit_cubic(levels)
    return lnta, fit_error, levels


def fit_mixer_blocks(folder, lnta_levels, deck="mixer_tran"):
    """The held-on mixer, and its cubic from the LNTA driving it at the LNTA run's levels."""
    mixer = fit.fit_mixer(read_wrdata(folder / "mixer_baseband.txt"), read_wrdata(folder / "mixer_carrier.txt"))
    driven = [fit.tone_phasors(read_wrdata(folder / f"mixer_tone_{level}"), "v(rf_in)",
                               ("i(v.xcpl.vmix_p)", "i(v.xcpl.vmix_n)"), fit.CARRIER, LNTA_PERIODS)
              for level in swept_levels(deck)]
    if swept_levels(deck) != swept_levels("lnta_tran"):
        raise MeasurementError(f"lnta_tran and {deck} must sweep the same source levels")
    mixer.c3 = fit.fit_mixer_cubic(lnta_levels, driven)
    return mixer


def fit_blocks(folder):
    """Every block's small signal, and the cubics of the LNTA and of the mixer current."""
    lnta, fit_error, levels = fit_lnta_blocks(folder)
    mixer = fit_mixer_blocks(folder, levels)
    tia = fit.fit_tia_small_signal(read_wrdata(folder / "tia_transimpedance.txt"), read_wrdata(folder / "tia_carrier.txt"))
    return lnta, fit_error, mixer, tia


def swept_tia_deck(text, currents):
    """The TIA tone deck with its foreach loop over the given currents."""
    levels = [f"{current:.4g}" for current in currents]
    text, count = FOREACH.subn(lambda found: found.group(1) + " ".join(levels), text)
    if count != 1:
        raise MeasurementError(f"the TIA tone deck has {count} foreach level loops, not one")
    return text, levels


def judged_tia_deck(name, header, netlist, judged_current, sensed_trim=0):
    """A TIA tone deck swept over TIA_TONE_FRACTIONS of the judged level's current per tone."""
    return swept_tia_deck(deck_text(name, header, netlist, sensed_trim=sensed_trim),
                          [fraction * judged_current for fraction in TIA_TONE_FRACTIONS])


def fit_tia_tones(folder, levels):
    """c3 of the channel TIA from its two-tone runs, one a level."""
    tones = []
    for level in levels:
        table = read_wrdata(folder / f"tia_tones_{level}")
        tones.append(fit.two_tone_products(table.scale, table["v(outp)"] - table["v(outn)"], *TONES_WINDOW))
    return fit.fit_tia_cubic(tones)


def run_tones(folder, lnta, supply, deck="model_tones", pin="v(pin_i)"):
    """The model's two-tone runs in full gain, one a level, each a two_tone_record."""
    rows = []
    for level in TONE_LEVELS_DBM:
        (folder / "model_level.spice").write_text(f".param pin_amplitude={fit.pin_amplitude(level, lnta):.9g}\n"
                                                  f".param supply={supply:.6g}\n")
        simulate(deck, folder, None, None, (DECKS / f"{deck}.sp").read_text())
        table = read_wrdata(folder / "model_tones.txt")
        rows.append(fit.two_tone_record(table, level, *TONES_WINDOW, pin=pin))
        (folder / "model_tones.txt").rename(folder / f"model_tones_{level}dbm.txt")
    with (folder / "model_tones.csv").open("w") as table:
        table.write(",".join(rows[0]) + "\n")
        for row in rows:
            table.write(",".join(f"{value:.6g}" for value in row.values()) + "\n")
    return rows


def block_figures(lnta, fit_error, mixer):
    return {
        "lnta_rin_ohm": lnta.rin,
        "lnta_crf_pf": lnta.crf * 1e12,
        "lnta_gm_p_ms": lnta.gm_p * 1e3,
        "lnta_gm_n_ms": lnta.gm_n * 1e3,
        "lnta_f_in_mhz": lnta.f_in / 1e6,
        "lnta_f_p_ghz": lnta.f_p / 1e9,
        "lnta_f_n_ghz": lnta.f_n / 1e9,
        "lnta_gout_p_ms": lnta.gout_p * 1e3,
        "lnta_cout_p_pf": lnta.cout_p * 1e12,
        "lnta_gout_n_ms": lnta.gout_n * 1e3,
        "lnta_cout_n_pf": lnta.cout_n * 1e12,
        "lnta_fit_error_db": fit_error,
        "lnta_c3_per_v2": lnta.c3,
        "lnta_iip3_dbm": fit.lnta_iip3_dbm(lnta),
        "mixer_ron_ohm": mixer.ron,
        "mixer_cin_pf": mixer.cin * 1e12,
        "mixer_c3_per_a2": mixer.c3,
    }


def tia_figures(tia):
    return {
        "tia_rf_ohm": tia.rf,
        "tia_cf_pf": tia.cf * 1e12,
        "tia_rin_ohm": tia.rin,
        "tia_csh_pf": tia.csh * 1e12,
        "tia_c3_per_v2": tia.c3,
    }


def model_figures(model_gm, receiver_gm, rows):
    """The model against the held-on transistors, its conversion gain and the judged level's intercepts."""
    judged = next(row for row in rows if row["input_dbm"] == JUDGED_LEVEL_DBM)
    return {
        "gm_model_ms": abs(model_gm) * 1e3,
        "gm_receiver_ms": abs(receiver_gm) * 1e3,
        "gm_error_db": fit.gm_error_db(model_gm, receiver_gm),
        "conversion_gain_db": rows[0]["conversion_gain_db"],
        "iip3_low_dbm": judged["iip3_low_dbm"],
        "iip3_high_dbm": judged["iip3_high_dbm"],
        "iip3_dbm": min(judged["iip3_low_dbm"], judged["iip3_high_dbm"]),
    }


def held_on_gm(folder):
    """The assembled model's and the receiver's held-on transconductance at the carrier."""
    model_gm = fit.differential_gm(read_wrdata(folder / "model_carrier.txt"))
    receiver_gm = fit.differential_gm(read_wrdata(folder / "receiver_carrier.txt"),
                                      currents=("i(v.xrx.xcpl.vmix_p)", "i(v.xrx.xcpl.vmix_n)"))
    return model_gm, receiver_gm


def sensed_trim(folder, header, netlist, deck="sense_op"):
    """The sensor's decision at the held-on receiver's operating point, which every block deck then runs with."""
    simulate(deck, folder, header, netlist, text=deck_text(deck, header, netlist).replace(".param sense=0\n", ""))
    printed = re.findall(r"(?m)^sensed_trim = (\S+)\s*$", (folder / f"{deck}.log").read_text(errors="replace"))
    if len(printed) != 1 or printed[0] not in ("0", "1"):
        raise MeasurementError(f"{deck} gives sensed_trim as {printed!r}, not one 0 or 1")
    return int(printed[0])


def figures(folder, header, netlist, supply, code=0):
    trim = sensed_trim(folder, header, netlist)
    for name in ("lnta_ac", "lnta_tran", "mixer_ac", "mixer_tran", "tia_ac", "receiver_ac"):
        simulate(name, folder, header, netlist, code=code, sensed_trim=trim)
    lnta, fit_error, mixer, tia = fit_blocks(folder)
    write_parameters(folder, lnta, mixer, tia)

    simulate("model_ac", folder, header, netlist, code=code, sensed_trim=trim)
    model_gm, receiver_gm = held_on_gm(folder)

    judged_current = fit.channel_tone_current(model_gm, lnta, JUDGED_LEVEL_DBM)
    text, tone_levels = judged_tia_deck("tia_tran", header, netlist, judged_current, trim)
    simulate("tia_tran", folder, header, netlist, text=text)
    tia.c3 = fit_tia_tones(folder, tone_levels)
    write_parameters(folder, lnta, mixer, tia, model_gm)

    rows = run_tones(folder, lnta, supply)
    return {"trim": trim, **block_figures(lnta, fit_error, mixer), **tia_figures(tia), "tia_tone_ua": judged_current * 1e6,
            **model_figures(model_gm, receiver_gm, rows)}


def main(figures=figures):
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
        netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
        supply = float(os.environ["SIGNOFF_VDD"])
        code = gain_code(os.environ.get("SIGNOFF_GAIN_CODE"))
    except KeyError as missing:
        sys.exit(f"model testbench: {missing} is not set; run it through signoff")
    except ValueError:
        sys.exit(f"model testbench: SIGNOFF_VDD is {os.environ['SIGNOFF_VDD']!r}, not a supply voltage")
    except MeasurementError as error:
        sys.exit(f"model testbench: {error}")
    try:
        values = figures(folder, header, netlist, supply, code)
    except MeasurementError as error:
        sys.exit(f"model testbench failed: {error}")
    for name, value in values.items():
        if not math.isfinite(value):
            sys.exit(f"model testbench failed: {name} is {value}")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
