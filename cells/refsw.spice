* ----------------------------------------------------------------------------------------------
* refsw.spice  reference switches and zero-state short of one DAC
* ----------------------------------------------------------------------------------------------
* NMOS bodies sit on VSSA, the one substrate net of the drawn integrator; sources on VSSD.
* ZERO = 1 in p2d opens all four reference switches and closes the short instead; ZERO and
* ZEROB sit at the rail end of each stack, since they settle in p1 and only P2D/BIT are late.
.subckt refsw BSP BSN VREFP VREFN BIT BITB ZERO ZEROB P2D P2DB VDDA VDDD VSSD VSSA
* switches: PMOS 16/0.15 0.57 kOhm at VREFP, NMOS 6/0.15 0.32 kOhm at VREFN (ss_cold)
XSPU BSP GPU VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ P plate to VREFP (BIT=1)
XSPD BSP GPD VREFN VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P plate to VREFN (BIT=0)
XSNU BSN GNU VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ N plate to VREFP (BIT=0)
XSND BSN GND_N VREFN VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N plate to VREFN (BIT=1)

* zero-state short, BSP to BSN: a transmission gate, symmetric between its ends, so its channel
* charge lands alike on both plates. LVT on both sides: the plates meet near 0.9 V. Worst
* 0.70 kOhm over 0.7-1.1 V at ss_cold (under the one-bit path's 0.57 + 0.32 kOhm); W=24/16
* read 0.88/1.32 kOhm there. Even fingers in the layout, half of them each way round.
XSHN BSP GSH  BSN VSSA sky130_fd_pr__nfet_01v8_lvt W=24 L=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
XSHP BSP GSHB BSN VDDA sky130_fd_pr__pfet_01v8_lvt W=32 L=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* GPU = NAND(BIT, P2D, ZEROB): three stacked NMOS 3/0.15 (the two-stack's 2/0.15 drive), three
* parallel PMOS 2/0.15 (drives ~30 fF)
XPU1 GPU BIT   VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2 GPU P2D   VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU5 GPU ZEROB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3 GPU BIT   NPU  VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPU4 NPU P2D   NPZ  VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XPU6 NPZ ZEROB VSSD VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* GPD = NOR(BIT, P2DB, ZERO): three stacked PMOS 6/0.15, three parallel NMOS 1/0.15 (~10 fF)
XPD5 MPZ ZERO  VDDD VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD1 MPD BIT   MPZ  VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD2 GPD P2DB  MPD  VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XPD3 GPD BIT   VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 GPD P2DB  VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD6 GPD ZERO  VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GNU = NAND(BITB, P2D, ZEROB)
XNU1 GNU BITB  VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU2 GNU P2D   VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU5 GNU ZEROB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU3 GNU BITB  NNU  VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNU4 NNU P2D   NNZ  VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
XNU6 NNZ ZEROB VSSD VSSA sky130_fd_pr__nfet_01v8 W=3 L=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* GND_N = NOR(BITB, P2DB, ZERO)
XND5 MNZ ZERO  VDDD VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XND1 MND BITB  MNZ  VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XND2 GND_N P2DB MND VDDD sky130_fd_pr__pfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XND3 GND_N BITB VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4 GND_N P2DB VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND6 GND_N ZERO VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* GSHB = NAND(ZERO, P2D): the short's PMOS, ~100 fF of gate
XSB1 GSHB ZERO VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB2 GSHB P2D  VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XSB3 GSHB P2D  NSH  VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSB4 NSH  ZERO VSSD VSSA sky130_fd_pr__nfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* GSH = NOR(ZEROB, P2DB): the short's NMOS, ~40 fF; it opens as fast as GPD
XSH1 MSH  ZEROB VDDD VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSH2 GSH  P2DB  MSH  VDDD sky130_fd_pr__pfet_01v8 W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XSH3 GSH  ZEROB VSSD VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSH4 GSH  P2DB  VSSD VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends refsw
