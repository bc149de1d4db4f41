# Design notes

Each design failure met while building sdm, with its cause and its fix. Figures name the run that
made them and whether they come from the schematic, an extracted layout or the model.

## Measurements (meas/)

- **Reading long records was slow.** A row-by-row Python reader took 4.5 s for 200,000 rows of a
  wrdata file. Cause: per-line parsing. Fix: numpy parses the whole file; the slow pass runs only
  to name the offending line of a file that numpy refuses (0.27 s for the same file).
- **Garbled rows could pass.** A stray `#` line would have been dropped silently and a second
  header in mid-file not flagged. Cause: comment handling left on in the parser. Fix: comments off;
  such lines are reported with their line number and the script fails.
- **Stretched p2 phases in reset counted as steps.** int1_settle stretches every p2, including the
  16 in which RST still holds the integrator, where the step is zero and no settling time exists.
  Fix: the bench writes RST with the output, and post_settle measures only the phases that start
  after RST falls (a test holds a stretched phase in reset that must be skipped, and a record in
  which RST never falls, which must fail).

- **The sampler figure was numerical at the default reltol.** int1_settle's moves from one
  settled final to the next read up to 0.63 mV off -a1 (u - v) at tt (0.156 % of the largest
  move, schematic). Cause: reltol = 1e-3 lets Newton stop within about 0.9 mV of a 0.9 V node.
  Fix: the deck sets reltol = 1e-4 (0.031 % at tt); reltol = 1e-5 changed the ff_cold figure by
  0.002 %. The settling time moved too (19.4 ns to 14.6 ns at tt).
- **The wake measurement passed tails that never woke** (R6 of the design review): a tail stuck at
  nA, or at full current from the start, read a short wake time; a final drifting 4 % over its
  last 10 periods passed; the time was the start of the first in-band period. Fix in
  meas/wake.py: a current must lie below a tenth of its final at PD's fall and end above 1 uA,
  the two halves of the final stretch must agree within half the band, and the time is the end
  of the first in-band period. A test holds each case.
- **cm_settle_us voided the wake run at ss_cold, fast mode.** The per-period mean of int1's
  output common mode moves by 10.5 mV over the last 10 periods of the closed loop, against a
  10 mV band, so the post failed with "still moving" and wake_us went unprinted. Cause: the
  output common mode follows the signal by a few mV. Fix: the wake post prints cm_wander_mv (the
  spread of the last 10 period means) always and cm_settle_us only where a final exists; no row
  reads either.
- **The pd bench never ran the loop before powering down** (R11). Fix: PD is released for 20
  cycles at +FS/2, then asserted; the current is taken over the last 20 % of 5 us, and the post
  fails unless PD is high over all of it. 0.131 uA at tt (schematic, new bias).

## Loop and integrators

- **Inner loop of opposite sign.** The first whole-loop run (a scratch run with a stand-in OTA)
  gave long runs of equal bits and int1 at +-1.07 V. Cause: the bottom-plate SC integrator inverts
  (x1[n+1] = x1[n] - a1 (u - v)); with both DACs of the same sign the inner loop through Cs2b added
  v instead of subtracting it. Fix: int2's reference switch is wired crossed (its P output on the N
  plate), so x2[n+1] = x2[n] - a2 x1[n] - b2 v[n]; the loop then tracks +-FS/2 (scratch run, 122
  cycles: densities 0.47 and -0.53 over 30 cycles).
- **int1 missed 30 ns at ss_hot: 34.1 ns (schematic, int1_settle at ss_hot, trtol = 20).** The
  main settling ended by about 20 ns, then a tail of about 0.1 % of the step decayed over some
  50 ns. A reference-pin droop (50 ohm with 1 nF: 50 ns) was suspected, and a transmission gate
  that shorts the two bottom plates between the delayed phases (so that each reference supplies at
  most FS/2 per plate) was tried: 28.1 ns. Cause found later: the loose time-step control
  (trtol = 20, taken for speed) integrated the tail wrongly. With trtol = 3 the same first cut
  settles in 20.8 ns without the short and 20.3 ns with it (int1_settle at ss_hot), so the short
  was removed again: the reference droop is real (about 0.8 mV per pin at full swing) but worth
  0.5 ns only.
- **The settling measurement read kicks as values.** Taking the final value at the phase's own
  mid-rail crossing added the top-plate switch's turn-off kick (0.4 mV, 0.1 % of the step) and a
  drift that never settled: 327 ns at tt. Taking the initial value at the rising crossing missed
  the first kick of the switch that already conducts (39 mV on a 400 mV step). Fix in
  meas/settle.py: initial value 1 ns before the phase, final value 5 ns before its end; tests for
  both.

- **int1's input gate and int2's Cs2a gate had a dead zone at ss_cold** (R1): a regular-Vt PMOS
  beside an LVT NMOS left 16-36 kOhm at 0.90-0.95 V per side, 78 kOhm in int2's Cs2a gate and
  130 kOhm in its Cs2b gate to VCMO. Fix: pfet_01v8_lvt 16/0.35 beside nfet_01v8_lvt 8/0.15 in
  every bottom-plate gate of both integrators; worst 1.56 kOhm over 0.4-1.4 V at ss_cold, 0.50 kOhm
  at ff, 1.62 V, 125 C (switch_ron, schematic). The +FS/8 case of R1 at ss_cold, 350 cycles
  (dcsweep bench, level 0.125): 0.012 % FS, against +0.75 % FS before.
- **int2 moves by tens of mV while RST holds it.** In a 122-cycle tt run (schematic) int2's
  differential output at the quantizer's decision read between -45 and +53 mV in the reset cycles,
  up to 95 mV within a cycle. Cause: RST holds the OTA's inputs and outputs through small
  transmission gates only, while the phases and BIT keep switching Cs2a and Cs2b. Each p2 kicks
  the virtual grounds, the OTA amplifies that open loop against the output gates, and the
  quantizer's decision on the result sets the next kick. This is not a fault. The integrators
  start from an arbitrary state within about 0.07 FS, which a delta-sigma loop forgets within its
  50 settling cycles. The decision count skips the reset cycles for this reason.
