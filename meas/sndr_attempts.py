# ----------------------------------------------------------------------------------------------
# sndr_attempts.py  the SNDR rows' three attempts on the model
# ----------------------------------------------------------------------------------------------
"""Peak SNDR of the one-bit loop at each corner and mode for the three recorded attempts, each
from the model bench's parameters of that corner with the noise at int1 rescaled:

  1  as built
  2  Cs1 = 2 pF with OTA1 scaled 2x: kT/C, OTA1 white and flicker power halved
  3  OTA1 flicker power cut to a quarter (input pair area 4x)

Writes attempts.md (the table, also printed) into the output folder; exits 1 on a missing or
garbled run folder or a failed model run.
Run from the project root:
    python3 meas/sndr_attempts.py OUT_FOLDER CORNER=MODEL_RUN_FOLDER [...] [-j 4]
where MODEL_RUN_FOLDER is the folder of one model bench run (fast.params, low.params,
command.log), for example build/sim/model-tt/spec/model/tt.
"""
import argparse
import math
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from meas import MeasError, model_run, postenv

MODES = ("fast", "low")
ATTEMPTS = {1: "as built", 2: "Cs1 = 2 pF, OTA1 scaled 2x", 3: "OTA1 flicker power / 4"}
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$")


def figures(log):
    """{name: value} of the 'name = number' lines of a model bench log."""
    log = Path(log)
    if not log.is_file():
        raise MeasError(f"no model bench log {log}")
    out = {}
    for ln in log.read_text().splitlines():
        m = FIGURE.match(ln)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def noise_1_uv(noise_uv, flicker_uv, attempt):
    """Noise at int1 (uV a clock) under an attempt, from the built noise and OTA1's flicker
    (the model bench's ota_flicker_1, whose in-band power counts OSR times)."""
    if not (math.isfinite(noise_uv) and math.isfinite(flicker_uv)) or noise_uv <= 0:
        raise MeasError(f"noise {noise_uv} uV or flicker {flicker_uv} uV is not usable")
    flicker_var = flicker_uv ** 2 * model_run.OSR
    if flicker_var > noise_uv ** 2:
        raise MeasError(f"flicker ({math.sqrt(flicker_var):.1f} uV) exceeds the noise "
                        f"({noise_uv:.1f} uV)")
    if attempt == 1:
        return noise_uv
    if attempt == 2:
        return noise_uv / math.sqrt(2)
    if attempt == 3:
        return math.sqrt(noise_uv ** 2 - 0.75 * flicker_var)
    raise MeasError(f"no attempt {attempt}")


def with_noise(params_file, noise_uv, path):
    """Copy of a parameter file with its noise_1_uv line set."""
    return model_run.with_value(params_file, "noise_1_uv", noise_uv, path)


def cases(runs):
    """(corner, mode, attempt, params file, noise) for every run folder."""
    out = []
    for corner, folder in runs:
        figs = figures(Path(folder) / "command.log")
        for mode in MODES:
            for key in (f"noise_1_{mode}_uv", f"ota_flicker_1_{mode}_uv"):
                if key not in figs:
                    raise MeasError(f"{folder}/command.log has no {key}")
            for attempt in ATTEMPTS:
                noise = noise_1_uv(figs[f"noise_1_{mode}_uv"], figs[f"ota_flicker_1_{mode}_uv"],
                                   attempt)
                out.append((corner, mode, attempt, Path(folder) / f"{mode}.params", noise))
    return out


def table(results):
    """Markdown table: a row per corner and attempt, fast and low columns."""
    lines = ["| corner | attempt | noise at int1, fast / low | peak SNDR fast | peak SNDR low |",
             "| --- | --- | --- | --- | --- |"]
    for (corner, attempt), r in results.items():
        lines.append(f"| {corner} | {attempt}. {ATTEMPTS[attempt]} | {r['fast'][0]:.0f} / "
                     f"{r['low'][0]:.0f} uV | {r['fast'][1]:.2f} dB at {r['fast'][2]:+.1f} dBFS"
                     f" | {r['low'][1]:.2f} dB at {r['low'][2]:+.1f} dBFS |")
    return "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("out")
    ap.add_argument("runs", nargs="+", help="CORNER=MODEL_RUN_FOLDER")
    ap.add_argument("-j", type=int, default=2)
    args = ap.parse_args()
    runs = []
    for item in args.runs:
        if "=" not in item:
            raise MeasError(f"'{item}' is not CORNER=MODEL_RUN_FOLDER")
        runs.append(tuple(item.split("=", 1)))
    todo = cases(runs)
    out = Path(args.out)
    out.mkdir(parents=True, exist_ok=True)
    exe = model_run.build(out / "model_obj")

    def one(case):
        corner, mode, attempt, pfile, noise = case
        tag = f"{corner}_{mode}_{attempt}"
        # attempt 1 runs the bench's own file, so that it repeats the bench's figures
        p = pfile if attempt == 1 else with_noise(pfile, noise, out / f"{tag}.params")
        tone = model_run.TONES[mode]
        rows = model_run.sweep(exe, p, out / f"bits_{tag}", tone["bin"], tone["n"])
        best, at = model_run.peak(rows)
        return case, best, at

    with ThreadPoolExecutor(max_workers=max(1, args.j)) as pool:
        done = list(pool.map(one, todo))
    results = {}
    for (corner, mode, attempt, _, noise), best, at in done:
        results.setdefault((corner, attempt), {})[mode] = (noise, best, at)
    text = table(results)
    (out / "attempts.md").write_text(text)
    print(text, end="")


if __name__ == "__main__":
    postenv.run(main)
