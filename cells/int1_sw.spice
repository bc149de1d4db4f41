* int1_sw: switches of the first integrator (per side; P shown, N mirrors it).
*  p1  : Cs1 top plate to VCMI (early phase P1), bottom plate to VIN (delayed phase P1D):
*        bottom-plate sampling, the top plate opens first so its charge is input-independent.
*  p2  : Cs1 top plate to the OTA input (P2); the bottom plate goes to a reference in refsw.
*  RST : OTA inputs to VCMI and outputs to VCMO (power-down and the hold after release).
* Budget: Ron*Cs <= 0.5 ns for sampling (input TG + top switch) over VIN 0.5-1.3 V.
* First cut: the input switch is a transmission gate; a bootstrapped switch is due before the
* corners close (F2: mid-rail input at ss_cold).
* Junction areas: ad=as=0.29*W, pd=ps=2*(W+0.29) for one finger.
.subckt int1_sw VINP VINN TSP TSN BSP BSN VGP VGN OUTP OUTN VCMI VCMO P1 P1B P1D P1DB P2 P2B
+ RST RSTB VDDA VSSA
* top-plate switches at 0.6 V: LVT NMOS, Vgs = 1.02 V at 1.62 V; W=8 gives ~170 ohm at ss_cold
XT1P TSP P1 VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ Cs1 top to VCMI
XT1N TSN P1 VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XT2P TSP P2 VGP VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58  $ Cs1 top to virtual ground
XT2N TSN P2 VGN VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* input transmission gates: NMOS LVT 8/0.15 with PMOS 16/0.15 (mobility ratio ~2.5); ~250 ohm
* at 0.9 V and ss_cold, so with the top switch Ron*Cs ~0.4 ns
XINP BSP P1D VINP VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIPP BSP P1DB VINP VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XINN BSN P1D VINN VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XIPN BSN P1DB VINN VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* reset: small gates, they only hold nodes (no speed needed, least charge injection)
XRGP VGP RST VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ OTA input to VCMI
XRGN VGN RST VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XROP OUTP RST VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ output to VCMO (TG: 0.9 V)
XRQP OUTP RSTB VCMO VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRON OUTN RST VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRQN OUTN RSTB VCMO VDDA sky130_fd_pr__pfet_01v8 W=4 L=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends int1_sw
