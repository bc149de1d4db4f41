# ----------------------------------------------------------------------------------------------
# dc_table.py  DC transfer table of a sweep
# ----------------------------------------------------------------------------------------------
"""The DC transfer as a table, from the printed lines of a dcsweep run.

Reads lines `dcsweep CORNER lp=... level=...: level=L, density=D, dc_err_pct=E` and prints one row
a level, in order of level; every level of the sweep must be there exactly once.
Run: python3 meas/dc_table.py LOG
"""
import re
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, postenv

LEVELS = (-0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75)
LINE = re.compile(r"^dcsweep .*?: (.*)$")


def parse(text):
    """{level: (density, dc_err_pct)} of every dcsweep line."""
    table = {}
    for line in text.splitlines():
        match = LINE.match(line.strip())
        if not match:
            continue
        try:
            figures = dict((k.strip(), float(v)) for k, v in
                           (item.split("=") for item in match.group(1).split(",")))
            level, row = figures["level"], (figures["density"], figures["dc_err_pct"])
        except (ValueError, KeyError):
            raise MeasError(f"unreadable dcsweep line: {line.strip()!r}") from None
        key = round(level, 3)
        if key in table:
            raise MeasError(f"level {level:g} appears twice")
        table[key] = row
    missing = [x for x in LEVELS if round(x, 3) not in table]
    if missing:
        raise MeasError(f"levels {missing} are missing")
    return table


def main():
    if len(sys.argv) != 2:
        raise MeasError("usage: dc_table.py LOG")
    path = Path(sys.argv[1])
    if not path.is_file():
        raise MeasError(f"{path}: no such file")
    table = parse(path.read_text())
    print("level (FS)  density    error (% FS)")
    for level in sorted(table):
        density, err = table[level]
        print(f"{level:+10.2f}  {density:+9.5f}  {err:+12.4f}")


if __name__ == "__main__":
    postenv.run(main)
