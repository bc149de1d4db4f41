"""meas/amp_grid.py: the fine amplitude grid, seeded parameter copies, the record's table."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError, amp_grid  # noqa: E402

IDEAL = Path(__file__).resolve().parents[1] / "model" / "ideal.params"


def test_grid_ends_and_step():
    g = amp_grid.grid()
    assert len(g) == 61
    assert g[0] == -7.0 and g[-1] == -1.0
    assert g[1] - g[0] == pytest.approx(0.1)


def test_with_seed_sets_only_the_seed(tmp_path):
    out = amp_grid.with_seed(IDEAL, 3, tmp_path / "s3.params")
    old = IDEAL.read_text().splitlines()
    new = out.read_text().splitlines()
    changed = [(a, b) for a, b in zip(old, new) if a != b]
    assert len(old) == len(new)
    assert len(changed) == 1
    assert changed[0][1].split("=")[1].strip() == "3"


def test_with_seed_missing_or_garbled(tmp_path):
    with pytest.raises(MeasError):
        amp_grid.with_seed(tmp_path / "none.params", 1, tmp_path / "x.params")
    bad = tmp_path / "bad.params"
    bad.write_text("vref = 0.8\n")
    with pytest.raises(MeasError):
        amp_grid.with_seed(bad, 1, tmp_path / "x.params")


@pytest.mark.parametrize("rows", [
    [(1, 76.12, -3.5), (2, 75.31, -4.0), (3, 76.90, -3.1)],
    [(3, 76.90, -3.1), (2, 75.31, -4.0), (1, 76.12, -3.5)],
])
def test_table_spread_either_order(rows):
    md = amp_grid.table_md({"tt": rows})
    assert "| tt | all | 75.31 to 76.90 | |" in md
    assert "| tt | 3 | 76.90 | -3.1 |" in md


def test_table_empty_fails():
    with pytest.raises(MeasError):
        amp_grid.table_md({})
    with pytest.raises(MeasError):
        amp_grid.table_md({"tt": []})


def test_parse_sets():
    assert amp_grid.parse_sets(["tt=a.params", "ideal=b.params"]) == {
        "tt": Path("a.params"), "ideal": Path("b.params")}
    for bad in (["tt"], ["=a.params"], ["tt="], ["tt=a", "tt=b"]):
        with pytest.raises(MeasError):
            amp_grid.parse_sets(bad)


def test_main_missing_params_file(tmp_path):
    with pytest.raises(MeasError):
        amp_grid.main([str(tmp_path / "out"), f"tt={tmp_path / 'none.params'}"])
