"""The post scripts as commands, on the case files of tests/cases (made by make_cases.py)."""
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))
import make_cases as mc  # noqa: E402
from meas.bitdensity import density  # noqa: E402

CASE = {"modulator": "modulator_ideal.txt", "offset": "offset_ideal.txt", "wake": "wake_exp.txt",
        "settle": "settle_exp.txt", "pd": "pd_idle.txt", "dcsweep": "dcsweep_ideal.txt"}
MODE = {"modulator": "0", "offset": "1", "wake": "0", "settle": "0", "pd": None, "dcsweep": "0"}


def run(script, folder, text=None, as_module=False, **env):
    """Run post_SCRIPT in the project root with its input `text` (default: its case file) in
    folder; env entries override SIGNOFF_* (None removes one). Returns (rc, figures, stderr)."""
    if text is not None:
        (folder / f"{script}.txt").write_text(text)
    full = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    base = {"SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.8", "SIGNOFF_LP": MODE[script],
            "SIGNOFF_CORNER": "tt"}
    base.update(env)
    full.update({k: v for k, v in base.items() if v is not None})
    cmd = ["-m", f"meas.post_{script}"] if as_module else [f"meas/post_{script}.py"]
    done = subprocess.run([sys.executable] + cmd, cwd=ROOT, env=full, capture_output=True,
                          text=True, timeout=60)
    figures = {}
    for line in done.stdout.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return done.returncode, figures, done.stderr


def case(script):
    text = (CASES / CASE[script]).read_text()
    return mc.with_references(text) if script == "modulator" else text


@pytest.mark.parametrize("as_module", [False, True])
def test_modulator_ideal(tmp_path, as_module):
    rc, f, err = run("modulator", tmp_path, case("modulator"), as_module)
    assert rc == 0, err
    d_pos = density(mc.MOD_BITS[50:350])
    d_neg = density(mc.MOD_BITS[400:700])
    assert f["d_pos"] == pytest.approx(d_pos, rel=1e-6) and f["d_pos"] > 0.49
    assert f["d_neg"] == pytest.approx(d_neg, rel=1e-6) and f["d_neg"] < -0.49
    assert f["err_pos_pct"] == pytest.approx(100 * (d_pos - 0.5), rel=1e-5)
    assert f["err_neg_pct"] == pytest.approx(100 * (d_neg + 0.5), rel=1e-5)
    assert f["err_pct"] == pytest.approx(max(abs(f["err_pos_pct"]), abs(f["err_neg_pct"])))
    assert f["power_mw"] == pytest.approx(4.0, abs=1e-3)    # 3 mW and 5 mW halves, not 20 mW
    # drawn from each reference, positive out of the source, over the same periods
    assert f["iref_p_ua"] == pytest.approx(15.0, abs=1e-3)  # 10 and 20 uA halves, not 50 uA
    assert f["iref_n_ua"] == pytest.approx(-7.5, abs=1e-3)  # -5 and -10 uA halves, not +20 uA
    assert f["wrong_decisions"] == mc.MOD_WRONG == 2
    assert f["judged_decisions"] == mc.MOD_JUDGED > 600


def test_modulator_low_power_record(tmp_path):
    # low-power mode: 60 cycles at the low-power clock; power only, no density figures
    lines = case("modulator").splitlines()
    rows = [line.split() for line in lines[1:1 + 3 * (mc.K0 + 62)]]
    for row in rows:
        row[0] = repr(float(row[0]) * mc.T_LOW / mc.T_FAST)
    text = "\n".join([lines[0]] + [" ".join(r) for r in rows]) + "\n"
    rc, f, err = run("modulator", tmp_path, text, SIGNOFF_LP="1")
    assert rc == 0, err
    assert set(f) == {"power_mw", "iref_p_ua", "iref_n_ua", "wrong_decisions",
                      "judged_decisions", "zero_cycles"}
    # cycles 10..29 and 40..59: 30 cycles at 20 mW, 10 (cycles 50..59) at 3 mW
    assert f["power_mw"] == pytest.approx(15.75, abs=1e-3)
    assert f["iref_p_ua"] == pytest.approx(40.0, abs=1e-3)   # 30 at 50 uA, 10 at 10 uA
    assert f["iref_n_ua"] == pytest.approx(13.75, abs=1e-3)  # 30 at +20 uA, 10 at -5 uA
    assert f["wrong_decisions"] == 0                         # cycle 1 is in reset; 100 is beyond


