"""Makefile: every run target extracts the drawn leaves before its bench, on a dry run."""
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
LEAVES_SCRIPT = "layout/leaves_ext.tcl"

# targets whose benches hold a drawn leaf (sdm.toml's `extracted =`)
RUN_TARGETS = ["tran", "wake", "settle", "ota", "pd", "sndr", "sweep", "finegrid", "thresholds",
               "noisetable", "attempts"]


def dry_run(*args):
    """make's commands for a target as in a fresh clone (-B: nothing built), none of them run."""
    return subprocess.run(["make", "-n", "-B", *args], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.parametrize("target", RUN_TARGETS)
def test_run_target_extracts_leaves_first(target):
    r = dry_run(target)
    assert r.returncode == 0, r.stderr
    out = r.stdout
    assert LEAVES_SCRIPT in out
    assert out.index(LEAVES_SCRIPT) < out.index("signoff sim")


def test_logic_target_needs_no_leaves():
    r = dry_run("decim-reset")
    assert r.returncode == 0, r.stderr
    assert "vvp" in r.stdout and LEAVES_SCRIPT not in r.stdout


def test_unknown_target_fails():
    r = dry_run("no-such-target")
    assert r.returncode != 0
