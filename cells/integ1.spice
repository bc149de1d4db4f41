* ----------------------------------------------------------------------------------------------
* integ1.spice  first integrator, fully differential, delaying
* ----------------------------------------------------------------------------------------------
* The bottom-plate SC integrator inverts: x1[n+1] = x1[n] - a1 (u[n] - v[n]).
.subckt integ1 VINP VINN OUTP OUTN VREFP VREFN VCMI VCMO VBP VBPX EN8 EN8B P1 P1B P1D P1DB
+ P2 P2B P2D P2DB RST RSTB BIT BITB ZERO ZEROB PD VDDA VDDT VSSA VDDD VSSD
XOTA VGP VGN OUTP OUTN VCMFB VBP VBPX EN8B EN8 PD VDDA VDDT VSSA ota
XCMF OUTP OUTN VCMFB VCMO VBP P1 P1B P2 P2B RST RSTB VDDA VSSA cmfb
XSW VINP VINN TSP TSN BSP BSN VGP VGN OUTP OUTN VCMI VCMO P1 P1B P1D P1DB P2 P2B RST RSTB
+ VDDA VSSA int1_sw
XCAP TSP BSP TSN BSN VGP VGN OUTP OUTN int1_caps
XREF BSP BSN VREFP VREFN BIT BITB ZERO ZEROB P2D P2DB VDDA VDDD VSSD VSSA refsw
.ends integ1
