"""meas.timed: a command's CPU seconds, its exit status kept."""
import subprocess
import sys
from pathlib import Path

TIMED = str(Path(__file__).resolve().parents[1] / "meas" / "timed.py")


def run(*args):
    return subprocess.run([sys.executable, TIMED, *args], capture_output=True, text=True)


def test_passes_output_and_prints_cpu():
    r = run("echo failures = 0; python3 -c 'sum(range(3000000))'")
    assert r.returncode == 0
    lines = r.stdout.splitlines()
    assert lines[0] == "failures = 0"
    cpu = float(lines[-1].split("=")[1])
    assert lines[-1].startswith("cpu_s = ") and 0.01 < cpu < 30


def test_failing_command_keeps_status_and_prints_no_cpu():
    r = run("echo x; exit 3")
    assert r.returncode == 3
    assert "cpu_s" not in r.stdout


def test_no_command_fails():
    assert run().returncode == 2
    assert run("  ").returncode == 2
