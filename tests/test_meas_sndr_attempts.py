"""meas/sndr_attempts.py: the attempts' noise at int1, parameter copies, the run folders."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError, sndr_attempts  # noqa: E402

IDEAL = Path(__file__).resolve().parents[1] / "model" / "ideal.params"


def test_noise_known_answers():
    # 281 uV of which flicker 214 uV in band (22.8 uV a clock, OSR 88)
    flicker = 214.0 / math.sqrt(88)
    assert sndr_attempts.noise_1_uv(281.0, flicker, 1) == pytest.approx(281.0)
    assert sndr_attempts.noise_1_uv(281.0, flicker, 2) == pytest.approx(198.7, abs=0.1)
    assert sndr_attempts.noise_1_uv(281.0, flicker, 3) == pytest.approx(
        math.sqrt(281.0 ** 2 - 0.75 * 214.0 ** 2), rel=1e-6)
    assert sndr_attempts.noise_1_uv(281.0, flicker, 3) == pytest.approx(211.2, abs=0.2)


def test_noise_bad_inputs():
    for noise, flicker, attempt in ((0, 1, 1), (math.nan, 1, 1), (281, math.inf, 1),
                                    (100, 20, 1), (281, 22.8, 4)):
        with pytest.raises(MeasError):
            sndr_attempts.noise_1_uv(noise, flicker, attempt)


def test_with_noise_sets_only_noise_1(tmp_path):
    out = sndr_attempts.with_noise(IDEAL, 198.7, tmp_path / "n.params")
    old = IDEAL.read_text().splitlines()
    new = out.read_text().splitlines()
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new) and len(changed) == 1
    assert changed[0][1].startswith("noise_1_uv")
    assert float(changed[0][1].split("=")[1]) == pytest.approx(198.7)


def test_cases_read_both_modes(tmp_path):
    (tmp_path / "command.log").write_text(
        "noise_1_fast_uv = 280\nota_flicker_1_fast_uv = 22.9\n"
        "noise_1_low_uv = 273\nota_flicker_1_low_uv = 22.2\n")
    got = sndr_attempts.cases([("tt", tmp_path)])
    assert len(got) == 6
    fast2 = [c for c in got if c[1] == "fast" and c[2] == 2][0]
    low1 = [c for c in got if c[1] == "low" and c[2] == 1][0]
    assert fast2[4] == pytest.approx(280 / math.sqrt(2))
    assert low1[4] == pytest.approx(273)
    assert low1[3] == tmp_path / "low.params"


def test_cases_missing_log_or_figure(tmp_path):
    with pytest.raises(MeasError):
        sndr_attempts.cases([("tt", tmp_path)])
    (tmp_path / "command.log").write_text("noise_1_fast_uv = 280\n")
    with pytest.raises(MeasError):
        sndr_attempts.cases([("tt", tmp_path)])
