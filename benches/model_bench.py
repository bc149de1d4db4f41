# ----------------------------------------------------------------------------------------------
# model_bench.py  block benches to model parameters to SNDR
# ----------------------------------------------------------------------------------------------
"""Command bench `model`: the blocks at this corner give the model's parameters, both modes.

Runs in $SIGNOFF_DIR, each deck on $SIGNOFF_HEADER and $SIGNOFF_NETLIST:
  caps.sp              Cs1, Ci1, Cs2a, Cs2b, Ci2 and the OTA's Miller cap, by AC current
  ota1_ac, ota2_ac     benches/ota1_ac.sp, ota2_ac.sp at lp = 0, 1: A0, loop UGF, tail current
  otaN_noise_MODE.sp   .noise of the OTA in its p2 network (sparse solver, not KLU)
  otaN_noise_MODE_swing.sp  the OTA in ideal unity feedback, ramped past its limits: the swing
  quantizer_tb         benches/quantizer_tb.sp: decision time, and sign_ok at +-1 mV
  quantizer_tri_tb     benches/quantizer_tri_tb.sp (TRI = 1): the thresholds thr_p_mv, thr_n_mv
then the model (Verilator) at one tone per mode over -6..-2 dBFS, with TRI = 0 and TRI = 1.
Prints every parameter as `name = value`, sndr_fast_db, sndr_low_db, sndr_tri_fast_db and
sndr_tri_low_db; exits 1 on any failed run or unread figure.
Run: python3 benches/model_bench.py (signoff sets SIGNOFF_DIR, _HEADER, _NETLIST, _TEMP).
"""
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from meas import MeasError, postenv, model_run  # noqa: E402

K_B = 1.380649e-23
F_AC = 1e6               # Hz, capacitance measurement
CIN_PF = 0.3             # OTA input capacitance per side: estimate (cells/ota.spice, gate load)
T_NONOVL_NS = 3.0        # non-overlap: the phase_gen row's upper bound (pg_nonoverlap_max)
Q_HYST_MV = 1.0          # quantizer: right at +-1 mV after a 0.7 V decision (sign_ok) bounds it
Q_OFFSET_MV = 0.0        # quantizer offset: mismatch only, none at a corner (estimate)
VOS_MV = 0.0             # input offset: mismatch only (offset bench), none at a corner (estimate)
SWING_DROP = 0.1         # swing: where the OTA's incremental gain falls to 10 % of its value at 0
SEED = 1
MODES = {"fast": 0, "low": 1}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""


def env(name):
    v = os.environ.get(name)
    if not v:
        raise MeasError(f"{name} is not set")
    return v


def deck_head(title, lp=None):
    lines = [title, f".include {env('SIGNOFF_HEADER')}"]
    if lp is not None:
        lines.append(f".param lp={lp}")
    lines.append(f".include {env('SIGNOFF_NETLIST')}")
    return "\n".join(lines) + "\n"


def ngspice(workdir, name, text):
    """Run deck `text` as workdir/name.sp; {figure: value} of its `name = number` lines."""
    sp = workdir / f"{name}.sp"
    sp.write_text(text)
    log = workdir / f"{name}.log"
    with open(log, "w") as fh:
        r = subprocess.run(["ngspice", "-b", sp.name], cwd=workdir, stdout=fh,
                           stderr=subprocess.STDOUT)
    out = log.read_text(errors="replace")
    bad = [ln for ln in out.splitlines()
           if re.match(r"\s*(error|Error|ERROR)\b", ln) or "simulation(s) aborted" in ln
           or "failed" in ln.lower() and "meas" in ln.lower()]
    if r.returncode != 0 or bad:
        raise MeasError(f"ngspice {name} failed (exit {r.returncode}): "
                        f"{'; '.join(bad[:3]) or out[-400:]}")
    figs = {}
    for ln in out.splitlines():
        m = re.match(rf"^\s*(\w+)\s*=\s*({NUMBER})\s*$", ln)
        if m:
            figs[m.group(1)] = float(m.group(2))
    return figs


