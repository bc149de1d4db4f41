* ----------------------------------------------------------------------------------------------
* int2_sw.spice  switches of the second integrator
* ----------------------------------------------------------------------------------------------
* Bottom-plate gates are LVT on both sides: with regular PMOS the Cs2a gate reached 43-76 kOhm
* at 0.90-0.95 V at ss_cold, where neither device conducts. Junction areas: ad=as=0.29*W,
* pd=ps=2*(W+0.29).
.subckt int2_sw X1P X1N TSP TSN BAP BAN BBP BBN VGP VGN OUTP OUTN VCMI VCMO P1 P1B P1D P1DB
+ P2 P2B P2D P2DB RST RSTB VDDA VSSA

* top plates to VCMI (p1), to the OTA inputs (p2)
XT1P TSP P1   VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT1N TSN P1   VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2P TSP P2   VGP  VSSA sky130_fd_pr__nfet_01v8_lvt W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XT2N TSN P2   VGN  VSSA sky130_fd_pr__nfet_01v8_lvt W=6  L=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Cs2a bottom plate to int1's output (p1d)
XAIP BAP P1D  X1P  VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAQP BAP P1DB X1P  VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XAIN BAN P1D  X1N  VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XAQN BAN P1DB X1N  VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cs2a bottom plate to VCMO (p2d), in the integrating path
XBIP BAP P2D  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBQP BAP P2DB VCMO VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XBIN BAN P2D  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XBQN BAN P2DB VCMO VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Cs2b bottom plate to VCMO (p1d)
XCIP BBP P1D  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQP BBP P1DB VCMO VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
XCIN BBN P1D  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=8  L=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XCQN BBN P1DB VCMO VDDA sky130_fd_pr__pfet_01v8_lvt W=16 L=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* reset: small gates that only hold nodes
XRGP VGP  RST  VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRGN VGN  RST  VCMI VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XROP OUTP RST  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRQP OUTP RSTB VCMO VDDA sky130_fd_pr__pfet_01v8     W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
XRON OUTN RST  VCMO VSSA sky130_fd_pr__nfet_01v8_lvt W=2  L=0.15 ad=0.58 as=0.58 pd=4.58  ps=4.58
XRQN OUTN RSTB VCMO VDDA sky130_fd_pr__pfet_01v8     W=4  L=0.15 ad=1.16 as=1.16 pd=8.58  ps=8.58
.ends int2_sw
