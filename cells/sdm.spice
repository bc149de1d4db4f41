* ----------------------------------------------------------------------------------------------
* sdm.spice  second-order SC delta-sigma modulator, one bit or three levels
* ----------------------------------------------------------------------------------------------
* VDDT1 and VDDT2 feed the two OTA tails only; tie them to VDDA. LP and TRI change only while
* PD = 1.
.subckt sdm VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCMI VCMO IBIAS CLK LP PD TRI BIT BITB
+ ZERO VDDT1 VDDT2
XPG CLK PD LP P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB VDDD VSSD phase_gen
XB IBIAS LP PD VBP VBPX EN8 EN8B PDB VDDA VSSA bias
XI1 VINP VINN X1P X1N VREFP VREFN VCMI VCMO VBP VBPX EN8 EN8B P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RST RSTB BIT BITB ZERO ZEROB PD VDDA VDDT1 VSSA VDDD VSSD integ1
XI2 X1P X1N X2P X2N VREFP VREFN VCMI VCMO VBP VBPX EN8 EN8B P1 P1B P1D P1DB P2 P2B P2D P2DB
+ RST RSTB BIT BITB ZERO ZEROB PD VDDA VDDT2 VSSA VDDD VSSD integ2
XQ X2P X2N P1 TRI P2 P2B P2D P2DB VREFP VREFN VCMO BIT BITB ZERO ZEROB VDDD VSSD quantizer
* wire-load estimates: clock and reset lines run to both integrators, bias lines between blocks
CWP1 P1 VSSD 30f
CWP1B P1B VSSD 30f
CWP1D P1D VSSD 30f
CWP1DB P1DB VSSD 30f
CWP2 P2 VSSD 30f
CWP2B P2B VSSD 30f
CWP2D P2D VSSD 30f
CWP2DB P2DB VSSD 30f
CWRST RST VSSD 20f
CWRSTB RSTB VSSD 20f
CWBIT BIT VSSD 20f
CWBITB BITB VSSD 20f
CWZERO ZERO VSSD 20f
CWZEROB ZEROB VSSD 20f
CWVBP VBP VSSA 30f
CWVBPX VBPX VSSA 30f
CWX1P X1P VSSA 20f
CWX1N X1N VSSA 20f
.ends sdm
