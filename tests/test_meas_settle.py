"""meas.settle: settling time to 0.1% of a step in stretched phases."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.settle import sampler_fit, settle_steps, settle_time, stretched_phases  # noqa: E402

LN1000 = math.log(1000)


def exp_steps(steps, ts0=100e-9, phase=400e-9, gap=100e-9, dt=0.05e-9):
    """A waveform with steps (initial, final, tau), each starting at a phase's start."""
    t = np.arange(0, ts0 + len(steps) * (phase + gap), dt)
    v = np.full(t.size, steps[0][0])
    p2 = np.zeros(t.size)
    phases = []
    for k, (initial, final, tau) in enumerate(steps):
        ts = ts0 + k * (phase + gap)
        on = (t >= ts) & (t < ts + phase + gap)
        v[on] = final + (initial - final) * np.exp(-(t[on] - ts) / tau)
        p2[(t >= ts) & (t < ts + phase)] = 1.8
        phases.append((ts, ts + phase))
    return t, v, p2, phases


def test_exponential_settles_in_tau_ln1000():
    t, v, _, ((ts, te),) = exp_steps([(0.2, -0.4, 5e-9)])
    assert settle_time(t, v, ts, te) == pytest.approx(5e-9 * LN1000, abs=2e-12)


@pytest.mark.parametrize("order", [(5e-9, 9e-9), (9e-9, 5e-9)])
def test_worst_of_several_steps_in_both_orders(order):
    steps = [(0.0, 0.3, order[0] / LN1000), (0.3, -0.1, order[1] / LN1000)]
    t, v, _, phases = exp_steps(steps)
    times, worst = settle_steps(t, v, phases)
    assert np.allclose(times, order, rtol=0, atol=2e-12)
    assert worst == pytest.approx(9e-9, abs=2e-12)


def test_last_excursion_counts_not_the_first_entry():
    # from 2 ns: ramps to 1 by 12 ns, then a bump to 1.005 at 52 ns: out of the 1 mV band until
    # 52.8 ns, 50.8 ns after the phase starts
    t = np.array([0, 2, 12, 51, 52, 53, 402]) * 1e-9
    v = np.array([0, 0, 1, 1, 1.005, 1, 1])
    assert settle_time(t, v, 2e-9, 402e-9) == pytest.approx(50.8e-9, abs=1e-15)


def test_switch_off_kick_at_the_phase_end_is_not_the_final_value():
    # settled at 1.0 from 10 ns; in the last 2 ns the switch opening kicks it by 5 mV: the
    # final value is taken 5 ns before the end, so the settling time stays 10 ns
    t = np.array([0, 2, 12, 400, 402]) * 1e-9
    v = np.array([0, 0, 1, 1, 1.005])
    assert settle_time(t, v, 2e-9, 402e-9) == pytest.approx(10e-9 * 0.999, abs=1e-15)


def test_kick_before_the_phase_crosses_mid_rail_is_not_the_initial_value():
    # held at 0 until 9.8 ns; the switch starts to conduct before the phase signal's mid-rail
    # crossing at 10 ns (v = 0.1 there already); the step is 0 -> 1 all the same: the 1 mV band
    # is reached at 20 ns on the ramp, 10 ns after the phase starts (with v(ts) as the initial
    # value the band would be 0.9 mV wide)
    t = np.array([0, 9.8, 10, 20.0001, 400]) * 1e-9
    v = np.array([0, 0, 0.1, 1.0, 1.0])
    ts = 10e-9
    ramp = (1 - 1e-3 - 0.1) / 0.9 * (20.0001e-9 - ts)
    assert settle_time(t, v, ts, 400e-9) == pytest.approx(ramp, abs=1e-15)


def test_stretched_phases_found_and_short_or_open_ones_skipped():
    t = np.array([0, 10, 11, 40, 41, 100, 101, 400, 401, 500, 501, 900]) * 1e-9
    p2 = np.array([0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0, 1.8, 1.8])
    phases = stretched_phases(t, p2, 0.9, 200e-9)
    assert np.allclose(phases, [(100.5e-9, 400.5e-9)], rtol=0, atol=1e-15)


def test_phases_from_the_waveform_give_the_same_answer():
    t, v, p2, _ = exp_steps([(0.0, 0.5, 2e-9), (0.5, 0.0, 3e-9)])
    phases = stretched_phases(t, p2, 0.9, 200e-9)
    times, worst = settle_steps(t, v, phases)
    assert worst == pytest.approx(3e-9 * LN1000, abs=0.06e-9)   # edge half a sample late


def test_bad_input():
    t, v, _, ((ts, te),) = exp_steps([(0.2, -0.4, 5e-9)])
    with pytest.raises(MeasError, match="shorter"):
        settle_time(t, v, ts, ts + 250e-9)
    with pytest.raises(MeasError, match="no step"):
        settle_time(t, np.ones(t.size), ts, te)
    with pytest.raises(MeasError, match="tolerance"):
        settle_time(t, v, ts, te, tol=0)
    with pytest.raises(MeasError, match="no stretched phase"):
        settle_steps(t, v, [])


def test_sampler_fit_known_residual():
    ideal = np.array([0.3, -0.3, 0.2, -0.4])
    planted = np.array([1e-3, 1e-3, 0, 0])              # orthogonal to the ideal steps
    pct, gain = sampler_fit(0.99 * ideal + planted, ideal)
    assert gain == pytest.approx(0.99, abs=1e-12)
    assert pct == pytest.approx(100 * 1e-3 / (0.99 * 0.4), rel=1e-9)


def test_sampler_fit_gain_alone_leaves_nothing():
    ideal = np.array([0.3, -0.3, 0.2, -0.4])
    pct, gain = sampler_fit(0.5 * ideal, ideal)
    assert gain == pytest.approx(0.5) and pct == pytest.approx(0, abs=1e-12)


def test_sampler_fit_bad_input():
    with pytest.raises(MeasError, match="ideal sign"):
        sampler_fit([-0.3, 0.3], [0.3, -0.3])
    with pytest.raises(MeasError, match="fewer than 2"):
        sampler_fit([0.3], [0.3])
    with pytest.raises(MeasError, match="zero"):
        sampler_fit([0.3, 0.1], [0.3, 0.0])
    with pytest.raises(MeasError, match="against"):
        sampler_fit([0.3, 0.1, 0.2], [0.3, 0.1])
