"""meas/tri_thresholds.py and meas/noise_table.py: threshold pairs and copies, the noise sources'
sum, and missing or garbled inputs."""
import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError, noise_table, tri_thresholds  # noqa: E402

IDEAL = Path(__file__).resolve().parents[1] / "model" / "ideal.params"


def test_pair_known_answer():
    assert tri_thresholds.parse_pair("37,55.5") == (37.0, 55.5)
    assert tri_thresholds.parse_pair("55.5,37") == (55.5, 37.0)


@pytest.mark.parametrize("text", ["37", "37,-37", "0,50", "a,50", "37,37,37", "nan,50", ""])
def test_pair_garbled(text):
    with pytest.raises(MeasError):
        tri_thresholds.parse_pair(text)


def test_copy_sets_both_thresholds(tmp_path):
    out = tri_thresholds.with_thresholds(IDEAL, 37, 55, tmp_path / "c.params")
    assert tri_thresholds.file_thresholds(out) == (37.0, 55.0)
    assert tri_thresholds.file_thresholds(IDEAL) == (50.0, 50.0)
    assert out.read_text().count("\n") == IDEAL.read_text().count("\n")


def test_file_without_threshold_fails(tmp_path):
    f = tmp_path / "p.params"
    f.write_text("".join(ln for ln in IDEAL.read_text().splitlines(True)
                         if not ln.startswith("q_thr_n_mv")))
    with pytest.raises(MeasError, match="no q_thr_n_mv"):
        tri_thresholds.file_thresholds(f)
    with pytest.raises(MeasError, match="no parameter file"):
        tri_thresholds.file_thresholds(tmp_path / "none.params")


FIGS = {"ktc_1_uv": 125.77, "noise_1_white_fast_uv": 126.64, "noise_1_flicker_fast_uv": 215.43,
        "noise_1_fast_uv": 279.756}


def test_sources_known_answer():
    s = noise_table.sources(FIGS, "fast")
    assert (s["ktc"], s["white"], s["flicker"], s["total"]) == (125.77, 126.64, 215.43, 279.756)
    assert noise_table.without_flicker(s) == pytest.approx(178.48, abs=0.01)


def test_sources_must_add_up():
    # flicker read as a per-clock figure without its OSR factor (215.43 / sqrt(88))
    bad = dict(FIGS, noise_1_flicker_fast_uv=215.43 / math.sqrt(88))
    with pytest.raises(MeasError, match="add to"):
        noise_table.sources(bad, "fast")


@pytest.mark.parametrize("drop", ["ktc_1_uv", "noise_1_white_fast_uv", "noise_1_flicker_fast_uv",
                                  "noise_1_fast_uv"])
def test_sources_missing(drop):
    figs = {k: v for k, v in FIGS.items() if k != drop}
    with pytest.raises(MeasError, match=f"no {drop}"):
        noise_table.sources(figs, "fast")
    with pytest.raises(MeasError, match="no noise_1_white_low_uv"):
        noise_table.sources(FIGS, "low")


def test_sources_garbled():
    with pytest.raises(MeasError, match="not a noise"):
        noise_table.sources(dict(FIGS, ktc_1_uv=math.nan), "fast")
