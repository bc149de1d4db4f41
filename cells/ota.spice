* ----------------------------------------------------------------------------------------------
* ota.spice  two-stage Miller OTA of both integrators
* ----------------------------------------------------------------------------------------------
* Every PMOS current source is 8 segments of the bias block's W=2 L=1 unit (1 on VBP or VCMFB,
* 7 on VBPX or VCMFBX), so LP = 1 cuts each current and its gate load by 8. The fingers must match
* the bias unit: the current density at L = 1 depends on finger width.
.subckt ota INP INN OUTP OUTN VCMFB VBP VBPX LP LPB PD VDDA VDDT VSSA
* tail, 160 uA: 8 segments of 4 units (W=2 L=1, the bias unit); 1 segment on VBP, 7 on VBPX
XMT1 TAIL VBP VDDT VDDT sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMT7 TAIL VBPX VDDT VDDT sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28
* input pair, 80 uA each: W=150 (10 fingers) for a low Vsg, which keeps the tail saturated at
* ss_cold with the input CM at 0.6 V; L=0.7 doubles ro over L=0.35-0.5 for stage-1 gain while the
* gate load (~0.3 pF) still leaves beta ~0.75. Bulk on the source: no body effect, more headroom.
XM1 S1P INP TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=150 L=0.7 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8
XM2 S1N INN TAIL TAIL sky130_fd_pr__pfet_01v8_lvt W=150 L=0.7 nf=10 ad=43.5 as=43.5 pd=305.8 ps=305.8
* stage-1 loads, 80 uA each: L=1 for ro (gain); W=32 sets Vgs (the stage-1 CM, ~0.75 V) low enough
* to give the input pair 0.3 V of Vsd at ss_hot
XM3 S1P CMR VSSA VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XM4 S1N CMR VSSA VSSA sky130_fd_pr__nfet_01v8 W=32 L=1 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
* CM sense of stage 1: 2 x 300 kOhm (840 squares of ~0.36 kOhm/sq; res_high_po is ~0.32 kOhm/sq,
* not 2 kOhm/sq) so the differential load stays below the pair's ro
XR1 S1P CMR VSSA sky130_fd_pr__res_high_po w=0.35 l=294
XR2 S1N CMR VSSA sky130_fd_pr__res_high_po w=0.35 l=294
* 99 fF across each resistor: without it the 150 kOhm x 0.35 pF pole on CMR sat inside the CM loop
* (cm_pm 37 deg at ss_cold); with it CMR follows the stage-1 CM capacitively at high frequency
XCF1 S1P CMR sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
XCF2 S1N CMR sky130_fd_pr__cap_mim_m3_1 w=6.9 l=6.9
* stage 2, 160 uA each: exactly 2x the loads at equal L, so at VCMFB = VBP its current equals the
* PMOS loads' and the nominal VCMFB is the VBP line in both modes (cmfb reference = VBP)
XM5 OUTP S1P VSSA VSSA sky130_fd_pr__nfet_01v8 W=64 L=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
XM6 OUTN S1N VSSA VSSA sky130_fd_pr__nfet_01v8 W=64 L=1 nf=1 ad=18.56 as=18.56 pd=128.58 ps=128.58
* output loads, 160 uA each: 8 segments of 4 units; 1 segment on VCMFB, 7 on VCMFBX
XMP1 OUTP VCMFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMP7 OUTP VCMFBX VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28
XMN1 OUTN VCMFB VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=4
XMN7 OUTN VCMFBX VDDA VDDA sky130_fd_pr__pfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=28
* Miller caps 1.40 pF (2f*(26.3+0.15)^2): GBW = gm1/(2 pi Cc) ~ 80 MHz at ss_hot with beta ~0.75,
* slew 160 uA / 1.4 pF = 114 V/us (before the cap-high corner)
XCCP ZP OUTP sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
XCCN ZN OUTN sky130_fd_pr__cap_mim_m3_1 w=26.3 l=26.3
* nulling resistor, switched with the mode: fast mode RA (~0.7 kOhm) + RB shorted by an lvt TG
* (~1/gm5 + small: zero near the loop UGF); low power RA + RB (~5 kOhm, 1/gm5 is ~5x larger at
* 1/8 current). A single value cost either fast PM (UGF pushed to 140+ MHz) or LP PM (58 deg).
* lvt switches and W=8: at ss_cold the nodes sit ~0.8 V on a 1.62 V rail, where regular-Vt
* switches barely conduct (that left a zero at 20 MHz and PM 35 deg at ss_cold).
XRZP S1P ZMP VSSA sky130_fd_pr__res_high_po w=1 l=1
XRBP ZMP ZP VSSA sky130_fd_pr__res_high_po w=1 l=12
XZTNP ZMP LPB ZP VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZTPP ZMP LP ZP VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRZN S1N ZMN VSSA sky130_fd_pr__res_high_po w=1 l=1
XRBN ZMN ZN VSSA sky130_fd_pr__res_high_po w=1 l=12
XZTNN ZMN LPB ZN VSSA sky130_fd_pr__nfet_01v8_lvt W=8 L=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XZTPN ZMN LP ZN VDDA sky130_fd_pr__pfet_01v8_lvt W=8 L=0.35 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* VCMFBX: TG to VCMFB in fast mode. In LP=1 the PMOS XPU parks VCMFBX at VDDA (7 segments off).
* L=0.5: off in LP=1 with 1.1-1.4 V across it, a 0.15 um TG leaked enough at ff, 125 C to pull
* VCMFB up between refreshes (output CM at 0.58 V, wake 5.95 us); W=2 L=0.5 still passes VCMFB
* well past the CM loop's UGF in fast mode.
XTN VCMFB LPB VCMFBX VSSA sky130_fd_pr__nfet_01v8 W=2 L=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTP VCMFB LP VCMFBX VDDA sky130_fd_pr__pfet_01v8 W=2 L=0.5  nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPU VCMFBX LPB VDDA VDDA sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* power-down: minimum NMOS pull the stage-1 outputs (and through R1/R2 CMR) to VSSA
XPDP S1P PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPDN S1N PD VSSA VSSA sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends ota
