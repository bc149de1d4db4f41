# ----------------------------------------------------------------------------------------------
# post_settle.py  post script of the int1 settling bench
# ----------------------------------------------------------------------------------------------
"""int1_settle: settling and sampled charge of the first integrator, from settle.txt.

Columns: time v(p2) v(rst) outd u vref v(bit) v(zero) v(tri). Each p2 phase high for longer than
200 ns after RST falls is a step: settle_ns_k is its time to stay within 0.1% of the step, from
the start of the phase, and settle_ns the worst of the one-bit pattern's PHASES. From one settled
final to the next the integrator moves by dx = -a1 (u - v), v = +vref when BIT is high;
sampler_pct is the worst residual of those moves after one common gain (sampler_gain) is fitted
out, in % of the largest move; step_err_mv_k is each move's error before the fit.
With tri = 1 (v(tri) high) the bench appends TRI_PHASES phases, most in the zero state (v(zero)
high: dx = -a1 u, no reference term). They are numbered on (settle_ns_9, step_err_mv_9, ...);
settle_tri_ns is the worst of them, and sampler_tri_pct the worst of their moves against
sampler_gain times the ideal, in % of the largest one-bit move: the gain that the one-bit moves
fit is the integrator's own, so an error of the zero state can't hide in it.
Run from the project root: python3 meas/post_settle.py (or python3 -m meas.post_settle).
"""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from meas import MeasError, postenv, settle, wavefile

STRETCHED = 200e-9
A1 = 0.25
PHASES = 8          # stretched phases after RST falls in the bench
LEAD = 1e-9         # u, vref, BIT and ZERO are read this long before the phase
# (u in V, BIT) of every step of the bench's pattern, which each record must hold
PATTERN = {(0.8, 0), (0.0, 1), (0.4, 0), (-0.4, 1), (-0.15, 1), (0.15, 0)}
# (u in V, level y) of the phases appended with tri = 1, in order: D E F in the zero state, G
# one-bit, A zero, B one-bit
TRI_PATTERN = [(-0.4, 0), (-0.15, 0), (0.15, 0), (0.0, 1), (0.8, 0), (0.0, 1)]
TRI_PHASES = len(TRI_PATTERN)


def main():
    vdd = postenv.vdd()
    w = wavefile.read(postenv.data_file("settle.txt"),
                      ["time", "v(p2)", "v(rst)", "outd", "u", "vref", "v(bit)", "v(zero)",
                       "v(tri)"])
    t = w["time"]
    tri = w["v(tri)"][-1] > vdd / 2
    released = wavefile.crossings(t, w["v(rst)"], vdd / 2, "fall")
    if not released.size:
        raise MeasError("RST never falls: the integrator is never released")
    phases = [p for p in settle.stretched_phases(t, w["v(p2)"], vdd / 2, STRETCHED)
              if p[0] > released[-1]]
    if not phases:
        raise MeasError(f"no p2 phase longer than {STRETCHED * 1e9:g} ns after RST falls")
    want = PHASES + TRI_PHASES * tri
    if len(phases) != want:
        raise MeasError(f"{len(phases)} stretched p2 phases after RST falls; the bench makes "
                        f"{want}" + (" with tri = 1" if tri else ""))
    steps, _ = settle.settle_steps(t, w["outd"], phases)

    starts = np.array([ts for ts, _ in phases]) - LEAD
    finals = wavefile.sample(t, w["outd"], [te - settle.GUARD for _, te in phases])
    u = wavefile.sample(t, w["u"], starts)
    vref = wavefile.sample(t, w["vref"], starts)
    bit = wavefile.sample(t, w["v(bit)"], starts) > vdd / 2
    zero = wavefile.sample(t, w["v(zero)"], starts) > vdd / 2
    if np.any(zero[:PHASES]):
        raise MeasError("ZERO is high in a one-bit phase")
    level = np.where(zero, 0.0, np.where(bit, 1.0, -1.0))
    ideal = -A1 * (u - level * vref)
    seen = {(round(float(x), 2) + 0.0, int(b)) for x, b in zip(u[1:PHASES], bit[1:PHASES])}
    if not PATTERN <= seen:
        raise MeasError(f"steps {sorted(PATTERN - seen)} (u, BIT) of the pattern are missing")
    moves = np.diff(finals)
    one = PHASES - 1                     # one-bit moves
    residual, gain = settle.sampler_fit(moves[:one], ideal[1:PHASES])

    figures = {"settle_ns": max(steps[:PHASES]) * 1e9}
    figures.update({f"settle_ns_{k}": s * 1e9 for k, s in enumerate(steps, 1)})
    figures.update(sampler_pct=residual, sampler_gain=gain)
    figures.update({f"step_err_mv_{k}": 1e3 * e
                    for k, e in enumerate(moves - ideal[1:], 2)})
    if tri:
        got = [(round(float(x), 2) + 0.0, int(y)) for x, y in zip(u[PHASES:], level[PHASES:])]
        if got != TRI_PATTERN:
            raise MeasError(f"phases after the one-bit pattern read (u, y) {got}, the bench "
                            f"makes {TRI_PATTERN}")
        err = moves[one:] - gain * ideal[PHASES:]
        figures.update(settle_tri_ns=max(steps[PHASES:]) * 1e9,
                       sampler_tri_pct=float(100 * np.max(np.abs(err))
                                             / np.max(np.abs(moves[:one]))))
    postenv.emit(figures)


if __name__ == "__main__":
    postenv.run(main)
