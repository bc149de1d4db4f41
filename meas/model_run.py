# ----------------------------------------------------------------------------------------------
# model_run.py  build and run the real-number model
# ----------------------------------------------------------------------------------------------
"""Verilator build of tb/model_tb.sv with model/sdm_model.sv, parameter files, tone sweeps."""
import os
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np

from meas import MeasError
from meas.sndr import amplitudes_dbfs, read_bits, sndr

ROOT = Path(__file__).resolve().parents[1]
SOURCES = [ROOT / "model" / "sdm_model.sv", ROOT / "tb" / "model_tb.sv"]
FS_V = 0.8          # V, differential full scale (VREFP - VREFN)
OSR = 88
SKIP = 1000         # clocks of settling before the record

# One tone per mode, fixed: N = 2^16 samples, the tone at bin 73 (coherent, prime).
# fast: 73 x 14.08 MHz / 65536 = 15.68 kHz (<= 16 kHz); low: 73 x 1.76 MHz / 65536 = 1.96 kHz.
TONES = {
    "fast": {"fs": 14.08e6, "n": 65536, "bin": 73},
    "low":  {"fs": 1.76e6,  "n": 65536, "bin": 73},
}

# parameter names, in the order written
PARAMS = ["vref", "a1", "a2", "b2", "a0_1_db", "a0_2_db", "beta_1", "beta_2", "tau_1_ns",
          "tau_2_ns", "sr_1_vus", "sr_2_vus", "swing_1", "swing_2", "t_settle_ns", "noise_1_uv",
          "noise_2_uv", "vos_mv", "q_offset_mv", "q_hyst_mv", "q_thr_p_mv", "q_thr_n_mv", "seed"]

# the ideal loop: infinite gain, full settling, no clipping, noise or offset; in TRI = 1 the
# thresholds at +-vref/16 (the architecture's nominal, x2 = w/8 against the error-feedback form)
THR_NOM_MV = 1e3 * FS_V / 16
IDEAL = {"vref": FS_V, "a1": 0.25, "a2": 0.5, "b2": 0.25, "a0_1_db": 300, "a0_2_db": 300,
         "beta_1": 0.8, "beta_2": 1 / 1.75, "tau_1_ns": 0, "tau_2_ns": 0, "sr_1_vus": 1e9,
         "sr_2_vus": 1e9, "swing_1": 1e3, "swing_2": 1e3, "t_settle_ns": 33.5, "noise_1_uv": 0,
         "noise_2_uv": 0, "vos_mv": 0, "q_offset_mv": 0, "q_hyst_mv": 0, "q_thr_p_mv": THR_NOM_MV,
         "q_thr_n_mv": THR_NOM_MV, "seed": 1}


def with_value(params_file, name, value, path):
    """Copy of a parameter file with the one line of NAME set to VALUE; a missing file, or a
    count of such lines other than one, raises."""
    params_file = Path(params_file)
    if not params_file.is_file():
        raise MeasError(f"no parameter file {params_file}")
    text, count = re.subn(rf"(?m)^{name}\s*=.*$", f"{name:<12s}= {value:.10g}",
                          params_file.read_text())
    if count != 1:
        raise MeasError(f"{params_file} has {count} {name} lines, not one")
    Path(path).write_text(text)
    return Path(path)


def build(outdir, jobs=1):
    """Compile the model and its runner with Verilator into outdir; the executable's path."""
    if shutil.which("verilator") is None:
        raise MeasError("verilator is not on PATH")
    outdir = Path(outdir)
    outdir.mkdir(parents=True, exist_ok=True)
    cmd = ["verilator", "--binary", "--timing", "-O3", "-j", str(jobs), "--top-module", "model_tb",
           "-Mdir", str(outdir), "-o", "model_tb"] + [str(s) for s in SOURCES]
    r = subprocess.run(cmd, capture_output=True, text=True)
    exe = outdir / "model_tb"
    if r.returncode != 0 or not exe.is_file():
        raise MeasError(f"verilator failed ({r.returncode}):\n{r.stderr[-2000:]}")
    return exe


def write_params(path, params):
    """Write a parameter file with every name of PARAMS; a missing or non-finite value raises."""
    lines = []
    for name in PARAMS:
        if name not in params:
            raise MeasError(f"parameter {name} missing")
        v = float(params[name])
        if not np.isfinite(v):
            raise MeasError(f"parameter {name} is {v}")
        lines.append(f"{name:<12s}= {v:.10g}")
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def run(exe, params_file, out, n, amp=0.0, dc=0.0, tone_bin=0, nfft=None, skip=SKIP, hold=0,
        step=None, tri=0):
    """Run the model: u = dc + amp sin(2 pi tone_bin k / nfft); n levels after `skip` clocks; pd
    held for the first `hold` clocks; step = (clock, dc from then on); tri = 1: three levels.
    Returns (the levels +1/-1, or +1/0/-1, the runner's printed figures)."""
    if tri not in (0, 1):
        raise MeasError(f"tri is {tri!r}, not 0 or 1")
    nfft = n if nfft is None else nfft
    cmd = [str(exe), f"+params={params_file}", f"+out={out}", f"+n={n}", f"+skip={skip}",
           f"+amp={amp:.12g}", f"+dc={dc:.12g}", f"+bin={tone_bin}", f"+nfft={nfft}",
           f"+hold={hold}", f"+tri={tri}"]
    if step is not None:
        cmd += [f"+nstep={step[0]}", f"+dc2={step[1]:.12g}"]
    r = subprocess.run(cmd, capture_output=True, text=True)
    if r.returncode != 0:
        raise MeasError(f"model run failed ({r.returncode}): {(r.stdout + r.stderr)[-1000:]}")
    figs = {}
    for line in r.stdout.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip().isidentifier():
            figs[parts[0].strip()] = float(parts[1])
    bits = read_bits(out)
    if bits.size != n:
        raise MeasError(f"model wrote {bits.size} levels, not {n}")
    if not tri and np.any(bits == 0):
        raise MeasError("the model wrote a zero level with TRI = 0")
    return bits, figs


def sweep(exe, params_file, workdir, tone_bin, n, amps=None, tri=0):
    """SNDR at each amplitude (dBFS) of the grid; returns [(dbfs, sndr_db, figures)]."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    rows = []
    for a in (amplitudes_dbfs() if amps is None else amps):
        out = workdir / f"bits_{tone_bin}_{a:+.1f}.txt"
        bits, figs = run(exe, params_file, out, n, amp=FS_V * 10 ** (a / 20), tone_bin=tone_bin,
                         tri=tri)
        rows.append((a, sndr(bits, tone_bin, OSR)["sndr_db"], figs))
    return rows


def peak(rows):
    """(peak SNDR, its amplitude) of a sweep."""
    a, s, _ = max(rows, key=lambda r: r[1])
    return s, a


def cpu_seconds():
    """CPU seconds of this process and its finished children."""
    t = os.times()
    return t.user + t.system + t.children_user + t.children_system
