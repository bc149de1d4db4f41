* ----------------------------------------------------------------------------------------------
* sources.inc  bench sources around the modulator
* ----------------------------------------------------------------------------------------------
* The including deck sets thigh and tper and drives vip_s, vin_s and pd.
VDDA vdda 0 {vdd}
VDDD vddd 0 {vdd}
VDT1 vddt1 0 {vdd}
VDT2 vddt2 0 {vdd}

* reference input as the datasheet requires: at most 5 Ohm, 1 nF to VSSA at each pin
* rref is swept by make refsweep (--at rref=...); a later .param of the same name overrides it.
.param rref = 5
VRP vrp_s 0 1.3
RRP vrp_s vrefp {rref}
CRP vrefp 0 1n
VRN vrn_s 0 0.5
RRN vrn_s vrefn {rref}
CRN vrefn 0 1n

VCI vcmi 0 0.6
VCO vcmo 0 0.9
RIP vip_s vinp 100
RIN vin_s vinn 100
VIB vib 0 {vdd}
IREF pbd 0 10u
XPB1 pbd pbd vib vib sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPB2 ibias_s pbd vib vib sky130_fd_pr__pfet_01v8 W=4 L=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
VSIB ibias_s ibias 0
VCK ck_s 0 pulse(0 {vdd} 0 1n 1n {thigh-1n} {tper})
RCK ck_s clk 50
VLP lp 0 {lp*vdd}
.param tri = 0
VTRI tri 0 {tri*vdd}
