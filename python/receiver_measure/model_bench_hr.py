"""The model testbench of lnta_rx_hr: block fits at the run's corner, the assembled model, and its figures."""

import json
import math

import numpy as np

from . import model_bench as bench
from . import model_fit as fit
from .waveform import MeasurementError, read_wrdata

UPPER_PRODUCT_HZ = 2 * fit.TONE_HIGH - fit.TONE_LOW


def path_nodes(path):
    return f"p{path}_p", f"p{path}_n", f"v{path}_p", f"v{path}_n"


def fit_path_tias(folder):
    """Each path TIA's small signal, from the run that drives all four at their own phases."""
    transimpedance = read_wrdata(folder / "tia_transimpedance.txt")
    carrier = read_wrdata(folder / "tia_carrier.txt")
    return {path: fit.fit_tia_small_signal(transimpedance, carrier, nodes=path_nodes(path), phase_deg=path,
                                           exact_at=fit.TONE_LOW)
            for path in fit.PATH_PHASES_DEG}


def fit_path_distortion(folder, tias, levels):
    for path, tia in tias.items():
        tones = []
        for level in levels:
            table = read_wrdata(folder / f"tia_tones_{level}")
            tones.append(fit.two_tone_products(table.scale, fit.path_output(table, path), *bench.TONES_WINDOW))
        tia.c3, tia.d3 = fit.fit_tia_distortion(tones)


def write_parameters(folder, lnta, mixer, tias, comb, carrier_gm=None):
    lines = ["* fitted at this corner by the model testbench of lnta_rx_hr", bench.card("lnta_fit", "lnta", vars(lnta)),
             bench.card("mixer_held", "mixer", {**vars(mixer), "share": 1}),
             bench.card("mixer_path", "mixer", {**vars(mixer), "share": fit.PATH_SHARE}),
             "* path 0's TIA, which the held-on assembly takes",
             bench.card("tia_fit", "tia", vars(tias[0]))]
    lines += [bench.card(f"tia_{path}", "tia", vars(tia)) for path, tia in tias.items()]
    lines.append(bench.card("comb_fit", "hr_comb", vars(comb)))
    if carrier_gm is not None:
        lines.append(bench.card("lnta_carrier", "lnta", {"rin": 1e6, "gm_p": abs(carrier_gm), "gm_n": -abs(carrier_gm),
                                                         "c3": lnta.c3}))
    (folder / "model_parameters.spice").write_text("\n".join(lines) + "\n")
    others = {f"tia_{path}": tia for path, tia in tias.items() if path != 0}
    (folder / "model_parameters.json").write_text(json.dumps(
        {**fit.parameters(lnta, mixer, tias[0], comb=comb, **others),
         "carrier_gm_s": abs(carrier_gm) if carrier_gm is not None else None}, indent=2, default=float) + "\n")


def figures(folder, header, netlist, supply, code=0):
    trim = bench.sensed_trim(folder, header, netlist, "hr_sense_op")
    for name in ("lnta_ac", "lnta_tran", "hr_mixer_ac", "hr_mixer_tran", "hr_tia_ac", "hr_receiver_ac"):
        bench.simulate(name, folder, header, netlist, code=code, sensed_trim=trim)
    lnta, fit_error, levels = bench.fit_lnta_blocks(folder)
    mixer = bench.fit_mixer_blocks(folder, levels, "hr_mixer_tran")
    tias = fit_path_tias(folder)
    comb = fit.fit_comb(read_wrdata(folder / "tia_transimpedance.txt"), read_wrdata(folder / "comb_output_i.txt"),
                        read_wrdata(folder / "comb_output_q.txt"))
    write_parameters(folder, lnta, mixer, tias, comb)

    bench.simulate("model_ac", folder, header, netlist, code=code, sensed_trim=trim)
    model_gm, receiver_gm = bench.held_on_gm(folder)

    judged_current = fit.path_tone_current(model_gm, lnta, bench.JUDGED_LEVEL_DBM)
    text, tone_levels = bench.judged_tia_deck("hr_tia_tran", header, netlist, judged_current, trim)
    bench.simulate("hr_tia_tran", folder, header, netlist, text=text)
    fit_path_distortion(folder, tias, tone_levels)
    write_parameters(folder, lnta, mixer, tias, comb, model_gm)

    rows = bench.run_tones(folder, lnta, supply, "hr_model_tones", "v(pin_0)")
    resistances = np.array([tia.rf for tia in tias.values()])
    return {
        "trim": trim,
        **bench.block_figures(lnta, fit_error, mixer),
        **bench.tia_figures(tias[0]),
        "tia_rf_spread_pct": 100 * float(np.ptp(resistances) / np.mean(resistances)),
        "tia_d3_ns_per_v2": tias[0].d3 * 1e9,
        "tia_cubic_worst_per_v2": max(abs(tia.c3 + 2j * math.pi * UPPER_PRODUCT_HZ * tia.d3) for tia in tias.values()),
        "tia_tone_ua": judged_current * 1e6,
        "path_share": fit.PATH_SHARE,
        "comb_gain_i": comb.gain_i,
        "comb_gain_q": comb.gain_q,
        "comb_rout_ohm": comb.rout,
        **bench.model_figures(model_gm, receiver_gm, rows),
    }


if __name__ == "__main__":
    bench.main(figures)
