* --------------------------------------------------------------------------------------------------
* phase_gen.spice  two-phase clock with reset hold
* --------------------------------------------------------------------------------------------------
* Every node is driven in every state (no dynamic storage): a floating 3 fF node loses about 1 V
* in a fast-mode half period at ff and 125 C.
.subckt phase_gen CLK PD LP P1 P1B P1D P1DB P2 P2B P2D P2DB RST RSTB VDDD VSSD

* input gate
XPBn   PDB  PD   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ minimum; light load
XPBp   PDB  PD   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XG0na  g    PDB  g_x  VSSD sky130_fd_pr__nfet_01v8    W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58    $ g = NAND(CLK, PDB): the only gate on CLK
XG0nb  g_x  CLK  VSSD VSSD sky130_fd_pr__nfet_01v8    W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58    $ stack of two, so 1.5 um
XG0pa  g    PDB  VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58    $ on in PD: CLK then moves no VDDD charge
XG0pb  g    CLK  VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58
XE1n   en1  g    VSSD VSSD sky130_fd_pr__nfet_01v8    W=1.5  L=0.15 nf=1 ad=0.435  as=0.435  pd=3.58  ps=3.58    $ drives 7 um of x1 gates
XE1p   en1  g    VDDD VDDD sky130_fd_pr__pfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58

* phase gates, active low
XX1na  x1   r2   X1_x VSSD sky130_fd_pr__nfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58    $ x1 = NAND(en1, r2): P1 waits for P2D
XX1nb  X1_x en1  VSSD VSSD sky130_fd_pr__nfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58    $ stack drives P1's 22 um driver directly
XX1pa  x1   en1  VDDD VDDD sky130_fd_pr__pfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XX1pb  x1   r2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XX2na  x2   r1   X2_x VSSD sky130_fd_pr__nfet_01v8    W=5    L=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58   $ x2 = NAND(g, PDB, r1): P2 waits for P1D
XX2nb  X2_x g    X2_y VSSD sky130_fd_pr__nfet_01v8    W=5    L=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58   $ stack of three, so 5 um
XX2nc  X2_y PDB  VSSD VSSD sky130_fd_pr__nfet_01v8    W=5    L=0.15 nf=1 ad=1.45   as=1.45   pd=10.58 ps=10.58
XX2pa  x2   r1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XX2pb  x2   g    VDDD VDDD sky130_fd_pr__pfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58
XX2pc  x2   PDB  VDDD VDDD sky130_fd_pr__pfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58

* phase 1 drivers
XO1n   P1   x1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58   $ 300 fF: 10-90 % edge 0.4 ns at ss_hot
XO1p   P1   x1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XU1n   u1   x1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ one stage of skew, 0.1 ns at ss_hot
XU1p   u1   x1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XOB1n  P1B  u1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XOB1p  P1B  u1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XRD1   x1   e1r  VSSD      sky130_fd_pr__res_high_po  w=0.35 l=14                                                $ 13 kOhm into CD: P1D trails P1
XCD1   e1r  VSSD           sky130_fd_pr__cap_mim_m3_1 w=5    l=5                                                 $ about 53 fF
XD1n   d1   e1r  VSSD VSSD sky130_fd_pr__nfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58    $ squares the RC edge
XD1p   d1   e1r  VDDD VDDD sky130_fd_pr__pfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XODB1n P1DB d1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XODB1p P1DB d1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XUD1n  ud1  d1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XUD1p  ud1  d1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XOD1n  P1D  ud1  VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XOD1p  P1D  ud1  VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XRF1   P1DB r1   VSSD      sky130_fd_pr__res_high_po  w=0.35 l=18.5                                              $ 17 kOhm into MC: the non-overlap
XMC1   VDDD r1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=6.5  L=3    nf=1 ad=1.885  as=1.885  pd=13.58 ps=13.58   $ gate cap; thicker oxide at ss offsets the higher R

