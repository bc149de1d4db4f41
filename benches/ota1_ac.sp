ota1_ac: first-integrator OTA with its cmfb in p2, open-loop gain and Tian loop gains
* ----------------------------------------------------------------------------------------------
* ota1_ac.sp  OTA1 loops with int1's p2 load
* ----------------------------------------------------------------------------------------------
* Per side: Cs1 from the OTA input to an AC ground, Ci1 from the input to the opposite output,
* 0.5 pF on each output for int2's sampling cap and wires.

* ---- int1 network (kit MIM: w=l=22.21 is 1.0 pF, 44.57 is 4.0 pF)
.param cs_w  = 22.21
.param ci_w  = 44.57
.param cnext = 0.5p

.include benches/ota_ac.inc
.end
