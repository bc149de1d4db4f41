* ----------------------------------------------------------------------------------------------
* phase_gen_tb.sp  loaded phases, two power-down releases
* ----------------------------------------------------------------------------------------------
* Mode by {lp}: 14.08 MHz (T = 71.0 ns) when lp=0, 1.76 MHz (T = 568 ns) when lp=1.
* CLK rises at (k+0.5)T and falls at kT. PD first falls in a CLK-low half (4.25 T); it is raised
* again at tend1 and falls a second time in a CLK-high half (trel2), where the release itself must
* not count as a clock edge.
.param tper  = {71n + 497n*lp}
.param tpw   = {tper/2 - 1n}
.param trel  = {4.25*tper}
.param tend1 = {trel + (20 - 8*lp)*tper}
.param trel2 = {tend1 + 2.5*tper}
.param tstop = {trel2 + (17 - 8*lp)*tper}

Vdd   vddd 0 {vdd}
Vclk  clks 0 PULSE(0 {vdd} {tper/2} 1n 1n {tpw} {tper})
Rclk  clks clk 50
Vpd   pd 0 PWL(0 {vdd} {trel} {vdd} {trel+1n} 0 {tend1} 0 {tend1+1n} {vdd} {trel2} {vdd} {trel2+1n} 0)
Vlp   lp 0 {vdd*lp}
* parameter values carried to .control as node voltages
Vtp   tpn 0 {tper}
Vtr   trn 0 {trel}
Vts   tsn 0 {tend1}
Vt2   t2n 0 {trel2}

Xdut clk pd lp p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vddd 0 phase_gen
* switch-gate loads of two integrators, and the integrator reset switches
C1  p1   0 300f
C2  p1b  0 300f
C3  p1d  0 300f
C4  p1db 0 300f
C5  p2   0 300f
C6  p2b  0 300f
C7  p2d  0 300f
C8  p2db 0 300f
C9  rst  0 200f
C10 rstb 0 200f

.tran 0.02n {tstop} 0 0.1n

.control
set num_threads=1
save clk pd p1 p1b p1d p1db p2 p2b p2d p2db rst rstb vddd tpn trn tsn t2n i(vdd)
run
let vd   = v(vddd)[0]
let vh   = vd/2
let v10  = 0.1*vd
let v90  = 0.9*vd
let tper = v(tpn)[0]
let trel = v(trn)[0]
let tend1 = v(tsn)[0]
let trel2 = v(t2n)[0]

* power-down state and current (CLK running, PD high): three whole periods
let tpd1 = tper
let tpd2 = 4*tper
meas tran ipd avg i(vdd) from=$&tpd1 to=$&tpd2
let pd_idd_ua = -ipd*1e6
let tchk = trel - 5n
meas tran vp1 find v(p1) at=$&tchk
meas tran vp2 find v(p2) at=$&tchk
meas tran vp1d find v(p1d) at=$&tchk
meas tran vp2d find v(p2d) at=$&tchk
meas tran vrst find v(rst) at=$&tchk
meas tran vrstb find v(rstb) at=$&tchk
let pd_state_ok = (vp1 lt v10) and (vp2 lt v10) and (vp1d lt v10) and (vp2d lt v10) and (vrst gt v90) and (vrstb lt v10)

* reset hold: CLK rising edges from PD fall to RST fall
meas tran tpdf when v(pd)=$&vh fall=1
meas tran tclk1 when v(clk)=$&vh rise=1 from=$&trel
meas tran trst when v(rst)=$&vh fall=1 from=$&trel
meas tran trstb when v(rstb)=$&vh rise=1 from=$&trel
let rst_clocks = floor((trst - tclk1)/tper) + 1
let tlast = tclk1 + (rst_clocks - 1)*tper
let rst_after_clk_ns = (trst - tlast)*1e9
meas tran tp1first when v(p1)=$&vh rise=1 from=$&tlast
let rst_before_p1_ns = (tp1first - trst)*1e9
let rst_skew_ns = abs(trstb - trst)*1e9