- **Sampled charge off by up to 0.44 mV at ff_cold** (int1_settle, schematic, sampler_pct
  0.134 % against the project's 0.05 %; tt 0.029 %, ss_hot 0.005 %, ss_cold 0.007 %; fixed by
  attempt 4 below). Charge
  bookkeeping on the summing island (scratch runs with the plates and virtual grounds saved):
  the voltage sampled on Cs1 is right to 0.2 mV, and the island keeps its charge inside each
  phase. The error enters when P2 falls: the top-plate switch lets go while the bottom plates
  still sit on the references, one through refsw's PMOS to VREFP and the other through its NMOS
  to VREFN; the switch's gate edge pulls each plate through Cs1 by a different amount (46 mV
  and 14 mV at ff_cold), so its channel charge splits unequally and the virtual grounds jump
  5 mV differentially. The error of each move thus follows the previous BIT: +0.26 mV after a 0,
  -0.23 mV after a 1 at ff_cold (0.06 mV at tt), which one gain cannot fit; the move that
  samples 0.85/1.0 V after two equal bits is the worst. Removing the reset gates on the
  virtual grounds or on the outputs changed nothing. Attempts (int1_settle, schematic; each
  sized in a scratch copy of the netlist):
  1. refsw's PMOS 16 -> 32 um: 0.060 % at ff_cold. Short: the PMOS path is still the softer.
  2. refsw's PMOS 48 um with its NAND drivers 3x: 0.013 % at ff_cold, 0.011 % at ss_cold,
     0.021 % at tt, but int1_settle 34.0 ns at ss_hot and 30.5 ns at ss_cold, against 30 ns:
     the larger switch draws more charge from the reference pin, whose 50 ns recovery (50 Ohm,
     1 nF) then sits outside the band of the small steps. It breaks a specification row.
  3. refsw's PMOS 32 um and the top-plate switch 8 -> 4 um: 0.018 % at ff_cold, but
     int1_settle 31.4 ns at ss_hot (same cause, and the top-plate switch's resistance).
  Also tried: P2's falling edge slower (pull-down 6 -> 1 um): 0.194 %; faster (16 um): 0.119 %;
  an LVT NMOS 4/0.15 beside each VREFP PMOS, gated by the opposite plate's NOR: 0.128 % (it
  conducts little at 1.3 V).
  Why resizing refsw broke int1_settle (scratch runs, schematic, plates and common modes saved):
  the two paths cannot keep one resistance over the corners. The PMOS sees a fixed 1.3 V of
  gate drive and the NMOS VDD - 0.5 V, so at 1 mV across them the PMOS path reads 394-566 Ohm and
  the NMOS path 101-414 Ohm (equal at ss_hot, 4.2 to 1 at ff_cold). Inside a stretched p2 the
  integrator's output common mode still drifts by 10-20 mV over some 100 ns (the OTA's two
  common-mode loops), the virtual grounds follow through Ci1, and the current this draws through
  Cs1 drops unequally across unequal paths: a differential error that int1_settle counts. Any
  resize that balanced ff_cold unbalanced ss_hot, where int1_settle had 0.06 band to spare:
  NMOS 6 -> 3 um gave 0.037 % at ff_cold and 34.7 ns at ss_hot; a high-resistance poly resistor
  of 0.6 squares (about 0.2 kOhm) in each NMOS path 0.007 % and 34.7 ns. A slower P2 edge at the
  top-plate switch (a 7 kOhm gate resistor) made it worse, 0.183 %, and a PMOS beside the
  top-plate switch on P2B left it at 0.140 %.
  4. The top-plate switch alone 8 -> 3 um, refsw as it was: the charge that splits is the switch's
     own, so the error falls with its width. int1_sampler 0.028 % at ff_cold, 0.0087 % at tt,
     0.0042 % at ss_hot, 0.0072 % at ss_cold; int1_settle 14.1, 15.0, 20.2 and 27.9 ns (ss_cold,
     against 25.7 ns before: the switch now reads 0.68 kOhm there, 0.22 kOhm at 8 um). Kept:
     the row is met at every corner (int1_settle, schematic, make settle at each corner), and at
     the crossings (ff with high R and C 0.019 %, ff at 1.62 V and 125 C 0.031 %, ss with low R
     and C 0.007 %).

## Quantizer and simulation accuracy

- **Wrong decisions at 40-60 mV in the loop (tt, fast mode).** In a 700-cycle tt run (trtol = 20) the density
  at -FS/2 read -0.484 (err_pct 1.58 %) and the bitstream showed pairs of equal bits; counting
  the decisions against the sign of int2's output before each evaluation found 13 wrong in 120
  cycles, some at 60 mV. The same quantizer, replayed alone on the recorded inputs and clock,
  decided every one right. Cause: ngspice stepped over the clock edge and the latch's regeneration
  in 0.3-0.5 ns steps (seen in the saved time points; also with a 0.5 ns maximum step), so both
  StrongARM outputs dipped within one step and the SR latch took the wrong one. Fix: trtol = 3 for
  every simulation ([spice] options); no wrong decision in 50 cycles (trtol 3 and 2; 7 and the
  gear method still gave some). It costs 2.4 times the time points.
- **trtol = 3 still gave wrong decisions** (R5). With the decisions counted against the sign of
  int2's output 0.2 ns before P1 rises (outside reset, beyond 2 mV), a 122-cycle tt run at
  trtol = 3 had 2 wrong of 106, at -28.9 and -15.8 mV; at trtol = 7, 13 wrong, up to 54 mV.
  Fix: the bench forces time points every 0.2 ns from 1 to 7.4 ns after each rising CLK edge
  (eight PULSE sources on 1 MOhm, outside the IP), where P1 rises (3.2-3.4 ns at tt) and the latch
  regenerates, and trtol goes back to its default: 0 wrong at tt and ff_cold in 122 cycles, with
  0.2 ns and 0.1 ns spacing alike. The row wrong_decisions holds the count at 0 in every run.
- **Speed.** A 44-cycle whole-modulator run took 120 s; KLU gave the same answers in 100 s. A
  maximum time step of T/36 stays (no maximum gave more points, not fewer). The 122-cycle runs
  above (old phase_gen, eight cores busy) took 125 s at trtol = 3 and 106 s with the forced points
  at tt, 240 s with them at ff_cold.
- **Why ff_cold costs twice the other corners** (K8). The whole modulator in fast mode, 42 cycles
  (benches/modulator.sp with half = 20, extracted leaves, `rusage all`, one run each at once on
  an idle machine) at six points of process, temperature and supply; Newton iterations per time
  point, the table below.

  | process, temperature, supply | time points | iterations a point | CPU s |
  | --- | --- | --- | --- |
  | tt, 27 C, 1.8 V | 12,782 | 3.6 | 48.9 |
  | tt, -40 C, 1.98 V | 13,725 | 4.2 | 57.8 |
  | ff, 27 C, 1.8 V | 12,661 | 3.7 | 47.9 |
  | ff, 27 C, 1.98 V | 12,473 | 3.8 | 44.7 |
  | ff, -40 C, 1.8 V | 14,898 | 6.0 | 75.5 |
  | ff, -40 C, 1.98 V (ff_cold) | 15,589 | 6.8 | 92.9 |

  The cost is fast devices at -40 C, in Newton iterations more than in time points (+22 %).
  It is not a floating node (rshunt = 1e12 and gmin = 1e-11 left it within 3 %), nor the solver
  (the sparse solver took 121 s, the gear method 92 s with 23 % more points), nor the quantizer or
  phase_gen alone (their block benches at ff_cold within 16 % of tt), nor the first integrator
  with settled phases (int1_settle +16 %). The run stays as it is; the three-level runs are paid
  for with a shorter record instead (150 cycles a half, section "Three-level mode").

## OTA and cmfb

- **ota1_ac at ss_cold in low-power mode read -31 dB, op_err 858 mV** (first whole sign-off run,
  with KLU for every simulation). The initial solution was right (0.6 V in, 0.9 V out); the
  transient before the AC runs went off to outputs at 0 V. Cause: KLU on this bench's
  ill-conditioned DC paths (1 TOhm resistors, a 1e6 H inductor). Fix: the two AC benches select
  Sparse 1.3 (.option sparse): 67.2 dB and 2.8 mV there, as before KLU.

- **Transient aborted with 1e12 H DC-path inductors** ("timestep too small" in the first step).
  Fix: the input DC paths are 1 TOhm resistors; the VCMFB path is an inductor of 1e6 H during the
  transient, raised to 1e12 H for the AC runs.
- **False common-mode errors in the AC bench** (vocm 1.5 V at tt low power, 50 mV at ss_hot).
  Cause: a fixed VCMFB source is amplified about 100 times to the output CM. Fix: VCMFB's DC path
  follows the cmfb's own steady-state law (output CM - VCMO + VBP) plus the small correction read
  at the end of a real-clock transient.
