# ----------------------------------------------------------------------------------------------
# power.py  average power and current over clock periods
# ----------------------------------------------------------------------------------------------
"""Average of a power or current waveform over one or several time windows."""
from meas import MeasError
from meas.wavefile import integrate


def average(t, y, windows):
    """Time-weighted mean of y over the windows [(t0, t1), ...] (sign kept).

    Trapezoid integration on the simulator's own, non-uniform, time steps.
    """
    windows = list(windows)
    if not windows:
        raise MeasError("no window to average over")
    total = sum(integrate(t, y, t0, t1) for t0, t1 in windows)
    length = sum(t1 - t0 for t0, t1 in windows)
    return total / length


def average_mw(t, p, windows):
    """Time-weighted mean of p (W) over the windows, in mW (sign kept)."""
    return 1e3 * average(t, p, windows)


def average_ua(t, i, windows):
    """Time-weighted mean of i (A) over the windows, in uA (sign kept)."""
    return 1e6 * average(t, i, windows)
