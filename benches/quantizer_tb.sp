quantizer block bench: clocked by a loaded P1 from phase_gen, inputs from 1 pF-loaded sources
* Fast mode (T = 71 ns). The differential input changes during p2 (CLK low) to the next value of
* +0.7 V, -1 mV, +1 mV, -1 mV, -0.7 V, +1 mV, -1 mV (evaluations 0..6, at 0.5T + kT), common mode 0.9 V.
* Every 1 mV evaluation flips BIT, so each gives a decision time; the one after a 0.7 V decision of
* the other sign is the worst case for memory. After evaluation 6 the phase generator is powered
* down, so CLK stays low and the quantizer's static current is read.
.param tper = 71n
.param vcm = 0.9
.param va = 0.7
.param vs = 1m

Vdd  vddd 0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
Rclk clks clk 50
* phase_gen power-down after evaluation 6: CLK (= P1) then stays low, for the quantizer's static current
Vpd pd 0 PWL(0 0 {7.2*tper} 0 {7.2*tper+1n} {vdd})
Xpg clk pd 0 p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vddd 0 phase_gen
C1 p1 0 300f
C2 p1b 0 300f
C3 p1d 0 300f
C4 p1db 0 300f
C5 p2 0 300f
C6 p2b 0 300f
C7 p2d 0 300f
C8 p2db 0 300f
C9 rst 0 200f
C10 rstb 0 200f

* inputs stepped at kT + 0.2T with 1 ns ramps: INP = vcm + d/2, INN = vcm - d/2;
* each through 500 Ohm into 1 pF, like an OTA output with its load (kickback lands here)
Vip srcp 0 PWL(0 {vcm+va/2}
+ {1.2*tper} {vcm+va/2} {1.2*tper+1n} {vcm-vs/2}
+ {2.2*tper} {vcm-vs/2} {2.2*tper+1n} {vcm+vs/2}
+ {3.2*tper} {vcm+vs/2} {3.2*tper+1n} {vcm-vs/2}
+ {4.2*tper} {vcm-vs/2} {4.2*tper+1n} {vcm-va/2}
+ {5.2*tper} {vcm-va/2} {5.2*tper+1n} {vcm+vs/2}
+ {6.2*tper} {vcm+vs/2} {6.2*tper+1n} {vcm-vs/2})
Vin srcn 0 PWL(0 {vcm-va/2}
+ {1.2*tper} {vcm-va/2} {1.2*tper+1n} {vcm+vs/2}
+ {2.2*tper} {vcm+vs/2} {2.2*tper+1n} {vcm-vs/2}
+ {3.2*tper} {vcm-vs/2} {3.2*tper+1n} {vcm+vs/2}
+ {4.2*tper} {vcm+vs/2} {4.2*tper+1n} {vcm+va/2}
+ {5.2*tper} {vcm+va/2} {5.2*tper+1n} {vcm-vs/2}
+ {6.2*tper} {vcm-vs/2} {6.2*tper+1n} {vcm+vs/2})
Rp srcp inp 500
Rn srcn inn 500
Cp inp 0 1p
Cn inn 0 1p

* one-bit mode: TRI = 0, references and common mode as the modulator's bench sources
Vtri tri   0 0
Vrp  vrefp 0 1.3
Vrn  vrefn 0 0.5
Vcm  vcmo  0 0.9

* the quantizer on its own supply source, to read its current
Vddq vddq 0 {vdd}
Xq inp inn p1 tri p2 p2b p2d p2db vrefp vrefn vcmo bit bitb zero zerob vddq 0 quantizer
* reference-switch logic of two integrators, plus a pin
Cb  bit   0 50f
Cbb bitb  0 50f
Cz  zero  0 50f
Czb zerob 0 50f

.tran 0.01n {7.2*tper+1.2u} 0 0.05n

.control
set num_threads=1
save p1 inp inn srcp srcn bit bitb vddd i(vddq) clk
run
let vd = v(vddd)[0]
let vh = vd/2
let tper = 71e-9
* expected BIT of evaluations 0..6
let exp = vector(7)
let exp[0] = 1
let exp[1] = 0
let exp[2] = 1
let exp[3] = 0
let exp[4] = 0
let exp[5] = 1
let exp[6] = 0
let sign_ok = 1
let tdec_ns = 0
let k = 0
while k lt 7
  let tchk = (k + 1)*tper - 3e-9
  meas tran vb find v(bit) at=$&tchk
  meas tran vbb find v(bitb) at=$&tchk
  let ok = ((vb gt vh) eq exp[k]) and ((vbb gt vh) eq (1 - exp[k]))
  if ok eq 0
    let sign_ok = 0
  end
  if k gt 0
    let tfrom = (k + 0.5)*tper - 2e-9
    meas tran tck when v(p1)=$&vh rise=1 from=$&tfrom
    if exp[k] eq exp[k-1]
      let tdk = 0
    else
      meas tran tb1 when v(bit)=$&vh cross=1 from=$&tck
      meas tran tb2 when v(bitb)=$&vh cross=1 from=$&tck
      let tdk = (max(tb1, tb2) - tck)*1e9
    end
    if tdk gt tdec_ns
      let tdec_ns = tdk
    end
  end
  let k = k + 1
end
* quantizer supply current, averaged over evaluations 1..6 (whole periods)
let ta = tper
let tb = 7*tper
meas tran iq avg i(vddq) from=$&ta to=$&tb
let idd_ua = -iq*1e6
* differential kickback on the 1 pF inputs during evaluation 2 (+1 mV), against the sources
let kick = (v(inp) - v(inn)) - (v(srcp) - v(srcn))
let tk1 = 2.5*tper
let tk2 = 2.5*tper + 10e-9
meas tran kmax max kick from=$&tk1 to=$&tk2
meas tran kmin min kick from=$&tk1 to=$&tk2
let kick_mv = 1e3*max(abs(kmax), abs(kmin))
* static current with CLK held low (phase_gen in power-down), 1 us after the last evaluation
let tr1 = 7.2*tper + 1.0e-6
let tr2 = 7.2*tper + 1.2e-6
meas tran ir avg i(vddq) from=$&tr1 to=$&tr2
let idd_static_na = -ir*1e9
echo "tdec_ns = $&tdec_ns"
echo "sign_ok = $&sign_ok"
echo "idd_ua = $&idd_ua"
echo "kick_mv = $&kick_mv"
echo "idd_static_na = $&idd_static_na"
* CPU seconds for the README's table
rusage time
.endc
.end
