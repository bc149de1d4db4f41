quantizer three-level bench: thresholds by bisection, decision time, zero and sign states
* ----------------------------------------------------------------------------------------------
* quantizer_tri_tb.sp  three-level quantizer thresholds and states
* ----------------------------------------------------------------------------------------------
* TRI = 1, fast mode (T = 71 ns), clocked and loaded as in the quantizer bench. The differential
* input x holds level k of the sources VL0..VL10 during evaluation k (at 0.5T + kT), each level
* from kT + 0.2T with 1 ns ramps; common mode 0.9 V.
* Thresholds: bisection over 20..120 mV, eight short runs of two evaluations (+probe for the
* positive threshold, -probe for the negative), read on ZERO; 100 mV / 2^8 = 0.39 mV. A first
* run holds each threshold under 120 mV; one outside the window prints no figure.
* Last run, eleven evaluations: +0.7 V, Tp-1m, Tp+1m, Tp-1m, -0.7 V, -Tn+1m, -Tn-1m, -Tn+1m,
* 0, +2Tp, -2Tn; each of evaluations 1-3 and 5-7 flips ZERO and gives a decision time, the
* first of each three after a 0.7 V decision of the other state. After evaluation 10 the phase
* generator is powered down and the quantizer's static current is read.
.param tper = 71n
.param vcm  = 0.9

