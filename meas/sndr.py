# ----------------------------------------------------------------------------------------------
# sndr.py  in-band SNDR of a single-bit stream
# ----------------------------------------------------------------------------------------------
"""In-band SNDR of a coherent single-tone bitstream, by a windowed FFT.

Window: 4-term Blackman-Harris, whose main lobe spans +-4 bins; the tone's power is the sum of
|X|^2 over bins k-4..k+4 (k its coherent bin), the noise and distortion that over the other bins
from DC_BINS up to the band edge floor(N / (2 OSR)). The noise's mean over the bins it counts
stands in for the bins the tone covers. Both sums carry the same window energy, so the ratio needs
no window correction.
"""
from pathlib import Path

import numpy as np

from meas import MeasError

LOBE = 4       # half-width of the Blackman-Harris main lobe, bins
DC_BINS = 4    # bins 0..3 hold DC and its window lobe
BH4 = (0.35875, 0.48829, 0.14128, 0.01168)


def read_bits(path):
    """Levels from a file of characters 1 (+1), 0 (-1) and z (0, the three-level mode's zero);
    whitespace ignored."""
    p = Path(path)
    if not p.is_file():
        raise MeasError(f"no bitstream file {p}")
    raw = np.frombuffer(p.read_bytes(), dtype=np.uint8)
    raw = raw[~np.isin(raw, (ord(" "), ord("\n"), ord("\r"), ord("\t")))]
    if raw.size == 0:
        raise MeasError(f"bitstream file {p} is empty")
    bad = ~np.isin(raw, (ord("0"), ord("1"), ord("z")))
    if np.any(bad):
        k = int(np.flatnonzero(bad)[0])
        raise MeasError(f"bitstream file {p}: character {k} is {chr(raw[k])!r}, not 0, 1 or z")
    return 2.0 * (raw == ord("1")) - 1.0 + (raw == ord("z"))


def window(n):
    """Periodic 4-term Blackman-Harris window of n points."""
    t = 2 * np.pi * np.arange(n) / n
    a0, a1, a2, a3 = BH4
    return a0 - a1 * np.cos(t) + a2 * np.cos(2 * t) - a3 * np.cos(3 * t)


def band_bins(n, osr):
    """Last bin of the signal band, floor(n / (2 osr))."""
    return int(np.floor(n / (2.0 * osr)))


def sndr(x, tone_bin, osr):
    """In-band SNDR of record x (length N) with a coherent tone at tone_bin.

    Returns {sndr_db, amp, noise_rms}: amp is the tone's amplitude and noise_rms the in-band noise
    and distortion, both in the units of x.
    """
    x = np.asarray(x, float)
    if x.ndim != 1 or x.size < 64:
        raise MeasError("the record must be 1-D with at least 64 samples")
    if not np.all(np.isfinite(x)):
        raise MeasError("the record holds NaN or inf")
    n = x.size
    if not osr > 1:
        raise MeasError(f"OSR must exceed 1, not {osr}")
    kb = band_bins(n, osr)
    if int(tone_bin) != tone_bin or not (DC_BINS <= tone_bin <= kb - LOBE):
        raise MeasError(f"tone bin {tone_bin} is not a whole bin inside the band "
                        f"({DC_BINS}..{kb - LOBE})")
    w = window(n)
    p = np.abs(np.fft.rfft(x * w)) ** 2
    scale = 2.0 / (n * np.sum(w ** 2))              # one-sided power per bin, in x^2
    sig = np.arange(tone_bin - LOBE, tone_bin + LOBE + 1)
    counted = np.setdiff1d(np.arange(DC_BINS, kb + 1), sig)
    p_sig = scale * np.sum(p[sig])
    p_noise = scale * np.mean(p[counted]) * (kb + 1 - DC_BINS)
    if not p_noise > 0:
        raise MeasError("no noise in band: the record is not a modulator's output")
    if not p_sig > 0:
        raise MeasError(f"no tone at bin {tone_bin}")
    return {"sndr_db": float(10 * np.log10(p_sig / p_noise)),
            "amp": float(np.sqrt(2 * p_sig)),
            "noise_rms": float(np.sqrt(p_noise))}


def spectrum_db(x):
    """Blackman-Harris spectrum of x in dB of the full-scale (+-1) sine, one-sided."""
    x = np.asarray(x, float)
    w = window(x.size)
    p = np.abs(np.fft.rfft(x * w)) ** 2 * 2.0 / (x.size * np.sum(w ** 2))
    return 10 * np.log10(np.maximum(p, 1e-30) / 0.5)


def amplitudes_dbfs(lo=-6.0, hi=-2.0, step=0.5):
    """The amplitude grid of the sweep, dBFS: lo..hi in steps."""
    k = int(round((hi - lo) / step))
    return [lo + step * i for i in range(k + 1)]
