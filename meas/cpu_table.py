# ----------------------------------------------------------------------------------------------
# cpu_table.py  CPU seconds of a sign-off run by bench
# ----------------------------------------------------------------------------------------------
"""CPU seconds of every simulation of a sign-off run, a bench a row.

Every deck ends with `rusage time`, which ngspice prints as `Total analysis time (seconds) = X`;
every command bench prints `cpu_s = X`, its own and its children's CPU seconds. The runs below a
folder of `signoff run` or `signoff sim` are summed by bench (the folder under spec/); a log
without its line fails the table.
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


CPU = re.compile(r"^cpu_s = ([0-9.eE+-]+)\s*$", re.M)


def run_seconds(run):
    """CPU seconds of one run folder: a command bench's own cpu_s, else the deck's analysis time."""
    command = run / "command.log"
    if command.is_file():
        found = CPU.findall(command.read_text(errors="replace"))
        if not found:
            raise MeasError(f"{command}: no 'cpu_s = ' line")
        return float(found[-1])
    log = run / "run.log"
    found = TIME.findall(log.read_text(errors="replace"))
    if not found:
        raise MeasError(f"{log}: no 'Total analysis time' line")
    return sum(float(x) for x in found)


def bench_seconds(folder):
    """{bench: (runs, total CPU seconds, slowest run's seconds)} of every run below folder.

    A run is a folder under spec/BENCH/ holding run.log (a deck) or command.log (a command bench,
    which prints its own cpu_s).
    """
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasError(f"{folder}: no such folder")
    table = defaultdict(lambda: [0, 0.0, 0.0])
    runs = sorted({log.parent for name in ("run.log", "command.log")
                   for log in folder.rglob(name)})
    if not runs:
        raise MeasError(f"{folder}: no run.log or command.log below it")
    for run in runs:
        parts = run.relative_to(folder).parts
        if "spec" not in parts[:-1]:
            continue
        bench = parts[parts.index("spec") + 1]
        seconds = run_seconds(run)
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
