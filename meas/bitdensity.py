# ----------------------------------------------------------------------------------------------
# bitdensity.py  triangular-weighted bit density and its error
# ----------------------------------------------------------------------------------------------
"""Triangular-weighted bit density of a single-bit or three-level stream, and its error.

The specification's estimate: bits b_k = +1/-1, triangle weights w_k = min(k+1, N-k) for
k = 0..N-1, d = sum(w_k b_k) / sum(w_k). With full scale FS = +-0.8 V differential, an input of
+FS/2 ideally gives d = +0.5 and -FS/2 gives d = -0.5, so d - ideal is a share of FS.
"""
import numpy as np

from meas import MeasError

LOGIC_LOW = 0.3   # a voltage bit is 0 below 0.3 vdd ...
LOGIC_HIGH = 0.7  # ... and 1 above 0.7 vdd; between, it is not settled
RAIL_MARGIN = 0.1  # more than 0.1 vdd outside the rails is not a logic level


def to_pm1(bits, vdd=None):
    """Bits as +1/-1.

    Without vdd, bits must be exactly 0 or 1. With vdd, bits are voltages, thresholded at vdd/2;
    a voltage between 0.3 vdd and 0.7 vdd (not settled) or beyond the rails raises.
    """
    b = np.asarray(bits, float)
    if b.ndim != 1 or b.size == 0:
        raise MeasError("bits must be a non-empty 1-D sequence")
    if not np.all(np.isfinite(b)):
        raise MeasError("bits hold NaN or inf")
    if vdd is None:
        bad = ~np.isin(b, (0.0, 1.0))
        if np.any(bad):
            k = int(np.flatnonzero(bad)[0])
            raise MeasError(f"bit {k} is {b[k]:g}, neither 0 nor 1")
        return 2 * b - 1
    if not vdd > 0:
        raise MeasError(f"vdd must be positive, not {vdd}")
    bad = ((b > LOGIC_LOW * vdd) & (b < LOGIC_HIGH * vdd)) | (b < -RAIL_MARGIN * vdd) \
        | (b > (1 + RAIL_MARGIN) * vdd)
    if np.any(bad):
        k = int(np.flatnonzero(bad)[0])
        raise MeasError(f"bit {k} is {b[k]:.4g} V, not a logic level at vdd = {vdd:g} V")
    return np.where(b > vdd / 2, 1.0, -1.0)


def triangle(n):
    """Triangle weights w_k = min(k+1, n-k), k = 0..n-1."""
    if n < 1:
        raise MeasError("no bits to weight")
    k = np.arange(n)
    return np.minimum(k + 1, n - k).astype(float)


def levels(pm1, zero):
    """Three-level y: 0 where ZERO is 1, else the +1/-1 bit; zero as 0/1 flags."""
    b = np.asarray(pm1, float)
    z = np.asarray(zero, float)
    if b.shape != z.shape:
        raise MeasError(f"{b.size} bits against {z.size} ZERO flags")
    if not np.all(np.isin(z, (0.0, 1.0))):
        raise MeasError("ZERO flags must be 0 or 1")
    return np.where(z > 0, 0.0, b)


def density(pm1, tri=False):
    """Triangular-weighted density of +1/-1 bits, or of -1/0/+1 levels with tri."""
    b = np.asarray(pm1, float)
    allowed = (-1.0, 0.0, 1.0) if tri else (-1.0, 1.0)
    if b.ndim != 1 or b.size == 0 or not np.all(np.isin(b, allowed)):
        raise MeasError("density needs a non-empty sequence of "
                        + ("-1/0/+1 levels" if tri else "+1/-1 bits"))
    w = triangle(b.size)
    return float(np.sum(w * b) / np.sum(w))


def errors(d_pos, d_neg):
    """Errors in % FS: err_pos_pct = 100 (d+ - 0.5), err_neg_pct = 100 (d- + 0.5) (signed),
    err_pct = the worse magnitude of the two."""
    err_pos = 100 * (d_pos - 0.5)
    err_neg = 100 * (d_neg + 0.5)
    return {"err_pct": max(abs(err_pos), abs(err_neg)),
            "err_pos_pct": err_pos, "err_neg_pct": err_neg}
