"""meas.bitdensity: +1/-1 bits, triangular-weighted density, error in % FS."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent / "cases"))
from make_cases import ideal_bits  # noqa: E402
from meas import MeasError  # noqa: E402
from meas.bitdensity import density, errors, to_pm1, triangle  # noqa: E402


def test_triangle_weights():
    assert np.array_equal(triangle(4), [1, 2, 2, 1])
    assert np.array_equal(triangle(5), [1, 2, 3, 2, 1])
    assert np.array_equal(triangle(1), [1])


def test_density_is_weighted():
    # weights 1 2 2 1: (1 - 2 - 2 + 1) / 6; a plain mean would give 0
    assert density([1, -1, -1, 1]) == pytest.approx(-1 / 3, abs=1e-15)
    assert density([-1, 1, 1, -1]) == pytest.approx(1 / 3, abs=1e-15)
    assert density([1] * 7) == 1.0


@pytest.mark.parametrize("u", [0.5, -0.5, 0.3137])
def test_ideal_second_order_modulator(u):
    bits = ideal_bits([u] * 350)[50:]               # 300 cycles after 50 of settling
    d = density(bits)
    assert abs(d - u) < 1e-3                         # right sign and size: not 0/1 bits, not 2u


def test_to_pm1_from_logic_bits():
    assert np.array_equal(to_pm1([0, 1, 1, 0]), [-1, 1, 1, -1])


@pytest.mark.parametrize("bits", [[0, 1, 0.5], [0, 2, 1], [-1, 1], [0, float("nan")], []])
def test_to_pm1_rejects_a_bit_that_is_neither_0_nor_1(bits):
    with pytest.raises(MeasError):
        to_pm1(bits)


def test_to_pm1_thresholds_voltages_at_half_vdd():
    assert np.array_equal(to_pm1([0.02, 1.79, 0.4, 1.3], vdd=1.8), [-1, 1, -1, 1])


@pytest.mark.parametrize("volts", [0.9, 0.6, 1.2, 2.2, -0.3])
def test_to_pm1_rejects_a_voltage_that_is_no_logic_level(volts):
    with pytest.raises(MeasError, match="not a logic level"):
        to_pm1([0.0, volts, 1.8], vdd=1.8)


def test_density_rejects_unmapped_bits():
    with pytest.raises(MeasError):
        density([0, 1, 1])
    with pytest.raises(MeasError):
        density([])


def test_errors_signed_and_worst_in_both_orders():
    e = errors(0.503, -0.499)
    assert e["err_pos_pct"] == pytest.approx(0.3)
    assert e["err_neg_pct"] == pytest.approx(0.1)
    assert e["err_pct"] == pytest.approx(0.3)
    e = errors(0.499, -0.503)
    assert e["err_pos_pct"] == pytest.approx(-0.1)
    assert e["err_neg_pct"] == pytest.approx(-0.3)
    assert e["err_pct"] == pytest.approx(0.3)


def test_levels_and_tri_density():
    from meas.bitdensity import levels
    y = levels([1, -1, 1, -1], [0, 1, 1, 0])
    assert list(y) == [1, 0, 0, -1]
    # triangle weights 1 2 1: (1 + 0 + 1) / 4, against 1 with ZERO ignored
    assert density(levels([1, 1, 1], [0, 1, 0]), tri=True) == pytest.approx(0.5)
    with pytest.raises(MeasError):
        density([0, 1, -1])                # zero is not a one-bit level
    with pytest.raises(MeasError):
        density([2, 1, -1], tri=True)


def test_levels_reject_bad_flags():
    from meas.bitdensity import levels
    with pytest.raises(MeasError, match="against"):
        levels([1, -1], [0])
    with pytest.raises(MeasError, match="0 or 1"):
        levels([1, -1], [0, 0.5])
