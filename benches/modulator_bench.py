# ----------------------------------------------------------------------------------------------
# modulator_bench.py  whole modulator on transistors, model beside it
# ----------------------------------------------------------------------------------------------
"""Command benches `modulator` and, with --tri, `modulator_tri`: benches/modulator.sp on
$SIGNOFF_HEADER and $SIGNOFF_NETLIST (with --tri at TRI = 1), its post script, and in fast mode
the model at the same corner on the same DC pair (dc_diff_pct).

The transistor figures print whatever the model does; a model part that cannot run leaves
dc_diff_pct unprinted, so that its row fails as not measured.
Run: python3 benches/modulator_bench.py [--tri] (signoff sets SIGNOFF_DIR, _HEADER, _NETLIST, _LP).
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

from meas import MeasError, model_dc, model_run, postenv     # noqa: E402
import model_bench                                   # noqa: E402

FIGURE = re.compile(rf"^\s*(\w+)\s*=\s*({model_bench.NUMBER})\s*$")


def lp_value():
    lp = postenv.lp()
    if lp is None:
        raise MeasError("SIGNOFF_LP is not set: the bench runs at lp = 0 or 1")
    return lp


def transistors(workdir, lp, tri):
    """Run the deck and its post script; {figure: value} of both."""
    # run.sp and run.log, the names of a deck bench's run; tri set after sources.inc's default
    model_bench.bench_deck(workdir, "modulator", lp, tag="run",
                           params={"tri": tri} if tri else None)
    if not (workdir / "modulator.txt").is_file():
        raise MeasError("ngspice wrote no modulator.txt; see run.log")
    post = subprocess.run([sys.executable, str(ROOT / "meas" / "post_modulator.py")], cwd=ROOT,
                          env=os.environ | {"SIGNOFF_DIR": str(workdir), "SIGNOFF_TRI": str(tri)},
                          capture_output=True, text=True)
    (workdir / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise MeasError(f"post_modulator failed: {post.stderr.strip()[-300:]}")
    figs = {}
    for ln in post.stdout.splitlines():
        m = FIGURE.match(ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    need = ("power_mw", "wrong_decisions") + (("err_pos_pct", "err_neg_pct") if lp == 0 else ())
    for name in need:
        if name not in figs:
            raise MeasError(f"post_modulator printed no {name}")
    return figs


def model_agreement(workdir, transistor, tri):
    """dc_diff_pct and the model's own estimates, fast-mode parameters of this corner."""
    mdir = workdir / "model"
    mdir.mkdir(exist_ok=True)
    (mdir / ".spiceinit").write_text(model_bench.SPICEINIT)
    _, params = model_bench.derive(mdir, float(model_bench.env("SIGNOFF_TEMP")), ("fast",),
                                   tri=bool(tri))
    exe = model_run.build(mdir / "model_obj")
    model = model_dc.dc_estimates(exe, params["fast"], mdir, tri=tri)
    return {"model_err_pos_pct": model["err_pos_pct"], "model_err_neg_pct": model["err_neg_pct"],
            "dc_diff_pct": model_dc.dc_diff_pct(model, transistor)}


def main():
    if sys.argv[1:] not in ([], ["--tri"]):
        raise MeasError(f"unknown arguments {sys.argv[1:]}: only --tri")
    tri = int(sys.argv[1:] == ["--tri"])
    workdir = Path(model_bench.env("SIGNOFF_DIR"))
    lp = lp_value()
    figs = transistors(workdir, lp, tri)
    for name, value in figs.items():
        print(f"{name} = {value:.6g}")
    sys.stdout.flush()
    if lp == 0:
        try:
            agree = model_agreement(workdir, figs, tri)
        except (MeasError, OSError, subprocess.SubprocessError) as err:
            # no dc_diff_pct: its row fails as not measured, the figures above stand
            print(f"note: the model part did not run, so no dc_diff_pct: {err}")
        else:
            for name, value in agree.items():
                if math.isfinite(value):
                    print(f"{name} = {value:.6g}")
    print(f"cpu_s = {model_run.cpu_seconds():.6g}")


if __name__ == "__main__":
    postenv.run(main)
