"""model/sdm_model.sv in Verilator: the ideal loop's ceiling (F1), finite gain against the
difference equations (F8), the parameter file's guards."""
import math
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError, bitdensity, model_dc, model_run  # noqa: E402

# The 14 tones of F1 (1.4 to 75 kHz, fast mode, N = 2^16): the primes nearest to 14 log-spaced
# bins from 7 to 349, i.e. 1.50, 2.36, 2.79, 3.65, 4.94, 6.66, 9.24, 12.7, 17.0, 22.1, 29.9,
# 41.0, 55.2 and 75.0 kHz.
F1_BINS = [7, 11, 13, 17, 23, 31, 43, 59, 79, 103, 139, 191, 257, 349]
F1_MEDIAN_DB = 78.0


@pytest.fixture(scope="session")
def exe(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model_obj"), jobs=2)


def params_file(path, **changes):
    p = dict(model_run.IDEAL)
    p.update(changes)
    return model_run.write_params(path, p)


def test_ideal_ceiling_f1(exe, tmp_path):
    pfile = params_file(tmp_path / "ideal.params")
    n = model_run.TONES["fast"]["n"]

    def one(b):
        return model_run.peak(model_run.sweep(exe, pfile, tmp_path / f"t{b}", b, n))[0]

    with ThreadPoolExecutor(2) as pool:
        peaks = list(pool.map(one, F1_BINS))
    median = float(np.median(peaks))
    print(f"ideal peak SNDR by tone: {[round(p, 2) for p in peaks]}, median {median:.2f} dB")
    assert abs(median - F1_MEDIAN_DB) <= 0.5, f"median {median:.2f} dB"
    assert min(peaks) > 75 and max(peaks) < 81


def difference_equations(a0_db, inputs, vref=0.8, a1=0.25, a2=0.5, b2=0.25):
    """+1/-1 bits of the inverting loop with the finite-gain pole and gain of F8, cp = 0."""
    a0 = 10 ** (a0_db / 20)
    s1, s2 = a1, a2 + b2
    p1, g1 = (1 + 1 / a0) / (1 + (1 + s1) / a0), 1 / (1 + (1 + s1) / a0)
    p2, g2 = (1 + 1 / a0) / (1 + (1 + s2) / a0), 1 / (1 + (1 + s2) / a0)
    x1 = x2 = 0.0
    bits = []
    for u in inputs:
        if u is None:                      # RST: states held at zero, bit 0
            x1 = x2 = 0.0
            bits.append(-1.0)
            continue
        v = vref if x2 > 0 else -vref
        x1, x2 = p1 * x1 - g1 * a1 * (u - v), p2 * x2 - g2 * (a2 * x1 + b2 * v)
        bits.append(1.0 if v > 0 else -1.0)
    return np.array(bits)


def test_finite_gain_dc_f8(exe, tmp_path):
    """A0 = 60 dB and nothing else: the model's DC estimate at +-FS/2 is the difference
    equations' within 0.002 % FS; their error is the review's ~0.026 % FS, not the ~0.11 % FS of
    the leaky pole 1 - 1/(A0 beta)."""
    beta1, beta2 = 1 / 1.25, 1 / 1.75
    params = dict(model_run.IDEAL, a0_1_db=60, a0_2_db=60, beta_1=beta1, beta_2=beta2)
    model = model_dc.dc_estimates(exe, params, tmp_path)
    u = [None] * model_dc.RST_FAST + [0.4] * (350 - model_dc.RST_FAST) + [-0.4] * 350
    bits = difference_equations(60, u)
    ref = bitdensity.errors(bitdensity.density(bits[50:350]), bitdensity.density(bits[400:700]))
    print(f"model {model['err_pos_pct']:.4f} / {model['err_neg_pct']:.4f} % FS, "
          f"equations {ref['err_pos_pct']:.4f} / {ref['err_neg_pct']:.4f} % FS")
    assert model["err_pos_pct"] == pytest.approx(ref["err_pos_pct"], abs=0.002)
    assert model["err_neg_pct"] == pytest.approx(ref["err_neg_pct"], abs=0.002)
    assert 0.015 < ref["err_pct"] < 0.05
    # a long record: the density error of the leak alone
    n = 20000
    mbits, _ = model_run.run(exe, model_run.write_params(tmp_path / "p.params", params),
                             tmp_path / "long.txt", n, dc=0.4, skip=0)
    pbits = difference_equations(60, [0.4] * n)
    assert abs(np.mean(mbits) - np.mean(pbits)) * 100 < 0.002
    assert np.mean(pbits) < 0.5


def run_raw(exe, tmp_path, text):
    pfile = tmp_path / "p.params"
    if text is not None:
        pfile.write_text(text)
    return subprocess.run([str(exe), f"+params={pfile}", f"+out={tmp_path / 'b.txt'}", "+n=10",
                           "+skip=0", "+amp=0", "+dc=0", "+bin=0", "+nfft=10"],
                          capture_output=True, text=True)


def ideal_text(**changes):
    p = dict(model_run.IDEAL)
    p.update(changes)
    return "".join(f"{k} = {v}\n" for k, v in p.items())


def test_params_missing_file(exe, tmp_path):
    r = run_raw(exe, tmp_path, None)
    assert r.returncode != 0
    assert "cannot open parameter file" in r.stdout + r.stderr


def test_params_missing_name(exe, tmp_path):
    text = "".join(line for line in ideal_text().splitlines(True) if not line.startswith("b2 "))
    r = run_raw(exe, tmp_path, text)
    assert r.returncode != 0
    assert "parameter b2 missing" in r.stdout + r.stderr


@pytest.mark.parametrize("bad", ["1.2.3", "abc", "", "0.5x", "nan"])
def test_params_garbled_value(exe, tmp_path, bad):
    text = ideal_text().replace("a2 = 0.5", f"a2 = {bad}")
    r = run_raw(exe, tmp_path, text)
    assert r.returncode != 0
    assert "value of a2 is not a number" in r.stdout + r.stderr


def test_params_garbled_line(exe, tmp_path):
    r = run_raw(exe, tmp_path, ideal_text() + "tau_1_ns 3\n")
    assert r.returncode != 0
    assert "not `name = value`" in r.stdout + r.stderr


def test_params_ideal_runs(exe, tmp_path):
    r = run_raw(exe, tmp_path, ideal_text())
    assert r.returncode == 0, r.stdout + r.stderr


def test_write_params_refuses_missing_and_nan(tmp_path):
    p = dict(model_run.IDEAL)
    del p["a1"]
    with pytest.raises(MeasError, match="a1 missing"):
        model_run.write_params(tmp_path / "x", p)
    with pytest.raises(MeasError, match="a1 is nan"):
        model_run.write_params(tmp_path / "x", dict(model_run.IDEAL, a1=math.nan))


# ---- TRI = 1: three levels (architecture, "Three-level mode")
def three_level_equations(inputs, thr_p, thr_n, vref=0.8, a1=0.25, a2=0.5, b2=0.25):
    """+1/0/-1 levels of the ideal inverting loop with thresholds +thr_p, -thr_n (V) at x2."""
    x1 = x2 = 0.0
    out = []
    for u in inputs:
        y = 1 if x2 > thr_p else (-1 if x2 < -thr_n else 0)
        v = vref * y
        x1, x2 = x1 - a1 * (u - v), x2 - (a2 * x1 + b2 * v)
        out.append(y)
    return np.array(out, float)


def test_tri_against_equations(exe, tmp_path):
    """Unequal thresholds (60 mV, -40 mV): the model's levels are the equations' level for level,
    so a swapped threshold, sign or level shows."""
    n, amp, b, nfft = 3000, 0.4, 7, 3000
    pfile = params_file(tmp_path / "p.params", q_thr_p_mv=60, q_thr_n_mv=40)
    levels, figs = model_run.run(exe, pfile, tmp_path / "tri.txt", n, amp=amp, tone_bin=b,
                                 nfft=nfft, skip=0, tri=1)
    u = amp * np.sin(2 * np.pi * b * np.arange(n) / nfft)
    ref = three_level_equations(u, 0.060, 0.040)
    swapped = three_level_equations(u, 0.040, 0.060)
    assert np.array_equal(levels, ref)
    assert not np.array_equal(levels, swapped)
    assert figs["zeros"] == np.sum(ref == 0) > n / 5
    assert figs["ones"] == np.sum(ref == 1)


def test_tri_zero_state_gives_no_charge(exe, tmp_path):
    """u = 0 with the thresholds far out: the loop never leaves zero, no DAC charge moves x2."""
    pfile = params_file(tmp_path / "p.params", q_thr_p_mv=100, q_thr_n_mv=100)
    levels, figs = model_run.run(exe, pfile, tmp_path / "z.txt", 500, skip=0, tri=1)
    assert np.all(levels == 0)
    assert figs["x1_max"] == 0 and figs["x2_max"] == 0


def test_tri_0_has_no_zero_level(exe, tmp_path):
    pfile = params_file(tmp_path / "p.params")
    levels, figs = model_run.run(exe, pfile, tmp_path / "b.txt", 2000, amp=0.4, tone_bin=7,
                                 nfft=2000, skip=0)
    assert set(np.unique(levels)) == {-1.0, 1.0}
    assert figs["zeros"] == 0


def test_tri_ideal_ceiling(exe, tmp_path):
    """The ideal three-level loop at the bench's tone and grid: about 86 dB (the architecture's
    86.3 dB on a 0.25 dB grid), some 9 dB over the one-bit loop."""
    pfile = params_file(tmp_path / "ideal.params")
    t = model_run.TONES["fast"]
    tri = model_run.peak(model_run.sweep(exe, pfile, tmp_path / "t", t["bin"], t["n"], tri=1))[0]
    one = model_run.peak(model_run.sweep(exe, pfile, tmp_path / "o", t["bin"], t["n"]))[0]
    print(f"ideal peak SNDR: TRI = 1 {tri:.2f} dB, TRI = 0 {one:.2f} dB")
    assert 84.5 < tri < 87.5
    assert tri - one > 6


def test_tri_argument_checked(exe, tmp_path):
    """+tri outside 0/1 stops the runner, and model_run refuses it first."""
    pfile = params_file(tmp_path / "p.params")
    r = subprocess.run([str(exe), f"+params={pfile}", f"+out={tmp_path / 'b.txt'}", "+n=10",
                        "+skip=0", "+amp=0", "+dc=0", "+bin=0", "+nfft=10", "+tri=2"],
                       capture_output=True, text=True)
    assert r.returncode != 0
    assert "is not 0 or 1" in r.stdout + r.stderr
    with pytest.raises(MeasError, match="not 0 or 1"):
        model_run.run(exe, pfile, tmp_path / "b.txt", 10, tri=2)


@pytest.mark.parametrize("name", ["q_thr_p_mv", "q_thr_n_mv"])
def test_params_missing_threshold(exe, tmp_path, name):
    text = "".join(line for line in ideal_text().splitlines(True) if not line.startswith(name))
    r = run_raw(exe, tmp_path, text)
    assert r.returncode != 0
    assert f"parameter {name} missing" in r.stdout + r.stderr


def test_params_thresholds_without_zero_level(exe, tmp_path):
    r = run_raw(exe, tmp_path, ideal_text(q_thr_p_mv=20, q_thr_n_mv=-20))
    assert r.returncode != 0
    assert "leave no zero level" in r.stdout + r.stderr