* phase 2 drivers
XO2n   P2   x2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XO2p   P2   x2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XU2n   u2   x2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XU2p   u2   x2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XOB2n  P2B  u2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XOB2p  P2B  u2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XRD2   x2   e2r  VSSD      sky130_fd_pr__res_high_po  w=0.35 l=14
XCD2   e2r  VSSD           sky130_fd_pr__cap_mim_m3_1 w=5    l=5
XD2n   d2   e2r  VSSD VSSD sky130_fd_pr__nfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XD2p   d2   e2r  VDDD VDDD sky130_fd_pr__pfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XODB2n P2DB d2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XODB2p P2DB d2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XUD2n  ud2  d2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XUD2p  ud2  d2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=4    L=0.15 nf=1 ad=1.16   as=1.16   pd=8.58  ps=8.58
XOD2n  P2D  ud2  VSSD VSSD sky130_fd_pr__nfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XOD2p  P2D  ud2  VDDD VDDD sky130_fd_pr__pfet_01v8    W=16   L=0.15 nf=1 ad=4.64   as=4.64   pd=32.58 ps=32.58
XRF2   P2DB r2   VSSD      sky130_fd_pr__res_high_po  w=0.35 l=18.5
XMC2   VDDD r2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=6.5  L=3    nf=1 ad=1.885  as=1.885  pd=13.58 ps=13.58

