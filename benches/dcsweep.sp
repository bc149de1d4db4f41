* dcsweep.sp  whole sdm at one DC input level
* ----------------------------------------------------------------------------------------------
.param lp    = 0
.param level = 0
.param vicm  = 0.9
.param tclk  = {1/14.08e6}
.param tpd   = 0.3u
.param tstop = {tpd + 352*tclk}
.include benches/sdm_bench.inc

* level x FS differential around vicm
VIP vip_s 0 {vicm + 0.4*level}
VIN vin_s 0 {vicm - 0.4*level}
VPD pd    0 pwl(0 {vdd} {tpd} {vdd} {tpd+1n} 0)
Vlevel lvl 0 {level}

.save v(clk) v(pd) v(bit) v(lvl) v(zero)
.tran 0.5n {tstop} 0 {tclk/36}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
run
wrdata dcsweep.txt v(clk) v(pd) v(bit) v(lvl) v(zero)
* CPU seconds for the README's table
rusage time
.endc
.end
