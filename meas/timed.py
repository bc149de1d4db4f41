# ----------------------------------------------------------------------------------------------
# timed.py  a command bench's CPU seconds
# ----------------------------------------------------------------------------------------------
"""Runs a shell command, passes its output and exit status on, and prints `cpu_s = X`: the
command's CPU seconds, for the CPU table (meas/cpu_table.py). No line when the command fails.
Run: python3 meas/timed.py 'make -s decim-bench'
"""
import os
import subprocess
import sys


def main(argv):
    if len(argv) != 2 or not argv[1].strip():
        print("usage: timed.py 'COMMAND'", file=sys.stderr)
        return 2
    done = subprocess.run(["bash", "-e", "-o", "pipefail", "-c", argv[1]])
    if done.returncode != 0:
        return done.returncode
    t = os.times()
    sys.stdout.flush()
    print(f"cpu_s = {t.children_user + t.children_system:.6g}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
