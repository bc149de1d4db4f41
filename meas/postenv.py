# ----------------------------------------------------------------------------------------------
# postenv.py  signoff environment glue for post scripts
# ----------------------------------------------------------------------------------------------
"""Glue for the post scripts: the signoff environment, printing figures, clean failure.

signoff runs a post script in the project root with SIGNOFF_DIR (the run's folder), SIGNOFF_VDD
and, where the bench's row sets it, SIGNOFF_LP. A figure is printed as `name = number`; any
MeasError ends the script with a message on stderr and exit status 1.
"""
import math
import os
import sys
from pathlib import Path

from meas import MeasError


def data_file(name):
    """Path of the bench's output file `name` in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasError("SIGNOFF_DIR is not set")
    if not Path(folder).is_dir():
        raise MeasError(f"SIGNOFF_DIR {folder!r} is not a folder")
    return Path(folder) / name


def vdd():
    """The run's supply in V, from SIGNOFF_VDD."""
    text = os.environ.get("SIGNOFF_VDD")
    if text is None:
        raise MeasError("SIGNOFF_VDD is not set")
    try:
        value = float(text)
    except ValueError:
        raise MeasError(f"SIGNOFF_VDD={text!r} is not a number") from None
    if not (math.isfinite(value) and value > 0):
        raise MeasError(f"SIGNOFF_VDD={text!r} is not a positive supply")
    return value


def _switch(name, unset, meaning):
    """0 or 1 from the variable `name`; `unset` when it is not set; anything else an error."""
    text = os.environ.get(name)
    if text is None:
        return unset
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in (0.0, 1.0):
        raise MeasError(f"{name}={text!r}: no such mode ({meaning})")
    return int(value)


def lp():
    """The mode from SIGNOFF_LP: 0 (fast) or 1 (low power); None when the row sets no mode."""
    return _switch("SIGNOFF_LP", None, "0 fast, 1 low power")


def tri():
    """The quantizer mode from SIGNOFF_TRI: 0 (one bit, also when unset) or 1 (three levels)."""
    return _switch("SIGNOFF_TRI", 0, "0 one bit, 1 three levels")


def emit(figures):
    """Print {name: value} as `name = value` lines; a NaN or infinite figure is an error, found
    before anything is printed."""
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def run(main):
    """Run main(); a MeasError becomes `SCRIPT: error: ...` on stderr and exit status 1."""
    try:
        main()
    except MeasError as err:
        print(f"{Path(sys.argv[0]).stem}: error: {err}", file=sys.stderr)
        sys.exit(1)
