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


def put_command(root, bench, run, text, with_run_log=False):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    if with_run_log:
        (folder / "run.log").write_text("Total analysis time (seconds) = 999\n")


def test_command_bench_counts_its_cpu_s_once(tmp_path):
    put_command(tmp_path, "model", "tt", "a2 = 0.5\ncpu_s = 80\n")
    put_command(tmp_path, "modulator", "tt_lp_0.0", "err_pct = 0.01\ncpu_s = 400\n",
                with_run_log=True)
    put_command(tmp_path, "modulator", "ff_cold_lp_0.0", "cpu_s = 900\n")
    table = bench_seconds(tmp_path)
    assert table["model"] == (1, 80.0, 80.0)
    assert table["modulator"] == (2, 1300.0, 900.0)


def test_command_log_without_cpu_fails(tmp_path):
    put_command(tmp_path, "decim_bench", "tt", "failures = 0\n")
    with pytest.raises(MeasError, match="no 'cpu_s = '"):
        bench_seconds(tmp_path)