- **Latched operating point at ss_cold** (outputs at 1.62 V, inputs at 1.32 V). Cause: the solver
  found the latched state of the output-to-input DC loop. Fix: .nodeset at 0.9 V / 0.6 V and the
  cmfb DC path in the operating point.
- **Gain only 59-63 dB.** Cause: an LVT pair at L = 0.5 and NMOS at L = 0.5 gave too little output
  resistance. Fix: pair W = 150 L = 0.7, NMOS L = 1, loads W = 32: now 65.3-71 dB.
- **One nulling resistor could not serve both modes** (low-power PM 58 deg, or fast-mode PM 44 deg
  with the crossing pushed to 140-177 MHz). Cause: 1/gm of the second stage rises about 5 times
  at 1/8 current. Fix: the nulling resistor is switched with the mode.
- **Regular-Vt switch across the nulling resistor barely conducted at ss_cold** (nodes near 0.8 V
  on a 1.62 V rail): a zero at 20 MHz, PM 35 deg. Fix: LVT switches, W = 8.
- **Common-mode PM 37 deg at ss_cold.** Cause: the pole of the first stage's CM sense node
  (150 kOhm x 0.35 pF) inside the CM loop. Fix: 99 fF across each sense resistor (59.6 deg).
- **Current density off by finger width** (a W = 8 finger gave 1.43 uA/um against the W = 1
  reference). Cause: narrow-width effect. Fix: every current-source segment is built from the
  bias block's own W = 2, L = 1 finger.
- **res_high_po is about 0.33 kOhm/sq in this kit** (not 2 kOhm/sq, which is res_xhigh_po): the
  300 kOhm CM sense resistors are 294 um long.
- **The cmfb reset pulled VCMFB to VDDA.** Held there through the reset hold after release, the
  output PMOS would have been off at release and the outputs would have fallen. Fix: during RST a
  transmission gate ties VCMFB to its reference line (VBP), which itself sits at VDDA in
  power-down, while the outputs are held at VCMO.
