* ----------------------------------------------------------------------------------------------
* int1_sw.spice  switches of the first integrator
* ----------------------------------------------------------------------------------------------
* The top plate opens first (P1 before P1D), so the charge it injects does not depend on the
* input. Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29).
.subckt int1_sw VINP VINN TSP TSN BSP BSN VGP VGN OUTP OUTN VCMI VCMO P1 P1B P1D P1DB P2 P2B
+ RST RSTB VDDA VSSA

* top plates to VCMI (p1): 0.22 kOhm at 0.6 V, ss_cold
XT1P TSP  P1   VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT1N TSN  P1   VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* top plates to the OTA inputs (p2): 0.68 kOhm at 0.6 V, ss_cold; with refsw (0.57 kOhm) and the
* reference source's 5 Ohm, 1.25 ns on Cs1. W=3 because its channel charge at P2's fall splits unequally
* between plates held by refsw's PMOS and NMOS paths, an error that follows BIT: int1_sampler
* read 0.134 % at ff_cold with W=8, 0.028 % with W=3.
XT2P TSP  P2   VGP  VSSA sky130_fd_pr__nfet_01v8_lvt W=3  L=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58
XT2N TSN  P2   VGN  VSSA sky130_fd_pr__nfet_01v8_lvt W=3  L=0.15 ad=0.87 as=0.87 pd=6.58  ps=6.58

* Cs1 bottom plates to VIN (p1d)
* LVT on both sides: with a regular PMOS neither device conducted near 0.9 V at ss_cold (35 kOhm).
* Worst 1.56 kOhm per side over 0.4-1.4 V, at 0.86 V and ss_cold.
XINP BSP  P1D  VINP VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIPP BSP  P1DB VINP VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XINN BSN  P1D  VINN VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIPN BSN  P1DB VINN VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reset: small gates that only hold nodes
XRGP VGP  RST  VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRGN VGN  RST  VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XROP OUTP RST  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRQP OUTP RSTB VCMO VDDA sky130_fd_pr__pfet_01v8     W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XRON OUTN RST  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRQN OUTN RSTB VCMO VDDA sky130_fd_pr__pfet_01v8     W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
.ends int1_sw
