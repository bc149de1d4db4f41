* ----------------------------------------------------------------------------------------------
* bias.spice  segmented mirror bias with tail replica
* ----------------------------------------------------------------------------------------------
* Every device on a line is cut into 8 segments: one on the line (VBN0, VBP), seven on a switched
* copy (VBN0X, VBPX) that a transmission gate joins in fast mode and a rail device parks when
* LP = 1 or PD = 1. Line current and gate load scale together, so the wake time holds in both
* modes. EN8 = NOR(LP, PD) also drives the OTAs' LPB pins.
*
* The PMOS line reproduces an OTA tail, not a diode: its W=2 L=1 source feeds an LVT replica of
* the input pair, gated by VBN0 (0.55-0.66 V, near the 0.6 V virtual ground). The line device
* then runs at the tail's own Vsd, and the tails track the line where they run short of headroom
* (Vsd 0.29 V at ss_cold, where a plain diode line left them 5 % low).
*
* Wake budget, fast mode at tt (gate area x Cox; LP: current and load both /8 on VBP):
*   line   current   load                                   C*dV/I    4*C/gm
*   VBN0   10 uA     MN0, 8 sinks, 8 replica gates, 1.6 pF    96 ns     24 ns
*   VBP    40 uA     line, both tails, 1.2 pF                 37 ns     18 ns
*
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt bias IBIAS LP PD VBP VBPX EN8 EN8B PDB VDDA VSSA

* ---- reference input (MN0 is two sink units)
* LVT switch, 4/0.15: the regular 2/0.15 dropped 0.78 V at ss_cold and pushed the IBIAS pin out
* of the source's compliance.
XSIB IBIAS PDB  VBN0 VSSA sky130_fd_pr__nfet_01v8_lvt W=4  L=0.15     ad=1.16 as=1.16 pd=8.58  ps=8.58
XMN0 VBN0  VBN0 VSSA VSSA sky130_fd_pr__nfet_01v8     W=16 L=1    m=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
XPDN VBN0  PD   VSSA VSSA sky130_fd_pr__nfet_01v8     W=1  L=0.15     ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- NMOS sinks, 5 uA a segment
* W=16 L=1 (0.31 uA/um) runs near weak inversion, so a sink stays saturated on the 0.28 V that
* the line leaves it at ss_cold.
XMS1 VBP   VBN0  VSSA  VSSA sky130_fd_pr__nfet_01v8 W=16 L=1        ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS7 VBPX  VBN0X VSSA  VSSA sky130_fd_pr__nfet_01v8 W=16 L=1    m=7 ad=4.64 as=4.64 pd=32.58 ps=32.58
XTN1 VBN0  EN8   VBN0X VSSA sky130_fd_pr__nfet_01v8 W=1  L=0.15     ad=0.29 as=0.29 pd=2.58  ps=2.58
XTN2 VBN0  EN8B  VBN0X VDDA sky130_fd_pr__pfet_01v8 W=1  L=0.15     ad=0.29 as=0.29 pd=2.58  ps=2.58
XPDX VBN0X EN8B  VSSA  VSSA sky130_fd_pr__nfet_01v8 W=1  L=0.15     ad=0.29 as=0.29 pd=2.58  ps=2.58

* ---- PMOS line: tail unit, then pair replica at the pair's density (0.53 uA/um)
XMP1 D1   VBP   VDDA VDDA sky130_fd_pr__pfet_01v8     W=2   L=1       ad=0.58  as=0.58  pd=4.58  ps=4.58
XRP1 VBP  VBN0  D1   D1   sky130_fd_pr__pfet_01v8_lvt W=9.4 L=0.7     ad=2.726 as=2.726 pd=19.38 ps=19.38
XMP7 D7   VBPX  VDDA VDDA sky130_fd_pr__pfet_01v8     W=2   L=1   m=7 ad=0.58  as=0.58  pd=4.58  ps=4.58
XRP7 VBPX VBN0X D7   D7   sky130_fd_pr__pfet_01v8_lvt W=9.4 L=0.7 m=7 ad=2.726 as=2.726 pd=19.38 ps=19.38

* ---- VBPX join and parking
* The gate only equalises the two lines: each has its own sink, so no DC current crosses it.
XTP1 VBP  EN8  VBPX VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP2 VBP  EN8B VBPX VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15  ad=1.16 as=1.16 pd=8.58 ps=8.58
XPUX VBPX EN8  VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XPUP VBP  PDB  VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58

* ---- mode logic
XG1 NG1  LP  VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG2 EN8  PD  NG1  VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG3 EN8  LP  VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 EN8  PD  VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 EN8B EN8 VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG6 EN8B EN8 VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
XG7 PDB  PD  VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.15  ad=0.58 as=0.58 pd=4.58 ps=4.58
XG8 PDB  PD  VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15  ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends bias
