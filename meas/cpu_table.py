# ----------------------------------------------------------------------------------------------
# cpu_table.py  CPU seconds of a sign-off run by bench
# ----------------------------------------------------------------------------------------------
"""CPU seconds of every simulation of a sign-off run, a bench a row.

Every deck ends with `rusage time`, which ngspice prints as `Total analysis time (seconds) = X`.
The run logs below a folder of `signoff run` or `signoff sim` are summed by bench (the folder
under spec/); a log without that line fails the table.
Run: python3 meas/cpu_table.py build/signoff/sdm
"""
import re
import sys
from collections import defaultdict
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, postenv

TIME = re.compile(r"^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$", re.M)


def bench_seconds(folder):
    """{bench: (runs, total CPU seconds, slowest run's seconds)} of every run.log below folder."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasError(f"{folder}: no such folder")
    table = defaultdict(lambda: [0, 0.0, 0.0])
    logs = sorted(folder.rglob("run.log"))
    if not logs:
        raise MeasError(f"{folder}: no run.log below it")
    for log in logs:
        parts = log.relative_to(folder).parts
        if "spec" not in parts[:-2]:
            continue
        bench = parts[parts.index("spec") + 1]
        found = TIME.findall(log.read_text(errors="replace"))
        if not found:
            raise MeasError(f"{log}: no 'Total analysis time' line")
        seconds = sum(float(x) for x in found)
        row = table[bench]
        row[0] += 1
        row[1] += seconds
        row[2] = max(row[2], seconds)
    if not table:
        raise MeasError(f"{folder}: no bench run below a spec folder")
    return {bench: tuple(row) for bench, row in table.items()}


def main():
    if len(sys.argv) != 2:
        raise MeasError("usage: cpu_table.py FOLDER")
    table = bench_seconds(sys.argv[1])
    print("| bench | runs | CPU minutes | slowest run (min) |")
    print("|---|---|---|---|")
    for bench in sorted(table, key=lambda b: -table[b][1]):
        runs, total, slowest = table[bench]
        print(f"| {bench} | {runs} | {total / 60:.1f} | {slowest / 60:.1f} |")
    print(f"| all | {sum(r[0] for r in table.values())} | "
          f"{sum(r[1] for r in table.values()) / 60:.1f} | |")


if __name__ == "__main__":
    postenv.run(main)
