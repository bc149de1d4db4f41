* ----------------------------------------------------------------------------------------------
* quantizer.spice  StrongARM latch with an SR latch
* ----------------------------------------------------------------------------------------------
* No static current: the tail is off while CLK is low, and after a decision every path to VSSD is
* open. BIT is 1 when INP > INN.
.subckt quantizer INP INN CLK BIT BITB VDDD VSSD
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
.ends quantizer
