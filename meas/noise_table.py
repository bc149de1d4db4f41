# ----------------------------------------------------------------------------------------------
# noise_table.py  noise at int1 by source, three-level SNDR without flicker
# ----------------------------------------------------------------------------------------------
"""The noise at int1's input by source (kT/C of Cs1, OTA1 white, OTA1 in-band flicker; rms a
clock, referred to the input) as the model bench estimated it at each corner and mode, and the
model's peak SNDR in TRI = 1 as built and with OTA1's flicker removed, averaged over noise seeds.

Writes noise_table.md (the table, also printed) into the output folder; exits 1 on a missing or
garbled run folder, sources that do not add up to the bench's total, or a failed model run.
Run from the project root:
    python3 meas/noise_table.py OUT_FOLDER CORNER=MODEL_RUN_FOLDER [...] [--seeds 1 2 3] [-j 2]
where MODEL_RUN_FOLDER is the folder of one model bench run (fast.params, low.params,
command.log), for example build/sim/model-tt/spec/model/tt.
"""
import argparse
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, model_run, postenv
from meas.sndr_attempts import figures

MODES = ("fast", "low")
ADD_TOL = 1e-3          # the sources' root sum of squares against the bench's total, relative


def sources(figs, mode):
    """{ktc, white, flicker, total} in uV at int1 for one mode of a model bench's figures; the
    three must add (in power) to the total the bench gave the model."""
    names = {"ktc": "ktc_1_uv", "white": f"noise_1_white_{mode}_uv",
             "flicker": f"noise_1_flicker_{mode}_uv", "total": f"noise_1_{mode}_uv"}
    out = {}
    for key, name in names.items():
        if name not in figs:
            raise MeasError(f"the model bench printed no {name}")
        v = figs[name]
        if not (math.isfinite(v) and v >= 0):
            raise MeasError(f"{name} = {v} is not a noise")
        out[key] = v
    rss = math.sqrt(out["ktc"] ** 2 + out["white"] ** 2 + out["flicker"] ** 2)
    if abs(rss - out["total"]) > ADD_TOL * out["total"]:
        raise MeasError(f"{mode}: kT/C, white and flicker add to {rss:.2f} uV, not the "
                        f"bench's {out['total']:.2f} uV")
    return out


def without_flicker(src):
    """Noise at int1 in uV with OTA1's flicker removed."""
    return math.sqrt(src["ktc"] ** 2 + src["white"] ** 2)


def table(rows):
    lines = ["| corner | mode | kT/C of Cs1 | OTA1 white | OTA1 flicker | total at int1 | "
             "TRI = 1 as built | without OTA1 flicker | gain |",
             "| --- | --- | ---: | ---: | ---: | ---: | ---: | ---: | ---: |"]
    for r in rows:
        s = r["src"]
        lines.append(f"| {r['corner']} | {r['mode']} | {s['ktc']:.0f} uV | {s['white']:.0f} uV"
                     f" | {s['flicker']:.0f} uV | {s['total']:.0f} uV | {r['built']:.2f} dB | "
                     f"{r['clean']:.2f} dB ({without_flicker(s):.0f} uV) | "
                     f"{r['clean'] - r['built']:+.2f} dB |")
    return "\n".join(lines) + "\n"


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("runs", nargs="+", help="CORNER=MODEL_RUN_FOLDER")
    ap.add_argument("--seeds", type=int, nargs="+", default=[1, 2, 3])
    ap.add_argument("-j", type=int, default=2, help="model runs at once (at most 2)")
    args = ap.parse_args(argv)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    rows, todo = [], []
    for item in args.runs:
        corner, sep, folder = item.partition("=")
        if not sep or not corner or not folder:
            raise MeasError(f"'{item}' is not CORNER=MODEL_RUN_FOLDER")
        figs = figures(Path(folder) / "command.log")
        for mode in MODES:
            pfile = Path(folder) / f"{mode}.params"
            if not pfile.is_file():
                raise MeasError(f"no parameter file {pfile}")
            src = sources(figs, mode)
            rows.append({"corner": corner, "mode": mode, "src": src})
            for seed in args.seeds:
                tag = f"{corner}_{mode}_s{seed}"
                built = model_run.with_value(pfile, "seed", seed, out / f"{tag}.params")
                clean = model_run.with_value(built, "noise_1_uv", without_flicker(src),
                                             out / f"{tag}_noflicker.params")
                todo += [(len(rows) - 1, "built", built, mode), (len(rows) - 1, "clean", clean, mode)]
    exe = model_run.build(out / "model_obj")

    def one(case):
        k, kind, pfile, mode = case
        tone = model_run.TONES[mode]
        sweep = model_run.sweep(exe, pfile, out / f"bits_{pfile.stem}", tone["bin"], tone["n"],
                                tri=1)
        return k, kind, model_run.peak(sweep)[0]

    with ThreadPoolExecutor(max(1, min(2, args.j))) as pool:
        done = list(pool.map(one, todo))
    for k, row in enumerate(rows):
        for kind in ("built", "clean"):
            peaks = [s for j, c, s in done if j == k and c == kind]
            row[kind] = sum(peaks) / len(peaks)
    text = (f"noise a clock at int1's input (estimate); peak SNDR in TRI = 1, mean of seeds "
            f"{' '.join(str(s) for s in args.seeds)}\n\n" + table(rows))
    (out / "noise_table.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    postenv.run(main)
