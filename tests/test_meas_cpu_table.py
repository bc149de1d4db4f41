"""meas.cpu_table: CPU seconds by bench from the run logs."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from meas import MeasError  # noqa: E402
from meas.cpu_table import bench_seconds  # noqa: E402


def put(root, bench, run, seconds):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    text = "Circuit: x\n" + "".join(f"Total analysis time (seconds) = {s}\n" for s in seconds)
    (folder / "run.log").write_text(text)


def test_sums_by_bench_in_both_orders(tmp_path):
    put(tmp_path, "wake", "tt_lp_0.0", [30.0])
    put(tmp_path, "wake", "ss_cold_lp_0.0", [90.0])
    put(tmp_path, "ota1_ac", "tt_lp_0.0", [2.0, 3.0])
    table = bench_seconds(tmp_path)
    assert table["wake"] == (2, 120.0, 90.0)
    assert table["ota1_ac"] == (1, 5.0, 5.0)


def test_log_without_time_fails(tmp_path):
    put(tmp_path, "pd", "tt", [])
    with pytest.raises(MeasError, match="no 'Total analysis time'"):
        bench_seconds(tmp_path)


def test_missing_folder_or_logs(tmp_path):
    with pytest.raises(MeasError, match="no such folder"):
        bench_seconds(tmp_path / "absent")
    with pytest.raises(MeasError, match="no run.log"):
        bench_seconds(tmp_path)
