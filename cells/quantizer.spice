* ----------------------------------------------------------------------------------------------
* quantizer.spice  sign latch and two threshold latches
* ----------------------------------------------------------------------------------------------
* No static current: every tail is off while CLK is low, and after a decision every path to VSSD
* is open. BIT is 1 when INP > INN. ZERO is 1 when TRI = 1 and -T < INP - INN < +T.
* Three latches, not two whose thresholds switch with TRI: the sign latch stays the one-bit
* quantizer as it was (no switch, load or delay on its nodes, so TRI = 0 is the one-bit design),
* and the threshold latches carry no mode switch in their offset path. With TRI = 0 their clock
* is held low, so they never fire.
.subckt quantizer INP INN CLK TRI P2 P2B P2D P2DB VREFP VREFN VCMO BIT BITB ZERO ZEROB VDDD VSSD
* --- StrongARM latch
XM0 tail CLK VSSD VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                   $ tail switch: sets the integration current; wide for speed at ss_hot
XM1 xp INP tail VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ input pair: moderate size (kickback on a ~1 pF OTA output)
XM2 xn INN tail VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ input pair twin (separate instance: own mismatch)
XM3 on op xp VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ cross-coupled NMOS: regeneration gm
XM4 op on xn VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                        $ cross-coupled NMOS twin
XM5 on op VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ cross-coupled PMOS: regeneration and the held 1
XM6 op on VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ cross-coupled PMOS twin
XM7 on CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ output precharge while CLK=0 (about 35 ns)
XM8 op CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ output precharge twin
XM9 xp CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                     $ X-node precharge: removes memory of the last decision
XM10 xn CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ X-node precharge twin
* --- L=0.3 from here on: at L=0.15 the inverters, the SR latch and the buffers leaked 432 nA at
*     ff, 1.62 V, 125 C; the decision is the StrongARM's, and the longer gates add at most 0.8 ns
* --- inverters isolate the latch from the SR state (a state-dependent load would give the
*     StrongARM a memory of the last decision); skewed low so a common-mode dip does not fire them
XM11 onb on VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ strong NMOS, weak PMOS: threshold below mid-rail
XM12 onb on VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM13 opb op VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26              $ twin
XM14 opb op VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- NOR SR latch: onb rises when INP > INN and sets s = 1; opb sets r = 1 otherwise
XM15 s_x r VDDD VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3                 $ NOR s = NOT(opb OR r): series PMOS widened
XM16 s opb s_x VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM17 s opb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM18 s r VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM19 r_x s VDDD VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3                 $ NOR r = NOT(onb OR s), twin
XM20 r onb r_x VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.3 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XM21 r onb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XM22 r s VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.3 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* --- output buffers: BIT = NOT r (= s), BITB = NOT s; each drives ~50 fF plus a pin
XM23 BIT r VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ buffer for ~50 fF: edge ~0.2 ns at ss_hot
XM24 BIT r VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM25 BITB s VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ twin buffer
XM26 BITB s VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* --- threshold latches: HP = 1 when INP - INN > +T, HN = 1 when INP - INN > -T
XTP INP INN RDP RUP CLKT PCB HP HPB VDDD VSSD quantizer_thr
XTN INP INN RUN RDN CLKT PCB HN HNB VDDD VSSD quantizer_thr

