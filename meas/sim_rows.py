# ----------------------------------------------------------------------------------------------
# sim_rows.py  rows of one user run, its own mode only
# ----------------------------------------------------------------------------------------------
"""Prints the rows of a `signoff sim` log that apply to the run's mode, and decides whether the
run completed.

`signoff sim` judges every row that reads a bench's figures, so a fast-mode run also prints the
low-power rows as missed. Rows whose `at` in the configuration excludes the run's value of a
parameter are left out here (counted on one line), and so, with --mode or --tri, are the rows of
a bench without parameters (the model's) named for another mode: a token fast or low, or tri, in
the row's name. The rest of the log is printed as signoff gave it.
The run completed when every row kept reads met or missed; a row not measured, or no row at all,
means it did not. The verdict of a row stays signoff run's.
Run: python3 meas/sim_rows.py LOG CONFIG [--at lp=0] [--mode fast|low] [--tri 0|1] [--status N]
"""
import argparse
import re
import sys
import tomllib
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, postenv

ROW = re.compile(r"^row (\w+), (.*)$")


def load_config(path):
    """{row name: its `at` table} of a configuration and the files it includes (paths from the
    project's root, as signoff reads them)."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"{path}: no such configuration")
    try:
        data = tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as err:
        raise MeasError(f"{path}: {err}") from err
    rows = {}
    includes = data.get("include", [])
    for inc in [includes] if isinstance(includes, str) else includes:
        rows.update(load_config(inc))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec.get("at", {})
    return rows


def applies(at, run_at):
    """True unless the row's `at` names a parameter of the run and excludes its value."""
    for key, value in run_at.items():
        if key in at:
            allowed = at[key] if isinstance(at[key], list) else [at[key]]
            if not any(abs(float(a) - value) < 1e-9 for a in allowed):
                return False
    return True


def named_for(name, mode=None, tri=None):
    """False when the row's name marks another mode: a fast or low token, and among such rows
    a tri token against --tri. A name with neither token is every mode's."""
    tokens = name.split("_")
    if not {"fast", "low"} & set(tokens):
        return True
    other = {"fast": "low", "low": "fast"}.get(mode)
    if other and other in tokens:
        return False
    return tri is None or ("tri" in tokens) == bool(tri)


def parse_at(items):
    run_at = {}
    for item in items:
        key, sep, value = item.partition("=")
        try:
            run_at[key.strip()] = float(value)
        except ValueError:
            raise MeasError(f"--at {item}: not NAME=NUMBER") from None
        if not sep or not key.strip():
            raise MeasError(f"--at {item}: not NAME=NUMBER")
    return run_at


def select(log_text, rows, run_at, mode=None, tri=None):
    """(lines kept, rows left out, rows kept whose status is neither met nor missed); lines that
    are not rows are kept as they are."""
    kept, left, broken = [], 0, []
    for line in log_text.splitlines():
        m = ROW.match(line.strip())
        if not m:
            kept.append(line)
            continue
        name, status = m.groups()
        if name not in rows:
            raise MeasError(f"row {name} of the log is not in the configuration")
        if not applies(rows[name], run_at) or not named_for(name, mode, tri):
            left += 1
            continue
        kept.append(line.strip())
        if not (status.startswith("met") or status.startswith("missed")):
            broken.append(name)
    return kept, left, broken


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("log")
    ap.add_argument("config")
    ap.add_argument("--at", action="append", default=[])
    ap.add_argument("--mode", choices=("fast", "low"))
    ap.add_argument("--tri", type=int, choices=(0, 1))
    ap.add_argument("--status", type=int, default=0, help="signoff sim's exit status")
    args = ap.parse_args()
    log = Path(args.log)
    if not log.is_file():
        raise MeasError(f"{log}: no such log")
    rows = load_config(args.config)
    kept, left, broken = select(log.read_text(errors="replace"), rows, parse_at(args.at),
                                args.mode, args.tri)
    for line in kept:
        print(line)
    if left:
        print(f"({left} rows of another mode not shown: the run does not judge them)")
    if args.status not in (0, 1):
        raise MeasError(f"signoff sim ended with status {args.status}; see {log}")
    if not any(ROW.match(line.strip()) for line in kept):
        raise MeasError(f"{log}: no row of this run's mode; the run did not complete")
    if broken:
        raise MeasError(f"not judged as met or missed: {', '.join(broken)}; see {log}")
    print("run complete; each row's verdict is signoff run's (signoff/pending lists the open ones)")


if __name__ == "__main__":
    postenv.run(main)
