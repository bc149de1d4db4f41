# ----------------------------------------------------------------------------------------------
# post_offset.py  post script of the offset bench
# ----------------------------------------------------------------------------------------------
"""offset: input-referred offset from the bit density at zero input, from offset.txt.

Columns: time v(clk) v(pd) v(bit). BIT is sampled at each falling CLK edge after PD falls; of 150
cycles, the density uses cycles 50..149; vos_mv = d * 800 mV (d = 1 is FS, 0.8 V).
Run from the project root: python3 meas/post_offset.py (or python3 -m meas.post_offset).
"""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import bitdensity, clock, postenv, wavefile

CYCLES = 150
SKIP = 50
FS_MV = 800.0


def main():
    vdd, lp = postenv.vdd(), postenv.lp()
    w = wavefile.read(postenv.data_file("offset.txt"), ["time", "v(clk)", "v(pd)", "v(bit)"])
    t = w["time"]
    t_pd, t_back = clock.pd_release(t, w["v(pd)"], vdd / 2)
    falls = clock.edges_after(t, w["v(clk)"], vdd / 2, "fall", t_pd, CYCLES, t_back)
    clock.check_period(falls, lp)
    bits = bitdensity.to_pm1(wavefile.sample(t, w["v(bit)"], falls), vdd)
    postenv.emit({"vos_mv": FS_MV * bitdensity.density(bits[SKIP:])})


if __name__ == "__main__":
    postenv.run(main)
