# ----------------------------------------------------------------------------------------------
# clock.py  clock and power-down timing of a record
# ----------------------------------------------------------------------------------------------
"""Clock and power-down timing of a bench record: PD release, clock edges after it, periods."""
import numpy as np

from meas import MeasError
from meas.wavefile import crossings

# Clock period of each mode (LP pin): 14.08 MHz fast, 1.76 MHz low power.
PERIOD = {0: 1 / 14.08e6, 1: 1 / 1.76e6}
PERIOD_TOL = 0.02   # a measured clock period further than 2% from the mode's is the wrong mode


def pd_release(t, pd, level):
    """(time PD first falls, time PD rises again or inf)."""
    falls = crossings(t, pd, level, "fall")
    if falls.size == 0:
        raise MeasError("PD never falls: the block is never released from power-down")
    rises = crossings(t, pd, level, "rise")
    again = rises[rises > falls[0]]
    return float(falls[0]), float(again[0]) if again.size else np.inf


def edges_after(t, clk, level, edge, after, count=None, before=np.inf):
    """Clock edges ("rise"/"fall") later than `after`; with count, exactly the first count,
    which must all come before `before` (e.g. PD rising again)."""
    edges = crossings(t, clk, level, edge)
    edges = edges[edges > after]
    if count is None:
        return edges
    if edges.size < count:
        raise MeasError(f"{edges.size} {edge} clock edges after {after:.4g} s; need {count}")
    edges = edges[:count]
    if edges[-1] >= before:
        raise MeasError(f"PD rises again at {before:.4g} s, before the last clock edge used")
    return edges


def check_period(edges, lp):
    """Raise unless the mean period of the edges is the period of mode lp (None: no check)."""
    if lp is None:
        return
    if len(edges) < 2:
        raise MeasError("fewer than 2 clock edges: no period to check")
    period = (edges[-1] - edges[0]) / (len(edges) - 1)
    if abs(period / PERIOD[lp] - 1) > PERIOD_TOL:
        raise MeasError(f"clock period {period * 1e9:.4g} ns does not match LP={lp} "
                        f"({PERIOD[lp] * 1e9:.4g} ns)")


def cycle_window(rises, f_first, f_last):
    """From the last rising edge before falling edge f_first to the first one after f_last:
    whole clock periods around the cycles sampled at f_first..f_last."""
    before, after = rises[rises < f_first], rises[rises > f_last]
    if before.size == 0 or after.size == 0:
        raise MeasError(f"no whole clock period around [{f_first:.4g}, {f_last:.4g}] s: the record "
                        "must run one clock period beyond the last cycle used")
    return float(before[-1]), float(after[0])