@pytest.mark.parametrize("col", [8, 9, 10])
def test_modulator_without_a_reference_current_or_zero(tmp_path, col):
    fails("modulator", tmp_path, drop_column(case("modulator"), col), "missing column")


def test_modulator_tri_levels(tmp_path):
    # TRI = 1: 100 cycles a half, density of y = ZERO ? 0 : +-1 over cycles 20..99, 120..199
    y = np.where(mc.TRI_ZEROS > 0, 0.0, mc.TRI_SIGNS)
    d_pos, d_neg = density(y[20:100], tri=True), density(y[120:200], tri=True)
    rc, f, err = run("modulator", tmp_path, mc.modulator_tri_case(), SIGNOFF_TRI="1")
    assert rc == 0, err
    assert f["d_pos"] == pytest.approx(d_pos, rel=1e-6) and 0.49 < d_pos < 0.51
    assert f["d_neg"] == pytest.approx(d_neg, rel=1e-6) and -0.51 < d_neg < -0.49
    assert f["zero_cycles"] == mc.TRI_ZEROS.sum() > 40
    # the same record read as one bit (ZERO ignored) would miss by far more
    assert abs(density(mc.TRI_SIGNS[20:100]) - 0.5) > 0.1


def test_modulator_one_bit_counts_zero(tmp_path):
    zeros = np.zeros(700)
    zeros[[60, 420]] = 1
    text = mc.with_references((CASES / CASE["modulator"]).read_text(), zeros)
    rc, f, err = run("modulator", tmp_path, text)
    assert rc == 0, err
    assert f["zero_cycles"] == 2
    assert f["d_pos"] == pytest.approx(density(np.where(zeros > 0, 0, mc.MOD_BITS)[50:350],
                                               tri=True), rel=1e-6)


def test_modulator_bad_tri(tmp_path):
    fails("modulator", tmp_path, case("modulator"), "SIGNOFF_TRI", SIGNOFF_TRI="2")


def test_modulator_without_mode(tmp_path):
    fails("modulator", tmp_path, case("modulator"), "SIGNOFF_LP is not set", SIGNOFF_LP=None)


@pytest.mark.parametrize("lp", ["1", "1.0", None])
def test_offset_ideal(tmp_path, lp):
    rc, f, err = run("offset", tmp_path, case("offset"), SIGNOFF_LP=lp)
    assert rc == 0, err
    assert f == {"vos_mv": pytest.approx(800 * density(mc.OFFSET_BITS[50:150]), rel=1e-5)}
    assert 6 < f["vos_mv"] < 10                                # 8 mV input, right sign


def test_dcsweep_tri(tmp_path):
    rows = mc.dcsweep_rows(mc.DC_TRI_SIGNS, mc.DC_TRI_ZEROS)
    names = "time v(clk) v(pd) v(bit) v(lvl) v(zero)"
    text = "\n".join([names] + [" ".join(f"{x:.9g}" for x in r) for r in rows]) + "\n"
    rc, f, err = run("dcsweep", tmp_path, text, SIGNOFF_TRI="1")
    assert rc == 0, err
    y = np.where(mc.DC_TRI_ZEROS > 0, 0.0, mc.DC_TRI_SIGNS)
    d = density(y[50:350], tri=True)
    assert f["density"] == pytest.approx(d, abs=2e-6) and -0.26 < d < -0.24
    assert f["zero_cycles"] == mc.DC_TRI_ZEROS.sum() > 50


def test_dcsweep_ideal(tmp_path):
    rc, f, err = run("dcsweep", tmp_path, case("dcsweep"))
    assert rc == 0, err
    d = density(mc.DC_BITS[50:350])
    assert f["level"] == pytest.approx(-0.25)
    assert f["density"] == pytest.approx(d, abs=2e-6) and -0.26 < d < -0.24
    assert f["dc_err_pct"] == pytest.approx(100 * (d + 0.25), abs=2e-4)


def closed_form_wake(signals, band):
    """End of the first period (rising CLK edges of the case) after which every period mean of
    every signal (start, final, tau) stays within band(final) of final, less PD's fall."""
    rises = np.arange(3, mc.WAKE_PERIODS) * mc.T_FAST + 3.5 * mc.T_FAST / 8
    a, b = rises[:-1] - mc.WAKE_PD, rises[1:] - mc.WAKE_PD
    worst = 0.0
    for start, final, tau in signals:
        means = final + (start - final) * tau / (b - a) * (np.exp(-a / tau) - np.exp(-b / tau))
        fin = means[-10:].mean()
        out = np.flatnonzero(np.abs(means - fin) > band(fin))
        worst = max(worst, b[out[-1] + 1])
    return worst * 1e6


