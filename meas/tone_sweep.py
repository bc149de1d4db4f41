# ----------------------------------------------------------------------------------------------
# tone_sweep.py  model peak SNDR at the 14 tones of F1
# ----------------------------------------------------------------------------------------------
"""Peak SNDR over the -6..-2 dBFS grid at each of the 14 tones of the ideal-ceiling test (F1).

Fast mode, N = 2^16, the bins of tests/test_model.py. Writes tone_sweep.md (the table, also
printed), tone_sweep.png (peak SNDR against tone frequency) and the bitstreams in tones/ into the
output folder; exits 1 with a message on a missing parameter file or a failed run.
Run from the project root: python3 meas/tone_sweep.py PARAMS OUT_FOLDER [-j 2]
"""
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from meas import MeasError, model_run, postenv, sndr_plot

# primes nearest 14 log-spaced bins from 7 to 349: 1.50 ... 75.0 kHz at 14.08 MHz, N = 2^16
F1_BINS = [7, 11, 13, 17, 23, 31, 43, 59, 79, 103, 139, 191, 257, 349]
MODE = "fast"


def tone_rows(exe, params_file, workdir, bins, n, fs, jobs=1):
    """[(bin, f_hz, peak SNDR dB, its dBFS)] over the amplitude grid at each bin."""
    def one(b):
        rows = model_run.sweep(exe, params_file, Path(workdir) / f"bin{b}", b, n)
        best, at = sndr_plot.peak_of([(a, s) for a, s, _ in rows])
        return b, b * fs / n, best, at

    with ThreadPoolExecutor(max(1, min(2, jobs))) as pool:
        return list(pool.map(one, bins))


def table_md(rows):
    """Markdown table of tone rows, with their median."""
    if not rows:
        raise MeasError("no tones in the sweep")
    lines = ["| bin | tone (kHz) | peak SNDR (dB) | at (dBFS) |",
             "| ---: | ---: | ---: | ---: |"]
    for b, f, s, a in rows:
        lines.append(f"| {b} | {f / 1e3:.2f} | {s:.2f} | {a:+.1f} |")
    med = float(np.median([r[2] for r in rows]))
    lines.append(f"| median | | {med:.2f} | |")
    return "\n".join(lines) + "\n"


def plot(rows, fs, osr, title, path, max_kb=sndr_plot.PNG_MAX_KB):
    """Peak SNDR against tone frequency, log axis, band edge marked."""
    from matplotlib.ticker import NullFormatter, ScalarFormatter
    f = np.array([r[1] for r in rows]) / 1e3
    s = np.array([r[2] for r in rows])
    plt, fig, ax = sndr_plot.figure()
    ax.semilogx(f, s, "o-", ms=4, lw=1, color="tab:blue", label="peak over -6...-2 dBFS")
    ax.axhline(float(np.median(s)), color="tab:gray", ls=":", lw=1,
               label=f"median {np.median(s):.1f} dB")
    ax.axvline(fs / (2 * osr) / 1e3, color="tab:red", ls="--", lw=1, label="band edge")
    ax.set_xticks([1, 2, 5, 10, 20, 50, 100])
    ax.xaxis.set_major_formatter(ScalarFormatter())
    ax.xaxis.set_minor_formatter(NullFormatter())
    ax.set_xlabel("tone frequency (kHz)")
    ax.set_ylabel("peak SNDR (dB)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=8, loc="lower left")
    return sndr_plot.save(plt, fig, path, max_kb)


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("params", help="fast-mode parameter file")
    ap.add_argument("out", help="output folder")
    ap.add_argument("-j", "--jobs", type=int, default=1, help="model runs at once (at most 2)")
    ap.add_argument("--corner", help="corner in the title (default: from the folder)")
    args = ap.parse_args(argv)
    pfile = Path(args.params)
    if not pfile.is_file():
        raise MeasError(f"no parameter file {pfile}")
    out = Path(args.out)
    tone = model_run.TONES[MODE]
    exe = model_run.build(out / "model_obj")
    rows = tone_rows(exe, pfile, out / "tones", F1_BINS, tone["n"], tone["fs"], args.jobs)
    md = table_md(rows)
    corner = args.corner or sndr_plot.corner_of(pfile)
    (out / "tone_sweep.md").write_text(f"<!-- corner: {corner} -->\n" + md)
    png = plot(rows, tone["fs"], model_run.OSR,
               f"Peak SNDR against tone frequency, {MODE} mode, 14 tones of F1\n"
               f"model at {corner} ({pfile.name}); view: real-number model, schematic blocks",
               out / "tone_sweep.png")
    print(md, end="")
    print(f"tone_sweep_png = {png}")
    return 0


if __name__ == "__main__":
    postenv.run(main)
