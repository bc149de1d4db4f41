* ----------------------------------------------------------------------------------------------
* int2_caps.spice  capacitor array of the second integrator
* ----------------------------------------------------------------------------------------------
* The 250 fF unit of int1_caps: a2 = Cs2a/Ci2 = 1/2, b2 = Cs2b/Ci2 = 1/4 by unit counts.
.subckt int2_caps TSP BAP BBP TSN BAN BBN VGP VGN OUTP OUTN
XCAP TSP BAP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2  $ Cs2a = 2 units = 0.5 pF: a2 = 1/2
XCAN TSN BAN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=2  $ Cs2a, N side
XCBP TSP BBP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1  $ Cs2b = 1 unit = 0.25 pF: b2 = 1/4
XCBN TSN BBN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=1  $ Cs2b, N side
XCIP VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4 $ Ci2 = 4 units = 1.0 pF
XCIN VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4 $ Ci2, N side
.ends int2_caps
