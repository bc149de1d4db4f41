"""meas.settle: settling time to 0.1% of a step in stretched phases."""
import math
import os
import subprocess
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


# ---- post_settle in TRI = 1, on make_cases.settle_text(tri=True)
ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import make_cases as mc  # noqa: E402


def post(folder, text):
    """post_settle on `text` as settle.txt in folder: (rc, {figure: value}, stderr)."""
    (folder / "settle.txt").write_text(text)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.8", SIGNOFF_LP="0", SIGNOFF_CORNER="tt")
    done = subprocess.run([sys.executable, "meas/post_settle.py"], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60)
    figures = dict((n, float(v)) for n, v in (line.split(" = ") for line in done.stdout.splitlines()))
    return done.returncode, figures, done.stderr


def post_fails(folder, text, words):
    rc, f, err = post(folder, text)
    assert rc != 0 and f == {}
    assert "post_settle: error:" in err and words in err, err


def tri_case():
    return mc.settle_text(tri=True)


def set_column(text, col, value, rows=None):
    """text with column col set to value, in data rows whose time lies in rows (lo, hi)."""
    lines = text.splitlines()
    out = [lines[0]]
    for line in lines[1:]:
        w = line.split()
        if rows is None or rows[0] <= float(w[0]) < rows[1]:
            w[col] = value
        out.append(" ".join(w))
    return "\n".join(out) + "\n"


@pytest.mark.parametrize("taus", [mc.TRI_TAUS, mc.TRI_TAUS[::-1]])
def test_tri_known_answers(tmp_path, taus):
    rc, f, err = post(tmp_path, mc.settle_text(tri=True, tri_taus=taus))
    assert rc == 0, err
    one = [s * 1e9 for s in mc.settle_expected()]
    tri = [tau * LN1000 * 1e9 for tau in taus]
    for k, s in enumerate(one + tri, 1):
        assert f[f"settle_ns_{k}"] == pytest.approx(s, abs=0.05)
    # the one-bit figures as in the one-bit record; the slower TRI steps stay out of settle_ns
    assert f["settle_ns"] == pytest.approx(max(one), abs=0.05)
    assert f["settle_tri_ns"] == pytest.approx(5e-9 * LN1000 * 1e9, abs=0.05)
    assert f["sampler_gain"] == pytest.approx(mc.SETTLE_GAIN, abs=1e-6)
    assert f["sampler_pct"] == pytest.approx(mc.sampler_expected(), rel=1e-3)
    # zero state A: ideal -a1 u = -0.2 V (no reference term), 0.998 of it plus 0.3 mV
    assert f["sampler_tri_pct"] == pytest.approx(mc.sampler_tri_expected(), rel=1e-3)
    assert 0.07 < f["sampler_tri_pct"] < 0.08
    assert f["step_err_mv_13"] == pytest.approx(0.002 * 200 + 0.3, abs=1e-3)
    # zero state D: ideal +0.1 V, short by 0.2 %
    assert f["step_err_mv_9"] == pytest.approx(-0.002 * 100, abs=1e-3)


def test_one_bit_record_prints_no_tri_figures(tmp_path):
    rc, f, err = post(tmp_path, mc.settle_text())
    assert rc == 0, err
    assert "settle_tri_ns" not in f and "sampler_tri_pct" not in f and "settle_ns_9" not in f


def test_tri_bad_input(tmp_path):
    tri = tri_case()
    words = tri.splitlines()[0].split()
    drop = lambda text, col: "\n".join(" ".join(w for i, w in enumerate(line.split()) if i != col)
                                       for line in text.splitlines()) + "\n"
    post_fails(tmp_path, drop(tri, words.index("v(zero)")), "missing column")
    post_fails(tmp_path, drop(tri, words.index("v(tri)")), "missing column")
    lines = tri.splitlines()
    post_fails(tmp_path, "\n".join(lines[:40] + [lines[40].replace("e", "x", 1)] + lines[41:]) + "\n",
               "not a number")
    # TRI low: fourteen phases where the one-bit bench makes eight
    post_fails(tmp_path, set_column(tri, 8, "0"), "the bench makes 8")
    # the record cut inside the appended phases
    cut_at = 520e-9 + 3 * mc.T_FAST + 12 * (mc.STRETCH + 11e-9) - 5e-9
    short = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < cut_at]
    post_fails(tmp_path, "\n".join(short) + "\n", "the bench makes 14 with tri = 1")
    # ZERO never high: the appended phases read one-bit
    post_fails(tmp_path, set_column(tri, 7, "0"), "phases after the one-bit pattern")
    # ZERO high through a one-bit phase of the pattern
    first = 520e-9 + 3 * mc.T_FAST
    post_fails(tmp_path, set_column(tri, 7, "1.8", (first, first + 2 * (mc.STRETCH + 11e-9))),
               "ZERO is high in a one-bit phase")