* Sparse 1.3, not KLU: with KLU the transient stopped at ss_cold and ff_cold ("timestep too
* small", node xq.clkt) in power-down, with every node static.
.option sparse

Vdd  vddd 0 {vdd}
Vtri tri  0 {vdd}
Vclk clks 0 PULSE(0 {vdd} {tper/2} 1n 1n {tper/2-1n} {tper})
Rclk clks clk 50
Vpd  pd 0 PWL(0 0 {11.2*tper} 0 {11.2*tper+1n} {vdd})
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

* references and common mode as the modulator's bench sources
Vrp vrefp 0 1.3
Vrn vrefn 0 0.5
Vcm vcmo  0 0.9

* levels (set by the control block) and their windows
VL0  l0  0 0
VL1  l1  0 0
VL2  l2  0 0
VL3  l3  0 0
VL4  l4  0 0
VL5  l5  0 0
VL6  l6  0 0
VL7  l7  0 0
VL8  l8  0 0
VL9  l9  0 0
VL10 l10 0 0
VW0  w0  0 PWL(0 1 {1.2*tper} 1 {1.2*tper+1n} 0)
VW1  w1  0 PWL(0 0 {1.2*tper} 0 {1.2*tper+1n} 1 {2.2*tper} 1 {2.2*tper+1n} 0)
VW2  w2  0 PWL(0 0 {2.2*tper} 0 {2.2*tper+1n} 1 {3.2*tper} 1 {3.2*tper+1n} 0)
VW3  w3  0 PWL(0 0 {3.2*tper} 0 {3.2*tper+1n} 1 {4.2*tper} 1 {4.2*tper+1n} 0)
VW4  w4  0 PWL(0 0 {4.2*tper} 0 {4.2*tper+1n} 1 {5.2*tper} 1 {5.2*tper+1n} 0)
VW5  w5  0 PWL(0 0 {5.2*tper} 0 {5.2*tper+1n} 1 {6.2*tper} 1 {6.2*tper+1n} 0)
VW6  w6  0 PWL(0 0 {6.2*tper} 0 {6.2*tper+1n} 1 {7.2*tper} 1 {7.2*tper+1n} 0)
VW7  w7  0 PWL(0 0 {7.2*tper} 0 {7.2*tper+1n} 1 {8.2*tper} 1 {8.2*tper+1n} 0)
VW8  w8  0 PWL(0 0 {8.2*tper} 0 {8.2*tper+1n} 1 {9.2*tper} 1 {9.2*tper+1n} 0)
VW9  w9  0 PWL(0 0 {9.2*tper} 0 {9.2*tper+1n} 1 {10.2*tper} 1 {10.2*tper+1n} 0)
VW10 w10 0 PWL(0 0 {10.2*tper} 0 {10.2*tper+1n} 1)
Bx   x 0 V = v(l0)*v(w0) + v(l1)*v(w1) + v(l2)*v(w2) + v(l3)*v(w3) + v(l4)*v(w4) + v(l5)*v(w5)
+ + v(l6)*v(w6) + v(l7)*v(w7) + v(l8)*v(w8) + v(l9)*v(w9) + v(l10)*v(w10)

* INP = vcm + x/2, INN = vcm - x/2, each through 500 Ohm into 1 pF as in the quantizer bench
Bip srcp 0 V = {vcm} + v(x)/2
Bin srcn 0 V = {vcm} - v(x)/2
Rp srcp inp 500
Rn srcn inn 500
Cp inp 0 1p
Cn inn 0 1p

* the quantizer on its own supply source, to read its current
Vddq vddq 0 {vdd}
Xq inp inn p1 tri p2 p2b p2d p2db vrefp vrefn vcmo bit bitb zero zerob vddq 0 quantizer
* reference-switch logic of two integrators, plus a pin
Cb  bit   0 50f
Cbb bitb  0 50f
Cz  zero  0 50f
Czb zerob 0 50f

.control
set num_threads=1
save p1 bit bitb zero zerob i(vddq) vddd
* values that outlive a run are shell variables: each run's vectors go with its plot
set tper = 71e-9
set ta = 45.5e-9
set tb = 116.5e-9
set tsearch = 118e-9
set tmax = 0.05n
* ---- window check: at 120 mV each side, ZERO = 0
alter vl0 dc = 0.12
alter vl1 dc = -0.12
tran 0.01n $tsearch 0 $tmax
let vh = v(vddd)[0]/2
set vh = "$&vh"
meas tran za find v(zero) at=$ta
meas tran zb find v(zero) at=$tb
let f = za lt vh
set found_p = "$&f"
let f = zb lt vh
set found_n = "$&f"
destroy all
* ---- bisection: ZERO = 1 at +probe means probe < Tp; at -probe, probe < Tn
set plo = 0.02
set phi = 0.12
set nlo = 0.02
set nhi = 0.12
set below_p = 0
set below_n = 0
repeat 8
  let pm = ($plo + $phi)/2
  let nm = -($nlo + $nhi)/2
  alter vl0 dc = $&pm
  alter vl1 dc = $&nm
  tran 0.01n $tsearch 0 $tmax
  meas tran za find v(zero) at=$ta
  meas tran zb find v(zero) at=$tb
  let m = ($plo + $phi)/2
  if za gt $vh
    set plo = "$&m"
    set below_p = 1
  else
    set phi = "$&m"
  end
  let m = ($nlo + $nhi)/2
  if zb gt $vh
    set nlo = "$&m"
    set below_n = 1
  else
    set nhi = "$&m"
  end
  destroy all
end
let tp = ($plo + $phi)/2
let tn = ($nlo + $nhi)/2
set tp = "$&tp"
set tn = "$&tn"
* ---- states and decision times
alter vl0 dc = 0.7
let v = $tp - 1e-3
alter vl1 dc = $&v
alter vl3 dc = $&v
let v = $tp + 1e-3
alter vl2 dc = $&v
alter vl4 dc = -0.7
let v = -$tn + 1e-3
alter vl5 dc = $&v
alter vl7 dc = $&v
let v = -$tn - 1e-3
alter vl6 dc = $&v
alter vl8 dc = 0
let v = 2*$tp
alter vl9 dc = $&v
let v = -2*$tn
alter vl10 dc = $&v
let tlast = 11.2*$tper + 0.25e-6
tran 0.01n $&tlast 0 $tmax
let tper = $tper
let vh = $vh
let thr_p_mv = 1e3*$tp
let thr_n_mv = 1e3*$tn
* expected ZERO of evaluations 0..10
let ez = vector(11)
let ez[0] = 0
let ez[1] = 1
let ez[2] = 0
let ez[3] = 1
let ez[4] = 0
let ez[5] = 1
let ez[6] = 0
let ez[7] = 1
let ez[8] = 1
let ez[9] = 0
let ez[10] = 0
let steps_ok = 1
let tdec_ns = 0
let zero_ok = 0
let sign_ok = 0
let k = 0
while k lt 11
  let tchk = (k + 1)*tper - 3e-9
  meas tran vz find v(zero) at=$&tchk
  meas tran vzb find v(zerob) at=$&tchk
  meas tran vb find v(bit) at=$&tchk
  meas tran vbb find v(bitb) at=$&tchk
  let okz = ((vz gt vh) eq ez[k]) and ((vzb gt vh) eq (1 - ez[k]))
  if k eq 8
    let zero_ok = okz
  end
  if k eq 9
    let sign_ok = okz and (vb gt vh) and (vbb lt vh)
  end
  if k eq 10
    let sign_ok = sign_ok and okz and (vb lt vh) and (vbb gt vh)
  end
  if (k gt 0) and (k lt 8) and (k ne 4)
    if okz eq 0
      let steps_ok = 0
    else
      let tfrom = (k + 0.5)*tper - 2e-9
      meas tran tck when v(p1)=$&vh rise=1 from=$&tfrom
      meas tran tz1 when v(zero)=$&vh cross=1 from=$&tck
      meas tran tz2 when v(zerob)=$&vh cross=1 from=$&tck
      let tdk = (max(tz1, tz2) - tck)*1e9
      if tdk gt tdec_ns
        let tdec_ns = tdk
      end
    end
  end
  let k = k + 1
end
* static current with CLK held low (phase_gen in power-down)
let tr1 = 11.2*tper + 0.15e-6
let tr2 = 11.2*tper + 0.25e-6
meas tran ir avg i(vddq) from=$&tr1 to=$&tr2
let idd_static_na = -ir*1e9
* a threshold outside the window, or a missed step at 1 mV, prints no figure: the row fails
* (an echoed "error:" voids the run)
if $found_p and $below_p
  echo "thr_p_mv = $&thr_p_mv"
else
  echo "error: positive threshold outside 20-120 mV"
end
if $found_n and $below_n
  echo "thr_n_mv = $&thr_n_mv"
else
  echo "error: negative threshold outside 20-120 mV"
end
if steps_ok
  echo "tdec_ns = $&tdec_ns"
else
  echo "error: a decision 1 mV from a threshold went wrong"
end
echo "zero_ok = $&zero_ok"
echo "sign_ok = $&sign_ok"
echo "idd_static_na = $&idd_static_na"
* CPU seconds for the README's table
rusage time
.endc
.end
