* ----------------------------------------------------------------------------------------------
* cmfb.spice  switched-capacitor common-mode loop of an OTA
* ----------------------------------------------------------------------------------------------
* The OTA is sized so that VCMFB = VBREF (= VBP) gives zero common-mode error, so the output
* common mode lands on VCMO. Raising VCMFB lowers the output common mode, so the network needs no
* inversion. During RST VCMFB is tied to VBREF while the outputs sit at VCMO, so the sense caps
* hold their steady-state charge when the loop is released.
.subckt cmfb OUTP OUTN VCMFB VCMO VBREF P1 P1B P2 P2B RST RSTB VDDA VSSA
* sense caps: 75 fF each (C = 2f*(6.0+0.15)^2 = 75.6 fF); top plate on the high-impedance VCMFB.
* With CR = CS each refresh removes about half of the remaining CM charge error; CS + CR = 150 fF
* per output keeps the integrator load modest while CS/(CS+CR+Cgate) keeps the CM loop gain.
XCSP VCMFB OUTP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
XCSN VCMFB OUTN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
* refresh caps: equal to the sense caps (75.6 fF), top plate on the side that meets VCMFB/VBREF
XCRP BP AP sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
XCRN BN AN sky130_fd_pr__cap_mim_m3_1 w=6.0 l=6.0
* p1: AP/AN to VCMO, BP/BN to VBREF. Minimum-size TGs (NMOS 0.5/0.15, PMOS 1/0.15): a 75 fF
* cap settles in well under 1 ns, and small gates keep charge injection onto VCMFB small.
XS1AP AP P1 VCMO VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1AP_P AP P1B VCMO VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BP BP P1 VBREF VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1BP_P BP P1B VBREF VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1AN AN P1 VCMO VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1AN_P AN P1B VCMO VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS1BN BN P1 VBREF VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS1BN_P BN P1B VBREF VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* p2: AP to OUTP, AN to OUTN, BP/BN to VCMFB (same minimum-size TGs)
XS2AP AP P2 OUTP VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2AP_P AP P2B OUTP VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BP BP P2 VCMFB VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2BP_P BP P2B VCMFB VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2AN AN P2 OUTN VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2AN_P AN P2B OUTN VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XS2BN BN P2 VCMFB VSSA sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XS2BN_P BN P2B VCMFB VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* reset: a transmission gate ties VCMFB to VBREF while RST = 1 (NMOS 1/0.15, PMOS 2/0.15: VCMFB
* and its ~0.8 pF of gates follow VBREF within a few ns; VBREF sits near 0.6 V, or VDDA in PD)
XRN VCMFB RST VBREF VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP VCMFB RSTB VBREF VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends cmfb
