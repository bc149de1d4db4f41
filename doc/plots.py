# ----------------------------------------------------------------------------------------------
# plots.py  datasheet curves from run folders
# ----------------------------------------------------------------------------------------------
"""Datasheet curves into doc/, from run folders of the benches.

  --model DIR   meas/sndr_plot.py's output folder, both modes and fast mode with TRI = 1:
                sndr_MODE[_tri]_spectrum.png, sndr_MODE[_tri]_amplitude.png
  --tones DIR   a meas/tone_sweep.py output folder: tone_sweep.png
  --settle DIR  an int1_settle run: int1_settle.png, int1's output around one stretched p2 step
  --wake DIR    a wake run: wake.png, tail currents and integrator common modes after PD falls
Exits 1 with a message on a missing folder or file, or when a PNG exceeds 80 kB.
Run from the project root: python3 doc/plots.py --model build/sim/model-tt --settle ... [--out doc]
"""
import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import numpy as np  # noqa: E402

from meas import MeasError, clock, model_run, postenv, settle, sndr_plot, wake, wavefile  # noqa: E402
from meas import post_settle, post_wake  # noqa: E402
from meas.sndr import read_bits  # noqa: E402

PNG_MAX_KB = 80
TWO_PANELS = (600, 480)     # px


def data_file(folder, name):
    """The one file `name` in a run folder or below it."""
    return wavefile.find_one(folder, name)


def run_of(path):
    """(bench, corner, lp) of a signoff record spec/BENCH/CORNER_lp_X/FILE."""
    p = Path(path).resolve().parent
    bench = p.parent.name
    if "_lp_" in p.name:
        corner, lp = p.name.split("_lp_", 1)
        return bench, corner, int(float(lp))
    return bench, p.name, None


def view_of(path):
    """schematic, or the cells that signoff netlisted from anything else."""
    for up in Path(path).resolve().parents:
        nets = up / "netlists"
        if nets.is_dir():
            other = sorted(f.name.split(".")[0] for f in nets.glob("*.spice")
                           if not f.name.endswith(".schematic.spice"))
            return "schematic" if not other else f"extracted {', '.join(other)}"
    return "view unknown"


def mode_name(lp):
    return {0: "fast", 1: "low", None: "mode n/a"}[lp]


def two_panels():
    plt, fig, ax = sndr_plot.figure()
    plt.close(fig)
    fig, (a, b) = plt.subplots(2, 1, figsize=(TWO_PANELS[0] / sndr_plot.DPI,
                                              TWO_PANELS[1] / sndr_plot.DPI),
                               dpi=sndr_plot.DPI, sharex=True)
    return plt, fig, a, b


# ---- (a) model spectrum and SNDR against amplitude --------------------------------------------
# both modes with TRI = 0, and fast mode with TRI = 1 (sndr_plot.py --tri 1: files MODE_tri)
MODEL_RUNS = [("fast", 0), ("low", 0), ("fast", 1)]


def model_plots(folder, out):
    pngs = []
    for mode, tri in MODEL_RUNS:
        tone = model_run.TONES[mode]
        name = f"{mode}_tri" if tri else mode
        corner = sndr_plot.read_corner(Path(folder) / f"sndr_{name}.txt")
        grid, wide = sndr_plot.read_rows(Path(folder) / f"sndr_{name}.txt")
        best, at = sndr_plot.peak_of(grid)
        bits = read_bits(sndr_plot.bits_file(Path(folder) / f"sndr_{name}", tone["bin"], at))
        pngs.append(sndr_plot.plot_spectrum(
            bits, tone["fs"], model_run.OSR, tone["bin"], best, at,
            sndr_plot.run_title("Output spectrum", mode, corner, tri),
            Path(out) / f"sndr_{name}_spectrum.png", PNG_MAX_KB))
        pngs.append(sndr_plot.plot_amplitude(
            grid, wide, sndr_plot.run_title("SNDR against amplitude", mode, corner, tri),
            Path(out) / f"sndr_{name}_amplitude.png", PNG_MAX_KB))
    return pngs


