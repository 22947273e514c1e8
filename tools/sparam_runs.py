# ==============================================================================
# sparam_runs.py  Sparam bench at typical in every band, and its files
# ==============================================================================

import pathlib
import subprocess
import sys

import numpy

BANDS = ["2.3", "2.5", "3.5", "5.8"]


def run(place):
    """signoff sim of the sparam bench at typical in the four bands, in the project at place."""
    subprocess.run(["signoff", "sim", "signoff/alolna4.toml", "sparam", "--corner", "typical",
                    "--at", "band_ghz=" + ",".join(BANDS)], cwd=place, check=True)


def table(place, band, name, columns):
    """The wrdata file name of one band's run, as rows of the given column count."""
    path = pathlib.Path(place, "build/signoff/alolna4.sim.sparam/spec/sparam", f"typical_band_ghz_{band}", name)
    if not path.is_file():
        sys.exit(f"error: {path} is missing")
    data = numpy.loadtxt(path, ndmin=2)
    if data.shape[1] != columns:
        sys.exit(f"error: {path} has {data.shape[1]} columns, not {columns}")
    return data
