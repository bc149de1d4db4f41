"""meas.sim_rows: the rows of a user run's own mode, and whether the run completed."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.sim_rows import applies, load_config, named_for, parse_at, select  # noqa: E402

CONFIG = """
[[spec]]
name = "power_fast"
at = {lp = 0}
[[spec]]
name = "power_low"
at = {lp = 1}
[[spec]]
name = "wrong_decisions"
at = {lp = [0, 1]}
[[spec]]
name = "err_tri"
at = {lp = 0, tri = 1}
[[spec]]
name = "q_sign"
"""

LOG = """model tt: a=1
row power_fast, met on the schematic: 1.95 mW (at most 2.5) at tt lp=0.0
row power_low, missed on the schematic: 1.95 mW (at most 0.6) at tt lp=0.0
row wrong_decisions, met on the schematic: 0 (at most 0) at tt lp=0.0
Not a sign-off.
"""


@pytest.fixture
def rows(tmp_path):
    (tmp_path / "c.toml").write_text(CONFIG)
    return load_config(tmp_path / "c.toml")


def test_fast_run_hides_the_low_row(rows):
    kept, left, broken = select(LOG, rows, {"lp": 0.0})
    assert [k.split(",")[0] for k in kept if k.startswith("row")] == \
        ["row power_fast", "row wrong_decisions"]
    assert kept[0] == "model tt: a=1" and kept[-1] == "Not a sign-off."
    assert (left, broken) == (1, [])


def test_low_run_hides_the_fast_row(rows):
    log = LOG.replace("lp=0.0", "lp=1.0")
    kept, left, _ = select(log, rows, {"lp": 1.0})
    assert [k.split(",")[0] for k in kept if k.startswith("row")] == \
        ["row power_low", "row wrong_decisions"]
    assert left == 1


def test_tri_rows_follow_tri():
    at = {"lp": 0, "tri": 1}
    assert applies(at, {"lp": 0.0, "tri": 1.0})
    assert not applies(at, {"lp": 0.0, "tri": 0.0})
    assert not applies(at, {"lp": 1.0, "tri": 1.0})
    assert applies({}, {"lp": 1.0})


def test_row_not_measured_is_broken(rows):
    log = LOG + "row wrong_decisions, not measured: the run failed at tt lp=0.0\n"
    _, _, broken = select(log, rows, {"lp": 0.0})
    assert broken == ["wrong_decisions"]


def test_unknown_row_fails(rows):
    with pytest.raises(MeasError, match="not in the configuration"):
        select("row nosuch, met: 1 at tt\n", rows, {})


def test_garbled_at_fails():
    with pytest.raises(MeasError, match="NAME=NUMBER"):
        parse_at(["lp"])
    with pytest.raises(MeasError, match="NAME=NUMBER"):
        parse_at(["lp=fast"])
    assert parse_at(["lp=1", "tri=0"]) == {"lp": 1.0, "tri": 0.0}


def test_missing_or_garbled_config_fails(tmp_path):
    with pytest.raises(MeasError, match="no such configuration"):
        load_config(tmp_path / "none.toml")
    (tmp_path / "bad.toml").write_text("[[spec]\nname=")
    with pytest.raises(MeasError):
        load_config(tmp_path / "bad.toml")


def test_model_rows_by_name():
    assert named_for("sndr_fast", "fast", 0) and not named_for("sndr_low", "fast", 0)
    assert named_for("sndr_low_stretch", "low", 0) and not named_for("sndr_fast_stretch", "low")
    assert named_for("model_sndr_tri_fast", "fast", 1)
    assert not named_for("model_sndr_tri_fast", "fast", 0)
    assert not named_for("sndr_fast", "fast", 1)
    assert named_for("model_a2", "low", 1) and named_for("model_a2", "fast", 0)