def test_wake_exp(tmp_path):
    rc, f, err = run("wake", tmp_path, case("wake"))
    assert rc == 0, err
    wake = closed_form_wake([(0, -mc.I1, mc.TAU_I1), (0, -mc.I2, mc.TAU_I2)],
                            lambda fin: 0.02 * abs(fin))
    cm = closed_form_wake([mc.CM1, mc.CM2], lambda fin: 0.01)
    assert 0.5 < wake < 1.0 and 0.3 < cm < 0.8
    assert f["wake_us"] == pytest.approx(wake, abs=1e-6)
    assert f["cm_settle_us"] == pytest.approx(cm, abs=1e-6)
    assert f["i1_ua"] == pytest.approx(40, rel=1e-4)
    assert f["i2_ua"] == pytest.approx(25, rel=1e-4)


def test_settle_exp(tmp_path):
    rc, f, err = run("settle", tmp_path, case("settle"))
    assert rc == 0, err
    want = [s * 1e9 for s in mc.settle_expected()]
    steps = {f"settle_ns_{k}" for k in range(1, 9)} | {f"step_err_mv_{k}" for k in range(2, 9)}
    assert set(f) == {"settle_ns", "sampler_pct", "sampler_gain"} | steps
    for k, s in enumerate(want, 1):
        assert f[f"settle_ns_{k}"] == pytest.approx(s, abs=0.05)
    assert f["settle_ns"] == f["settle_ns_2"] == pytest.approx(max(want), abs=0.05)
    assert f["sampler_gain"] == pytest.approx(mc.SETTLE_GAIN, abs=1e-6)
    assert f["sampler_pct"] == pytest.approx(mc.sampler_expected(), rel=1e-3)
    assert 0.04 < f["sampler_pct"] < 0.06
    # step A (+FS in, -FS fed back, the sixth phase): ideal -0.4 V, short by 0.2 % of it
    assert f["step_err_mv_6"] == pytest.approx(+0.002 * 400, abs=1e-3)


def test_settle_step_missing(tmp_path):
    # BIT held low: steps B, D, E, G are not in the record
    lines = case("settle").splitlines()
    low = [lines[0]] + [" ".join(w if i != 6 else "0" for i, w in enumerate(line.split()))
                        for line in lines[1:]]
    fails("settle", tmp_path, "\n".join(low) + "\n", "of the pattern are missing")


def test_settle_phase_count(tmp_path):
    # the record cut after the seventh stretched phase
    lines = case("settle").splitlines()
    cut_at = 520e-9 + 3 * mc.T_FAST + 7 * (mc.STRETCH + 11e-9) - 5e-9
    short = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < cut_at]
    fails("settle", tmp_path, "\n".join(short) + "\n", "the bench makes 8")


def test_pd_idle(tmp_path):
    rc, f, err = run("pd", tmp_path, case("pd"))
    assert rc == 0, err
    assert f == {"idd_ua": pytest.approx(mc.PD_IDLE * 1e6, rel=1e-6)}


# ---- bad input: non-zero exit, a message on stderr, no figure printed

def spoil_row(text, row, col, word):
    lines = text.splitlines()
    words = lines[row].split()
    words[col] = word
    lines[row] = " ".join(words)
    return "\n".join(lines) + "\n"


def cut(text, rows):
    """The header and the first `rows` data rows."""
    return "\n".join(text.splitlines()[:1 + rows]) + "\n"


def drop_column(text, col):
    return "\n".join(" ".join(w for i, w in enumerate(line.split()) if i != col)
                     for line in text.splitlines()) + "\n"


def fails(script, folder, text=None, words="", **env):
    rc, f, err = run(script, folder, text, **env)
    assert rc != 0 and f == {}
    assert f"post_{script}: error:" in err and words in err, err


@pytest.mark.parametrize("script", sorted(CASE))
def test_missing_file(tmp_path, script):
    fails(script, tmp_path, None, "no such file")


