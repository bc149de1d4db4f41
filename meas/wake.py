# ----------------------------------------------------------------------------------------------
# wake.py  wake-up time from per-clock means
# ----------------------------------------------------------------------------------------------
"""Wake-up from power-down, judged on per-clock averages.

After PD falls, each clock period between consecutive rising CLK edges gets its mean value
(trapezoid integral over the period / its length); final = mean of the last 10 period means. A
signal is awake at the END of the first period after which every period mean stays within a band
of its final value: 2% of final for a current, an absolute band (e.g. 10 mV) for a voltage.
A current must also wake at all: at PD's fall it must lie below a tenth of its final, and its final
above 1 uA. A final whose last five periods drift from the five before by more than half the band
is no final value.
"""
import numpy as np

from meas import MeasError
from meas.wavefile import integrate

FINAL_PERIODS = 10
STEP_SHARE = 0.1     # a current at PD's fall at or above this share of final took no step
FLOOR = 1e-6         # a final current at or below 1 uA is a tail that never woke


def period_means(t, y, edges):
    """(starts, means): the mean of y over each period [edges[k], edges[k+1]]."""
    edges = np.asarray(edges, float)
    if edges.size < 2:
        raise MeasError(f"{edges.size} clock edge(s): no whole period to average over")
    means = [integrate(t, y, a, b) / (b - a) for a, b in zip(edges[:-1], edges[1:])]
    return edges[:-1], np.array(means)


def settled_from(means, band):
    """(index of the first period after which every mean is within band of final, final).

    band(final) gives the half-width of the band. Raises when there are no more periods than
    the final average uses, or when the signal is still moving inside that final stretch.
    """
    n = len(means)
    if n <= FINAL_PERIODS:
        raise MeasError(f"{n} clock periods after PD falls; need more than {FINAL_PERIODS}")
    final = float(np.mean(means[-FINAL_PERIODS:]))
    width = band(final)
    out = np.flatnonzero(np.abs(np.asarray(means) - final) > width)
    k = int(out[-1]) + 1 if out.size else 0
    if k > n - FINAL_PERIODS:
        raise MeasError("still moving in the last 10 clock periods: the record is too short "
                        "to give a final value")
    half = FINAL_PERIODS // 2
    drift = abs(np.mean(means[-half:]) - np.mean(means[-FINAL_PERIODS:-half]))
    if drift > width / 2:
        raise MeasError(f"the final value drifts by {drift:.3g} between the last two halves of "
                        f"its 10 periods, more than half the band ({width:.3g})")
    return k, final


def _relative(rel):
    def band(final):
        if final == 0:
            raise MeasError("final value is zero: a relative band has no width")
        return rel * abs(final)
    return band


def wake_time(t, signals, t_pd, edges, rel=0.02):
    """(worst wake time in s, [final of each signal]) for currents within rel of final."""
    worst, finals = _worst(t, signals, t_pd, edges, _relative(rel))
    for n, (y, final) in enumerate(zip(signals, finals)):
        if abs(final) <= FLOOR:
            raise MeasError(f"signal {n}: final {final:.3g} A is not above {FLOOR:.3g} A: "
                            "it never woke")
        (before,) = np.interp([t_pd], t, y)
        if abs(before) >= STEP_SHARE * abs(final):
            raise MeasError(f"signal {n}: {before:.3g} A at PD's fall against a final of "
                            f"{final:.3g} A: no step to wake from")
    return worst, finals


def settle_abs(t, signals, t_pd, edges, tol):
    """(worst settle time in s, [final of each signal]) for voltages within +-tol of final."""
    if not tol > 0:
        raise MeasError(f"band must be positive, not {tol}")
    return _worst(t, signals, t_pd, edges, lambda final: tol)


def _worst(t, signals, t_pd, edges, band):
    if not signals:
        raise MeasError("no signal to judge")
    edges = np.asarray(edges, float)
    if np.any(edges <= t_pd):
        raise MeasError("a clock edge given is not after the PD falling edge")
    worst, finals = 0.0, []
    for y in signals:
        starts, means = period_means(t, y, edges)
        k, final = settled_from(means, band)
        worst = max(worst, edges[k + 1] - t_pd)
        finals.append(final)
    return worst, finals


def final_spread(t, signals, edges):
    """The widest spread (max - min) of any signal's last 10 period means."""
    if not signals:
        raise MeasError("no signal to judge")
    spreads = []
    for y in signals:
        _, means = period_means(t, y, edges)
        if len(means) < FINAL_PERIODS:
            raise MeasError(f"{len(means)} clock periods; need {FINAL_PERIODS}")
        spreads.append(float(np.ptp(means[-FINAL_PERIODS:])))
    return max(spreads)
