# ----------------------------------------------------------------------------------------------
# post_modulator.py  post script of the modulator bench
# ----------------------------------------------------------------------------------------------
"""modulator: bit-density error at +-FS/2, power, reference currents and quantizer decisions,
from modulator.txt.

Columns: time v(clk) v(pd) v(bit) ptot v(xdut.p1) v(xdut.rst) x2 irefp irefn v(zero). BIT and
ZERO are sampled at each falling CLK edge after PD falls. Fast mode: cycles 0..349 at +FS/2 and
350..699 at -FS/2, each half's density over its cycles 50..349; with TRI = 1 (SIGNOFF_TRI) 100
cycles a half, counted from cycle 20. The density is of the levels y = ZERO ? 0 : +-1 in both
modes; with TRI = 0 a ZERO decision is an error that zero_cycles shows. Low-power mode runs 30
cycles a half for its power figures only. zero_cycles counts the ZERO decisions of both halves.
Power and the mean current drawn from VREFP and VREFN (iref_p_ua, iref_n_ua, positive out of the
source) are averaged over the same whole periods of both halves.
Run from the project root: python3 meas/post_modulator.py (or python3 -m meas.post_modulator).
"""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, bitdensity, clock, decisions, postenv, power, wavefile

# cycles a half and settling cycles, by (lp, tri); benches/modulator.sp's `half` matches
HALF = {(0, 0): 350, (1, 0): 30, (0, 1): 100, (1, 1): 30}
SKIP = {(0, 0): 50, (1, 0): 10, (0, 1): 20, (1, 1): 10}


def main():
    vdd, lp, tri = postenv.vdd(), postenv.lp(), postenv.tri()
    if lp is None:
        raise MeasError("SIGNOFF_LP is not set: the record's length depends on the mode")
    half, skip = HALF[lp, tri], SKIP[lp, tri]
    w = wavefile.read(postenv.data_file("modulator.txt"),
                      ["time", "v(clk)", "v(pd)", "v(bit)", "ptot", "v(xdut.p1)", "v(xdut.rst)",
                       "x2", "irefp", "irefn", "v(zero)"])
    t, clk = w["time"], w["v(clk)"]
    t_pd, t_back = clock.pd_release(t, w["v(pd)"], vdd / 2)
    falls = clock.edges_after(t, clk, vdd / 2, "fall", t_pd, 2 * half, t_back)
    clock.check_period(falls, lp)
    bits = bitdensity.to_pm1(wavefile.sample(t, w["v(bit)"], falls), vdd)
    zero = (bitdensity.to_pm1(wavefile.sample(t, w["v(zero)"], falls), vdd) + 1) / 2
    y = bitdensity.levels(bits, zero)
    rises = wavefile.crossings(t, clk, vdd / 2, "rise")
    windows = [clock.cycle_window(rises, falls[skip], falls[half - 1]),
               clock.cycle_window(rises, falls[half + skip], falls[-1])]
    wrong, judged = decisions.wrong_decisions(t, w["v(xdut.p1)"], w["v(xdut.rst)"], w["x2"],
                                              falls, bits, vdd)
    if judged == 0:
        raise MeasError("no quantizer decision outside reset and the 2 mV band")
    figures = {}
    if lp == 0:
        d_pos = bitdensity.density(y[skip:half], tri=True)
        d_neg = bitdensity.density(y[half + skip:], tri=True)
        figures.update(bitdensity.errors(d_pos, d_neg))
        figures.update(d_pos=d_pos, d_neg=d_neg)
    figures.update(power_mw=abs(power.average_mw(t, w["ptot"], windows)),
                   iref_p_ua=power.average_ua(t, w["irefp"], windows),
                   iref_n_ua=power.average_ua(t, w["irefn"], windows),
                   wrong_decisions=wrong, judged_decisions=judged,
                   zero_cycles=float(zero.sum()))
    postenv.emit(figures)


if __name__ == "__main__":
    postenv.run(main)