def tones_plot(folder, out):
    from meas import tone_sweep
    md = Path(folder) / "tone_sweep.md"
    if not md.is_file():
        raise MeasError(f"no tone_sweep.md in {folder}")
    rows, corner = [], "corner n/a"
    for line in md.read_text().splitlines():
        if line.startswith("<!-- corner:"):
            corner = line.split(":", 1)[1].replace("-->", "").strip()
        cells = [c.strip() for c in line.strip("|").split("|")]
        if line.startswith("|") and cells[0].isdigit():
            b = int(cells[0])
            rows.append((b, b * model_run.TONES["fast"]["fs"] / model_run.TONES["fast"]["n"],
                         float(cells[2]), float(cells[3])))
    if len(rows) != len(tone_sweep.F1_BINS):
        raise MeasError(f"{md}: {len(rows)} tones, not {len(tone_sweep.F1_BINS)}")
    return [tone_sweep.plot(rows, model_run.TONES["fast"]["fs"], model_run.OSR,
                            "Peak SNDR against tone frequency, fast mode, 14 tones of F1\n"
                            f"model at {corner}; view: real-number model, schematic blocks",
                            Path(out) / "tone_sweep.png", PNG_MAX_KB)]


# ---- (b) int1 settling ------------------------------------------------------------------------
def settle_plot(folder, out, step=None):
    path = data_file(folder, "settle.txt")
    w = wavefile.read(path, ["time", "v(p2)", "v(rst)", "outd"])
    t, outd = w["time"], w["outd"]
    level = 0.5 * float(np.max(w["v(p2)"]))
    released = wavefile.crossings(t, w["v(rst)"], level, "fall")
    if not released.size:
        raise MeasError(f"{path}: RST never falls")
    phases = [p for p in settle.stretched_phases(t, w["v(p2)"], level, post_settle.STRETCHED)
              if p[0] > released[-1]]
    times, worst = settle.settle_steps(t, outd, phases)
    k = int(np.argmax(times)) if step is None else step - 1
    if not 0 <= k < len(phases):
        raise MeasError(f"step {step}: the record has steps 1..{len(phases)}")
    ts, te = phases[k]
    initial, final = wavefile.sample(t, outd, [ts - settle.LEAD, te - settle.GUARD])
    band = settle.TOL * abs(final - initial)
    tset = times[k]

    bench, corner, lp = run_of(path)
    plt, fig, a, b = two_panels()
    sel = (t >= ts - 20e-9) & (t <= te + 10e-9)
    x = (t[sel] - ts) * 1e9
    a.plot(x, outd[sel], lw=1, color="tab:blue")
    a.axvspan(0, (te - ts) * 1e9, color="tab:orange", alpha=0.12, lw=0, label="p2 (stretched)")
    a.axhspan(final - band, final + band, color="tab:green", alpha=0.3, lw=0)
    a.set_ylabel("int1 output (V, diff.)")
    a.legend(fontsize=8, loc="best")
    a.grid(True, lw=0.3)
    b.plot(x, (outd[sel] - final) * 1e3, lw=1, color="tab:blue")
    b.axhspan(-band * 1e3, band * 1e3, color="tab:green", alpha=0.3, lw=0,
              label=f"0.1 % of the {abs(final - initial) * 1e3:.0f} mV step")
    b.axvline(tset * 1e9, color="tab:red", ls="--", lw=1,
              label=f"settled {tset * 1e9:.1f} ns")
    b.set_ylim(-8 * band * 1e3, 8 * band * 1e3)
    b.set_xlim(-20, (te - ts) * 1e9 + 10)
    b.set_xlabel("time from p2 rising (ns)")
    b.set_ylabel("error to final (mV)")
    b.legend(fontsize=8, loc="upper right")
    b.grid(True, lw=0.3)
    a.set_title(f"int1 settling of step {k + 1} of {len(phases)} (the slowest), 0.1 % band\n"
                f"{bench} bench, {corner}, {mode_name(lp)} mode; view: {view_of(path)}",
                fontsize=8)
    return [sndr_plot.save(plt, fig, Path(out) / "int1_settle.png", PNG_MAX_KB)]


