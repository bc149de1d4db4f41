# ----------------------------------------------------------------------------------------------
# sndr_plot.py  model spectrum and SNDR against amplitude
# ----------------------------------------------------------------------------------------------
"""Spectrum at the peak-SNDR amplitude and SNDR against input amplitude, one mode of a model run.

The run folder holds MODE.params (directly, or once anywhere below it, as signoff's
spec/model/CORNER/ does). The model runs at the mode's tone over the -6..-2 dBFS grid and over a
wide sweep of WIDE_STEP dB steps for the curve's shape. Writes into the output folder (the run
folder unless --out): sndr_MODE.txt (its corner; set, dBFS, SNDR), the bitstreams in sndr_MODE/,
and the PNGs sndr_MODE_spectrum.png and sndr_MODE_amplitude.png. Prints sndr_MODE_db, peak_dbfs
and the PNG paths; exits 1 with a message on a missing folder, parameter file or failed run.
With --tri 1 the model runs in the three-level mode and every file is named MODE_tri.
Run from the project root: python3 meas/sndr_plot.py RUN_FOLDER fast|low [--tri 0|1] [--out DIR]
"""
import argparse
import sys
from pathlib import Path

if __package__ in (None, ""):
    sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np

from meas import MeasError, model_run, postenv, wavefile
from meas.sndr import amplitudes_dbfs, band_bins, read_bits, spectrum_db

WIDE_LO, WIDE_HI, WIDE_STEP = -80.0, 0.0, 5.0    # dBFS, the curve's shape
FIG_PX = (600, 400)
DPI = 100
PNG_MAX_KB = 60


def find_params(folder, mode):
    """Path of MODE.params in folder, or of the one copy below it."""
    folder = Path(folder)
    if not folder.is_dir():
        raise MeasError(f"no run folder {folder}")
    direct = folder / f"{mode}.params"
    if direct.is_file():
        return direct
    return wavefile.find_one(folder, f"{mode}.params")


def corner_of(params_file):
    """Corner of a signoff model run (spec/model/CORNER/MODE.params), else the folder's name."""
    p = Path(params_file).resolve().parent
    return p.name if p.parent.name == "model" else "corner n/a"


def wide_amplitudes(lo=WIDE_LO, hi=WIDE_HI, step=WIDE_STEP):
    return amplitudes_dbfs(lo, hi, step)


def sweeps(exe, params_file, workdir, tone_bin, n, wide=True, tri=0):
    """(grid rows, wide rows) of (dBFS, SNDR dB), model runs at tone_bin over n samples."""
    grid = [(a, s) for a, s, _ in model_run.sweep(exe, params_file, workdir, tone_bin, n,
                                                  tri=tri)]
    far = []
    if wide:
        far = [(a, s) for a, s, _ in model_run.sweep(exe, params_file, workdir, tone_bin, n,
                                                      wide_amplitudes(), tri=tri)]
    return grid, far


def bits_file(workdir, tone_bin, dbfs):
    """The bitstream model_run.sweep wrote for that tone and amplitude."""
    return Path(workdir) / f"bits_{tone_bin}_{dbfs:+.1f}.txt"


def peak_of(rows):
    """(peak SNDR, its amplitude) of (dBFS, SNDR) rows; the first of equal peaks."""
    if not rows:
        raise MeasError("no amplitude in the sweep")
    vals = np.array([s for _, s in rows], float)
    if not np.all(np.isfinite(vals)):
        raise MeasError("a sweep point holds no finite SNDR")
    k = int(np.argmax(vals))
    return float(vals[k]), float(rows[k][0])


def write_rows(path, grid, wide, corner="corner n/a"):
    with open(path, "w") as fh:
        fh.write(f"# corner {corner}\n# set dbfs sndr_db\n")
        for name, rows in (("grid", grid), ("wide", wide)):
            for a, s in rows:
                fh.write(f"{name} {a:.1f} {s:.3f}\n")


