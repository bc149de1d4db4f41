* ----------------------------------------------------------------------------------------------
* int1_caps.spice  capacitor array of the first integrator
* ----------------------------------------------------------------------------------------------
* Every capacitor is a whole number of 250 fF units (11.03 um square), so a1 = b1 = Cs1/Ci1 = 1/4
* is set by counting units. The MIM top plate faces the virtual ground or the switched top plate.
.subckt int1_caps TSP BSP TSN BSN VGP VGN OUTP OUTN
XCSP TSP BSP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4   $ Cs1 = 4 units = 1.0 pF: kT/C and a1 = 1/4
XCSN TSN BSN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=4   $ Cs1, N side
XCIP VGP OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16 $ Ci1 = 16 units = 4.0 pF: a1 = Cs1/Ci1 = 1/4
XCIN VGN OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03 m=16 $ Ci1, N side
.ends int1_caps