# ---- (c) wake-up ------------------------------------------------------------------------------
def wake_plot(folder, out):
    path = data_file(folder, "wake.txt")
    w = wavefile.read(path, ["time", "v(clk)", "v(pd)", "i1", "i2", "cm1", "cm2"])
    t = w["time"]
    level = 0.5 * float(np.max(w["v(pd)"]))
    t_pd, _ = clock.pd_release(t, w["v(pd)"], level)
    rises = clock.edges_after(t, w["v(clk)"], level, "rise", t_pd)
    wake_s, finals = wake.wake_time(t, [w["i1"], w["i2"]], t_pd, rises, post_wake.CURRENT_REL)
    try:
        cm_s, cm_finals = wake.settle_abs(t, [w["cm1"], w["cm2"]], t_pd, rises,
                                          post_wake.CM_BAND)
    except MeasError:
        cm_s, cm_finals = None, None

    bench, corner, lp = run_of(path)
    plt, fig, a, b = two_panels()
    sel = t >= t_pd - 0.1e-6
    x = (t[sel] - t_pd) * 1e6
    for name, color, final in (("i1", "tab:blue", finals[0]), ("i2", "tab:orange", finals[1])):
        starts, means = wake.period_means(t, w[name], rises)
        a.plot(x, w[name][sel] * 1e6, lw=0.4, color=color, alpha=0.35)
        a.plot((starts - t_pd) * 1e6, means * 1e6, "o-", ms=2.5, lw=1, color=color,
               label=f"{'OTA1' if name == 'i1' else 'OTA2'} tail, period mean")
    lo = min(finals) * (1 - post_wake.CURRENT_REL)
    hi = max(finals) * (1 + post_wake.CURRENT_REL)
    a.axhspan(lo * 1e6, hi * 1e6, color="tab:green", alpha=0.25, lw=0, label="2 % of final")
    a.axvline(wake_s * 1e6, color="tab:red", ls="--", lw=1, label=f"awake {wake_s * 1e6:.2f} us")
    a.set_ylim(-0.1 * hi * 1e6, 1.6 * hi * 1e6)
    a.set_ylabel("tail current (uA)")
    a.legend(fontsize=7, loc="upper right", ncol=2)
    a.grid(True, lw=0.3)
    for name, color, label in (("cm1", "tab:blue", "int1"), ("cm2", "tab:orange", "int2")):
        b.plot(x, w[name][sel], lw=0.8, color=color, label=f"{label} output CM")
    if cm_finals is not None:
        for f in cm_finals:
            b.axhspan(f - post_wake.CM_BAND, f + post_wake.CM_BAND, color="tab:green",
                      alpha=0.2, lw=0)
        b.axvline(cm_s * 1e6, color="tab:red", ls="--", lw=1,
                  label=f"within 10 mV {cm_s * 1e6:.2f} us")
    b.set_xlabel("time after PD falls (us)")
    b.set_ylabel("common mode (V)")
    b.set_xlim(x[0], x[-1])
    b.legend(fontsize=7, loc="lower right")
    b.grid(True, lw=0.3)
    a.set_title(f"Wake-up from power-down: OTA tails and integrator common modes\n"
                f"{bench} bench, {corner}, {mode_name(lp)} mode; view: {view_of(path)}",
                fontsize=8)
    return [sndr_plot.save(plt, fig, Path(out) / "wake.png", PNG_MAX_KB)]


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--model", help="meas/sndr_plot.py output folder, both modes")
    ap.add_argument("--tones", help="meas/tone_sweep.py output folder")
    ap.add_argument("--settle", help="int1_settle run folder")
    ap.add_argument("--step", type=int, help="int1_settle step to show (default: the slowest)")
    ap.add_argument("--wake", help="wake run folder")
    ap.add_argument("--out", default=str(Path(__file__).resolve().parent), help="PNG folder")
    args = ap.parse_args(argv)
    if not (args.model or args.tones or args.settle or args.wake):
        raise MeasError("no run folder given (--model, --tones, --settle, --wake)")
    pngs = []
    if args.model:
        pngs += model_plots(args.model, args.out)
    if args.tones:
        pngs += tones_plot(args.tones, args.out)
    if args.settle:
        pngs += settle_plot(args.settle, args.out, args.step)
    if args.wake:
        pngs += wake_plot(args.wake, args.out)
    for p in pngs:
        print(f"{p}  {p.stat().st_size / 1024:.0f} kB")
    return 0


if __name__ == "__main__":
    postenv.run(main)
