"""meas.sndr: a known SNR, a caught amplitude error, garbled inputs."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.sndr import amplitudes_dbfs, band_bins, read_bits, sndr  # noqa: E402

N, OSR, BIN = 65536, 88, 73


def known(amp, sigma, seed=7):
    """A coherent sine plus white Gaussian noise, and its in-band SNR in dB."""
    rng = np.random.default_rng(seed)
    k = np.arange(N)
    x = amp * np.sin(2 * np.pi * BIN * k / N + 0.3) + rng.normal(0, sigma, N)
    kb = band_bins(N, OSR)
    noise_in_band = sigma ** 2 * (kb + 1 - 4) / (N / 2)       # bins 4..kb of N/2
    return x, 10 * np.log10(amp ** 2 / 2 / noise_in_band)


@pytest.mark.parametrize("amp,sigma", [(0.5, 0.01), (0.5, 0.1), (0.05, 0.01)])
def test_known_snr(amp, sigma):
    x, expect = known(amp, sigma)
    r = sndr(x, BIN, OSR)
    assert r["sndr_db"] == pytest.approx(expect, abs=0.5)
    assert r["amp"] == pytest.approx(amp, rel=0.01)


def test_amplitude_error_is_caught():
    x, expect = known(0.5, 0.01)
    half, _ = known(0.25, 0.01)
    assert abs(sndr(half, BIN, OSR)["sndr_db"] - expect) > 5


def test_distortion_counts():
    x, expect = known(0.5, 0.001)
    k = np.arange(N)
    x = x + 0.5 * 10 ** (-60 / 20) * np.sin(2 * np.pi * 3 * BIN * k / N)   # HD3 at -60 dBc
    both = -10 * np.log10(1e-6 + 10 ** (-expect / 10))                        # HD3 and noise
    assert sndr(x, BIN, OSR)["sndr_db"] == pytest.approx(both, abs=0.5)


def test_out_of_band_noise_does_not_count():
    x, expect = known(0.5, 0.01)
    k = np.arange(N)
    x = x + 0.3 * np.sin(2 * np.pi * 5000 * k / N)
    assert sndr(x, BIN, OSR)["sndr_db"] == pytest.approx(expect, abs=0.5)


def test_read_bits(tmp_path):
    f = tmp_path / "b.txt"
    f.write_text("0110\n10\n")
    assert np.array_equal(read_bits(f), [-1, 1, 1, -1, 1, -1])


def test_read_levels(tmp_path):
    f = tmp_path / "b.txt"
    f.write_text("1z0\nz1\n")
    assert np.array_equal(read_bits(f), [1, 0, -1, 0, 1])


@pytest.mark.parametrize("text", ["0120\n", "", "\n", "01x", "1Z0"])
def test_read_bits_garbled(tmp_path, text):
    f = tmp_path / "b.txt"
    f.write_text(text)
    with pytest.raises(MeasError):
        read_bits(f)


def test_read_bits_missing(tmp_path):
    with pytest.raises(MeasError, match="no bitstream"):
        read_bits(tmp_path / "none.txt")


@pytest.mark.parametrize("tone_bin", [2, 372, 73.5])
def test_tone_outside_band(tone_bin):
    x, _ = known(0.5, 0.01)
    with pytest.raises(MeasError, match="tone bin"):
        sndr(x, tone_bin, OSR)


def test_garbled_records():
    with pytest.raises(MeasError):
        sndr(np.full(N, np.nan), BIN, OSR)
    with pytest.raises(MeasError):
        sndr(np.zeros((2, 100)), BIN, OSR)
    with pytest.raises(MeasError, match="no noise"):
        sndr(np.zeros(N), BIN, OSR)


def test_amplitude_grid():
    g = amplitudes_dbfs()
    assert g[0] == -6.0 and g[-1] == -2.0 and len(g) == 9
