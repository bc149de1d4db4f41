# ----------------------------------------------------------------------------------------------
# tri_thresholds.py  three-level model at given quantizer thresholds
# ----------------------------------------------------------------------------------------------
"""Peak SNDR of the model in TRI = 1 with the thresholds of a parameter file replaced by given
ones (a worst mismatch sample's, or a check of the architecture's sensitivity), beside the file's
own. The bench's tone and amplitude grid; one noise seed, the file's.

Writes thresholds.md (the table, also printed) into the output folder; exits 1 on a missing or
garbled parameter file, a malformed pair or a failed run.
Run from the project root:
    python3 meas/tri_thresholds.py OUT_FOLDER PARAMS P,N [P,N ...] [--mode fast|low] [-j 2]
where P and N are the magnitudes in mV (the levels switch at x2 = +P and x2 = -N), for example
    python3 meas/tri_thresholds.py build/sim/thr-tt build/sim/model-tt/spec/model/tt/fast.params 37,37 55,55
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, model_run, postenv

FIGURE_NAMES = ("q_thr_p_mv", "q_thr_n_mv")


def parse_pair(text):
    """(P, N) in mV from 'P,N'; both positive and finite."""
    parts = text.split(",")
    if len(parts) != 2:
        raise MeasError(f"thresholds {text!r} are not P,N")
    try:
        p, n = float(parts[0]), float(parts[1])
    except ValueError:
        raise MeasError(f"thresholds {text!r} are not two numbers") from None
    if not (math.isfinite(p) and math.isfinite(n) and p > 0 and n > 0):
        raise MeasError(f"thresholds {text!r}: both are magnitudes, positive and finite")
    return p, n


def file_thresholds(params_file):
    """(P, N) of a parameter file."""
    params_file = Path(params_file)
    if not params_file.is_file():
        raise MeasError(f"no parameter file {params_file}")
    got = {}
    for line in params_file.read_text().splitlines():
        key, sep, val = line.partition("=")
        if sep and key.strip() in FIGURE_NAMES:
            try:
                got[key.strip()] = float(val)
            except ValueError:
                raise MeasError(f"{params_file}: {line.strip()!r} is not a number") from None
    for name in FIGURE_NAMES:
        if name not in got:
            raise MeasError(f"{params_file} has no {name}")
    return got["q_thr_p_mv"], got["q_thr_n_mv"]


def with_thresholds(params_file, p, n, path):
    """Copy of a parameter file with its two thresholds set."""
    tmp = model_run.with_value(params_file, "q_thr_p_mv", p, path)
    return model_run.with_value(tmp, "q_thr_n_mv", n, path)


def table(rows):
    lines = ["| thresholds +P / -N (mV) | source | peak SNDR, TRI = 1 | at |",
             "| --- | --- | ---: | ---: |"]
    for (p, n), source, best, at in rows:
        lines.append(f"| +{p:g} / -{n:g} | {source} | {best:.2f} dB | {at:+.1f} dBFS |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("params")
    ap.add_argument("pairs", nargs="+", help="P,N in mV")
    ap.add_argument("--mode", choices=sorted(model_run.TONES), default="fast")
    ap.add_argument("-j", type=int, default=2, help="model runs at once (at most 2)")
    args = ap.parse_args(argv)
    pairs = [parse_pair(t) for t in args.pairs]
    own = file_thresholds(args.params)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    cases = [(own, "the file's", Path(args.params))]
    for k, (p, n) in enumerate(pairs):
        cases.append(((p, n), "given", with_thresholds(args.params, p, n, out / f"thr{k}.params")))
    exe = model_run.build(out / "model_obj")
    tone = model_run.TONES[args.mode]

    def one(k):
        pair, source, pfile = cases[k]
        rows = model_run.sweep(exe, pfile, out / f"bits{k}", tone["bin"], tone["n"], tri=1)
        return (pair, source) + model_run.peak(rows)

    with ThreadPoolExecutor(max(1, min(2, args.j))) as pool:
        done = list(pool.map(one, range(len(cases))))
    text = f"{args.mode} mode, {args.params}\n\n" + table(done)
    (out / "thresholds.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    postenv.run(main)