* counter clock: rises with x2, at the end of P2
XCKna  ckn  x2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ ckn = NOR(x2, RSTB): ck is high in PD, so a
XCKnb  ckn  RSTB VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ release in CLK high counts no edge
XCKpa  CK_x RSTB VDDD VDDD sky130_fd_pr__pfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ stack of two
XCKpb  ckn  x2   CK_x VDDD sky130_fd_pr__pfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XCKn   ck   ckn  VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XCKp   ck   ckn  VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* The latches hold their state with weak keepers (L = 1 and 3 um: a 0.42/1 NMOS still carries
* 40 % of a minimum device's current) that a transmission gate from a driven node overwrites.
* Each master samples QB, so no keeper is ever written by another keeper.
* toggle flip-flop 0
XF0tan sm0  ckn  qb0  VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ master, open while the clock is low
XF0tap sm0  ck   qb0  VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1     $ 1.5x NMOS: passes the high
XF0mn  m0   sm0  VSSD VSSD sky130_fd_pr__nfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58    $ writes the slave through its TG
XF0mp  m0   sm0  VDDD VDDD sky130_fd_pr__pfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XF0kmn sm0  m0   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42    $ keeper: 14 uA at mid-rail, ss_cold
XF0kmp sm0  m0   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF0tbn ss0  ck   m0   VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ slave, open while the clock is high
XF0tbp ss0  ckn  m0   VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XF0qn  q0   ss0  VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86    $ Q: next stage's clock with ss
XF0qp  q0   ss0  VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.28 L=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14
XF0ksn ss0  q0   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF0ksp ss0  q0   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF0qbn qb0  q0   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86    $ QB: ten times the keeper
XF0qbp qb0  q0   VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XF0r   sm0  PD   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ reset: clock high in PD, the master holds
* toggle flip-flop 1
XF1tan sm1  q0   qb1  VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XF1tap sm1  ss0  qb1  VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XF1mn  m1   sm1  VSSD VSSD sky130_fd_pr__nfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XF1mp  m1   sm1  VDDD VDDD sky130_fd_pr__pfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XF1kmn sm1  m1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF1kmp sm1  m1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF1tbn ss1  ss0  m1   VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XF1tbp ss1  q0   m1   VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XF1qn  q1   ss1  VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XF1qp  q1   ss1  VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.28 L=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14
XF1ksn ss1  q1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF1ksp ss1  q1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF1qbn qb1  q1   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XF1qbp qb1  q1   VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XF1r   sm1  PD   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* toggle flip-flop 2
XF2tan sm2  q1   qb2  VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XF2tap sm2  ss1  qb2  VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XF2mn  m2   sm2  VSSD VSSD sky130_fd_pr__nfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XF2mp  m2   sm2  VDDD VDDD sky130_fd_pr__pfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XF2kmn sm2  m2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF2kmp sm2  m2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF2tbn ss2  ss1  m2   VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XF2tbp ss2  q1   m2   VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XF2qn  q2   ss2  VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XF2qp  q2   ss2  VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.28 L=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14
XF2ksn ss2  q2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF2ksp ss2  q2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF2qbn qb2  q2   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XF2qbp qb2  q2   VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XF2r   sm2  PD   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
* toggle flip-flop 3
XF3tan sm3  q2   qb3  VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XF3tap sm3  ss2  qb3  VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XF3mn  m3   sm3  VSSD VSSD sky130_fd_pr__nfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XF3mp  m3   sm3  VDDD VDDD sky130_fd_pr__pfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XF3kmn sm3  m3   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF3kmp sm3  m3   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF3tbn ss3  ss2  m3   VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XF3tbp ss3  q2   m3   VDDD sky130_fd_pr__pfet_01v8    W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1   ps=3.1
XF3qn  q3   ss3  VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XF3qp  q3   ss3  VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.28 L=0.15 nf=1 ad=0.3712 as=0.3712 pd=3.14  ps=3.14
XF3ksn ss3  q3   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF3ksp ss3  q3   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF3qbn qb3  q3   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86
XF3qbp qb3  q3   VDDD VDDD sky130_fd_pr__pfet_01v8    W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94  ps=3.94
XF3rn  sm3  PD   LP   VSSD sky130_fd_pr__nfet_01v8    W=0.64 L=0.15 nf=1 ad=0.1856 as=0.1856 pd=1.86  ps=1.86    $ reset to LP: count 8 in low power
XF3rp  sm3  PDB  LP   VDDD sky130_fd_pr__pfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26

* done flip-flop, set when Q3 falls
XF4a   sm4  ss3  PDB  VDDD sky130_fd_pr__pfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ D = PDB, low in PD like the resets
XF4mn  m4   sm4  VSSD VSSD sky130_fd_pr__nfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58
XF4mp  m4   sm4  VDDD VDDD sky130_fd_pr__pfet_01v8    W=2    L=0.15 nf=1 ad=0.58   as=0.58   pd=4.58  ps=4.58
XF4kmn sm4  m4   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF4kmp sm4  m4   VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF4b   ss4  ss3  m4   VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26    $ one NMOS: only a low is ever passed
XF4qn  RSTB ss4  VSSD VSSD sky130_fd_pr__nfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58    $ RSTB is the done node, 200 fF
XF4qp  RSTB ss4  VDDD VDDD sky130_fd_pr__pfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
XF4ksn ss4  RSTB VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.42 L=3    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF4ksp ss4  RSTB VDDD VDDD sky130_fd_pr__pfet_01v8    W=0.42 L=1    nf=1 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
XF4rn  sm4  PD   VSSD VSSD sky130_fd_pr__nfet_01v8    W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26  ps=2.26
XF4rp  ss4  PDB  VDDD VDDD sky130_fd_pr__pfet_01v8    W=1    L=0.15 nf=1 ad=0.29   as=0.29   pd=2.58  ps=2.58

* RST driver
XRSn   RST  RSTB VSSD VSSD sky130_fd_pr__nfet_01v8    W=3    L=0.15 nf=1 ad=0.87   as=0.87   pd=6.58  ps=6.58    $ 200 fF; falls 0.3 ns after RSTB rises
XRSp   RST  RSTB VDDD VDDD sky130_fd_pr__pfet_01v8    W=6    L=0.15 nf=1 ad=1.74   as=1.74   pd=12.58 ps=12.58
.ends phase_gen