* --- clock of the threshold latches, CLKT = CLK AND TRI
XG1 tcb_x CLK VSSD VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                  $ NAND: L=0.15, on the decision path
XG2 tcb TRI tcb_x VSSD sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG3 tcb CLK VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG4 tcb TRI VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XG5 CLKT tcb VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                   $ drives two tails and eight precharge gates
XG6 CLKT tcb VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* --- tail precharge gate, PCB = NAND(TRI, tcb): low (precharge on) only while TRI = 1 and CLKT = 0.
*     With TRI = 0 the tails float as the sign latch's: held at VDDD they leaked 60 nA through
*     the tail switches at ss_hot.
XG7 PCB_x TRI VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG8 PCB tcb PCB_x VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG9 PCB TRI VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XG10 PCB tcb VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* --- reference pairs: RUP/RDP (threshold +T) and RUN/RDN (-T), each node reset to VCMO in P2.
*     At P2D's fall (TRI = 1) plate PU steps VREFN -> VREFP and PD steps VREFP -> VREFN, so each
*     node moves by vref*Cu/Ctot: T = 2 vref Cu/Ctot, a capacitor ratio. P1 rises after P2D falls.
XE1 evb_x P2DB VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58               $ EVB = NAND(P2DB, TRI)
XE2 evb TRI evb_x VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE3 evb P2DB VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE4 evb TRI VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XE5 ev evb VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                     $ plates settle within 1 ns of P2D; L=0.3 gates were 1 mV short at P1
XE6 ev evb VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS1 PU ev VREFP VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ plate gates: W=1 left the swing 1 mV short at P1
XS2 PU evb VREFP VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS3 PU evb VREFN VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS4 PU ev VREFN VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS5 PD ev VREFN VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS6 PD evb VREFN VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS7 PD evb VREFP VSSD sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XS8 PD ev VREFP VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR1 RUP P2 VCMO VSSD sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58                     $ reset gates, low Vt: regular ones at 1.62 V kept over 1 mV of the last decision at ss_cold
XR2 RUP P2B VCMO VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR3 RDP P2 VCMO VSSD sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR4 RDP P2B VCMO VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR5 RUN P2 VCMO VSSD sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR6 RUN P2B VCMO VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR7 RDN P2 VCMO VSSD sky130_fd_pr__nfet_01v8_lvt W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XR8 RDN P2B VCMO VDDD sky130_fd_pr__pfet_01v8_lvt W=4 L=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* Cu = 31 fF (3.79 um square). Cr = 1 unit, Cb = 28 units of the same square, so the edge (dw)
* and area corners cancel in the ratio; with about 25 fF of gate and switch on each node the step
* is 2 vref Cu/Ctot = 52 mV (51.3-52.4 mV at tt, ss_hot, ff_cold). The tails' kick leaves the reference
* gates 2-30 mV above the inputs' common mode, which adds 2.5-9 % (T = 55.0 mV at tt).
XCR1 RUP PU sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79                                                            $ Cr, one unit
XCR2 RDP PD sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79
XCR3 RUN PU sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79
XCR4 RDN PD sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79
XCB1 RUP VSSD sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 m=28                                                     $ Cb, 28 units: gates and switches about 3 % of Ctot
XCB2 RDP VSSD sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 m=28
XCB3 RUN VSSD sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 m=28
XCB4 RDN VSSD sky130_fd_pr__cap_mim_m3_1 w=3.79 l=3.79 m=28

* --- ZERO = TRI AND HN AND NOT HP, from the two SR latches (held through the cycle like BIT);
*     L=0.15 on the decision path
XZ1 zb_x TRI VSSD VSSD sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1             $ NAND3: stack of three, so 1.26 um
XZ2 zb_y HN zb_x VSSD sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XZ3 zb HPB zb_y VSSD sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XZ4 zb TRI VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZ5 zb HN VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZ6 zb HPB VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZ7 z1 zb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XZ8 z1 zb VDDD VDDD sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XZ9 ZERO zb VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                    $ buffers for ~50 fF, as BIT's
XZ10 ZERO zb VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XZ11 ZEROB z1 VSSD VSSD sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XZ12 ZEROB z1 VDDD VDDD sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends quantizer

* ----------------------------------------------------------------------------------------------
* Threshold latch: a four-input StrongARM, H = 1 when INP - INN > RB - RA. The two pairs are
* alike, so the threshold is RB - RA for any device law at a common mode.
.subckt quantizer_thr INP INN RA RB CLKT PCB H HB VDDD VSSD
XT0 tail CLKT VSSD VSSD sky130_fd_pr__nfet_01v8 W=12 L=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58              $ tail: four 16 um inputs
XT1 xp INP tail VSSD sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                     $ 32 um2: four devices, 1.2 mV of the offset (K4)
XT2 xp RA tail VSSD sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58                      $ reference beside INP
XT3 xn INN tail VSSD sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT4 xn RB tail VSSD sky130_fd_pr__nfet_01v8 W=16 L=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XT5 on op xp VSSD sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                      $ cross-coupled NMOS: at 2/0.15 the threshold sigma was 2.5-3.3 mV
XT6 op on xn VSSD sky130_fd_pr__nfet_01v8 W=8 L=0.3 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58                      $ with L=1 the decision took up to 11 ns at ss_cold
XT7 on op VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58                      $ cross-coupled PMOS
XT8 op on VDDD VDDD sky130_fd_pr__pfet_01v8 W=2 L=0.3 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XT9 on CLKT VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                    $ precharge, as the sign latch
XT10 op CLKT VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT11 xp CLKT VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT12 xn CLKT VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XT13 tail PCB VDDD VDDD sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58                 $ tail precharge: the reference gates' cap is then fixed
* The tail precharge: with a floating tail the reference step varied by 3 mV with the last
* decision (the gates of the reference pair sat near threshold, where their capacitance moves).
* L=0.15 on the decision path: at L=0.3 the decision took 3.3 ns at ss_cold.
XT14 onb on VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26           $ skewed low, as the sign latch's
XT15 onb on VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT16 opb op VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT17 opb op VDDD VDDD sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT18 H_x HB VDDD VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3              $ NOR SR latch: H = NOT(opb OR HB)
XT19 H opb H_x VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XT20 H opb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT21 H HB VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT22 HB_x H VDDD VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3             $ HB = NOT(onb OR H), twin
XT23 HB onb HB_x VDDD sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=1 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
XT24 HB onb VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XT25 HB H VSSD VSSD sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
.ends quantizer_thr