- **Tail pin.** VDDT supplies only the first-stage tail (the wake bench's 'every tail current');
  the output branches are on VDDA.

## phase_gen and quantizer

- **Flip-flop reset net left floating** (a net RB that nothing drove): mid-rail nodes, 63 uA in
  power-down, RST never fell. Fix: the reset is PDB.
- **RST and RSTB swapped** (each driver chain from the wrong one of done/doneb). Fix: rewired.
- **Early-to-delayed gap only 0.07 ns at tt** with two minimum inverters. Fix: an RC stage
  (res_high_po and a MIM cap): 0.62 ns at ff_cold.
- **Non-overlap spread 1.30 ns (ff_cold) to 2.82 ns (ss_hot)**, a ratio of 2.17 against the
  allowed 2. Cause: R, C and temperature all slow the RC at ss_hot like the gates, and a weak
  restoring inverter. Fix: a PMOS gate capacitor in place of the MIM, a stronger restoring
  inverter, wider NOR PMOS, C scaled: 1.71 ns at ff_cold and 2.55 ns at ss_hot.
- **Quantizer kept its last decision at +-1 mV** with a NAND SR latch directly on the StrongARM
  outputs (a state-dependent load). Fix: inverters between the latch and a NOR SR latch, skewed so
  that a common dip of both outputs does not fire them.

- **phase_gen cut from 214 to 129 transistors, all static** (R10, G2). Failures on the way:
  a 13-transistor toggle flip-flop whose master sampled the slave's kept node stuck mid-rail at
  ss_cold (1.11 V / 0.66 V), because a long-L keeper is barely weaker than a minimum device there
  (39 % of its current); fix: one more inverter a stage, so every write comes from a driven node,
  and keepers at L = 3 / 1 um. The QB inverter (P 0.84) could not overwrite a keeper at L = 1
  (node at 0.65 V); fix: P 1.68 and keepers at L = 3. RST was released one clock early when PD fell
  while CLK was high, since the counter's clock was low in PD and the release made an edge; fix:
  the clock is taken from the phase gate x2 (high in PD), and the bench releases PD a second time
  during CLK high (rows pg_rst_clocks_high_*). The wake bench at tt, fast mode, with only
  phase_gen swapped: 62.7 s to 52.4 s of CPU (-16 %), 11185 to 10995 time points: the old cell did
  not force extra points, so the saving follows the device count (470 to 385 MOS).

## Bias

- **Tail currents short at ss_cold: 84 uA against 148 uA at tt** (wake bench, final of i1;
  R3). Three causes, each fixed:
  the IBIAS switch (nfet_01v8 2/0.15) needed 0.78 V at ss_cold, which lifted the pin to 1.516 V and
  out of the bench mirror's compliance (6.4 uA delivered); it is now an nfet_01v8_lvt 4/0.15 that
  drops 6.4 mV (pin 0.659 V, 9.91 uA delivered). The diode MN0 (W = 4) did not match the sinks'
  W = 2 fingers (4 % at tt); it is now two sink units. With both fixed the tails still read
  -8.7 % at ss_cold, because a diode line runs at Vsd of about 1.3 V while the tail has 0.29 V; the
  PMOS line now replicates the tail (each line unit feeds an LVT copy of the input pair, gated by
  VBN0). Tails at every corner (wake, schematic): fast 151.8-161.5 uA against 159.05 uA at tt,
  low power 19.35-20.26 uA against 19.99 uA; rows tail1/2_fast and tail1/2_low hold them within
  +-10 % of the tt values.
- **The VBP line sits at 0.56 V at tt** (pfet_01v8 at L = 1 needs about 1.23 V of Vsg for
  2.5 uA/um; its threshold is near 0.86 V). The OTA's current sources were sized and checked at
  every corner with this density (ota1_ac at ss_cold: gain 71 dB, op_err 3.7 mV); an LVT line would
  buy headroom if the output swing at 1.62 V proves short.

## Layout of the first integrator

- **Stale cells under the new drawing.** The script loaded .mag files of the same names left in
  build/layout and drew over them, which shorted every net in extraction. Fix: the script deletes
  build/layout/*.mag and *.gds before it draws.
- **Sense resistors 1.2 % short in LVS** (290.49 against 294 um): six snaked segments of 49 um
  extract 0.585 um shorter each. Fix: 49.585 um a segment (294.525 um).
- **DRC.** MIM landing 0.55 um from the bottom plate and a 1.11 um unit gap (capm.2b_a, capm.11):
  landing moved to l/2 + 1.75 um, unit pitch 14.5 um. via2 enclosure (pad 0.38 um), metal1 area
  at the generator's gate pad, metal3 area on isolated via3 landings (pad 0.5 um).
- **int1_settle at 200 ns on the extracted integ1, first placement.** A VINN track beside TSN
  (12 fF) moved int1 by 0.5 mV when VIN stepped during p2 and put 1.5 % on the integrator's gain;
  ordering the summing nets away from the inputs with VSSA shields brought the worst to about
  48 ns. Left: the stacked leaves (about 600 um high, tracks up to 200 um) load OUTP/OUTN with
  about 1 pF and VGP/VGN with 0.6 pF, unequal between P and N (VGP 587 fF, VGN 632 fF), so the
  output common mode (40 ns) leaks into the differential output; a 0.2 mV glitch when VIN steps
  lands on small steps. extracted int1_settle: 36.9 ns (ff_cold) to 198.7 ns (ss_cold).
- **Two more attempts on the same placement** (signoff run signoff/integ1.toml, extracted).
  Metal4 columns placed so that each P net and its N twin mirror about the VSSA column: 35.2 ns
  (ff_cold) to 198.7 ns (ss_cold), OUTP-VDDA still 65 fF against 25 fF for OUTN, because the
  channel tracks keep their order and OUTP's always lands beside VDDA. VSSA shield tracks beside
  every twin on top of that: 197.6-199.0 ns, and 10 % more area. Neither is kept; the script is
  the first placement. The fix still to draw is a compact placement with the leaves side by side
  and the channels mirrored too.
- **The drawn OTA's AC bench stopped at ss_cold in fast mode** ("timestep too small" at node
  en8b, 178.5 ns into the transient that sets the operating point; gear integration too). KLU got
  through but had put the low-power schematic run at ss_cold into a wrong state before; sparse 1.3
  with abstol 10 pA and vntol 10 uV gets through on every run. Rerun of all 24 OTA runs (ota1_ac
  and ota2_ac on the schematic, ota1_ac on the drawn OTA, four corners, both modes): the schematic
  figures are unchanged to the printed digits (PM 63.0 deg at ff_cold, CM PM 62.6 deg at ss_cold),
  and the drawn OTA at ss_cold, fast mode, reads 71.0 dB, 72.8 deg and CM PM 58.4 deg.
- **A 1 ns input edge inside the stretched p2 read as settling** (extracted int1_settle at ss_cold,
  198.7 ns). The bench changed VIN by 0.4 V per side in 1 ns, 130 ns before the next cycle, and
  the drawn input tracks kicked int1's output by 0.3 mV for about 5 ns, outside the 0.1 % band of
  the small steps. The input of the modulator is band-limited (a full-scale 16 kHz tone moves
  45 V/ms): the bench now ramps VIN over 60 ns, and the same run reads 60.2 ns, whose cause is
  the next note.
- **Slow common mode seen differentially on the drawn integ1.** Inside a stretched p2 int1's output
  common mode moves 10-40 mV after 30 ns (schematic and drawn alike, ss_cold), and the virtual
  grounds follow through Ci1. The drawn virtual grounds are not balanced (vgp 587 fF, vgn 632 fF;
  vgp-OUTN 229.6 fF against vgn-OUTP 245.6 fF, VCMO 0.5 against 14.2 fF), so part of that move
  lands differentially on Ci1: 41-60 ns at ss_cold and 36.9 ns at ff_cold on the extracted integ1,
  against 25.7 and 13.7 ns on the schematic. Minimum regular-Vt switches of the cmfb at 0.9 V were
  suspected; LVT NMOS there left the wander as it was (scratch run, schematic, ss_cold).
- **Attempt 4: every leaf drawn as an exact mirror image** (a P half left of a centre line and
  its mirror on the right, metal4 columns as a bus around the centre, P/N tracks crossing at
  the centre). The twins matched to 0.2 fF (vgp and vgn 508.9 and 508.8 fF; OUTP and OUTN
  within 1.2 fF), DRC clean, LVS matched, the OTA's PM 58.5 deg at ff_cold. But extracted
  int1_settle read 57.7 ns at ff_cold, 64.7 at ss_cold, 58.6 at tt and 64.0 at ss_hot, the worst
  on the move that samples 0.85/1.0 V after two equal bits. Its tail, about 0.3 mV, follows BIT:
  some 60 % at 30 ns is the reference pin recovering (50 ns), the rest is slower than 200 ns and
  comes with the parasitic capacitors (13.8 ns with all of them deleted); the bus about 120 um
  wide added some 80 fF to each clock net and to VCMO. The first placement is kept (36.9 ns at
  ff_cold); the same BIT-following charge as the sampler note above is the next suspect.
- **The reference pins set a floor under the drawn integ1's settling** (scratch runs on the
  extracted netlist of `make pex`, ss_cold unless named; the pins' droop read from their
  voltages). On the move that samples 0.9/0.9 V (x1 moves 200 mV) VREFP gives 0.74 pC and VREFN
  0.60 pC, against 0.63 and 0.48 pC on the schematic and 0.4 pC that Cs1 needs; int2's DAC
  takes 0.1 pC of each. A pin of 1 nF behind 50 Ohm droops by the charge over 1 nF and recovers
  at 50 ns, and the plate follows it, so Cs1 alone costs 0.1 % of every move, the whole band,
  and still 0.55 band at 30 ns; int2's DAC and the schematic's junctions bring that to 0.87-0.88
  band (schematic), the drawn plates (250 fF each, 48 fF of it the MIM's own fringe) to 1.1 band.
  What-ifs on the same netlist: ideal references (1 mOhm) settle in 26.0 ns at ss_cold, 28.1 at
  ss_hot, 25.2 at tt and 25.3 at ff_cold; every parasitic capacitor of the plates deleted, with
  the bench's references, 43.3 ns; refsw's PMOS as pfet_01v8_lvt 18/0.35, whose path then equals
  the NMOS path within 10 Ohm at both ss corners, 59.6 ns (no change: on the drawn block the
  part that follows BIT does not come from the paths' resistance). 30 ns on the drawn
  block thus needs less reference charge than int1's Cs1 and int2's DAC draw between them, or a
  stiffer reference than the bench's: the row stays pending with the first placement's figures.
- **Leaves extracted alone in the modulator runs, first placement.** With the five drawn leaves
  extracted in the sign-off configuration of the whole modulator, a 700-cycle tt run took 902 s
  of CPU against about 450 s on the schematic, and int1_settle at ss_cold read 198.8 ns there
  too (the input-edge artefact above). The leaves were then judged as drawn in the
  configuration of the drawn integrator only.
- **Drawn leaves in every modulator run: one device a finger doubles the CPU time.** Magic
  extracts one device a finger, so the drawn OTA alone holds 131-139 MOS against 21 instances in
  its schematic. A 122-cycle fast-mode run at ff_cold (scratch copy of the modulator deck, three
  runs side by side, redrawn leaves) took 235.9 s on the schematics, 508.3 s with signoff's own
  extraction of the leaves (2.15x) and 268.3 s with the project's merged extraction (1.14x); at
  tt 99.8 and 112.9 s (1.13x). Fix: `make leaves` (layout/leaves_ext.tcl) extracts each leaf
  flat with Magic, capacitance only, with parallel fingers merged, and signoff/sdm.toml gives
  these netlists as each leaf's `extracted`; signoff matches them to the schematics, and their
  capacitance is within 0.2 % of its own extraction. Merged and per-finger netlists give the same
  122 bits at ff_cold, int2's output within 1.1 mV at every decision and the same power. What is
  left of the growth is the leaves' 1035 parasitic capacitors and 66 more MIM units, about 7-10 %
  an iteration (with every parasitic capacitor deleted the 62-cycle run took 131.8 s against
  128.5 s on the schematic).
- **Fewer time points a cycle saves nothing at ff_cold** (62-cycle runs, merged leaves, side by
  side). Forced points every 0.4 ns in place of 0.2 ns took 17 % fewer points but only 3 % fewer
  Newton iterations and no less CPU; a maximum step of T/18 took no fewer points; Gear
  integration diverged (int2's output 397 mV off); itl4 at 6 or 20 changed nothing; vntol 10 uV
  with abstol 10 pA (schematic) 133.0 s against 131.5 s. The run takes about 7 Newton iterations
  a time point at ff_cold against 3.7 at tt, so its cost follows the iterations. Device bypass
  (`.options bypass=1`, off by default in ngspice) took the full ff_cold run from 1434 to 1237 s
  of ngspice time with no wrong decision and the same power, but err_pct moved from 0.022 % to
  0.040 % FS; it is not used, so that every whole-loop answer keeps ngspice's full Newton
  evaluation, and stays on record.
- **The merged int1_caps had a floating substrate.** The model bench's capacitor deck stopped
  ("timestep too small") on the first merged netlists: the redrawn int1_caps has no substrate
  tap, and Magic's substrate node (VSUBS) reached only capacitors. Fix: the extraction ties such a
  substrate to ground through 1 mOhm and metal that only capacitors reach through 1e15 Ohm, as
  signoff's own extraction does.
- **The planted Miller fault moved nothing once the OTA was drawn.** A patch to cells/ota.spice
  changes only LVS when the OTA is simulated from its layout. The circuit fault now sits in the
  quantizer, an undrawn leaf with the shortest bench: its input pair's gates swapped, so that BIT
  turns sign (tests/faults/quantizer_pair_swapped.patch); the row q_sign reads 0 at every corner
  against 1 as built, and its four reruns take about 1.7 CPU-minutes against 16 OTA reruns.

- **The reference input, not the OTA, set the first placement's tail.** With each reference pin
  from 5 Ohm and 1 nF (the reference input that the datasheet requires) the first placement's
  extracted integ1 settles in 25.9 ns at ss_cold and 28.1 ns at ss_hot (`make pex`), against
  59.1 and 49.0 ns with the earlier bench source of 50 Ohm. `make refsweep` (int1_settle on the
  extracted integ1 at ss_hot, 1 nF at each pin) gives the table below on both placements.

  | source | first placement | redrawn integ1 |
  | --- | --- | --- |
  | 5 Ohm | 28.10 ns | 25.45 ns |
  | 10 Ohm | 27.70 ns | 25.03 ns |
  | 20 Ohm | 32.57 ns | 24.46 ns |
  | 50 Ohm | 49.01 ns | 39.34 ns |

  The 50 Ohm figure of the first placement equals the one that stood in the pending list, so
  the sweep reproduces the earlier record. Every run prints the resistance that the simulator
  used (ref_p_ohm, ref_n_ohm), and the table fails unless each matches the one asked for.
- **Redraw: a compact floorplan, P and N mirrored** (layout/integ1.tcl, 599 lines). Every leaf
  is centred on the centre line with the P half (VGP, TSP, BSP, OUTN) on the left and its mirror
  image on the right; top to bottom refsw, int1_sw, int1_caps, ota, cmfb, with supplies, clocks
  and references on lanes down both sides. Tracks are listed by hand in each leaf, and integ1
  joins facing ports with straight metal4 wires about 2 um long. int1_caps keeps its 5 x 8 core
  of 250 fF units and dummy ring, rearranged so that every unit's mirror image is its twin; the
  P and N lines cross once at the centre. Area 78,025 um2 (195 x 399 um), 50 % of the first
  placement's 156,200. DRC zero (KLayout and Magic), LVS matched on integ1 and all five leaves,
  and the layout fault (sense resistors without their contacts) still fails LVS.
- **Wiring against its targets** (`signoff extract` of integ1 and of int1_caps alone, capacitance
  only, every capacitor on the net summed; final layout). The table below gives the routing
  beyond int1_caps.

  | net | integ1 (fF) | int1_caps alone (fF) | beyond (fF) | target (fF) | P/N twins |
  | --- | --- | --- | --- | --- | --- |
  | OUTP, OUTN | 715.3, 715.6 | 533.6, 533.4 | 181.7, 182.2 | 150, missed | 0.9996 |
  | VGP, VGN | 403.6, 404.7 | 359.9, 360.1 | 43.7, 44.6 | 100 | 0.9974 |
  | TSP, TSN | 163.5, 163.9 | 154.1, 154.3 | 9.4, 9.6 | | 0.9975 |
  | BSP, BSN | 168.5, 168.4 | 139.5, 139.7 | 29.0, 28.7 | | 1.0004 |

  Every twin is within 0.3 % (target 3 %); the first placement read VGP 587 and VGN 632 fF and
  OUTP about 990 fF. The outputs miss 150 fF by 32 fF. Cause: 71 fF of the 182 fF is the OTA's
  own Miller capacitor, whose drawn MIM extracts 61.2 fF from its top plate (ZP) to its bottom
  plate (OUTP) and 10.2 fF from the bottom plate to the substrate; the wiring and the other
  leaves' metal make 111 fF. No floorplan removes that fringe, and turning the capacitor over
  would move only the 10 fF and needs a change of the schematic, which the settling margin does
  not call for. The one asymmetry left is the input pair's gate tracks at two heights (35.0
  against 35.4 fF in the OTA alone).
- **int1_sampler missed on the redrawn integ1** (0.068 % at tt, 0.060 % at ss_hot and ss_cold,
  0.085 % at ff_cold, extracted, against 0.05 %; the first placement read 0.024-0.035 %). The
  step errors followed the previous BIT (-0.35 to -0.50 mV a change of BIT, fitted). Scratch
  copies of the extracted netlist with groups of capacitors deleted located it: all of them
  deleted 0.0083 %, those on BSP and BSN 0.0073 %, only the four between the bottom plates and
  the virtual grounds 0.0047 %, the same four set to their mean 0.0046 %; those on the top
  plates, the outputs, the clocks or refsw's gates changed nothing. Cause: in rows 2 and 4 of
  the array every Cs1 unit sat beside a Ci1 unit of its own side, so each bottom plate coupled
  0.91 fF more to its own virtual ground than to the other (4.09 against 3.18 fF). The virtual
  grounds are held in both phases, and each change of BIT moves a bottom plate by 0.8 V a side,
  which puts 0.91 fF x 1.6 V / 4 pF, about 0.36 mV, on int1. Fix: rows 2 and 4 as
  `s N N S s P P S` and `S P P s S N N s`, each Cs1 unit between one unit of each side, with
  the centroids and unit counts unchanged (the best of the eight balanced patterns, each
  int1_caps extracted alone): 3.260 against 3.273 fF, and 0.0032-0.0112 % over the corners.
  A drawn bottom plate's coupling to the virtual grounds must be balanced between the two
  sides: each fF of imbalance costs about 0.07 % of the largest step.
- **int1_settle on the redrawn integ1** (`make pex`, extracted, 5 Ohm references, final layout):
  21.32 ns at tt, 25.45 ns at ss_hot, 21.66 ns at ss_cold and 17.31 ns at ff_cold, against
  30 ns, with the sampler figure at 0.0032-0.0112 %. The drawn OTA (ota1_ac on integ1.toml,
  eight runs): gain 65.3-71.0 dB, PM 60.8 deg at worst (ff_cold, fast), CM PM 55.8 deg at worst
  (ss_cold, fast).
- **Failures met while redrawing.** The array's side lanes came within 1.26 um of the outer
  units' MIM (capm.11, 1.34 um) and 1.05 um of their bottom plates (capm.2b_a, 1.2 um): every
  lane moved 0.5 um out. Two leads of one net landing 0.4-0.5 um apart on one track left a
  metal2 gap under 0.14 um and two via2 0.06 um apart: the second lead joins the first one's
  via with a metal2 bar. Metal3 crossings of the twin lines drawn 0.4 um wide left notches at
  their via landings: drawn 0.5 um. Zero-length metal4 export pads fell under the metal4 minimum
  area: 0.6 um squares. The sense resistors, as one snake of six 49.585 um segments, made the
  OTA's passive row 51 um high: each is now two series snakes of six 25 um segments (294.03 um
  extracted against the schematic's 294). The stage-2 NMOS as 8 fingers of 8 um gave 151 MOS in
  the drawn OTA; 4 x 16 um (M5, M6) and 2 x 16 um (M3, M4) give 139.

## Crossings and DC transfer (outside CI)

- **Crossings** (`make crossings`, schematic, each block's shortest bench): at ss, 1.62 V,
  -40 C (ss_cold) and at ss devices with low R and C every row of the mode held. At ff, 1.62 V,
  125 C the low-power wake at zero input took 5.95 us against 4 us, OTA1 gain fell to 60.2 dB
  (60 dB binding) and the quantizer leaked 432 nA against the project's 100 nA. At ff devices with
  high R and C the sampler figure read 0.103 %. Not mended yet: each stands in signoff/pending.
- **Crossings again, after the top-plate switch and the VCMFBX gate changed** (`make crossings`,
  schematic). The sampler now reads 0.019 % at ff with high R and C, 0.032 % at ff, 1.62 V,
  125 C and 0.007 % at ss with low R and C; int1_settle 12.5-27.9 ns. The low-power wake at ff,
  1.62 V, 125 C takes 0.84 us at zero input: its 5.95 us was the output common mode settling at
  0.58 V instead of 0.9 V. In low-power mode the TG between VCMFB and VCMFBX is off with VCMFBX
  parked at VDDA, and at ff and 125 C its 0.15 um devices leaked more current into VCMFB than the
  refresh capacitors return at 1.76 MHz; at L = 0.5 um (W = 2) the loop holds, and the OTA rows in
  fast mode are unchanged to 0.3 deg (ota1_cm_pm 62.3 deg at ss_cold). Still missed at ff,
  1.62 V, 125 C, both leakage of minimum-length logic: the quantizer's static current (432 nA
  against 100 nA; mended in the next note) and phase_gen's power-down current (8.5 uA against the
  project's 0.1 uA; the specification's pd_current_hot stretch row reads the same leakage on the
  whole block). The first crossings note left phase_gen's figure out; it stands in
  signoff/pending.
- **Quantizer leakage at ff, 1.62 V, 125 C** (quantizer_tb, scratch copies of the cell): every
  logic gate after the StrongARM at L = 0.3 um took the static current from 432 nA to 1.1 nA;
  the inverters alone at L = 0.3 left 278 nA, the SR latch alone 355 nA, the buffers alone
  246 nA, so all three go to L = 0.3 (the latch and buffers at twice the width, the inverters at
  the same width so that the StrongARM's outputs see twice, not four times, the gate area). As
  committed (signoff sim at each corner): q_static 0.31-1.01 nA and q_tdec 0.82-1.87 ns (ss_cold)
  against 1.08 ns before and 3 ns allowed; 1.32 nA and 1.20 ns at the crossing.
- **An offset sample at 29.5 mV** (offset bench, whole CI run on the commit before the quantizer
  change; 3 sigma -26 to +31 mV against -4.7 to +3.4 mV the run before). Nine samples read
  within 2.5 mV; sample 6 read 29.5 mV. Its bitstream at zero input is an idle pattern, runs of
  111000 between stretches of 1010, and 4 surplus ones in the 100 cycles of the estimate give
  0.04 FS. The same sample (same seed) run for 600 cycles took another pattern and reads 0.0 mV
  over cycles 50-149 and over 50-599: the figure is the estimate's window meeting an idle
  pattern, not an offset. The next whole run (the quantizer change) reads -4.7 to +4.0 mV. The
  bench keeps the specified 150 cycles (100 in the estimate); the row reports and binds nothing.
- **Offset with the drawn leaves** (offset bench, 10 fixed-seed samples at tt, whole CI run with
  the leaves from their merged extraction): 3 sigma -10.1 to +10.6 mV, against -4.7 to +4.0 mV
  on the schematics. Nine samples lie within 4.4 mV and sample 1 reads 7.5 mV; the estimate
  comes in steps of 0.63 mV over its 100 cycles. The row reports and binds nothing; the cause of
  the one larger sample was not examined.
- **DC transfer** (`make dcsweep`, schematic, 350 cycles a level): every level from -3/4 to +3/4 FS
  lies within 0.029 % FS of ideal at tt and within 0.047 % FS at ss_cold (worst at -3/4 FS), so
  the mid-rail levels that the two specification points avoid show no dead zone.

The table below gives the estimate against ideal at each level, in % FS.

| level (FS) | tt | ss_cold |
|---|---|---|
| -0.75 | -0.0110 | -0.0464 |
| -0.50 | -0.0132 | -0.0221 |
| -0.25 | -0.0066 | -0.0155 |
| 0 | 0.0000 | 0.0000 |
| +0.25 | -0.0022 | +0.0243 |
| +0.50 | -0.0044 | +0.0221 |
| +0.75 | +0.0287 | +0.0375 |

- **Crossings with the 5 Ohm reference input** (`make crossings`, schematic, 24.3 CPU-minutes in
  all). Every row held in its own mode at every crossing except two, both already on record:
  phase_gen's power-down current at ff, 1.62 V, 125 C (8.47 uA fast, 8.58 uA low power, against
  the project's 0.1 uA; leakage, still in signoff/pending) and the stretch row ota1_gain_aim
  there (60.19 dB fast against 66 dB; the binding 60 dB row holds by 0.19 dB). The sampler reads
  0.0187 % at ff with high R and C, 0.0319 % at ff, 1.62 V, 125 C, 0.0066 % at ss with low R and C
  and 0.0075 % at ss_cold; int1_settle 13.6-17.5 ns (12.5-27.9 ns with the 50 Ohm source); the
  low-power wake at zero input 0.836 us at ff, 1.62 V, 125 C and 1.405 us at ss_cold;
  ota1_cm_pm 54.5 deg at ss with low R and C, the lowest; q_tdec 1.87 ns at ss_cold; switch Ron
  1.564 kOhm at worst. A row of the other mode reads "missed" in `signoff sim`, which holds every
  row at the one mode given; each of those holds in its own mode.
- **DC transfer at ss_cold with the 5 Ohm reference input** (`make dcsweep CORNER=ss_cold` run
  with two levels at a time, schematic, 350 cycles a level, 39.6 CPU-minutes). Every level lies
  within 0.016 % FS of ideal, against 0.047 % FS with the 50 Ohm source; the errors come in steps
  of 0.0022 % FS, the estimate's resolution over 300 cycles. The tt column above was not rerun.

  | level (FS) | -0.75 | -0.50 | -0.25 | 0 | +0.25 | +0.50 | +0.75 |
  | --- | --- | --- | --- | --- | --- | --- | --- |
  | error (% FS) | +0.0066 | +0.0044 | +0.0022 | +0.0088 | -0.0022 | +0.0044 | -0.0155 |

## Model and decimator

- **Peak SNDR misses 78 dB on the model** (`signoff sim signoff/sdm.toml model`, each corner's
  parameters; tone at bin 73 of 2^16 in each mode, 15.68 kHz fast and 1.96 kHz low, fixed before
  the first run): 76.12 dB fast and 76.44 dB low at tt, 76.45/75.86 dB at ss_hot, 75.92/76.89 dB at ss_cold, 76.30/76.49 dB
  at ff_cold. The noise at int1 is an estimate from .noise with flicker and from kT/C: 281 uV a
  clock at tt, of which kT/C 129 uV, OTA1 white 129 uV and OTA1 flicker 214 uV (its in-band power
  as white noise). With ideal parameters the model gives the ideal loop's ceiling, median
  78.27 dB over the 14 tones of F1 (tests/test_model.py). Attempts on sndr_fast at tt (model
  runs with the tt parameter file, noise at int1 rescaled as each change would give it; the
  circuits themselves are not redrawn):
  1. The loop as built: 76.12 dB at -3.5 dBFS.
  2. Cs1 = 2 pF with OTA1 scaled 2x (kT/C, white and flicker power halved; 199 uV): 76.48 dB.
  3. A lower-flicker OTA1 (input pair area 4x, flicker power /4; 212 uV): 76.40 dB; with 2.
     as well (150 uV): 76.20 dB.
  Why they fall short: with no noise at int1 or int2 the same tone and parameters reach
  77.46 dB at -5 dBFS, and three noise seeds move a peak by up to 0.8 dB; the specified loop
  sits on its ceiling (F1), so noise that costs even 1 dB leaves it below 78 dB. The rows stay
  pending with these figures; a tri-level quantizer is the way past the ceiling.
- **Attempt 3 on the finest amplitude grid** (`make finegrid CORNER=tt`: the model at the
  fixed tone, bin 73 of 2^16, on a 0.1 dB grid from -7 to -1 dBFS, 61 points, noise seeds 1, 2
  and 3; tt parameters from the model bench's run with the 5 Ohm reference input). The table
  below holds each seed's peak.

  | parameters | seed 1 | seed 2 | seed 3 |
  | --- | --- | --- | --- |
  | ideal (model/ideal.params, no noise) | 77.91 dB at -4.5 dBFS | 77.91 dB | 77.91 dB |
  | tt (schematic blocks) | 76.27 dB at -3.4 dBFS | 76.28 dB at -4.2 dBFS | 76.44 dB at -4.1 dBFS |

  The ideal parameters give the same peak for every seed, because they carry no noise; they
  land within 0.06 dB of the ideal difference equations on the same grid (77.85 dB). The finest
  grid lifts the tt figure by at most 0.3 dB over the 0.5 dB grid of the bench (76.12 dB), so
  it falls short by 1.6 dB for the reason given under attempt 3 above.
- **Attempts 2 and 3 had been recorded with fast-mode parameters at tt only.** The SNDR rows'
  records need each attempt's figures in both modes at every corner. Fix: `make attempts` runs
  the model bench at every corner and then each attempt's noise at int1 on those parameter
  files in both modes (meas/sndr_attempts.py); each attempt has its own record under
  doc/attempts/. Best figures (model, runs of 2026-12-24): attempt 1 75.91-76.61 dB fast and
  75.74-76.18 dB low; attempt 2 76.58-77.31 dB fast and 76.47-77.30 dB low; attempt 3
  76.38-76.76 dB fast and 76.29-77.32 dB low. No case reaches 78 dB. A first version of the
  script wrote the rescaled noise with 6 significant digits, which moved two figures by up to
  0.3 dB (the seeded noise follows the value): the scatter of one seed, not a change of design.
- **Longer records** (make sndr, make sweep at tt; model, tt parameters). make sndr: 76.12 dB
  fast and 76.44 dB low, both at -3.5 dBFS (doc/ curves). make sweep, fast mode, peak over the
  -6...-2 dBFS grid at each of the 14 tones: 74.95 dB (22.13 kHz) to 78.13 dB (74.98 kHz),
  median 76.86 dB, against 78.27 dB with ideal parameters.
- **A planted fault that moves a model figure.** int2_caps is an undrawn leaf, so a slip in its
  unit count (Cs2a of three units, tests/faults/int2_cs2a_units.patch) moves a2 from 1/2 to 3/4
  in the model bench, which reads the capacitors from the netlist; the project row model_a2
  holds a2 within 3 % of 1/2 (0.500 at tt as built).
- **Decimator.** rtl/decim_sinc3.sv against a direct convolution of the model's bitstream
  (tb/decim_tb.sv, Verilator): 0 failures in 290 outputs; a third integrator one bit short
  (tests/faults/decim_short_integrator.patch) gives 151. Removing the reset of any one of the
  12 registers, one at a time in scratch copies, gives from 4 to 24131 unknown bits in the
  Icarus reset test; as built, 0. The stock flow (sky130hd, 70 ns clock, 5 % derate, slow and
  fast Liberty): setup slack 48.7 ns slow and 53.6 ns fast, hold slack 0.82 and 0.23 ns, no
  routing or antenna violation, 4.3 CPU-minutes.
- **The decimator bench miscounted with a run-time choice of streams.** A `+tri` plusarg that chose
  the one-bit or the three-level streams in tb/decim_tb.sv, read into a variable and tested around
  the stream tasks, gave "outputs = 0" while its own check printed 6 outputs at +R^3 (Verilator
  5.046, with --timing); the same bench without the choice compared 575 outputs. Fix: the choice
  is made at compile time (`-DSTREAMS=0|1|2`, make decim TRI=0|1; both by default, as CI runs
  it): 290 outputs with TRI=0, 285 (284 of three levels) with TRI=1, 575 with both, 0 failures.

## Three-level mode

- **The reference switch's resistance was written as about 260 ohm.** The refsw comment gave the
  PMOS 16/0.15 that figure at ss_cold; a DC sweep of the schematic reads 0.57 kOhm at VREFP and
  the NMOS 6/0.15 0.32 kOhm at VREFN. Fix: the comment carries the measured figures, which are
  also the bar for the zero-state short.
- **The first zero-state short was weaker than the reference path.** An LVT transmission gate
  of 16/16 um read 1.32 kOhm at 0.9 V at ss_cold: at 1.62 V neither device is far above its
  threshold at mid-rail. 24/24 read 0.88 kOhm. Fix: NMOS 24/0.15 and PMOS 32/0.35, worst
  0.72 kOhm over 0.4-1.4 V at ss_cold (extracted refsw), against 0.57 + 0.32 kOhm for the one-bit
  path. Its channel charge lands within 0.021 fC alike on both plates (-2.02/-2.00 fC at tt,
  1 pF per plate), and it is off 0.03-0.16 ns after P2D falls, 2.6 ns before P1D rises.
- **int1_settle in TRI = 1 as a second run per corner.** Six zero-state cycles appended under a
  tri parameter made every corner run the bench twice, 14 CPU-minutes more in integ1.toml alone.
  Fix: the deck always appends them (it drives ZERO itself), and one run gives the one-bit
  figures of the first 24 cycles, unchanged, and the zero-state figures of the last six.
- **A post script reading its mode from the row's parameter** would follow the environment, not
  the record. Fix: the bench writes v(tri) beside the data and the post script reads it there.
- **`tri` is a SystemVerilog keyword.** The model's port and the model bench's plusarg variable
  were first named tri, and Verilator stopped with a syntax error. Fix: tri_i and tri_arg.
- **The peak at the edge of the grid with low thresholds.** With 37/-37 mV and no noise the
  three-level peak falls at -6 dBFS, the lowest amplitude of the bench's grid, so those
  sensitivity figures (make thresholds) are lower bounds.
- **The reference step of the threshold latches was too slow.** With 1 um plate switches and
  0.84/0.3 control gates the step was still settling when P1 rose, so the first and later
  evaluations differed by more than 1 mV and decisions at T +- 1 mV went wrong
  (quantizer_tri_tb, schematic). Fix: 4 um switches and 2/4 um control gates at L = 0.15.
- **Incomplete reset of the reference nodes.** 1 um switches at mid-rail left 0.4-0.8 mV of the
  last decision at tt; regular-Vt 4 um switches still kept more than 1 mV at ss_cold. Fix: LVT
  switches (nfet_01v8_lvt 4/0.15, pfet_01v8_lvt 4/0.35).
- **A floating tail made the reference step depend on history.** The step read 56.8, 55.8 and
  53.9 mV on successive cycles: the reference gates sat near threshold, where their capacitance
  moves. Fix: a tail precharge PMOS in each threshold latch, enabled only with TRI = 1.
- **The MIM edge term moved the ratio with the corners.** A 3.79 um step capacitor against a
  19.85 um one shifted the ratio by about 4 %, and the thresholds ran 55.7-62.7 mV over the
  corners. Fix: one unit for both (1 unit of step, 28 units to VSSD).
- **Threshold latch mismatch.** 2/0.15 cross pairs with 12/2 inputs gave sigma 2.5-3.3 mV at tt
  over 10 samples; 4/1 cross pairs with 24/2 inputs decided in up to 11 ns at ss_cold. Fix: 16/2
  inputs (32 um2) with 8/0.3 cross pairs: sigma 1.645 mV (positive) and 1.450 mV (negative)
  against 1.667 mV (3 sigma 5 mV), decision 2.43 ns at ss_cold. The positive threshold passes
  with 1 % of margin on these ten seeds.
- **What is left of the corner spread is a kick term.** The tails' kick leaves the reference
  gates 2-30 mV above the inputs' common mode, which adds 2.5 % (ff_cold) to 9 % (ss_hot) to the
  51.3-52.4 mV that the capacitor step gives: 52.6-56.9 mV over the corners.
- **L = 0.3 in the threshold latches' logic decided in 3.3 ns at ss_cold.** Fix: that logic at
  L = 0.15. The cost is leakage with TRI = 0: the quantizer's static current at ss_hot rose from
  1.0 nA to 61 nA (threshold latches 27 nA, ZERO decode 16 nA, clock gate 7.6 nA, reference-step
  gates 7.6 nA), within its 100 nA row but against the power-down budget at 125 C (K3).
- **The threshold bench stopped with KLU in power-down** ("timestep too small" at the gated
  clock node, ss_cold and ff_cold, every node static). Fix: the sparse solver in that deck.
- **The gate load on int2's output.** The quantizer's input capacitance per side with TRI = 1 is
  0.103-0.107 pF with the latches in reset and 0.49-0.50 pF while they evaluate (.ac, schematic,
  tt), over the 0.1 pF that the OTA2 bench carried. Fix: the bench carries 0.6 pF; ota2_pm at
  ss_hot, fast, moved from 88.5 to 83.3 deg and its loop UGF from 40.5 to 39.5 MHz.
- **Noise at int1 by source (K1).** An estimate: kT/C of Cs1 from the capacitors the model bench
  reads, OTA1's white and flicker parts from .noise of OTA1 in its p2 network, per clock at int1's
  input (`make noisetable` on the tt and ss_hot parameter files of the last CI run; the peak SNDR
  with TRI = 1 is the mean of noise seeds 1-3 on the bench's grid). The table below holds it.

  | corner | mode | kT/C of Cs1 | OTA1 white | OTA1 flicker | total | TRI = 1 as built | without OTA1 flicker |
  | --- | --- | ---: | ---: | ---: | ---: | ---: | ---: |
  | tt | fast | 126 uV | 127 uV | 215 uV | 280 uV | 80.92 dB | 83.00 dB (178 uV) |
  | tt | low | 126 uV | 124 uV | 209 uV | 273 uV | 81.16 dB | 82.93 dB (176 uV) |
  | ss_hot | fast | 136 uV | 140 uV | 216 uV | 291 uV | 80.55 dB | 82.30 dB (195 uV) |
  | ss_hot | low | 136 uV | 127 uV | 205 uV | 277 uV | 80.91 dB | 82.50 dB (186 uV) |

  OTA1's flicker is the largest part: cutting it (a chopped OTA1, or a larger input pair) would
  buy 1.6-2.1 dB and bring the 81 dB stretch figure within reach at every corner. The noise does
  not depend on TRI.
- **The worst mismatch sample's thresholds (K4).** Of the ten samples of quantizer_tri_tb at tt
  in the last CI run, the lowest positive threshold is 51.8 mV (sample 2) and the lowest negative
  52.6 mV (sample 3). The model with the tt parameter files of that run and these two thresholds
  (`make thresholds THR=51.84,52.62`) reads 81.20 dB fast and 81.13 dB low, against 81.14 and
  81.23 dB with the corner's own 55.0/55.0 mV: within one seed's scatter. The architecture's
  37/-37 mV case (today's small pair) reads 78.65/78.53 dB on the model at tt.
- **The TRI = 1 record length.** The ideal three-level loop at +-FS/2 (model, ideal parameters)
  reads 0.0000 % FS with the triangular estimate over 80 cycles a half (100 a half, the first 20
  skipped) and 0.0044 % FS over the specification's 300 (350 a half, 50 skipped), so the shorter
  record costs nothing against the 1 % bound; the transistor runs read 0.061 % FS at every corner,
  one level at the estimate's first or last weight.
- **The DC transfer in TRI = 1 (K6, outside CI).** `make dcsweep TRI=1` at ss_cold, and with
  VICM=0.8 and 1.0 at tt (schematic, 350 cycles a level, the triangular estimate over the last
  300; runs of 2026-12-24 on the merged three-level quantizer). The table below gives the error
  in % FS at each level.

  | level (FS) | ss_cold, 0.9 V | tt, 0.8 V | tt, 1.0 V |
  | ---: | ---: | ---: | ---: |
  | -0.75 | +0.0110 | +0.0199 | +0.0199 |
  | -0.50 | +0.0088 | +0.0132 | +0.0177 |
  | -0.25 | +0.0022 | +0.0022 | +0.0110 |
  | 0 | 0.0000 | 0.0000 | 0.0000 |
  | +0.25 | -0.0022 | -0.0110 | -0.0110 |
  | +0.50 | -0.0088 | -0.0132 | -0.0088 |
  | +0.75 | -0.0155 | -0.0199 | -0.0199 |

  Every level lies within 0.02 % FS, a compression of the same size at 0.8 and 1.0 V as at
  0.9 V. These runs carry no mismatch, so the term in |y| that a Cs1 P/N mismatch would give
  with the common mode off 0.9 V does not appear in them; only the symmetry of the drawn leaves
  would show it, and the schematic run does not hold them.
- **In the loop the thresholds sit higher than the quantizer bench reads them.** int2's output
  sampled 0.2 ns before each P1 rise in the modulator_tri runs of the last CI run (extracted
  leaves, fast mode, 187 decisions at tt) against the ZERO decided: ZERO up to 72.3 mV and a
  sign from 72.4 mV at tt, about 71-75 mV at ff_cold and 66-88 mV at ss_hot (the boundary
  falls between samples), where quantizer_tri_tb reads 55.0, 52.6 and 56.9 mV. So the loop's
  thresholds are about 1.3 times the bench's, outside the 50-60 mV budget; the cause (kick of
  the 32 um2 inputs into int2's held output against the bench's 500 ohm and 1 pF, the phases'
  load in the whole modulator, or the common mode) is not yet measured. The model with 72.4 mV
  at tt reads 80.85 dB fast and 80.62 dB low, 77/75 mV at ss_hot 80.88 dB fast (make
  thresholds on the last CI run's parameter files), so the 78 dB rows hold with the loop's
  thresholds as well; the model runs with the bench's. Listed in signoff/pending.
