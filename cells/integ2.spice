* ----------------------------------------------------------------------------------------------
* integ2.spice  second integrator, fully differential, delaying
* ----------------------------------------------------------------------------------------------
* x2[n+1] = x2[n] - a2 x1[n] - b2 v[n], inverting as int1.
.subckt integ2 X1P X1N OUTP OUTN VREFP VREFN VCMI VCMO VBP VBPX EN8 EN8B P1 P1B P1D P1DB
+ P2 P2B P2D P2DB RST RSTB BIT BITB ZERO ZEROB PD VDDA VDDT VSSA VDDD VSSD
XOTA VGP VGN OUTP OUTN VCMFB VBP VBPX EN8B EN8 PD VDDA VDDT VSSA ota
XCMF OUTP OUTN VCMFB VCMO VBP P1 P1B P2 P2B RST RSTB VDDA VSSA cmfb
XSW X1P X1N TSP TSN BAP BAN BBP BBN VGP VGN OUTP OUTN VCMI VCMO P1 P1B P1D P1DB P2 P2B P2D
+ P2DB RST RSTB VDDA VSSA int2_sw
XCAP TSP BAP BBP TSN BAN BBN VGP VGN OUTP OUTN int2_caps
* Cs2b's reference switch is wired crossed (its P output on the N plate): the integrators invert
* (x1 = -a1*sum(u - v)), so int2's DAC takes the opposite sign to int1's for the inner loop to
* subtract v: x2[n+1] = x2[n] - a2*x1[n] - b2*v[n], with x1 already of inverted sign.
XREF BBN BBP VREFP VREFN BIT BITB ZERO ZEROB P2D P2DB VDDA VDDD VSSD VSSA refsw
* wire-load estimates
CWGP VGP VSSA 10f
CWGN VGN VSSA 10f
CWOP OUTP VSSA 20f
CWON OUTN VSSA 20f
CWTP TSP VSSA 5f
CWTN TSN VSSA 5f
CWAP BAP VSSA 5f
CWAN BAN VSSA 5f
CWBP BBP VSSA 5f
CWBN BBN VSSA 5f
.ends integ2
