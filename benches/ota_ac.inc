* ----------------------------------------------------------------------------------------------
* ota_ac.inc  OTA and cmfb in p2, real bias and phases
* ----------------------------------------------------------------------------------------------
* The including deck sets .param cs_w, ci_w (MIM sides of the sampling and integrating caps) and
* cnext (load on each output).

* Sparse 1.3, not KLU: with the 1 TOhm and 1e6 H DC paths KLU's transient ran off to a wrong state
* at ss_cold in low-power mode (outputs at 0 V). abstol 10 pA, vntol 10 uV: at the defaults the
* transient on the drawn OTA stopped at ss_cold in fast mode ("timestep too small", node en8b).
.option sparse abstol=1e-11 vntol=1e-5

* p2 high first, so the DC point is the p2 state
.param tck  = {71n*(1 + 7*lp)}
.param tno  = 2n
.param tedge = 1n

* ---- supplies and static logic
Vdda    vdda   0 {vdd}
Vota_t  vddt_o 0 {vdd}
Vota_a  vdda_o 0 {vdd}
Vlp     lpin   0 {lp*vdd}
Vpd     pdin   0 0
Vpdb    pdbin  0 {vdd}
Vcmi    vcmi   0 0.6
Vcmo    vcmo   0 0.9

* ---- phases through 50 Ohm, 1 ns edges, 2 ns non-overlap
Vp2s    p2s    0 PULSE({vdd} 0 {tck/2-tno-tedge} {tedge} {tedge} {tck/2+tno} {tck})
Vp2bs   p2bs   0 PULSE(0 {vdd} {tck/2-tno-tedge} {tedge} {tedge} {tck/2+tno} {tck})
Vp1s    p1s    0 PULSE(0 {vdd} {tck/2} {tedge} {tedge} {tck/2-tno-2*tedge} {tck})
Vp1bs   p1bs   0 PULSE({vdd} 0 {tck/2} {tedge} {tedge} {tck/2-tno-2*tedge} {tck})
Rp2     p2s    p2   50
Rp2b    p2bs   p2b  50
Rp1     p1s    p1   50
Rp1b    p1bs   p1b  50

* ---- IBIAS: 10 uA through a kit PMOS mirror on its own supply
Vib     vib    0 {vdd}
Iref    pbd    0 10u
XPB1    pbd     pbd vib vib sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2    ibias_s pbd vib vib sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Vsib    ibias_s ibias 0

* ---- device under test
XB      ibias lpin pdin vbp vbpx en8 en8b pdb vdda 0 bias
XOTA    inp inn oap oan vcmfb vbp vbpx en8b en8 pdin vdda_o vddt_o 0 ota
XCMFB   outp outn vcmfb vcmo vbp p1 p1b p2 p2b pdin pdbin vdda 0 cmfb

* ---- Tian probes: series source and shunt current between each OTA output and its network
VZP     outp oap DC 0 AC 0
VZN     outn oan DC 0 AC 0
IZP     0 oap DC 0 AC 0
IZN     0 oan DC 0 AC 0

* ---- integrator network in p2
XCSP    inp vcmi sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_w}
XCSN    inn vcmi sky130_fd_pr__cap_mim_m3_1 w={cs_w} l={cs_w}
XCIP    inp outn sky130_fd_pr__cap_mim_m3_1 w={ci_w} l={ci_w}
XCIN    inn outp sky130_fd_pr__cap_mim_m3_1 w={ci_w} l={ci_w}
CLP     outp 0 {cnext}
CLN     outn 0 {cnext}

* ---- DC paths outside the IP
* Each output returns to the opposite input through 0.3 V. VCMFB follows the cmfb's steady-state
* law, VCMFB = VOCM - VCMO + VBREF + dq, with dq (charge injection, ripple) read from a transient
* with real phases. A fixed source at the transient's VCMFB would put the ~40 dB CM gain of the
* output stage on every 0.1 mV of that reading.
* The input paths are 1 TOhm resistors: 1e12 H inductors there stop the first transient step
* ("timestep too small"). VCMFB needs a stiff path, an inductor of 1e6 H in the transient
* (< 20 uV of drift in 17 us), raised to 1e12 H for the AC runs.
RFP     inp xfp 1e12
VFP     outn xfp 0.3
RFN     inn xfn 1e12
VFN     outp xfn 0.3
LCM     vcmfb xcm 1e6
VDQ     xcm xe DC 0
ECM     xe 0 POLY(4) outp 0 outn 0 vcmo 0 vbp 0 0 0.5 0.5 -1 1
.nodeset v(inp)=0.6 v(inn)=0.6 v(outp)=0.9 v(outn)=0.9 v(oap)=0.9 v(oan)=0.9

