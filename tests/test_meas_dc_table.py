"""meas.dc_table: the DC transfer table from a dcsweep log."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.dc_table import LEVELS, parse  # noqa: E402


def log(levels, err=lambda x: 0.01 * x):
    return "\n".join(f"dcsweep tt lp=0.0 level={x}: level={x}, density={x + err(x) / 100}, "
                     f"dc_err_pct={err(x)}" for x in levels) + "\nrow other, met\n"


def test_every_level_in_order_of_level():
    table = parse(log(reversed(LEVELS)))
    assert sorted(table) == sorted(LEVELS)
    assert table[-0.75] == pytest.approx((-0.750075, -0.0075), rel=1e-6)
    assert table[0.5][1] == pytest.approx(0.005)


def test_missing_or_repeated_level():
    with pytest.raises(MeasError, match="missing"):
        parse(log(LEVELS[:-1]))
    with pytest.raises(MeasError, match="twice"):
        parse(log(LEVELS + (0.25,)))


def test_garbled_line():
    with pytest.raises(MeasError, match="unreadable"):
        parse(log(LEVELS).replace("density=", "density:", 1))
