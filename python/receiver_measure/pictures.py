"""Generated pictures of the xschem views: make pictures exports them with xschem on a virtual display."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

from .waveform import MeasurementError

ROOT = Path(__file__).resolve().parents[2]
RCFILE = ROOT / "xschem" / "xschemrc"
HOME = ROOT / "build" / "xschem_home" / "pictures"

# source view, picture under doc/, window size
VIEWS = (
    ("lnta_core.sym", "lnta_core_symbol.png", "900x600"),
    ("lnta_core.sch", "lnta_core_schematic.png", "1500x750"),
    ("lnta_unit.sch", "lnta_unit_schematic.png", "900x600"),
)
MAX_BYTES = 200_000
PNG_SIGNATURE = b"\x89PNG\r\n\x1a\n"
SCREEN = "-screen 0 2400x1400x24"


def needed_tools():
    for tool, package in (("xvfb-run", "the Debian package xvfb"), ("Xvfb", "the Debian package xvfb"), ("xschem", "xschem")):
        if shutil.which(tool) is None:
            raise MeasurementError(f"{tool} is missing: make pictures needs {package}")


def export(source, picture, geometry):
    if not source.is_file():
        raise MeasurementError(f"{source} is missing")
    picture.unlink(missing_ok=True)
    (HOME / ".xschem").mkdir(parents=True, exist_ok=True)
    settings = f"set undo_type memory; set dark_colorscheme 0; set initial_geometry {geometry}"
    command = ["xvfb-run", "-a", "-s", SCREEN, "xschem", "--rcfile", str(RCFILE), "--tcl", settings,
               "--png", "--plotfile", str(picture), "-q", str(source)]
    log = HOME / f"{picture.stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL,
                                env={**os.environ, "HOME": str(HOME)}, timeout=120)
    if result.returncode != 0:
        raise MeasurementError(f"xschem exited with {result.returncode} on {source.name} (see {log})")
    check_picture(picture, log)


def check_picture(picture, log):
    if not picture.is_file():
        raise MeasurementError(f"xschem wrote no {picture} (see {log})")
    data = picture.read_bytes()
    if not data.startswith(PNG_SIGNATURE):
        raise MeasurementError(f"{picture} is not a PNG file")
    if len(data) > MAX_BYTES:
        raise MeasurementError(f"{picture} has {len(data)} bytes, more than {MAX_BYTES}: make its window smaller")


def main(doc):
    needed_tools()
    for source, picture, geometry in VIEWS:
        export(ROOT / "xschem" / source, Path(doc).resolve() / picture, geometry)
        print(f"{picture}: {(Path(doc) / picture).stat().st_size} bytes from xschem/{source}")


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: python3 -m receiver_measure.pictures DOC_FOLDER")
    try:
        main(sys.argv[1])
    except (MeasurementError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"pictures failed: {error}")
