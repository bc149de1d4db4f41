"""meas.wake: per-clock means after PD release, wake time to within a band of final."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.wake import final_spread, period_means, settle_abs, wake_time  # noqa: E402

T = 100e-9            # clock period
T_PD = 70e-9          # PD falls 30 ns before the first rising edge at 100 ns
EDGES = np.arange(1, 41) * T
t = np.arange(0, 4.0e-6 + 1e-12, 0.1e-9)
x = np.maximum(t - T, 0)


def current(amp, tau):
    """Tail current rising with tau from the first edge: period k's mean is off its final by
    (tau/T) exp(-kT/tau) (1 - exp(-T/tau))."""
    return amp * (1 - np.exp(-x / tau))


def test_period_means_of_a_ramp():
    starts, means = period_means(t, t, EDGES[:3])
    assert np.allclose(starts, [100e-9, 200e-9])
    assert np.allclose(means, [150e-9, 250e-9], rtol=1e-9)


def test_wake_of_a_known_exponential():
    # tau = T: 0.632 exp(-k) is 3.1% at k = 3 and 1.2% at k = 4: in band from edge 4 (500 ns),
    # awake at the end of that period (600 ns)
    wake, (final,) = wake_time(t, [current(-30e-6, 100e-9)], T_PD, EDGES)
    assert wake == pytest.approx(5 * T + 30e-9, abs=1e-15)
    assert final == pytest.approx(-30e-6, rel=1e-9)


@pytest.mark.parametrize("swap", [False, True])
def test_worst_current_in_both_orders(swap):
    # tau = 2T: 0.787 exp(-k/2) is 2.4% at k = 7 and 1.4% at k = 8: 930 ns, worse than 530 ns
    fast, slow = current(30e-6, 100e-9), current(10e-6, 200e-9)
    signals = [slow, fast] if swap else [fast, slow]
    wake, finals = wake_time(t, signals, T_PD, EDGES)
    assert wake == pytest.approx(9 * T + 30e-9, abs=1e-15)
    assert finals == pytest.approx([10e-6, 30e-6] if swap else [30e-6, 10e-6], rel=1e-6)


def test_common_mode_in_an_absolute_band():
    # 0.2 V * 0.632 exp(-k) is 17 mV at k = 2 and 6 mV at k = 3: settled from edge 3 (400 ns)
    cm = 0.9 + 0.2 * np.exp(-x / 100e-9)
    low = 0.9 - 0.5 * np.exp(-x / 50e-9)    # 0.5 * 0.865 exp(-2k): 8 mV at k = 2: 300 ns
    for signals in ([cm, low], [low, cm]):
        settle, finals = settle_abs(t, signals, T_PD, EDGES, 10e-3)
        assert settle == pytest.approx(4 * T + 30e-9, abs=1e-15)
        assert finals == pytest.approx([0.9, 0.9], abs=1e-9)


def test_full_current_from_the_start_took_no_step():
    with pytest.raises(MeasError, match="no step"):
        wake_time(t, [np.full(t.size, 5e-6)], T_PD, EDGES)


def test_stuck_tail_never_woke():
    # 2 nA after release: in band at once, but no tail current
    with pytest.raises(MeasError, match="never woke"):
        wake_time(t, [current(2e-9, 1e-7)], T_PD, EDGES)


@pytest.mark.parametrize("drift", [0.04, -0.04])
def test_drifting_final(drift):
    # 4 % over the last 10 periods (1 us): every period within 2 % of their mean, yet moving
    y = current(10e-6, 1e-7) * (1 + drift * np.clip((t - 3.0e-6) / 1.0e-6, 0, 1))
    with pytest.raises(MeasError, match="drifts"):
        wake_time(t, [y], T_PD, EDGES)


def test_tail_in_band_at_its_first_period():
    # a tail that is off at PD's fall and full within the first period wakes at its end
    y = np.where(t > T + 1e-9, 5e-6, 0.0)
    wake, _ = wake_time(t, [y], T_PD, EDGES)
    assert wake == pytest.approx(T + 30e-9, abs=1e-15)


def test_too_few_periods():
    with pytest.raises(MeasError, match="need more than 10"):
        wake_time(t, [current(1e-6, 1e-7)], T_PD, EDGES[:11])
    with pytest.raises(MeasError, match="no whole period"):
        wake_time(t, [current(1e-6, 1e-7)], T_PD, EDGES[:1])


def test_still_moving_at_the_end():
    ramp = 1e-6 * t / t[-1]
    with pytest.raises(MeasError, match="still moving"):
        wake_time(t, [ramp], T_PD, EDGES)


def test_zero_final_current_and_bad_edges():
    with pytest.raises(MeasError, match="zero"):
        wake_time(t, [np.zeros(t.size)], T_PD, EDGES)
    with pytest.raises(MeasError, match="not after"):
        wake_time(t, [current(1e-6, 1e-7)], 150e-9, EDGES)
    with pytest.raises(MeasError, match="no signal"):
        wake_time(t, [], T_PD, EDGES)
    with pytest.raises(MeasError, match="band"):
        settle_abs(t, [current(1e-6, 1e-7)], T_PD, EDGES, 0)


@pytest.mark.parametrize("swap", [False, True])
def test_final_spread_widest_in_both_orders(swap):
    # square waves of period 2T: period means alternate +-a; spreads 2 mV and 6 mV
    sq = np.where(((t // T) % 2) == 0, 1.0, -1.0)
    small, wide = 0.9 + 1e-3 * sq, 0.9 + 3e-3 * sq
    signals = [wide, small] if swap else [small, wide]
    assert final_spread(t, signals, EDGES) == pytest.approx(6e-3, rel=2e-3)