def need(figs, name, deck):
    if name not in figs or not math.isfinite(figs[name]):
        raise MeasError(f"{deck} printed no {name}")
    return figs[name]


# ---- capacitors -------------------------------------------------------------------------------
def miller_cap(netlist):
    """(w, l, m) of the largest MIM on OUTP inside subckt ota: its Miller capacitor."""
    text = Path(netlist).read_text()
    m = re.search(r"^\.subckt\s+ota\s.*?^\.ends", text, re.S | re.M | re.I)
    if not m:
        raise MeasError("no subckt ota in the netlist")
    best = None
    for ln in m.group(0).splitlines():
        toks = ln.split()
        if len(toks) < 4 or "cap_mim" not in ln or "OUTP" not in toks[1:3]:
            continue
        kv = dict(re.findall(r"(\w+)\s*=\s*([\d.eE+-]+)", ln))
        if "w" not in kv or "l" not in kv:
            raise MeasError(f"MIM without w, l in ota: {ln}")
        wlm = (float(kv["w"]), float(kv["l"]), float(kv.get("m", 1)))
        if best is None or wlm[0] * wlm[1] * wlm[2] > best[0] * best[1] * best[2]:
            best = wlm
    if best is None:
        raise MeasError("no MIM capacitor on OUTP in subckt ota")
    return best


def caps(workdir):
    w, l, m = miller_cap(env("SIGNOFF_NETLIST"))
    body = f"""* each capacitor alone: AC 1 V on one plate, current into the other
X1 t1 b1 0 0 0 0 0 0 int1_caps
X2 0 0 0 0 g2 0 0 o2 int1_caps
X3 t3 a3 0 0 0 0 0 0 0 0 int2_caps
X4 t4 0 b4 0 0 0 0 0 0 0 int2_caps
X5 0 0 0 0 0 0 g5 0 0 o5 int2_caps
X6 t6 b6 sky130_fd_pr__cap_mim_m3_1 w={w} l={l} m={m}
V1b b1 0 dc 0 ac 1
V1t t1 0 0
V2b o2 0 dc 0 ac 1
V2t g2 0 0
V3b a3 0 dc 0 ac 1
V3t t3 0 0
V4b b4 0 dc 0 ac 1
V4t t4 0 0
V5b o5 0 dc 0 ac 1
V5t g5 0 0
V6b b6 0 dc 0 ac 1
V6t t6 0 0
.control
ac lin 1 {F_AC:g} {F_AC:g}
let k = 1e12/(2*pi*{F_AC:g})
let cs1_pf = k*abs(i(v1t))
let ci1_pf = k*abs(i(v2t))
let cs2a_pf = k*abs(i(v3t))
let cs2b_pf = k*abs(i(v4t))
let ci2_pf = k*abs(i(v5t))
let cc_pf = k*abs(i(v6t))
echo "cs1_pf = $&cs1_pf"
echo "ci1_pf = $&ci1_pf"
echo "cs2a_pf = $&cs2a_pf"
echo "cs2b_pf = $&cs2b_pf"
echo "ci2_pf = $&ci2_pf"
echo "cc_pf = $&cc_pf"
.endc
.end
"""
    f = ngspice(workdir, "caps", deck_head("caps: integrator and Miller capacitors") + body)
    return {k: need(f, k, "caps") for k in
            ("cs1_pf", "ci1_pf", "cs2a_pf", "cs2b_pf", "ci2_pf", "cc_pf")}


