# ----------------------------------------------------------------------------------------------
# model_dc.py  the model's DC estimate at +-FS/2
# ----------------------------------------------------------------------------------------------
"""The model's bit-density estimate at +-FS/2, counted as the modulator bench counts it.

Fast mode, the record of benches/modulator.sp and meas/post_modulator.py: cycle 0 at the PD
release, RST holds the loop for the first 16 clocks, +FS/2 for cycles 0..349 and -FS/2 for
350..699 without a reset between; each half's triangular-weighted density over its cycles 50..349.
With TRI = 1, 100 cycles a half counted from cycle 20, on the levels y.
"""
from pathlib import Path

from meas import bitdensity, model_run
from meas.post_modulator import HALF, SKIP

RST_FAST = 16       # clocks of RST after the PD release, fast mode (phase_gen)


def dc_estimates(exe, params, workdir, tri=0):
    """{d_pos, d_neg, err_pct, err_pos_pct, err_neg_pct} of the model with these parameters;
    tri = 1: three levels on the TRI record of the modulator bench."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    half, skip = HALF[0, tri], SKIP[0, tri]
    pfile = model_run.write_params(workdir / "dc.params", params)
    u = model_run.FS_V / 2
    y, _ = model_run.run(exe, pfile, workdir / "dc_bits.txt", 2 * half, dc=u, skip=0,
                         hold=RST_FAST, step=(half, -u), tri=tri)
    d_pos = bitdensity.density(y[skip:half], tri=bool(tri))
    d_neg = bitdensity.density(y[half + skip:], tri=bool(tri))
    out = {"d_pos": d_pos, "d_neg": d_neg}
    out.update(bitdensity.errors(d_pos, d_neg))
    return out


def dc_diff_pct(model, transistor):
    """|model - transistor| of the DC estimates in % FS, the worse of the two halves."""
    return max(abs(model["err_pos_pct"] - transistor["err_pos_pct"]),
               abs(model["err_neg_pct"] - transistor["err_neg_pct"]))
