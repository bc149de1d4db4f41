* ----------------------------------------------------------------------------------------------
* refsw.spice  one-bit reference switches of one DAC
* ----------------------------------------------------------------------------------------------
* NMOS bodies sit on VSSA, the one substrate net of the drawn integrator; sources on VSSD.
.subckt refsw BSP BSN VREFP VREFN BIT BITB P2D P2DB VDDA VDDD VSSD VSSA
* switches: PMOS 16/0.15 ~260 ohm at Vsg 1.3 V (ss_cold); NMOS 6/0.15 ~250 ohm at Vgs 1.12 V
XSPU BSP GPU VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ P plate to VREFP (BIT=1)
XSPD BSP GPD VREFN VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ P plate to VREFN (BIT=0)
XSNU BSN GNU VREFP VDDA sky130_fd_pr__pfet_01v8 W=16 L=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ N plate to VREFP (BIT=0)
XSND BSN GND_N VREFN VSSA sky130_fd_pr__nfet_01v8 W=6 L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ N plate to VREFN (BIT=1)
* GPU = NAND(BIT, P2D): two stacked NMOS 2/0.15, two parallel PMOS 2/0.15 (drives ~30 fF)
XPU1 GPU BIT VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU2 GPU P2D VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU3 GPU BIT NPU VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU4 NPU P2D VSSD VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* GPD = NOR(BIT, P2DB): two stacked PMOS 4/0.15, two parallel NMOS 1/0.15 (drives ~10 fF)
XPD1 MPD BIT VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD2 GPD P2DB MPD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPD3 GPD BIT VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPD4 GPD P2DB VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* GNU = NAND(BITB, P2D)
XNU1 GNU BITB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU2 GNU P2D VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU3 GNU BITB NNU VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNU4 NNU P2D VSSD VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* GND_N = NOR(BITB, P2DB)
XND1 MND BITB VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND2 GND_N P2DB MND VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XND3 GND_N BITB VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XND4 GND_N P2DB VSSD VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends refsw
