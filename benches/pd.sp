* pd.sp  power-down current after the loop has run
* ----------------------------------------------------------------------------------------------
* Counted sources: VDDA, VDDD, both VDDT, IBIAS at its pin, VCMI, VCMO, VREFP, VREFN.
.param tclk = {1/14.08e6}
.param lp   = 0
.param tpd  = 0.3u
.param tdn  = {tpd + 20*tclk}
.include benches/sdm_bench.inc

* released at tpd, 20 cycles of the loop, powered down again at tdn
VIP vip_s 0 1.1
VIN vin_s 0 0.7
VPD pd    0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0 {tdn} 0 {tdn+1n} {vdd})

.save v(clk) v(pd) i(VDDA) i(VDDD) i(VDT1) i(VDT2) i(VSIB) i(VRP) i(VRN) i(VCI) i(VCO)
.tran 0.5n 5u 0 {tclk/36}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let itot = abs(i(VDDA)) + abs(i(VDDD)) + abs(i(VDT1)) + abs(i(VDT2)) + abs(i(VSIB)) + abs(i(VRP)) + abs(i(VRN)) + abs(i(VCI)) + abs(i(VCO))
wrdata pd.txt v(pd) itot
* CPU seconds for the README's table
rusage time
.endc
.end
