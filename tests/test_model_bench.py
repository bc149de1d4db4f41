"""benches/model_bench.py: the quantizer's TRI = 1 thresholds read from its bench's log."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
from meas import MeasError  # noqa: E402
import model_bench  # noqa: E402

LOG = """Circuit: quantizer_tri_tb
No. of Data Rows : 4012
thr_p_mv = 53.12
thr_n_mv = 47.9
tdec_tri_ns = 1.84
"""


def test_known_answer():
    assert model_bench.read_thresholds(LOG) == (53.12, 47.9)


def test_order_of_lines_does_not_swap():
    lines = LOG.splitlines()
    swapped = "\n".join([lines[0], lines[1], lines[3], lines[2], lines[4]])
    assert model_bench.read_thresholds(swapped) == (53.12, 47.9)


@pytest.mark.parametrize("text, why", [
    (LOG.replace("thr_n_mv = 47.9\n", ""), "0 thr_n_mv lines"),
    (LOG.replace("thr_p_mv = 53.12", "thr_p_mv = 53.1.2"), "unreadable"),
    (LOG.replace("thr_p_mv = 53.12", "thr_p_mv = nan"), "unreadable"),
    (LOG.replace("thr_p_mv = 53.12", "thr_p_mv ="), "unreadable"),
    (LOG.replace("thr_n_mv = 47.9", "thr_n_mv = -47.9"), "not a magnitude"),
    (LOG.replace("thr_n_mv = 47.9", "thr_n_mv = 0.0479"), "not a magnitude"),
    (LOG + "thr_p_mv = 51\n", "2 thr_p_mv lines"),
    ("", "0 thr_p_mv lines"),
])
def test_missing_or_garbled_fails(text, why):
    with pytest.raises(MeasError, match=why):
        model_bench.read_thresholds(text)


def test_missing_deck_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model_bench, "ROOT", tmp_path)
    with pytest.raises(MeasError, match="no bench deck"):
        model_bench.thresholds(tmp_path)