# ---- existing benches -------------------------------------------------------------------------
def bench_deck(workdir, bench, lp=None, tag=None, params=None):
    """benches/BENCH.sp with the header, lp and the netlist in front, includes made absolute;
    params {name: value} go before .control, after the deck's own (the last .param counts)."""
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise MeasError(f"no bench deck {deck}")
    lines = deck.read_text().splitlines()
    body = "\n".join(lines[1:])
    body = re.sub(r"^(\.include\s+)benches/", rf"\g<1>{ROOT}/benches/", body, flags=re.M)
    if params:
        if not re.search(r"^\.control", body, flags=re.M):
            raise MeasError(f"benches/{bench}.sp has no .control section for its parameters")
        extra = "".join(f".param {k} = {v}\n" for k, v in params.items())
        body = re.sub(r"^\.control", extra + ".control", body, count=1, flags=re.M)
    return ngspice(workdir, tag or bench, deck_head(lines[0], lp) + body + "\n")


# ---- quantizer thresholds in TRI = 1 ----------------------------------------------------------
THR_RANGE_MV = (5.0, 200.0)   # a threshold outside is no reading of the ratio network
THR_NOMINAL_MV = 55.0          # vref/16, 10 % high: the design value, for TRI = 0 files only


def read_thresholds(text):
    """(thr_p_mv, thr_n_mv) from a quantizer_tri_tb log: one line of each, a finite number in
    THR_RANGE_MV. Both are magnitudes: the levels switch at x2 = +thr_p and x2 = -thr_n."""
    out = {}
    for name in ("thr_p_mv", "thr_n_mv"):
        lines = [ln for ln in text.splitlines() if re.match(rf"^\s*{name}\s*=", ln)]
        if len(lines) != 1:
            raise MeasError(f"quantizer_tri_tb printed {len(lines)} {name} lines, not one")
        m = re.match(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", lines[0])
        if not m or not math.isfinite(float(m.group(1))):
            raise MeasError(f"quantizer_tri_tb: unreadable {lines[0].strip()!r}")
        v = float(m.group(1))
        if not THR_RANGE_MV[0] <= v <= THR_RANGE_MV[1]:
            raise MeasError(f"quantizer_tri_tb: {name} = {v:g}, not a magnitude within "
                            f"{THR_RANGE_MV[0]:g}-{THR_RANGE_MV[1]:g} mV")
        out[name] = v
    return out["thr_p_mv"], out["thr_n_mv"]


def thresholds(workdir):
    """The quantizer's TRI = 1 thresholds at this corner, from benches/quantizer_tri_tb.sp."""
    bench_deck(workdir, "quantizer_tri_tb", params={"tri": 1})
    return read_thresholds((workdir / "quantizer_tri_tb.log").read_text(errors="replace"))


# ---- OTA noise and swing ----------------------------------------------------------------------
def ota_noise_deck(cs_w, ci_w, cnext):
    return f"""* Sparse 1.3: KLU breaks .noise
.option sparse
.param cs_w = {cs_w}
.param ci_w = {ci_w}
Vdda  vdda 0 {{vdd}}
Vlp   lpin 0 {{lp*vdd}}
Vpd   pdin 0 0
Vcmi  vcmi 0 0.6

* ---- A: OTA in its p2 network; vx in series with its inputs for the input-referred noise
Vib   vib 0 {{vdd}}
Iref  pbd 0 10u
XPB1  pbd pbd vib vib sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2  ibias pbd vib vib sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB    ibias lpin pdin vbp vbpx en8 en8b pdb vdda 0 bias
XOTA  gp gn outp outn vcmfb vbp vbpx en8b en8 pdin vdda vdda 0 ota
Vx    vx 0 dc 0 ac 1
EXP   gp inp vx 0 0.5
EXN   gn inn vx 0 -0.5
XCSP  inp vcmi sky130_fd_pr__cap_mim_m3_1 w={{cs_w}} l={{cs_w}}
XCSN  inn vcmi sky130_fd_pr__cap_mim_m3_1 w={{cs_w}} l={{cs_w}}
XCIP  inp outn sky130_fd_pr__cap_mim_m3_1 w={{ci_w}} l={{ci_w}}
XCIN  inn outp sky130_fd_pr__cap_mim_m3_1 w={{ci_w}} l={{ci_w}}
CLP   outp 0 {cnext}
CLN   outn 0 {cnext}
* DC paths, open in AC and noiseless: each output to the opposite input through 0.3 V
LFP   inp xfp 1e12
VFP   outn xfp 0.3
LFN   inn xfn 1e12
VFN   outp xfn 0.3
* ideal common-mode loop (the cmfb's steady-state law, no noise)
BCM   vcmfb 0 V = v(vbp) + 10*((v(outp)+v(outn))/2 - 0.9)

.nodeset v(inp)=0.6 v(inn)=0.6 v(outp)=0.9 v(outn)=0.9

.control
set wr_singlescale
op
let vocm = (v(outp)+v(outn))/2
echo "noise_op_vocm_v = $&vocm"
noise v(outp,outn) vx dec 20 10 1g
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
.end
"""


# A slow ramp in a transient: a .dc sweep of this loop needed gmin stepping at every point.
SWING_DECK = """Vdda  vdda 0 {vdd}
Vlp   lpin 0 {lp*vdd}
Vpd   pdin 0 0
Vcmi  vcmi 0 0.6
* ---- B: the same OTA in ideal unity feedback, ramped past its limits, for the swing
Vib2  vib2 0 {vdd}
Iref2 pbd2 0 10u
XPB3  pbd2 pbd2 vib2 vib2 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB4  ibias2 pbd2 vib2 vib2 sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XB2   ibias2 lpin pdin vbp2 vbpx2 en82 en8b2 pdb2 vdda 0 bias
XOTA2 ip2 in2 op2 on2 vcmfb2 vbp2 vbpx2 en8b2 en82 pdin vdda vdda 0 ota
Vd    vd 0 PWL(0 -1.7 10u 1.7)
BIP   ip2 0 V = 0.6 + 0.5*(v(vd) - v(op2,on2))
BIN   in2 0 V = 0.6 - 0.5*(v(vd) - v(op2,on2))
BCM2  vcmfb2 0 V = v(vbp2) + 10*((v(op2)+v(on2))/2 - 0.9)
CO2P  op2 0 1p
CO2N  on2 0 1p
.control
set wr_singlescale
tran 5n 10u 0 10n
wrdata swing.txt v(op2,on2) v(ip2,in2)
.endc
.end
"""


def read_columns(path, ncol):
    try:
        a = np.loadtxt(path, skiprows=0)
    except (OSError, ValueError) as err:
        raise MeasError(f"cannot read {path}: {err}") from None
    if a.ndim != 2 or a.shape[1] < ncol or a.shape[0] < 10 or not np.all(np.isfinite(a)):
        raise MeasError(f"{path}: not {ncol} finite columns")
    return a


def ota_noise_swing(workdir, which, mode, lp, fs):
    """White floor and in-band flicker excess of the OTA's input-referred noise; its swing."""
    geo = {1: (22.21, 44.57, "0.5p"), 2: (19.21, 22.21, "0.1p")}[which]   # as ota1_ac, ota2_ac
    tag = f"ota{which}_noise_{mode}"
    sub = workdir / tag
    sub.mkdir(exist_ok=True)
    (sub / ".spiceinit").write_text(SPICEINIT)
    f = ngspice(sub, tag, deck_head(f"{tag}: OTA{which} input noise", lp)
                + ota_noise_deck(*geo))
    ngspice(sub, f"{tag}_swing", deck_head(f"{tag}_swing: OTA{which} output swing", lp)
            + SWING_DECK)
    vocm = need(f, "noise_op_vocm_v", tag)
    if abs(vocm - 0.9) > 0.05:
        raise MeasError(f"{tag}: output common mode {vocm:.3f} V, not 0.9 V")
    a = read_columns(sub / "noise.txt", 2)
    freq, s = a[:, 0], a[:, 1] ** 2
    fb = fs / (2 * model_run.OSR)
    f_lo = fs / model_run.TONES[mode]["n"]
    hi = (freq >= fs / 4) & (freq <= fs)                   # above flicker, below the OTA's poles
    if not np.any(hi):
        raise MeasError(f"{tag}: no noise points near fs")
    s_w = float(np.min(s[hi]))
    band = (freq >= f_lo) & (freq <= fb)
    if np.sum(band) < 5:
        raise MeasError(f"{tag}: too few noise points in band")
    fl = np.interp(np.linspace(f_lo, fb, 2000), freq, s)
    p_flick = float(np.trapezoid(np.maximum(fl - s_w, 0), np.linspace(f_lo, fb, 2000)))
    b = read_columns(sub / "swing.txt", 3)
    vo, vi = b[:, 1], b[:, 2]
    gain = np.gradient(vo) / np.gradient(vi)          # the OTA's incremental gain
    i0 = int(np.argmin(np.abs(vo)))
    ref = float(np.median(gain[np.abs(vo) < 0.2]))     # small-signal gain around zero
    lo = hi = i0
    while lo > 0 and gain[lo - 1] >= SWING_DROP * ref:
        lo -= 1
    while hi < len(vo) - 1 and gain[hi + 1] >= SWING_DROP * ref:
        hi += 1
    if lo == 0 or hi == len(vo) - 1:
        raise MeasError(f"{tag}: the ramp does not reach the OTA's limits")
    swing = float(min(vo[hi], -vo[lo]))
    if not swing > 0.1:
        raise MeasError(f"{tag}: swing {swing:.3f} V is not an output range")
    return {"s_white": s_w, "p_flick": p_flick, "swing": swing,
            "a0_dc_db": float(20 * np.log10(ref))}


# ---- the whole chain --------------------------------------------------------------------------
def derive(workdir, temp_c, modes=tuple(MODES), tri=True):
    """The model's parameters at this corner; tri = False leaves out the thresholds' bench and
    writes their nominal value, for a run with TRI = 0, whose model does not read them."""
    out, params = {}, {}
    c = caps(workdir)
    out.update(c)
    a1 = c["cs1_pf"] / c["ci1_pf"]
    a2 = c["cs2a_pf"] / c["ci2_pf"]
    b2 = c["cs2b_pf"] / c["ci2_pf"]
    out.update(a1=a1, a2=a2, b2=b2)
    beta1 = c["ci1_pf"] / (c["ci1_pf"] + c["cs1_pf"] + CIN_PF)
    beta2 = c["ci2_pf"] / (c["ci2_pf"] + c["cs2a_pf"] + c["cs2b_pf"] + CIN_PF)
    out.update(beta_1=beta1, beta_2=beta2)
    kt = K_B * (temp_c + 273.15)
    ktc1 = 4 * kt / (c["cs1_pf"] * 1e-12)                              # V^2 at u, per clock
    ktc2 = 4 * kt * (c["cs2a_pf"] + c["cs2b_pf"]) * 1e-12 / (c["ci2_pf"] * 1e-12) ** 2
    out.update(ktc_1_uv=1e6 * math.sqrt(ktc1), ktc_2_uv=1e6 * math.sqrt(ktc2))

    q = bench_deck(workdir, "quantizer_tb")
    if need(q, "sign_ok", "quantizer_tb") != 1:
        raise MeasError("quantizer_tb: a 1 mV decision went wrong, the hysteresis is unknown")
    out.update(q_tdec_ns=need(q, "tdec_ns", "quantizer_tb"), q_hyst_mv=Q_HYST_MV,
               q_offset_mv=Q_OFFSET_MV, vos_mv=VOS_MV)
    if tri:
        thr_p, thr_n = thresholds(workdir)
        out.update(q_thr_p_mv=thr_p, q_thr_n_mv=thr_n)
    else:
        thr_p = thr_n = THR_NOMINAL_MV

    for mode, lp in MODES.items():
        if mode not in modes:
            continue
        fs = model_run.TONES[mode]["fs"]
        p = {"vref": model_run.FS_V, "a1": a1, "a2": a2, "b2": b2, "beta_1": beta1,
             "beta_2": beta2, "vos_mv": VOS_MV, "q_offset_mv": Q_OFFSET_MV,
             "q_hyst_mv": Q_HYST_MV, "q_thr_p_mv": thr_p, "q_thr_n_mv": thr_n, "seed": SEED,
             "t_settle_ns": 1e9 / (2 * fs) - T_NONOVL_NS}
        for k in (1, 2):
            ac = bench_deck(workdir, f"ota{k}_ac", lp, f"ota{k}_ac_{mode}")
            a0 = need(ac, "gain_db", f"ota{k}_ac")
            ugf = need(ac, "ugf_mhz", f"ota{k}_ac")
            itail = need(ac, "itail_ua", f"ota{k}_ac")
            ns = ota_noise_swing(workdir, k, mode, lp, fs)
            sr = 2 * itail / c["cc_pf"]                                   # V/us, differential
            white_var = ns["s_white"] * math.pi / 2 * ugf * 1e6       # per clock
            flick_var = ns["p_flick"] * model_run.OSR                 # in band, per clock
            ota_var = white_var + flick_var
            if k == 1:
                noise = math.sqrt(ktc1 + ota_var)
                out.update({f"noise_1_white_{mode}_uv": 1e6 * math.sqrt(white_var),
                            f"noise_1_flicker_{mode}_uv": 1e6 * math.sqrt(flick_var)})
            else:
                noise = math.sqrt(ktc2 + (a2 + b2) ** 2 * ota_var)
            p.update({f"a0_{k}_db": a0, f"tau_{k}_ns": 1e3 / (2 * math.pi * ugf),
                      f"sr_{k}_vus": sr, f"swing_{k}": ns["swing"],
                      f"noise_{k}_uv": 1e6 * noise})
            out.update({f"a0_{k}_{mode}_db": a0, f"ugf_{k}_{mode}_mhz": ugf,
                        f"tau_{k}_{mode}_ns": 1e3 / (2 * math.pi * ugf),
                        f"itail_{k}_{mode}_ua": itail, f"sr_{k}_{mode}_vus": sr,
                        f"swing_{k}_{mode}_v": ns["swing"],
                        f"a0_dc_{k}_{mode}_db": ns["a0_dc_db"],
                        f"ota_white_{k}_{mode}_nv": 1e9 * math.sqrt(ns["s_white"]),
                        f"ota_flicker_{k}_{mode}_uv": 1e6 * math.sqrt(ns["p_flick"]),
                        f"ota_noise_{k}_{mode}_uv": 1e6 * math.sqrt(ota_var),
                        f"noise_{k}_{mode}_uv": 1e6 * noise})
        out[f"t_settle_{mode}_ns"] = p["t_settle_ns"]
        params[mode] = p
    return out, params


def main():
    workdir = Path(env("SIGNOFF_DIR"))
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(SPICEINIT)
    temp_c = float(env("SIGNOFF_TEMP"))
    figures, params = derive(workdir, temp_c)
    exe = model_run.build(workdir / "model_obj")
    for mode, p in params.items():
        pfile = model_run.write_params(workdir / f"{mode}.params", p)
        t = model_run.TONES[mode]
        for tri, tag in ((0, mode), (1, f"tri_{mode}")):
            rows = model_run.sweep(exe, pfile, workdir / f"bits_{tag}", t["bin"], t["n"], tri=tri)
            with open(workdir / f"sweep_{tag}.txt", "w") as fh:
                for a, s, _ in rows:
                    fh.write(f"{a:.1f} {s:.3f}\n")
            best, at = model_run.peak(rows)
            x1 = max(r[2].get("x1_max", math.nan) for r in rows)
            x2 = max(r[2].get("x2_max", math.nan) for r in rows)
            figures.update({f"sndr_{tag}_db": best, f"peak_{tag}_dbfs": at,
                            f"x1_max_{tag}_v": x1, f"x2_max_{tag}_v": x2})
    figures["cpu_s"] = model_run.cpu_seconds()
    for name, value in figures.items():
        if not math.isfinite(value):
            raise MeasError(f"{name} is {value}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    postenv.run(main)