* steady running phases, in the last two periods before tend1 (counter stopped)
let tm = tend1 - 2*tper
meas tran tp2f  when v(p2)=$&vh  fall=1 from=$&tm
meas tran tp2df when v(p2d)=$&vh fall=1 from=$&tm
meas tran tp1r  when v(p1)=$&vh  rise=1 from=$&tp2df
meas tran tp1dr when v(p1d)=$&vh rise=1 from=$&tp2df
meas tran tp1f  when v(p1)=$&vh  fall=1 from=$&tp1r
meas tran tp1df when v(p1d)=$&vh fall=1 from=$&tp1r
meas tran tp2r  when v(p2)=$&vh  rise=1 from=$&tp1df
meas tran tp2dr when v(p2d)=$&vh rise=1 from=$&tp1df
let nov_a = tp2r - tp1df
let nov_b = tp1r - tp2df
let nonoverlap_min_ns = 1e9*min(nov_a, nov_b)
let nonoverlap_max_ns = 1e9*max(nov_a, nov_b)
let early_min_ns = 1e9*min(tp1df - tp1f, tp2df - tp2f)
* P1 must rise no later than P1D (same for p2): lead >= 0
meas tran tp2r2  when v(p2)=$&vh  rise=1 from=$&tp1f
meas tran tp2dr2 when v(p2d)=$&vh rise=1 from=$&tp1f
let rise_lead_min_ns = 1e9*min(tp1dr - tp1r, tp2dr2 - tp2r2)

* complement skew (each phase against its complement, both edges) and 10-90 % edges on the loaded outputs
meas tran sa1 when v(p1)=$&vh rise=1 from=$&tm
meas tran sb1 when v(p1b)=$&vh fall=1 from=$&tm
meas tran sc1 when v(p1)=$&vh fall=1 from=$&tm
meas tran sd1 when v(p1b)=$&vh rise=1 from=$&tm
meas tran sa2 when v(p1d)=$&vh rise=1 from=$&tm
meas tran sb2 when v(p1db)=$&vh fall=1 from=$&tm
meas tran sc2 when v(p1d)=$&vh fall=1 from=$&tm
meas tran sd2 when v(p1db)=$&vh rise=1 from=$&tm
meas tran sa3 when v(p2)=$&vh rise=1 from=$&tm
meas tran sb3 when v(p2b)=$&vh fall=1 from=$&tm
meas tran sc3 when v(p2)=$&vh fall=1 from=$&tm
meas tran sd3 when v(p2b)=$&vh rise=1 from=$&tm
meas tran sa4 when v(p2d)=$&vh rise=1 from=$&tm
meas tran sb4 when v(p2db)=$&vh fall=1 from=$&tm
meas tran sc4 when v(p2d)=$&vh fall=1 from=$&tm
meas tran sd4 when v(p2db)=$&vh rise=1 from=$&tm
let skew_max_ns = 1e9*max(max(max(abs(sa1-sb1), abs(sc1-sd1)), max(abs(sa2-sb2), abs(sc2-sd2))), max(max(abs(sa3-sb3), abs(sc3-sd3)), max(abs(sa4-sb4), abs(sc4-sd4))))
let edge_max_ns = 0
foreach nd p1 p1b p1d p1db p2 p2b p2d p2db
  meas tran er trig v($nd) val=$&v10 rise=1 from=$&tm targ v($nd) val=$&v90 rise=1 from=$&tm
  meas tran ef trig v($nd) val=$&v90 fall=1 from=$&tm targ v($nd) val=$&v10 fall=1 from=$&tm
  let e = max(er, ef)*1e9
  if e gt edge_max_ns
    let edge_max_ns = e
  end
end
meas tran rr trig v(rst) val=$&v90 fall=1 from=$&trel targ v(rst) val=$&v10 fall=1 from=$&trel
let rst_edge_ns = rr*1e9

* average supply current while running (two whole periods)
meas tran irun avg i(vdd) from=$&tm to=$&tend1
let idd_ua = -irun*1e6

* second release, within CLK high: rising edges from the first one after it to RST fall
meas tran tclk2 when v(clk)=$&vh rise=1 from=$&trel2
meas tran trst2 when v(rst)=$&vh fall=1 from=$&trel2
let rst_clocks_high = floor((trst2 - tclk2)/tper) + 1

echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "early_min_ns = $&early_min_ns"
echo "rise_lead_min_ns = $&rise_lead_min_ns"
echo "skew_max_ns = $&skew_max_ns"
echo "edge_max_ns = $&edge_max_ns"
echo "rst_clocks = $&rst_clocks"
echo "rst_after_clk_ns = $&rst_after_clk_ns"
echo "rst_before_p1_ns = $&rst_before_p1_ns"
echo "rst_edge_ns = $&rst_edge_ns"
echo "pd_state_ok = $&pd_state_ok"
echo "pd_idd_ua = $&pd_idd_ua"
echo "idd_ua = $&idd_ua"
echo "rst_clocks_high = $&rst_clocks_high"
* CPU seconds for the README's table
rusage time
.endc
.end
