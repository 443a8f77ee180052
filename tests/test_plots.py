import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from receiver_measure import pictures, plots
from receiver_measure.waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff" / "rx.limits.toml"
EXTRACTED = ".subckt lnta_core rf vdd vss\nX0 rf vss vss vss sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15\n.ends\n"
SCHEMATIC = ".subckt lnta_core rf vdd vss\nxam1 rf vdd vss lnta_unit\n.ends\n"
FREQUENCIES = [450e6, 705e6, 960e6]
SOURCE_DENSITY = 4 * plots.BOLTZMANN * plots.SOURCE_K * plots.SOURCE_OHM


def write_corner(runs, corner, nf_db=3.0, cells=EXTRACTED):
    s11 = [-15.0, -15.5, -14.8]
    gm = [0.048, 0.0485, 0.0476]
    ac = plots.run_folder(runs, "rf_ac", corner)
    ac.mkdir(parents=True)
    rows = [f" {f:.10e} {a:.10e} {b:.10e}" for f, a, b in zip(FREQUENCIES, s11, gm)]
    (ac / "rf_ac_sweep.txt").write_text(" frequency s11_db gm\n" + "\n".join(rows) + "\n")
    (ac / "run.log").write_text(f"Note: a line ngspice prints\ns11_960_db = {s11[-1]}\ngm_ms = {gm[-1] * 1e3}\n")
    (ac / "cells.spice").write_text(cells)

    noise = plots.run_folder(runs, "rf_noise", corner)
    noise.mkdir(parents=True)
    referred = math.sqrt(SOURCE_DENSITY * 10 ** (nf_db / 10))
    rows = [f" {f:.10e} {referred:.10e} {referred * 0.02:.10e}" for f in FREQUENCIES]
    (noise / "rf_noise_band.txt").write_text(" frequency inoise_spectrum onoise_spectrum\n" + "\n".join(rows) + "\n")
    # the whole estimate reads above the held-on RF path that the band sweeps
    (noise / "post.log").write_text(f"nf_db = {nf_db + 1.2}\nnf_rf_db = {nf_db}\nsource_k = 290\n")
    (noise / "cells.spice").write_text(cells)


def write_runs(runs, **options):
    for corner in plots.CORNERS:
        write_corner(runs, corner, **options)


def test_plots_are_written(tmp_path):
    write_runs(tmp_path / "runs")
    plots.main(tmp_path / "runs", LIMITS, tmp_path)
    for name in ("rf_ac.png", "rf_noise.png"):
        data = (tmp_path / name).read_bytes()
        assert data.startswith(pictures.PNG_SIGNATURE)
        assert len(data) < pictures.MAX_BYTES


def test_noise_figure_from_referred_noise():
    referred = math.sqrt(2 * SOURCE_DENSITY)
    assert plots.noise_figure_db([referred]) == pytest.approx([10 * math.log10(2)])


def test_garbled_sweep_fails(tmp_path):
    write_runs(tmp_path)
    sweep = plots.run_folder(tmp_path, "rf_ac", "ss_hot") / "rf_ac_sweep.txt"
    sweep.write_text(sweep.read_text().replace("-1.5500000000e+01", "-1.55e+0l"))
    with pytest.raises(MeasurementError, match=r"rf_ac_sweep.txt:3: not a number"):
        plots.collect(tmp_path)


def test_short_row_fails(tmp_path):
    write_runs(tmp_path)
    sweep = plots.run_folder(tmp_path, "rf_noise", "tt") / "rf_noise_band.txt"
    lines = sweep.read_text().splitlines()
    sweep.write_text("\n".join(lines[:2] + [lines[2].rsplit(None, 1)[0]] + lines[3:]) + "\n")
    with pytest.raises(MeasurementError, match="fields, the header has 3"):
        plots.collect(tmp_path)


def test_missing_sweep_fails(tmp_path):
    write_runs(tmp_path)
    (plots.run_folder(tmp_path, "rf_noise", "ff_cold") / "rf_noise_band.txt").unlink()
    with pytest.raises(MeasurementError, match="rf_noise_band.txt was not written"):
        plots.collect(tmp_path)


def test_missing_corner_fails(tmp_path):
    for corner in ("tt", "ss_cold", "ss_hot"):
        write_corner(tmp_path, corner)
    with pytest.raises(MeasurementError, match="simulates rf_ac at ff_cold"):
        plots.collect(tmp_path)


def test_missing_printed_figure_fails(tmp_path):
    write_runs(tmp_path)
    (plots.run_folder(tmp_path, "rf_noise", "tt") / "post.log").write_text("nf_db = 3.0\nsource_k = 290\n")
    with pytest.raises(MeasurementError, match="printed no nf_rf_db"):
        plots.collect(tmp_path)


def test_band_is_checked_against_the_rf_path(tmp_path):
    write_runs(tmp_path)
    sweeps, _ = plots.collect(tmp_path)
    assert sweeps["tt"]["nf"][-1] == pytest.approx(3.0)
    (plots.run_folder(tmp_path, "rf_noise", "ss_cold") / "post.log").write_text("nf_db = 3.0\nnf_rf_db = 3.2\n")
    with pytest.raises(MeasurementError, match="NF at ss_cold"):
        plots.collect(tmp_path)


def test_mixed_core_views_fail(tmp_path):
    write_runs(tmp_path)
    (plots.run_folder(tmp_path, "rf_ac", "tt") / "cells.spice").write_text(SCHEMATIC)
    with pytest.raises(MeasurementError, match="different lnta_core views"):
        plots.collect(tmp_path)


def test_schematic_runs_say_so(tmp_path):
    write_runs(tmp_path, cells=SCHEMATIC)
    _, view = plots.collect(tmp_path)
    assert "schematic core" in plots.source_line(view)


def test_command_line_names_the_failure(tmp_path):
    environment = dict(os.environ, PYTHONPATH=str(ROOT / "python"))
    result = subprocess.run(
        [sys.executable, "-m", "receiver_measure.plots", str(tmp_path / "none"), str(LIMITS), str(tmp_path)],
        capture_output=True, text=True, env=environment,
    )
    assert result.returncode != 0
    assert result.stderr.startswith("plots failed:")
    assert not list(tmp_path.glob("*.png"))


def test_pictures_need_a_display_server(monkeypatch):
    monkeypatch.setattr(pictures.shutil, "which", lambda tool: None if tool == "xvfb-run" else "/usr/bin/" + tool)
    with pytest.raises(MeasurementError, match="xvfb-run is missing.*xvfb"):
        pictures.needed_tools()


def test_picture_that_is_no_png_fails(tmp_path):
    picture = tmp_path / "view.png"
    picture.write_text("xschem: can not do a png export if no X11 present")
    with pytest.raises(MeasurementError, match="not a PNG"):
        pictures.check_picture(picture, tmp_path / "view.log")


def test_missing_picture_fails(tmp_path):
    with pytest.raises(MeasurementError, match="wrote no"):
        pictures.check_picture(tmp_path / "view.png", tmp_path / "view.log")


def test_large_picture_fails(tmp_path):
    picture = tmp_path / "view.png"
    picture.write_bytes(pictures.PNG_SIGNATURE + bytes(pictures.MAX_BYTES))
    with pytest.raises(MeasurementError, match="more than"):
        pictures.check_picture(picture, tmp_path / "view.log")
