# ----------------------------------------------------------------------------------------------
# power.py  average power over whole clock periods
# ----------------------------------------------------------------------------------------------
"""Average of a power waveform over one or several time windows."""
from meas import MeasError
from meas.wavefile import integrate


def average_mw(t, p, windows):
    """Time-weighted mean of p (W) over the windows [(t0, t1), ...], in mW (sign kept).

    Trapezoid integration on the simulator's own, non-uniform, time steps.
    """
    windows = list(windows)
    if not windows:
        raise MeasError("no window to average power over")
    energy = sum(integrate(t, p, t0, t1) for t0, t1 in windows)
    length = sum(t1 - t0 for t0, t1 in windows)
    return 1e3 * energy / length
