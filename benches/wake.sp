* wake.sp  power-down release of the whole sdm
* ----------------------------------------------------------------------------------------------
.param tclk = {(1/14.08e6)*(1 + 7*lp)}
.param tpd = 0.3u
.param tstop = {tpd + 40*tclk}
.include benches/sdm_bench.inc

* zero input, released at tpd
VIP vip_s 0 0.9
VIN vin_s 0 0.9
VPD pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
.save v(clk) v(pd) i(VDT1) i(VDT2) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran 0.5n {tstop} 0 {tclk/36}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let i1 = -i(VDT1)
let i2 = -i(VDT2)
let cm1 = (v(xdut.x1p) + v(xdut.x1n))/2
let cm2 = (v(xdut.x2p) + v(xdut.x2n))/2
wrdata wake.txt v(clk) v(pd) i1 i2 cm1 cm2
* CPU seconds for the README's table
rusage time
.endc
.end
