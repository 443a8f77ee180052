import sys

from .benches import run
from .waveform import MeasurementError

if len(sys.argv) not in (2, 3):
    sys.exit("usage: python3 -m receiver_measure BENCH [RUN_FOLDER]")
try:
    run(*sys.argv[1:])
except MeasurementError as error:
    sys.exit(f"measurement failed: {error}")
