"""meas.sndr_plot, meas.tone_sweep, doc/plots.py: peaks, tables, small model runs, failures."""
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))
from meas import MeasError, model_run, sndr_plot, tone_sweep  # noqa: E402
from meas.sndr import read_bits  # noqa: E402
import plots  # noqa: E402
from test_model import F1_BINS  # noqa: E402

IDEAL = ROOT / "model" / "ideal.params"
N, BIN = 4096, 7          # small record: band edge at bin 23


@pytest.fixture(scope="module")
def exe(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model_obj"), jobs=2)


def cli(script, *args):
    return subprocess.run([sys.executable, str(ROOT / script), *map(str, args)], cwd=ROOT,
                          capture_output=True, text=True)


# ---- helpers with known inputs ----------------------------------------------------------------
def test_peak_of():
    assert sndr_plot.peak_of([(-6, 70.0), (-4, 75.5), (-2, 72.0)]) == (75.5, -4)
    assert sndr_plot.peak_of([(-6, 75.0), (-5, 75.0)]) == (75.0, -6)
    with pytest.raises(MeasError):
        sndr_plot.peak_of([])
    with pytest.raises(MeasError):
        sndr_plot.peak_of([(-6, float("nan"))])


def test_wide_amplitudes():
    a = sndr_plot.wide_amplitudes()
    assert a[0] == -80 and a[-1] == 0 and len(a) == 17


def test_table_md():
    rows = [(7, 1504.0, 77.0, -3.0), (11, 2363.0, 79.0, -2.5), (13, 2793.0, 78.0, -4.0)]
    md = tone_sweep.table_md(rows)
    lines = md.splitlines()
    assert lines[0].startswith("| bin |") and len(lines) == 2 + 3 + 1
    assert lines[2] == "| 7 | 1.50 | 77.00 | -3.0 |"
    assert lines[-1] == "| median | | 78.00 | |"
    with pytest.raises(MeasError):
        tone_sweep.table_md([])


def test_f1_bins_are_the_ceiling_tests():
    assert tone_sweep.F1_BINS == F1_BINS


def test_rows_round_trip(tmp_path):
    grid, wide = [(-6.0, 75.1), (-5.5, 76.2)], [(-80.0, 0.5), (0.0, 40.0)]
    sndr_plot.write_rows(tmp_path / "s.txt", grid, wide, "ss_hot")
    assert sndr_plot.read_rows(tmp_path / "s.txt") == (grid, wide)
    assert sndr_plot.read_corner(tmp_path / "s.txt") == "ss_hot"
    (tmp_path / "bad.txt").write_text("grid -6 x\n")
    with pytest.raises(MeasError):
        sndr_plot.read_rows(tmp_path / "bad.txt")
    with pytest.raises(MeasError):
        sndr_plot.read_rows(tmp_path / "none.txt")


def test_find_params(tmp_path):
    nested = tmp_path / "run" / "spec" / "model" / "ss_hot"
    nested.mkdir(parents=True)
    (nested / "fast.params").write_text("")
    assert sndr_plot.find_params(tmp_path / "run", "fast") == nested / "fast.params"
    assert sndr_plot.corner_of(nested / "fast.params") == "ss_hot"
    with pytest.raises(MeasError, match="no low.params"):
        sndr_plot.find_params(tmp_path / "run", "low")
    with pytest.raises(MeasError, match="no run folder"):
        sndr_plot.find_params(tmp_path / "none", "fast")
    (tmp_path / "run" / "fast.params").write_text("")
    assert sndr_plot.find_params(tmp_path / "run", "fast") == tmp_path / "run" / "fast.params"


# ---- failures of the command lines ------------------------------------------------------------
def test_sndr_plot_missing_folder(tmp_path):
    r = cli("meas/sndr_plot.py", tmp_path / "none", "fast")
    assert r.returncode == 1 and "no run folder" in r.stderr


def test_sndr_plot_missing_params(tmp_path):
    r = cli("meas/sndr_plot.py", tmp_path, "low")
    assert r.returncode == 1 and "no low.params" in r.stderr


def test_tone_sweep_missing_params(tmp_path):
    r = cli("meas/tone_sweep.py", tmp_path / "fast.params", tmp_path / "out")
    assert r.returncode == 1 and "no parameter file" in r.stderr


def test_doc_plots_missing(tmp_path):
    r = cli("doc/plots.py", "--settle", tmp_path, "--out", tmp_path)
    assert r.returncode == 1 and "no settle.txt" in r.stderr
    r = cli("doc/plots.py", "--out", tmp_path)
    assert r.returncode == 1 and "no run folder given" in r.stderr


# ---- small model runs -------------------------------------------------------------------------
def test_sndr_plots_ideal(exe, tmp_path):
    work = tmp_path / "bits"
    grid, wide = sndr_plot.sweeps(exe, IDEAL, work, BIN, N)
    assert [a for a, _ in grid] == [-6.0 + 0.5 * k for k in range(9)]
    assert len(wide) == 17
    best, at = sndr_plot.peak_of(grid)
    assert 50 < best < 90
    low = dict(wide)
    assert low[-40.0] < low[-20.0] < best          # SNDR climbs with amplitude below the peak
    bits = read_bits(sndr_plot.bits_file(work, BIN, at))
    fs = model_run.TONES["fast"]["fs"]
    for png in (sndr_plot.plot_spectrum(bits, fs, model_run.OSR, BIN, best, at, "test",
                                        tmp_path / "spec.png"),
                sndr_plot.plot_amplitude(grid, wide, "test", tmp_path / "amp.png")):
        assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert png.stat().st_size < 60 * 1024


def test_tone_rows_ideal(exe, tmp_path):
    fs = model_run.TONES["fast"]["fs"]
    rows = tone_sweep.tone_rows(exe, IDEAL, tmp_path, [5, 7, 11], N, fs, jobs=2)
    assert [r[0] for r in rows] == [5, 7, 11]
    assert rows[1][1] == pytest.approx(7 * fs / N)
    assert all(50 < r[2] < 90 and -6 <= r[3] <= -2 for r in rows)
    png = tone_sweep.plot(rows, fs, model_run.OSR, "test", tmp_path / "t.png")
    assert png.stat().st_size < 60 * 1024


# ---- doc/plots.py on a made-up settling record ------------------------------------------------
def test_settle_plot_synthetic(tmp_path):
    """Eight stretched p2 phases after RST, each an exponential step of tau 3 ns: the slowest
    settles in tau ln(1000) ~ 20.7 ns, and the plot is written."""
    rec = tmp_path / "spec" / "int1_settle" / "tt_lp_0.0"
    rec.mkdir(parents=True)
    t = np.arange(0, 9 * 400e-9, 0.5e-9)
    p2 = np.zeros_like(t)
    rst = np.where(t < 300e-9, 1.8, 0.0)
    outd = np.zeros_like(t)
    level = 0.0
    for k in range(8):
        ts = 350e-9 + k * 400e-9
        p2[(t >= ts) & (t < ts + 330e-9)] = 1.8
        after = t >= ts
        target = 0.1 * (-1) ** k
        outd[after] = target + (level - target) * np.exp(-(t[after] - ts) / 3e-9)
        level = target
    cols = np.column_stack([t, p2, rst, outd, 0 * t, 0 * t + 0.8, 0 * t])
    np.savetxt(rec / "settle.txt", cols, header="time v(p2) v(rst) outd u vref v(bit)",
               comments="")
    (png,) = plots.settle_plot(tmp_path, tmp_path)
    assert png.name == "int1_settle.png" and png.stat().st_size < 80 * 1024
    assert plots.run_of(rec / "settle.txt") == ("int1_settle", "tt", 0)


def test_tones_plot_reads_the_table(tmp_path):
    fs, n = model_run.TONES["fast"]["fs"], model_run.TONES["fast"]["n"]
    rows = [(b, b * fs / n, 76.0 + 0.1 * k, -3.0) for k, b in enumerate(F1_BINS)]
    (tmp_path / "tone_sweep.md").write_text("<!-- corner: ss_hot -->\n" + tone_sweep.table_md(rows))
    (png,) = plots.tones_plot(tmp_path, tmp_path)
    assert png.stat().st_size < 80 * 1024
    (tmp_path / "tone_sweep.md").write_text(tone_sweep.table_md(rows[:5]))
    with pytest.raises(MeasError, match="5 tones"):
        plots.tones_plot(tmp_path, tmp_path)
