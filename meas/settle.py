# ----------------------------------------------------------------------------------------------
# settle.py  settling time and sampled charge of steps
# ----------------------------------------------------------------------------------------------
"""Settling time of steps taken in stretched clock phases.

For a phase from ts to te: initial = v(ts - lead), the value held before the phase, and final =
v(te - guard); the settling time is the last time in [ts, te - guard] at which
|v - final| > tol |final - initial|, less ts. A switch starts to conduct, and to let go, before its
phase signal crosses mid-rail: an initial value taken LEAD before the phase keeps its first kick
out, and a final value taken GUARD before its end keeps the switch-off out. Between samples v is linear, so that time is interpolated where
|v - final| leaves the band for the last time.
"""
import numpy as np

from meas import MeasError
from meas.wavefile import crossings, sample

TOL = 1e-3           # 0.1% of the step
MIN_PHASE = 300e-9   # a phase shorter than this leaves no settled final value
GUARD = 5e-9         # the final value is taken this long before the phase ends
LEAD = 1e-9          # the initial value is taken this long before the phase starts


def settle_time(t, v, ts, te, tol=TOL, min_phase=MIN_PHASE, guard=GUARD, lead=LEAD):
    """Settling time (s) of the step that starts at ts: from v(ts - lead) to v(te - guard)."""
    if not 0 < tol < 1:
        raise MeasError(f"tolerance must lie in (0, 1), not {tol}")
    if te - ts < min_phase:
        raise MeasError(f"phase [{ts:.4g}, {te:.4g}] s is shorter than {min_phase:.3g} s: "
                        "its end is no final value")
    te = te - guard
    (initial,) = sample(t, v, [ts - lead])
    (final,) = sample(t, v, [te])
    band = tol * abs(final - initial)
    if band == 0:
        raise MeasError(f"no step in the phase starting at {ts:.4g} s")
    inside = (t > ts) & (t < te)
    tw = np.concatenate(([ts], t[inside], [te]))
    vw = np.concatenate((sample(t, v, [ts]), v[inside], [final]))
    ew = np.abs(vw - final) - band
    out = np.flatnonzero(ew > 0)
    if not out.size:                    # already inside the band when the phase starts
        return 0.0
    last = out[-1]                      # ew[-1] = -band < 0, so last + 1 exists
    frac = ew[last] / (ew[last] - ew[last + 1])
    return float(tw[last] + frac * (tw[last + 1] - tw[last]) - ts)


def stretched_phases(t, phase, level, min_len):
    """[(start, end), ...] of the intervals where phase > level for longer than min_len.

    A phase already high at the start of the record or still high at its end is not complete
    and is skipped.
    """
    rises = crossings(t, phase, level, "rise")
    falls = crossings(t, phase, level, "fall")
    out = []
    for r in rises:
        later = falls[falls > r]
        if later.size and later[0] - r > min_len:
            out.append((float(r), float(later[0])))
    return out


def settle_steps(t, v, phases, tol=TOL, min_phase=MIN_PHASE, guard=GUARD):
    """Settling time of each phase, and the worst (largest) of them."""
    if not phases:
        raise MeasError("no stretched phase to measure settling in")
    times = [settle_time(t, v, ts, te, tol, min_phase, guard) for ts, te in phases]
    return times, max(times)


def sampler_fit(deltas, ideals):
    """(residual in % of the largest step, fitted gain) of integrator steps against their ideal.

    One gain common to all steps is fitted by least squares (finite OTA gain scales every step
    alike); what remains, at its worst, is the error of the sampled charge.
    """
    d = np.asarray(deltas, float)
    i = np.asarray(ideals, float)
    if d.ndim != 1 or d.shape != i.shape:
        raise MeasError(f"{d.size} steps against {i.size} ideal values")
    if d.size < 2:
        raise MeasError("fewer than 2 steps: a common gain leaves no residual")
    if np.any(i == 0):
        raise MeasError("an ideal step is zero: it says nothing of the sampled charge")
    gain = float(np.sum(d * i) / np.sum(i * i))
    if gain <= 0:
        raise MeasError(f"fitted gain {gain:.4g}: the steps run against their ideal sign")
    return float(100 * np.max(np.abs(d - gain * i)) / np.max(np.abs(d))), gain