@pytest.mark.parametrize("script", sorted(CASE))
def test_empty_file(tmp_path, script):
    fails(script, tmp_path, "", "empty")


@pytest.mark.parametrize("script", sorted(CASE))
def test_nan(tmp_path, script):
    fails(script, tmp_path, spoil_row(case(script), 5, 1, "nan"), "NaN")


@pytest.mark.parametrize("script", sorted(CASE))
def test_garbled_row(tmp_path, script):
    fails(script, tmp_path, spoil_row(case(script), 5, 1, "1.8e"), "not a number")


@pytest.mark.parametrize("script", sorted(CASE))
def test_missing_column(tmp_path, script):
    fails(script, tmp_path, drop_column(case(script), 1), "missing column")


@pytest.mark.parametrize("script", ["modulator", "offset", "wake", "settle"])
def test_missing_vdd(tmp_path, script):
    fails(script, tmp_path, case(script), "SIGNOFF_VDD", SIGNOFF_VDD=None)


def test_missing_dir(tmp_path):
    fails("pd", tmp_path, case("pd"), "SIGNOFF_DIR", SIGNOFF_DIR=None)
    fails("pd", tmp_path, None, "not a folder", SIGNOFF_DIR=str(tmp_path / "absent"))


@pytest.mark.parametrize("lp", ["2", "fast", ""])
def test_mode_that_does_not_exist(tmp_path, lp):
    fails("modulator", tmp_path, case("modulator"), "no such mode", SIGNOFF_LP=lp)


def test_wrong_mode_for_the_clock(tmp_path):
    fails("modulator", tmp_path, case("modulator"), "does not match LP=1", SIGNOFF_LP="1")
    fails("wake", tmp_path, case("wake"), "does not match LP=1", SIGNOFF_LP="1")


def test_too_few_clock_edges(tmp_path):
    fails("modulator", tmp_path, cut(case("modulator"), 3 * 600), "need 700")
    fails("offset", tmp_path, cut(case("offset"), 3 * 100), "need 150")
    fails("wake", tmp_path, cut(case("wake"), 8 * 12), "need more than 10")


def test_record_ends_without_a_whole_last_period(tmp_path):
    # rows up to period K0 + 700's start: cycle 699's falling edge is in, the rise after it is not
    fails("modulator", tmp_path, cut(case("modulator"), 3 * (mc.K0 + 700) + 1), "beyond")


def test_pd_never_falls(tmp_path):
    lines = case("offset").splitlines()
    body = [" ".join("1.8" if i == 2 else w for i, w in enumerate(line.split()))
            for line in lines[1:]]
    fails("offset", tmp_path, "\n".join([lines[0]] + body) + "\n", "never falls")


def test_bit_not_settled_when_sampled(tmp_path):
    lines = case("offset").splitlines()
    k = 1 + 3 * (mc.K0 + 60) + 2          # cycle 60: its mid-period row and the next period's
    for row in (k, k + 1):                # first row, between which CLK falls
        lines[row] = " ".join(lines[row].split()[:3] + ["0.9"])
    fails("offset", tmp_path, "\n".join(lines) + "\n", "not a logic level")


def test_no_stretched_phase(tmp_path):
    # the record ends after RST falls and a few ordinary phases: the stretched phase in reset
    # does not count
    lines = case("settle").splitlines()
    short = [lines[0]] + [line for line in lines[1:] if float(line.split()[0]) < 700e-9]
    fails("settle", tmp_path, "\n".join(short) + "\n",
          "no p2 phase longer than 200 ns after RST falls")


def test_rst_never_falls(tmp_path):
    lines = case("settle").splitlines()
    held = [lines[0]] + [" ".join(w if i != 2 else "1.8" for i, w in enumerate(line.split()))
                         for line in lines[1:]]
    fails("settle", tmp_path, "\n".join(held) + "\n", "RST never falls")


def test_negative_total_current(tmp_path):
    fails("pd", tmp_path, spoil_row(case("pd"), 3, 2, "-1e-3"), "negative")


def test_pd_low_in_the_window(tmp_path):
    lines = case("pd").splitlines()
    late = [lines[0]] + [" ".join(w if i != 1 else "0" for i, w in enumerate(line.split()))
                         for line in lines[1:]]
    fails("pd", tmp_path, "\n".join(late) + "\n", "PD is not high")


def test_case_files_are_small():
    assert sum(p.stat().st_size for p in CASES.glob("*.txt")) < 200e3
