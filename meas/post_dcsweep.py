# ----------------------------------------------------------------------------------------------
# post_dcsweep.py  post script of the DC sweep bench
# ----------------------------------------------------------------------------------------------
"""dcsweep: bit-density estimate at one DC level against ideal, from dcsweep.txt.

Columns: time v(clk) v(pd) v(bit) v(lvl) v(zero). BIT and ZERO are sampled at each falling CLK
edge after PD falls; the triangular-weighted density of y = ZERO ? 0 : +-1 over cycles 50..349 is
compared with the level (a share of FS). zero_cycles counts the ZERO decisions.
Run from the project root: python3 meas/post_dcsweep.py (or python3 -m meas.post_dcsweep).
"""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import bitdensity, clock, postenv, wavefile

CYCLES = 350
SKIP = 50


def main():
    vdd, lp = postenv.vdd(), postenv.lp()
    w = wavefile.read(postenv.data_file("dcsweep.txt"),
                      ["time", "v(clk)", "v(pd)", "v(bit)", "v(lvl)", "v(zero)"])
    t = w["time"]
    t_pd, t_back = clock.pd_release(t, w["v(pd)"], vdd / 2)
    falls = clock.edges_after(t, w["v(clk)"], vdd / 2, "fall", t_pd, CYCLES, t_back)
    clock.check_period(falls, lp)
    bits = bitdensity.to_pm1(wavefile.sample(t, w["v(bit)"], falls), vdd)
    zero = (bitdensity.to_pm1(wavefile.sample(t, w["v(zero)"], falls), vdd) + 1) / 2
    y = bitdensity.levels(bits, zero)
    level = float(w["v(lvl)"][-1])
    d = bitdensity.density(y[SKIP:], tri=True)
    postenv.emit({"level": level, "density": d, "dc_err_pct": 100 * (d - level),
                  "zero_cycles": float(zero.sum())})


if __name__ == "__main__":
    postenv.run(main)
