"""meas.power: time-weighted mean power and current over windows, in mW and uA."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.power import average_mw, average_ua  # noqa: E402

T = 100e-9


def square(periods, duty, high, low):
    """A square power wave with 1 ps edges, sampled densely while high and sparsely while low."""
    t, p = [], []
    for k in range(periods):
        a = k * T
        on = np.linspace(a + 1e-12, a + duty * T, 50)
        t += [a] + list(on) + [a + duty * T + 1e-12, a + 0.6 * T]
        p += [low] + [high] * 50 + [low, low]
    t.append(periods * T)
    p.append(low)
    return np.array(t), np.array(p)


def test_square_wave_with_known_duty():
    t, p = square(10, 0.25, -5e-3, -1e-3)
    assert average_mw(t, p, [(0, 10 * T)]) == pytest.approx(-2.0, rel=1e-9)
    assert average_mw(t, p, [(2 * T, 5 * T)]) == pytest.approx(-2.0, rel=1e-9)
    assert np.mean(p) * 1e3 < -4                     # a plain mean of the samples is far off


def test_windows_are_time_weighted():
    t = np.array([0, 1e-6, 1e-6 + 1e-12, 4e-6])
    p = np.array([1e-3, 1e-3, 5e-3, 5e-3])
    # 1 us at 1 mW and 3 us at 5 mW: 4 mW, not the 3 mW mean of the two windows' means
    got = average_mw(t, p, [(0, 1e-6), (1e-6 + 1e-12, 4e-6)])
    assert got == pytest.approx(4.0, rel=1e-6)


def test_bad_windows():
    t, p = square(2, 0.5, 1e-3, 0)
    with pytest.raises(MeasError, match="no window"):
        average_mw(t, p, [])
    with pytest.raises(MeasError, match="outside"):
        average_mw(t, p, [(0, 3 * T)])
    with pytest.raises(MeasError, match="empty"):
        average_mw(t, p, [(T, T / 2)])


def test_current_in_microamps_with_its_sign():
    t, i = square(10, 0.25, -50e-6, 10e-6)
    assert average_ua(t, i, [(0, 10 * T)]) == pytest.approx(-5.0, rel=1e-9)
