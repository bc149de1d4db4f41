* modulator.sp  whole sdm at +-FS/2 on transistors
* ----------------------------------------------------------------------------------------------
.param tclk  = {(1/14.08e6)*(1 + 7*lp)}
.param tpd   = 0.3u
* low-power mode runs only the cycles that its power figure needs; TRI = 1 runs 100 a half
.param half  = {30 + (1 - lp)*(320 - 250*tri)}
.param tsw   = {tpd + half*tclk}
.param tstop = {tpd + (2*half + 2)*tclk}
.include benches/sdm_bench.inc

* inputs and power-down
VIP vip_s 0 pwl(0 1.1 {tsw} 1.1 {tsw+1n} 0.7)
VIN vin_s 0 pwl(0 0.7 {tsw} 0.7 {tsw+1n} 1.1)
VPD pd    0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)

.save v(clk) v(pd) v(bit) v(zero) v(xdut.p1) v(xdut.rst) v(xdut.x2p) v(xdut.x2n)
+ v(vdda) v(vddd) v(vib) v(vrp_s) v(vrn_s) v(vcmi) v(vcmo)
+ i(VDDA) i(VDDD) i(VDT1) i(VDT2) i(VIB) i(VRP) i(VRN) i(VCI) i(VCO)
.tran 0.5n {tstop} 0 {tclk/36}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
* power taken back counts negative
let ptot = -(v(vdda)*(i(VDDA) + i(VDT1) + i(VDT2)) + v(vddd)*i(VDDD) + v(vib)*i(VIB) + v(vrp_s)*i(VRP) + v(vrn_s)*i(VRN) + v(vcmi)*i(VCI) + v(vcmo)*i(VCO))
let x2 = v(xdut.x2p) - v(xdut.x2n)
* reference currents drawn from each source, positive out of the source into the pin
let irefp = -i(VRP)
let irefn = -i(VRN)
wrdata modulator.txt v(clk) v(pd) v(bit) ptot v(xdut.p1) v(xdut.rst) x2 irefp irefn v(zero)
* CPU seconds for the README's table
rusage time
.endc
.end
