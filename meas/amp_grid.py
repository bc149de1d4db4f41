# ----------------------------------------------------------------------------------------------
# amp_grid.py  model peak SNDR on a fine amplitude grid
# ----------------------------------------------------------------------------------------------
"""Peak SNDR at the fixed test tone over -7...-1 dBFS in 0.1 dB steps, for each parameter file
and each noise seed.

Writes amp_grid.md (the table, also printed) into the output folder; exits 1 with a message on a
missing or garbled parameter file or a failed run.
Run from the project root:
    python3 meas/amp_grid.py OUT_FOLDER NAME=PARAMS [NAME=PARAMS ...] [--seeds 1 2 3] [-j 2]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, model_run, postenv, sndr_plot
from meas.sndr import amplitudes_dbfs

GRID = (-7.0, -1.0, 0.1)      # dBFS: low, high, step
MODE = "fast"


def grid():
    return [round(a, 1) for a in amplitudes_dbfs(*GRID)]


def with_seed(params_file, seed, path):
    """Copy of a parameter file with its seed line set to seed."""
    return model_run.with_value(params_file, "seed", int(seed), path)


def peaks(exe, params_file, workdir, seeds, tone_bin, n, jobs=1):
    """[(seed, peak SNDR dB, its dBFS)] over the grid, one row a seed."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    def one(seed):
        pfile = with_seed(params_file, seed, workdir / f"seed{seed}.params")
        rows = model_run.sweep(exe, pfile, workdir / f"seed{seed}", tone_bin, n, grid())
        best, at = sndr_plot.peak_of([(a, s) for a, s, _ in rows])
        return seed, best, at

    with ThreadPoolExecutor(max(1, min(2, jobs))) as pool:
        return list(pool.map(one, seeds))


def table_md(results):
    """Markdown table of {name: [(seed, peak, at)]}, with each set's lowest and highest peak."""
    if not results or not any(results.values()):
        raise MeasError("no peak in the record")
    lines = ["| parameters | seed | peak SNDR (dB) | at (dBFS) |",
             "| --- | ---: | ---: | ---: |"]
    for name, rows in results.items():
        for seed, best, at in rows:
            lines.append(f"| {name} | {seed} | {best:.2f} | {at:+.1f} |")
        lo = min(r[1] for r in rows)
        hi = max(r[1] for r in rows)
        lines.append(f"| {name} | all | {lo:.2f} to {hi:.2f} | |")
    return "\n".join(lines) + "\n"


def parse_sets(items):
    """{name: path} from NAME=PATH arguments; a malformed one or a repeated name raises."""
    sets = {}
    for item in items:
        name, sep, path = item.partition("=")
        if not sep or not name or not path:
            raise MeasError(f"expected NAME=PARAMS, got {item!r}")
        if name in sets:
            raise MeasError(f"parameter set {name} given twice")
        sets[name] = Path(path)
    return sets


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out", help="output folder")
    ap.add_argument("sets", nargs="+", help="NAME=PARAMS, fast-mode parameter files")
    ap.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    ap.add_argument("-j", "--jobs", type=int, default=1, help="model runs at once (at most 2)")
    args = ap.parse_args(argv)
    sets = parse_sets(args.sets)
    for path in sets.values():
        if not path.is_file():
            raise MeasError(f"no parameter file {path}")
    out = Path(args.out)
    tone = model_run.TONES[MODE]
    exe = model_run.build(out / "model_obj")
    results = {name: peaks(exe, path, out / name, args.seeds, tone["bin"], tone["n"], args.jobs)
               for name, path in sets.items()}
    md = table_md(results)
    (out / "amp_grid.md").write_text(md)
    print(md, end="")
    return 0


if __name__ == "__main__":
    postenv.run(main)