def read_corner(path):
    """The corner a sndr_MODE.txt names in its first line."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"no sweep file {path}")
    first = (path.read_text().splitlines() or [""])[0].split()
    return " ".join(first[2:]) if first[:2] == ["#", "corner"] else "corner n/a"


def read_rows(path):
    """(grid, wide) rows of a sndr_MODE.txt."""
    path = Path(path)
    if not path.is_file():
        raise MeasError(f"no sweep file {path}")
    out = {"grid": [], "wide": []}
    for n, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 3 or parts[0] not in out:
            raise MeasError(f"{path}:{n}: not 'grid|wide dbfs sndr_db'")
        try:
            out[parts[0]].append((float(parts[1]), float(parts[2])))
        except ValueError:
            raise MeasError(f"{path}:{n}: not numbers") from None
    if not out["grid"]:
        raise MeasError(f"{path}: no grid rows")
    return out["grid"], out["wide"]


def figure():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(FIG_PX[0] / DPI, FIG_PX[1] / DPI), dpi=DPI)
    return plt, fig, ax


def save(plt, fig, path, max_kb=PNG_MAX_KB):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    fig.tight_layout()
    fig.savefig(path, dpi=DPI)
    plt.close(fig)
    kb = path.stat().st_size / 1024
    if kb > max_kb:
        raise MeasError(f"{path} is {kb:.0f} kB, over {max_kb} kB")
    return path


def plot_spectrum(bits, fs, osr, tone_bin, sndr_db, dbfs, title, path, max_kb=PNG_MAX_KB):
    """Output spectrum (dBFS per bin) against frequency, log axis, band edge marked."""
    bits = np.asarray(bits, float)
    n = bits.size
    spec = spectrum_db(bits)
    f = np.arange(spec.size) * fs / n
    fb = band_bins(n, osr) * fs / n
    plt, fig, ax = figure()
    ax.semilogx(f[1:], spec[1:], lw=0.5, color="tab:blue")
    ax.axvline(fb, color="tab:red", ls="--", lw=1)
    ax.text(fb * 1.1, -15, f"band edge\n{fb / 1e3:.1f} kHz", color="tab:red", fontsize=8,
            va="top")
    ax.set_xlim(f[1], fs / 2)
    ax.set_ylim(-160, 5)
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("dBFS per bin (Blackman-Harris)")
    ax.set_title(f"{title}\nSNDR {sndr_db:.1f} dB at {dbfs:+.1f} dBFS, "
                 f"tone {tone_bin * fs / n / 1e3:.2f} kHz, N = {n}", fontsize=8)
    ax.grid(True, which="major", lw=0.3)
    return save(plt, fig, path, max_kb)


def plot_amplitude(grid, wide, title, path, max_kb=PNG_MAX_KB):
    """SNDR against input amplitude: the wide sweep's curve and the -6..-2 dBFS grid."""
    best, at = peak_of(grid)
    plt, fig, ax = figure()
    if wide:
        ax.plot(*zip(*wide), "o-", ms=3, lw=1, color="tab:gray",
                label=f"wide sweep, {WIDE_STEP:g} dB steps")
    ax.plot(*zip(*grid), "s", ms=4, color="tab:blue", label="-6...-2 dBFS grid (the row's)")
    ax.plot([at], [best], "*", ms=10, color="tab:red",
            label=f"peak {best:.1f} dB at {at:+.1f} dBFS")
    ax.set_xlabel("input amplitude (dBFS)")
    ax.set_ylabel("SNDR (dB)")
    ax.set_title(title, fontsize=8)
    ax.grid(True, lw=0.3)
    ax.legend(fontsize=8, loc="upper left")
    return save(plt, fig, path, max_kb)


def run_title(what, mode, corner, tri=0):
    return (f"{what}, {mode} mode{', TRI = 1' if tri else ''}\n"
            f"model bench at {corner}; view: real-number model, schematic blocks")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="model run folder holding MODE.params")
    ap.add_argument("mode", choices=sorted(model_run.TONES))
    ap.add_argument("--out", help="folder for the outputs (default: the run folder)")
    ap.add_argument("--corner", help="corner in the titles (default: from the folder)")
    ap.add_argument("--tri", type=int, choices=(0, 1), default=0,
                    help="1: the three-level mode (files named MODE_tri)")
    args = ap.parse_args(argv)
    pfile = find_params(args.run, args.mode)
    out = Path(args.out) if args.out else Path(args.run)
    corner = args.corner or corner_of(pfile)
    tone = model_run.TONES[args.mode]
    exe = model_run.build(out / "model_obj")
    name = f"{args.mode}_tri" if args.tri else args.mode
    work = out / f"sndr_{name}"
    grid, wide = sweeps(exe, pfile, work, tone["bin"], tone["n"], tri=args.tri)
    write_rows(out / f"sndr_{name}.txt", grid, wide, corner)
    best, at = peak_of(grid)
    bits = read_bits(bits_file(work, tone["bin"], at))
    spec = plot_spectrum(bits, tone["fs"], model_run.OSR, tone["bin"], best, at,
                         run_title("Output spectrum", args.mode, corner, args.tri),
                         out / f"sndr_{name}_spectrum.png")
    amp = plot_amplitude(grid, wide,
                         run_title("SNDR against amplitude", args.mode, corner, args.tri),
                         out / f"sndr_{name}_amplitude.png")
    print(f"params = {pfile}")
    print(f"sndr_{name}_db = {best:.3f}")
    print(f"peak_dbfs = {at:.1f}")
    print(f"spectrum_png = {spec}")
    print(f"amplitude_png = {amp}")
    return 0


if __name__ == "__main__":
    postenv.run(main)
