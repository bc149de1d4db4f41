# ----------------------------------------------------------------------------------------------
# post_pd.py  post script of the power-down bench
# ----------------------------------------------------------------------------------------------
"""pd: supply current in power-down, from pd.txt.

Columns: time v(pd) itot (the sum of |I| of every counted source, A). idd_ua is the time-weighted
mean of itot over the last 20% of the run, in uA; PD must be high over all of it.
Run from the project root: python3 meas/post_pd.py (or python3 -m meas.post_pd).
"""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from meas import MeasError, postenv, wavefile

LAST = 0.2


def main():
    vdd = postenv.vdd()
    w = wavefile.read(postenv.data_file("pd.txt"), ["time", "v(pd)", "itot"])
    t, itot = w["time"], w["itot"]
    if np.any(itot < 0):
        raise MeasError("itot is negative somewhere: it must be a sum of magnitudes")
    if t[-1] <= t[0]:
        raise MeasError("the record spans no time")
    t0 = t[-1] - LAST * (t[-1] - t[0])
    if np.any(w["v(pd)"][t >= t0] < vdd / 2) or wavefile.sample(t, w["v(pd)"], [t0])[0] < vdd / 2:
        raise MeasError("PD is not high over the last 20% of the run")
    postenv.emit({"idd_ua": 1e6 * wavefile.integrate(t, itot, t0, t[-1]) / (t[-1] - t0)})


if __name__ == "__main__":
    postenv.run(main)
