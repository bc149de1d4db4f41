* offset.sp  whole sdm at zero input, mismatch samples
* ----------------------------------------------------------------------------------------------
.param lp = 0
.param tclk = {1/14.08e6}
.param tpd = 0.3u
.param tstop = {tpd + 150.5*tclk}
.include benches/sdm_bench.inc

* zero input, released at tpd
VIP vip_s 0 0.9
VIN vin_s 0 0.9
VPD pd 0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
.save v(clk) v(pd) v(bit)
.tran 0.5n {tstop} 0 {tclk/36}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
let ptot = 0*v(clk)
wrdata offset.txt v(clk) v(pd) v(bit) ptot
* CPU seconds for the README's table
rusage time
.endc
.end