.control
set num_threads=1
set units=degrees
save v(vbp) v(lpin) v(vcmo) v(vcmfb) v(outp) v(outn) v(inp) v(inn) v(oap) v(oan) v(ibias)
save i(vota_t) i(vota_a) i(vzp) i(vzn)

* ---- 1. operating point, then 30 periods with real phases; dq from the late part of the last p2
op
let lpm = v(lpin)
let tper = 71e-9
if lpm > 0.9
  let tper = 568e-9
end
let tstop = 29.44*tper
let tstep = tper/400
let tfrom = 29.25*tper
let tidd = 28*tper
set tstop = $&tstop
set tstep = $&tstep
set tfrom = $&tfrom
set tidd = $&tidd
tran $tstep $tstop 0 $tstep
meas tran vcmfb_tr avg v(vcmfb) from=$tfrom to=$tstop
meas tran vop_tr avg v(outp) from=$tfrom to=$tstop
meas tran von_tr avg v(outn) from=$tfrom to=$tstop
meas tran vbp_tr avg v(vbp) from=$tfrom to=$tstop
meas tran ibias_tr avg v(ibias) from=$tidd to=$tstop
meas tran ita avg i(vota_t) from=$tidd to=$tstop
meas tran iaa avg i(vota_a) from=$tidd to=$tstop
let idd_ua = -(ita+iaa)*1e6
let itail_ua = -ita*1e6
let vocm_tr = (vop_tr+von_tr)/2
let dq = vcmfb_tr-(vocm_tr-0.9+vbp_tr)
let dq_mv = 1000*dq
echo "idd_ua = $&idd_ua"
echo "itail_ua = $&itail_ua"
echo "ibias_pin_v = $&ibias_tr"
echo "dq_mv = $&dq_mv"
echo "vocm_tr_v = $&vocm_tr"

* ---- 2. DC point of the p2 state with the measured dq
alter vdq dc = $&dq
alter lcm = 1e12
op
let vicm_v = (v(inp)+v(inn))/2
let vocm_v = (v(outp)+v(outn))/2
let vcmfb_v = v(vcmfb)
let e1 = abs(vicm_v-0.6)
let e2 = abs(vocm_v-0.9)
let op_err_mv = 1000*e1
if e2 > e1
  let op_err_mv = 1000*e2
end
echo "vicm_v = $&vicm_v"
echo "vocm_v = $&vocm_v"
echo "vcmfb_v = $&vcmfb_v"
echo "op_err_mv = $&op_err_mv"

* ---- 3. Tian double injection, differential (antiphase)
* Tv = -v(oa)/v(out) under voltage injection, Ti = (iz - iout)/iout under current injection
* with iout = -i(VZ) into the network; T = (Tv*Ti - 1)/(Tv + Ti + 2).
alter @vzp[acmag] = 1
alter @vzn[acmag] = -1
ac dec 40 10 3g
let tv = -(v(oap)-v(oan))/(v(outp)-v(outn))
let aol = (v(oap)-v(oan))/(v(inp)-v(inn))
set pdm = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = -1
ac dec 40 10 3g
let iout = -(i(vzp)-i(vzn))
let ti = (2-iout)/iout
let tdm = ({$pdm}.tv*ti-1)/({$pdm}.tv+ti+2)
let tdm_db = db(tdm)
let tdm_ph = cph(tdm)
let aol_db = db({$pdm}.aol)
meas ac gain_m find aol_db at=100
let gain_db = gain_m
meas ac ugf when tdm_db=0 fall=1
meas ac ph_ugf find tdm_ph when tdm_db=0 fall=1
let ugf_mhz = ugf/1e6
let pm_deg = 180+ph_ugf
echo "gain_db = $&gain_db"
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"

* ---- 4. the same in common mode (in phase)
alter @izp[acmag] = 0
alter @izn[acmag] = 0
alter @vzp[acmag] = 1
alter @vzn[acmag] = 1
ac dec 40 10 3g
let tv = -(v(oap)+v(oan))/(v(outp)+v(outn))
set pcm = $curplot
alter @vzp[acmag] = 0
alter @vzn[acmag] = 0
alter @izp[acmag] = 1
alter @izn[acmag] = 1
ac dec 40 10 3g
let iout = -(i(vzp)+i(vzn))
let ti = (2-iout)/iout
let tcm = ({$pcm}.tv*ti-1)/({$pcm}.tv+ti+2)
let tcm_db = db(tcm)
let tcm_ph = cph(tcm)
meas ac cm_ugf when tcm_db=0 fall=1
meas ac cm_ph_ugf find tcm_ph when tcm_db=0 fall=1
let cm_ugf_mhz = cm_ugf/1e6
let cm_pm_deg = 180+cm_ph_ugf
echo "cm_pm_deg = $&cm_pm_deg"
echo "cm_ugf_mhz = $&cm_ugf_mhz"
* CPU seconds for the README's table
rusage time
.endc
