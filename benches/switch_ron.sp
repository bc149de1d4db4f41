switch_ron: on-resistance of the bottom-plate transmission gates of both integrators
* ----------------------------------------------------------------------------------------------
* switch_ron.sp  bottom-plate gate Ron over the signal range
* ----------------------------------------------------------------------------------------------
* Gates at their on level, the signal swept 0.4-1.4 V, each switched node held 1 mV above and then
* 1 mV below it; Ron = 2 mV / (I+ - I-), so leakage of the plates cancels.

.param dv = 1m

* ---- supplies and phases
Vdda   vdda 0 {vdd}
Von    von  0 {vdd}
Voff   voff 0 0
Vcmi   vcmi 0 0.6
Vcmo   vcmo 0 0.9
Vsig   sig  0 0.9

* ---- int1: input gates on (P1D), top plates on VCMI, p2 and reset off
XS1  sig sig ts1p ts1n bs1p bs1n vg1p vg1n vo1p vo1n vcmi vcmo von voff von voff voff von
+    voff von vdda 0 int1_sw
VB1P bs1p sig {dv}
VB1N bs1n sig {dv}

* ---- int2: Cs2a gate on int1's output and Cs2b gate at VCMO on (P1D)
XS2  sig sig ts2p ts2n ba2p ba2n bb2p bb2n vg2p vg2n vo2p vo2n vcmi vcmo von voff von voff
+    voff von voff von voff von vdda 0 int2_sw
VA2P ba2p sig {dv}
VA2N ba2n sig {dv}
VC2P bb2p vcmo {dv}
VC2N bb2n vcmo {dv}

* ---- int2: Cs2a gate at VCMO on (P2D), a second copy
XS3  x3p x3n ts3p ts3n ba3p ba3n bb3p bb3n vg3p vg3n vo3p vo3n vcmi vcmo voff von voff von
+    von voff von voff voff von vdda 0 int2_sw
VX3P x3p vcmo 0
VX3N x3n vcmo 0
VA3P ba3p vcmo {dv}
VA3N ba3n vcmo {dv}
RB3P bb3p vcmo 1g
RB3N bb3n vcmo 1g

* ---- DC paths of the idle nodes
RG1P vg1p vcmi 1g
RG1N vg1n vcmi 1g
RO1P vo1p vcmo 1g
RO1N vo1n vcmo 1g
RG2P vg2p vcmi 1g
RG2N vg2n vcmi 1g
RO2P vo2p vcmo 1g
RO2N vo2n vcmo 1g
RG3P vg3p vcmi 1g
RG3N vg3n vcmi 1g
RO3P vo3p vcmo 1g
RO3N vo3n vcmo 1g
RT3P ts3p vcmi 1g
RT3N ts3n vcmi 1g

.control
set num_threads=1
save v(sig) i(vb1p) i(vb1n) i(va2p) i(va2n) i(vc2p) i(vc2n) i(va3p) i(va3n)

* ---- signal sweep, plates above then below
dc vsig 0.4 1.4 0.01
set pup = $curplot
alter vb1p dc = -1m
alter vb1n dc = -1m
alter va2p dc = -1m
alter va2n dc = -1m
alter vc2p dc = -1m
alter vc2n dc = -1m
alter va3p dc = -1m
alter va3n dc = -1m
dc vsig 0.4 1.4 0.01

* ---- Ron per side, kOhm (a source carries its switch current with a minus sign)
let r1p = 2e-6/(i(vb1p) - {$pup}.i(vb1p))
let r1n = 2e-6/(i(vb1n) - {$pup}.i(vb1n))
let r2p = 2e-6/(i(va2p) - {$pup}.i(va2p))
let r2n = 2e-6/(i(va2n) - {$pup}.i(va2n))
let r1 = r1p*(r1p ge r1n) + r1n*(r1n gt r1p)
let r2 = r2p*(r2p ge r2n) + r2n*(r2n gt r2p)
let ron1_kohm = vecmax(r1)
let ron2_kohm = vecmax(r2)
let ron1_at_v = vecmax(v(sig)*(r1 ge ron1_kohm))
let ron2_at_v = vecmax(v(sig)*(r2 ge ron2_kohm))

* ---- VCMO gates of int2 at 0.9 V
let rcmb = 2e-6/(i(vc2p) - {$pup}.i(vc2p))
let rcma = 2e-6/(i(va3p) - {$pup}.i(va3p))
let ron2_cs2b_cm_kohm = vecmax(rcmb)
let ron2_cs2a_cm_kohm = vecmax(rcma)

echo "ron1_kohm = $&ron1_kohm"
echo "ron2_kohm = $&ron2_kohm"
echo "ron1_at_v = $&ron1_at_v"
echo "ron2_at_v = $&ron2_at_v"
echo "ron2_cs2a_cm_kohm = $&ron2_cs2a_cm_kohm"
echo "ron2_cs2b_cm_kohm = $&ron2_cs2b_cm_kohm"
* CPU seconds for the README's table
rusage time
.endc
.end
