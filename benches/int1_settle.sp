* int1_settle.sp  first integrator settling and sampled charge
* ----------------------------------------------------------------------------------------------
* Every p2 is stretched to 330 ns, so the value at its end is the settled one. A pattern of seven
* cycles repeats (VIN per side, BIT): A 1.3/0.5 0, B 0.9/0.9 1, C 1.1/0.7 0, D 0.7/1.1 1,
* E 0.85/1.0 1, F 1.0/0.85 0, G 0.9/0.9 1. E and F sample 0.85-1.0 V per side from the plate's
* previous reference level (VREFP on one side, VREFN on the other); B and G sample 0.9 V from
* both. The pattern sums to zero, so int1 stays within its swing.
* Six cycles follow the 24, the pattern going on: D, E, F and A in the zero state (ZERO, no
* reference charge), G and B one-bit again after the short. One run gives both sets of figures.
.include cells/integ1.spice
.include cells/integ2.spice
.param thalf = {(0.5/14.08e6)*(1 + 7*lp)}
.param ts    = {thalf + 330n}
.param tstop = {(24 + 6*tri)*ts + 20n}
.param thigh = {thalf}
.param tper  = {ts}
.include benches/sources.inc
* the zero-state cycles in every run (the bench drives ZERO itself; a later tri = 0 drops them)
.param tri = 1

* The settling tail was integrated wrongly at loose time-step control (trtol = 20), and the
* default reltol (1e-3 of a 0.9 V node) leaves sub-mV errors in the sampler figure.
.option trtol=3 reltol=1e-4

VPD pd 0 pwl(0 {vdd} 0.2u {vdd} 0.201u 0)

* VIN ramps over 60 ns, from 130 ns before its cycle; BIT 10 ns into its p1, as the quantizer
* would give it. A 1 ns input edge in the stretched p2 coupled through the drawn input tracks and
* kicked int1 by 0.3 mV for 5 ns; a band-limited input moves far slower than either.
VIP vip_s 0 pwl(0 1.3 {1*ts-130n} 1.3 {1*ts-70n} 0.9 {2*ts-130n} 0.9 {2*ts-70n} 1.1
+ {3*ts-130n} 1.1 {3*ts-70n} 0.7 {4*ts-130n} 0.7 {4*ts-70n} 0.85 {5*ts-130n} 0.85
+ {5*ts-70n} 1.0 {6*ts-130n} 1.0 {6*ts-70n} 0.9 {7*ts-130n} 0.9 {7*ts-70n} 1.3 {7*ts} 1.3) r=0
VIN vin_s 0 pwl(0 0.5 {1*ts-130n} 0.5 {1*ts-70n} 0.9 {2*ts-130n} 0.9 {2*ts-70n} 0.7
+ {3*ts-130n} 0.7 {3*ts-70n} 1.1 {4*ts-130n} 1.1 {4*ts-70n} 1.0 {5*ts-130n} 1.0
+ {5*ts-70n} 0.85 {6*ts-130n} 0.85 {6*ts-70n} 0.9 {7*ts-130n} 0.9 {7*ts-70n} 0.5 {7*ts} 0.5) r=0
VBT bit_s 0 pwl(0 {vdd} 10n {vdd} 11n 0 {1*ts+10n} 0 {1*ts+11n} {vdd} {2*ts+10n} {vdd}
+ {2*ts+11n} 0 {3*ts+10n} 0 {3*ts+11n} {vdd} {5*ts+10n} {vdd} {5*ts+11n} 0 {6*ts+10n} 0
+ {6*ts+11n} {vdd} {7*ts} {vdd}) r=0
VBB bitb_s 0 pwl(0 0 10n 0 11n {vdd} {1*ts+10n} {vdd} {1*ts+11n} 0 {2*ts+10n} 0
+ {2*ts+11n} {vdd} {3*ts+10n} {vdd} {3*ts+11n} 0 {5*ts+10n} 0 {5*ts+11n} {vdd} {6*ts+10n} {vdd}
+ {6*ts+11n} 0 {7*ts} 0) r=0
* ZERO in cycles 24-26 and 28, with BIT's timing; low throughout with tri = 0
VZR zero_s 0 pwl(0 0 {24*ts+10n} 0 {24*ts+11n} {tri*vdd} {27*ts+10n} {tri*vdd} {27*ts+11n} 0
+ {28*ts+10n} 0 {28*ts+11n} {tri*vdd} {29*ts+10n} {tri*vdd} {29*ts+11n} 0)
VZB zerob_s 0 pwl(0 {vdd} {24*ts+10n} {vdd} {24*ts+11n} {vdd-tri*vdd} {27*ts+10n} {vdd-tri*vdd}
+ {27*ts+11n} {vdd} {28*ts+10n} {vdd} {28*ts+11n} {vdd-tri*vdd} {29*ts+10n} {vdd-tri*vdd}
+ {29*ts+11n} {vdd})
RBT bit_s   bit   200
RBB bitb_s  bitb  200
RZR zero_s  zero  200
RZB zerob_s zerob 200

* integ1 with its clocks, bias and integ2 as its load
XPG clk pd lp p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vddd 0 phase_gen
XB  ibias lp pd vbp vbpx en8 en8b pdb vdda 0 bias
XI1 vinp vinn x1p x1n vrefp vrefn vcmi vcmo vbp vbpx en8 en8b p1 p1b p1d p1db p2 p2b p2d p2db
+ rst rstb bit bitb zero zerob pd vdda vddt1 0 vddd 0 integ1
XI2 x1p x1n x2p x2n vrefp vrefn vcmi vcmo vbp vbpx en8 en8b p1 p1b p1d p1db p2 p2b p2d p2db
+ rst rstb bit bitb zero zerob pd vdda vddt2 0 vddd 0 integ2

.save v(p2) v(rst) v(x1p) v(x1n) v(vinp) v(vinn) v(vrefp) v(vrefn) v(bit) v(zero) v(tri)
.tran 0.2n {tstop} 0 0.5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let outd = v(x1p) - v(x1n)
let u    = v(vinp) - v(vinn)
let vref = v(vrefp) - v(vrefn)
wrdata settle.txt v(p2) v(rst) outd u vref v(bit) v(zero) v(tri)
* reference source as simulated, read back from the resistors (make refsweep checks it)
let ref_p_ohm = @rrp[resistance]
let ref_n_ohm = @rrn[resistance]
print ref_p_ohm ref_n_ohm
* CPU seconds for the README's table
rusage time
.endc
.end
