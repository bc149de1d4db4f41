# ----------------------------------------------------------------------------------------------
# post_wake.py  post script of the wake bench
# ----------------------------------------------------------------------------------------------
"""wake: wake-up time of the OTA tail currents and integrator common modes, from wake.txt.

Columns: time v(clk) v(pd) i1 i2 cm1 cm2. Per-period means between rising CLK edges after PD
falls; wake_us: every current within 2% of its final; cm_settle_us: every common mode within
10 mV of its final; cm_wander_mv: the widest spread of a common mode's last 10 period means;
i1_ua, i2_ua: final current magnitudes.
Run from the project root: python3 meas/post_wake.py (or python3 -m meas.post_wake).
"""
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, clock, postenv, wake, wavefile

CURRENT_REL = 0.02
CM_BAND = 10e-3


def main():
    vdd, lp = postenv.vdd(), postenv.lp()
    w = wavefile.read(postenv.data_file("wake.txt"),
                      ["time", "v(clk)", "v(pd)", "i1", "i2", "cm1", "cm2"])
    t = w["time"]
    t_pd, t_back = clock.pd_release(t, w["v(pd)"], vdd / 2)
    if t_back < t[-1]:
        raise MeasError(f"PD rises again at {t_back:.4g} s, before the end of the record")
    rises = clock.edges_after(t, w["v(clk)"], vdd / 2, "rise", t_pd)
    clock.check_period(rises, lp)
    wake_s, (i1, i2) = wake.wake_time(t, [w["i1"], w["i2"]], t_pd, rises, CURRENT_REL)
    figures = {"wake_us": wake_s * 1e6, "i1_ua": abs(i1) * 1e6, "i2_ua": abs(i2) * 1e6,
               "cm_wander_mv": 1e3 * wake.final_spread(t, [w["cm1"], w["cm2"]], rises)}
    # The output common modes follow the signal by a few mV in the closed loop; where that
    # wander leaves no final value within the band, cm_settle_us is not printed (no row reads it).
    try:
        cm_s, _ = wake.settle_abs(t, [w["cm1"], w["cm2"]], t_pd, rises, CM_BAND)
        figures["cm_settle_us"] = cm_s * 1e6
    except MeasError as err:
        print(f"post_wake: cm_settle_us not printed: {err}", file=sys.stderr)
    postenv.emit(figures)


if __name__ == "__main__":
    postenv.run(main)
