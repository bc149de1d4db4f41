ota2_ac: second-integrator OTA with its cmfb in p2, open-loop gain and Tian loop gains
* ----------------------------------------------------------------------------------------------
* ota2_ac.sp  OTA2 loops with int2's p2 load
* ----------------------------------------------------------------------------------------------
* Per side: Cs2a and Cs2b as one 0.75 pF MIM from the OTA input to an AC ground, Ci2 from the
* input to the opposite output, 0.6 pF on each output for the quantizer input and wires: the
* quantizer in TRI = 1 takes 0.50 pF a side while its latches evaluate (0.11 pF in reset), at tt,
* by .ac on the schematic; 0.1 pF more for wires.

* ---- int2 network (kit MIM: w=l=19.21 is 0.75 pF, 22.21 is 1.0 pF)
.param cs_w  = 19.21
.param ci_w  = 22.21
.param cnext = 0.6p

.include benches/ota_ac.inc
.end
