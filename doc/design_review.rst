=============
Design review
=============

1. Scope
========

The plan was reviewed before any circuit (F1-F10, cases 1 and 2), the first circuit after it ran
at every corner (R1-R11), the repairs before the corners were closed (G1-G6), and the drawn core
with the model and the decimator (H1-H11), the redrawn core (J1-J5), and the fourth landing with the
three-level plan (K1-K9). Each finding
is listed below with its severity, the fix or the reason for none, the test or run that covers
it, and its state. Schematic figures come from the transistor schematics with estimated wire
loads; extracted figures name the drawn block.

2. Review of the plan
=====================

The table below holds the findings on the architecture.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - F1
     - Peak SNDR of a one-bit MOD2 at OSR 88 is 77.2-78.4 dB ideal; 78 dB sits on the ceiling
     - high
     - the SNDR rows stand pending with this analysis and three recorded attempts
     - model bench: 75.9-76.9 dB over the corners, ideal parameters 78.27 dB median over the
       tones (test); unmet, open in signoff/pending
   * - F2
     - a transmission gate at mid-rail has neither device on at ss_cold
     - high
     - LVT devices on both sides of every bottom-plate gate (R1); the bootstrapped switch was
       not needed
     - switch_ron rows at every corner and at ff, 1.62 V, 125 C; int1_settle steps at 0.85-1.0 V
       per side; met
   * - F3
     - low-power wake with current cut on unchanged gate capacitance
     - high
     - every bias device in 8 segments, LP keeps one
     - wake at every corner and mode; met
   * - F4
     - AC benches' operating point singular or latched
     - medium
     - DC paths outside the IP; the operating point is printed
     - rows ota1_op, ota2_op; met
   * - F5
     - power-down current counted on two pins only
     - medium
     - every counted source summed, CLK running, CLK gated at the first gate
     - pd bench; met at tt
   * - F6
     - open-loop wake bench ill-defined
     - medium
     - whole sdm, loop closed, tail currents averaged per clock
     - wake, with tests of meas/wake.py; met
   * - F7
     - after release the cmfb caps charge against a rail
     - high
     - RST held 16 (fast) or 8 (low-power) clocks after PD falls, VCMFB tied to its reference
     - wake prints cm_wander_mv and cm_settle_us; modulator from PD release; met
   * - F8
     - model leak 5 times too large
     - medium
     - p and g as in the architecture
     - model test: A0 = 60 dB against the difference equations within 0.002 % FS; met
   * - F9
     - int1 at ss_hot: GBW and the p2 switch path
     - high
     - GBW target 67 MHz at ss_hot; the p2 path budgeted
     - int1_settle at every corner, ota1_ugf; met on the schematic, unmet on the extracted
       integ1 (signoff/pending)
   * - F10
     - CI time
     - high
     - lean phase_gen, forced time points at the decision, default trtol
     - README CPU table: 132.8 core-minutes with the model and decimator, 28.5 min on 8 cores
   * - case 1
     - int1_settle without a defined final value
     - medium
     - every p2 stretched to 330 ns, final 5 ns before its end
     - tests of meas/settle.py; fixed
   * - case 2
     - an open SNDR tone lets harmonics fall out of band
     - low
     - tones fixed before the first attempt: bin 73 of 2^16, 15.68 kHz fast, 1.96 kHz low power
     - model bench and make sndr; kept for all attempts

3. Review of the first circuit
==============================

The table below holds the findings on the first transistor circuit.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - R1
     - dead zone of the input gate at ss_cold: 16-36 kOhm at 0.90-0.95 V, +0.75 % FS at +FS/8
     - high
     - pfet_01v8_lvt 16/0.35 with nfet_01v8_lvt 8/0.15 in every bottom-plate gate
     - switch_ron: worst 1.56 kOhm (ss_cold); +FS/8 at ss_cold 0.012 % FS; met
   * - R2
     - int1_settle blind to a wrong sampled charge
     - high
     - each move between settled finals against -a1 (u - v), one common gain fitted out
     - row int1_sampler (0.05 %): met at every corner, 0.028 % worst (ff_cold), after the
       top-plate switch went from 8 to 3 um (the fourth recorded attempt: its channel charge
       split unequally between refsw's PMOS and NMOS paths at P2's fall)
   * - R3
     - bias 43 % short at ss_cold
     - high
     - LVT IBIAS switch, matched mirror fingers, a PMOS line that replicates the tail
     - rows tail1/2_fast, tail1/2_low at every corner; met
   * - R4
     - AC benches on an ideal bias and ideal clocks
     - medium
     - one include with the real bias and bench mirror, phases through 50 Ohm with 1 ns edges
     - ota1_ac, ota2_ac at every corner and mode; met
   * - R5
     - wrong quantizer decisions not counted
     - high
     - decisions counted against int2's output; forced time points at the decision
     - row wrong_decisions at every corner and mode; met
   * - R6
     - wake passed tails that never woke, drifting finals; early time
     - medium
     - step, floor and drift required; end of the first in-band period
     - tests of meas/wake.py; fixed
   * - R7
     - a record cut short read a short settling time
     - medium
     - the count of stretched phases and every step of the pattern required
     - tests of the settle post; fixed
   * - R8
     - weak tests (constant pd window, case signs, guards)
     - low
     - time-varying pd case, case currents with the decks' signs
     - pytest; fixed
   * - R9
     - README CI times were wall times
     - medium
     - CPU minutes a bench from the last whole run
     - README table
   * - R10
     - phase_gen 214 transistors, 62 % of the CPU time
     - high
     - at most 130 transistors, all static, done state a latch reset by PD
     - phase_gen_tb rows at every corner; met with 129 transistors. At the ff, 1.62 V, 125 C
       crossing every row but pg_pd_idd (8.5 uA of leakage, in signoff/pending)
   * - R11
     - pd bench never powered down after running
     - low
     - 20 loop cycles, then PD
     - pd; met

4. Review of the repairs
========================

The table below holds the findings on the repairs and the revised plan.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - G1
     - CPU budget cannot hold with a second transistor run for the model
     - high
     - the model's DC comparison rides in the modulator bench; time points cut
     - modulator bench prints dc_diff_pct (0.026 % FS at tt); README CPU table
   * - G2
     - dynamic counter nodes leak away at ff and 125 C
     - high
     - all-static phase_gen
     - phase_gen_tb at the ff, 1.62 V, 125 C crossing: timing, RST counts and PD state met
   * - G3
     - the planted model fault has nothing to break
     - medium
     - plant it in an undrawn leaf, caught by a derived-parameter row
     - Cs2a of three units in int2_caps, caught by row model_a2 (a2 0.75 against 0.5 +- 3 %)
   * - G4
     - a tail bound relative to tt cannot be judged at other corners
     - medium
     - absolute bounds per mode
     - rows tail1/2_fast, tail1/2_low; met
   * - G5
     - LVS of integ1 fails on two grounds that tap one substrate
     - high
     - refsw's NMOS bodies on VSSA
     - make lvs, signoff/integ1.toml; met (six cells match)
   * - G6
     - Ron window and finite-gain share of the sampler bound
     - low
     - window 0.4-1.4 V; common gain fitted out
     - switch_ron, int1_sampler

5. Review of the third landing
==============================

The drawn core, the model and the decimator were reviewed on the landed project, with one
clean-clone CI run of its own (H1-H11). The table below holds its findings.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - H1
     - reference pins of 50 ohm with 1 nF (50 ns) recover slower than the 33 ns integrating
       phase; extracted int1_settle 36.0-59.1 ns, 25.2-28.1 ns with ideal references
     - high
     - the datasheet requires each reference pin from at most 5 ohm with 1 nF at the pin; the
       benches model exactly that; make refsweep keeps the 50 ohm figure on record
     - int1_settle on both configurations at every corner (extracted integ1 17.3-25.5 ns);
       make refsweep at ss_hot on the first placement: 28.1, 27.7, 32.6 and 49.0 ns at 5, 10,
       20 and 50 ohm (datasheet, reference input); met
   * - H2
     - the first drawn integ1 stacks its leaves on full-height columns: about 1 pF of wiring on
       OUTP/OUTN, 0.6 pF on VGP/VGN, P and N unequal, 156,000 um2
     - high
     - a compact floorplan mirrored about one centre line, straight wires, at most 600 lines
     - redrawn in 599 lines, 78,025 um2; twins within 0.3 %, virtual grounds 44 fF beyond
       int1_caps; the outputs 182 fF against 150 fF, 71 fF of it the Miller MIM's own fringe
       (design notes); DRC zero, LVS matched; met but for the output target
   * - H3
     - no locked row that runs the whole modulator sees a drawn device
     - high
     - the drawn leaves get their layout keys in signoff/sdm.toml
     - signoff run signoff/sdm.toml with the five leaves from their merged extraction (make
       leaves): every locked and project row met as before but the SNDR rows; met
   * - H4
     - sndr_fast and sndr_low miss 78 dB at every corner; the noiseless loop reaches 77.46 dB
     - medium
     - not a design fault: three attempts recorded as out of reach in the limits; a tri-level
       quantizer mode is the way past the ceiling
     - model bench in every CI run, make finegrid (ideal 77.91 dB, tt 76.27-76.44 dB over three
       seeds); unmet, in signoff/pending
   * - H5
     - the pending reason of int1_settle wrote a bench's source as a limit of the IP
     - medium
     - the row measured again after H1; a reason names the IP's own cause or the row leaves
     - the row is met on the extracted integ1 and has left signoff/pending
   * - H6
     - with the OTA drawn, the planted Miller fault in its schematic moves nothing
     - medium
     - the second circuit fault moves to an undrawn leaf with a short bench
     - quantizer input pair swapped (tests/faults/quantizer_pair_swapped.patch), caught by
       q_sign at every corner; met
   * - H7
     - extracted leaves (one device a finger) take the modulator from about 385 to 605 MOS,
       about 31 CPU-minutes at ff_cold
     - high
     - a 122-cycle tt and ff_cold run timed before the layout keys land; merged extraction or
       fewer time points a cycle
     - 122-cycle runs: ff_cold 235.9 s schematic, 508.3 s one device a finger, 268.3 s merged;
       whole CI run: ff_cold modulator 22.1 CPU-minutes (20.4 before), 131.4 core-minutes in
       all; met, the longest run grew by 8 % (README CPU table)
   * - H8
     - the first wiring targets (OUTP 0.3 pF, VGP 0.2 pF) lie below int1_caps' own 0.36 and
       0.19 pF
     - low
     - targets as routing beyond int1_caps extracted alone: 0.15 pF a output, 0.1 pF a virtual
       ground, twins within 3 %
     - extracted net table in the design notes, layout of the first integrator; met but
       for the outputs (H2)
   * - H9
     - the out-of-reach record rested on one tone without its reason and without the finest
       amplitude grid
     - low
     - bin 73, below a fifth of the band so that HD2 and HD3 fall in band; the fine grid as
       attempt 3
     - make finegrid at tt, recorded in the design notes; the tone is fixed in model_run.py
   * - H10
     - int1_sampler held only where the nets between the drawn leaves carry no capacitance
     - medium
     - an int1_sampler row in signoff/integ1.toml
     - int1_sampler on signoff/integ1.toml; it first missed on the redrawn block (0.060-0.085 %,
       bottom plates coupled unequally to the two virtual grounds), met after the array's rows
       2 and 4 were rearranged (0.0032-0.0112 %)
   * - H11
     - on a loaded machine the ff_cold modulator passed its 45-minute time-out and CI failed
     - high
     - every bench's minutes at least 4x its slowest run's CPU minutes; the longest run shrinks
     - modulator minutes 100 (4.5x its 22.1 CPU-minutes), offset 40, flow 20, the rest
       signoff's 30; whole CI run 29 min 17 s; met

6. Review of the redrawn core
=============================

The redrawn integ1, the drawn leaves in the modulator configuration and the reference input
were read again before landing, against the extracted netlists and the runs of this change. The
table below holds what that reading found.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - J1
     - on the redrawn array every Cs1 unit sat beside a Ci1 unit of its own side: 0.91 fF more
       from each bottom plate to its own virtual ground, int1_sampler 0.060-0.085 % extracted
     - high
     - rows 2 and 4 of the array rearranged so that each Cs1 unit sits between one unit of each
       side (3.260 against 3.273 fF)
     - int1_sampler on both configurations at every corner (0.0032-0.0112 % on integ1.toml); met
   * - J2
     - the merged extraction left the untapped substrate of int1_caps floating: the model
       bench's capacitor deck stopped (timestep too small)
     - medium
     - the extraction ties an untapped substrate and capacitor-only metal to ground as
       signoff's own extraction does
     - model bench at every corner in CI; met
   * - J3
     - the OTA's outputs carry 182 fF beyond int1_caps against the 150 fF target, 71 fF of it
       the drawn Miller MIM's own fringe
     - low
     - none in the floorplan; turning the MIM over needs a schematic change that the settling
       margin does not call for
     - extracted net table in the design notes; int1_settle 17.3-25.5 ns; open as a target
   * - J4
     - the architecture estimates the mean reference current at about 10 uA; the bench
       measures 6.1 uA from VREFP and -5.9 uA into VREFN at tt in fast mode
     - low
     - the datasheet gives the measured figures per mode; the requirement (5 ohm) is unchanged
     - modulator bench prints iref_p_ua and iref_n_ua in every run
   * - J5
     - device bypass would shrink the ff_cold modulator by 14 % but moves err_pct from 0.022
       to 0.040 % FS
     - low
     - not used; the merged extraction is the way down that is taken, and the growth it leaves
       is recorded
     - README CPU table

7. Review of the fourth landing and of the three-level plan
===========================================================

The fourth landing was reviewed with a clean-clone CI run beside the lock, and the three-level
plan by a reader of the plan, the cells, the model and the configurations (K1-K9). The states
below are those after the three-level landing (section 8); K2 and K3 belong to the drawn leaves
beyond integ1 and the power-down current at 125 C, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - K1
     - the three-level noise estimate started from 212 uV; as built the noise at int1 is about
       280 uV at tt, so the three-level loop reads about 81 dB, not above it
     - medium
     - the three-level rows bind 78 dB at every corner, 81 dB is a stretch row; the noise is
       tabled by source
     - model_sndr_tri rows in CI: 80.6-81.8 dB fast, 81.2-81.7 dB low; noise table at tt and
       ss_hot in the design notes; 78 dB met, the 81 dB stretch row open (80.6 dB, ss_hot, fast)
   * - K2
     - drawing the quantizer and int2_caps blinds the planted faults on them
     - medium
     - each becomes a slip made in both the schematic and the layout script, or moves to an
       undrawn leaf
     - the faults in CI; open (no further leaf drawn yet)
   * - K3
     - pd_current_hot reads 19.7 uA at ff_cold's supply, 1.98 V, at 125 C
     - medium
     - budget at ff, 1.98 V, 125 C with 20 % margin, 0.8 uA in all
     - pd bench per supply pin; open (23.7 uA in the last CI run: the threshold latches' L = 0.15
       logic added leakage)
   * - K4
     - a threshold latch with the 4/0.15 pair has about 18 mV 3 sigma offset
     - high
     - each threshold pair at least 8 um2 of W L, or an offset-cancelled network
     - q_thr_p_3sigma, q_thr_n_3sigma over 10 samples at tt: 3 sigma 4.93 and 4.35 mV (pairs
       of 32 um2); closed, with 1 % of margin on the positive threshold
   * - K5
     - the locked stretch rows read the same figures as the binding SNDR rows
     - low
     - the three-level mode gets figures of its own under project rows
     - signoff run signoff/sdm.toml: model_sndr_tri_fast and _low met at every corner, the
       locked rows unchanged on the one-bit loop; closed
   * - K6
     - the int1 zero state floats the plates at the input's common mode
     - low
     - a recorded dcsweep in TRI = 1 at 0.8 and 1.0 V input common mode
     - make dcsweep TRI=1 at ss_cold and at 0.8 and 1.0 V common mode at tt, recorded in the
       design notes (schematic, outside CI); closed
   * - K7
     - the SNDR rows read as errors: the lock gave their out_of_reach as text, read as file
       names
     - medium
     - the lock names three record files; doc/attempts/sndr-1.md to sndr-3.md hold one attempt
       each with its figures in both modes at every corner (make attempts); the pending rows
       drop 'tool:' and give the best figures
     - signoff run signoff/sdm.toml prints both rows unmet and recorded as out of reach; closed
   * - K8
     - CI wall time 30 min 20 s before the three-level runs; three CPU figures for the slowest
       run in the README, the comment and the review
     - medium
     - the three-level runs paid for inside 200 core-minutes; one set of CPU figures
     - README CPU table from the last whole CI run: 290.8 core-minutes and a slowest run of
       38.5 minutes; open and listed in signoff/pending (ci_cpu_budget). The ff_cold cost is
       located (fast devices at -40 C, Newton iterations), not removed
   * - K9
     - README section 5 listed benches/ twice; README and datasheet repeated the out_of_reach
       misreading
     - low
     - corrected with K7
     - read at the next review; closed

8. Review of the three-level landing
====================================

The three-level mode was reviewed with the clean-clone CI run of the README (51 min 38 s,
SIGNOFF PASS for integ1, SIGNOFF OPEN for sdm with only the two one-bit SNDR rows open) and a
reading of the quantizer, refsw, the benches, the model and the targets.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 26 30

   * - id
     - failing case
     - severity
     - fix
     - test or run, state
   * - L1
     - the threshold latches' logic at L = 0.15 raises the quantizer's static current with
       TRI = 0 from 1.0 to 61 nA at ss_hot, and pd_current_hot from 19.7 to 23.7 uA
     - medium
     - longer gates or a gated supply in the threshold path, against its 2.43 ns decision at
       ss_cold; part of the power-down work at 125 C
     - q_static, pd bench; open with K3
   * - L2
     - the positive threshold's spread passes by 1 % (sigma 1.645 against 1.667 mV) on ten
       seeds
     - low
     - more input area or an offset-cancelled network would give margin at the cost of int2's
       load or complexity
     - q_thr_p_3sigma in CI; met, margin recorded
   * - L3
     - the quantizer loads int2's output with 0.50 pF per side while it evaluates, against the
       0.1 pF the OTA2 bench carried
     - medium
     - the bench carries 0.6 pF
     - ota2_pm 73.6 deg at ff_cold in CI; closed
   * - L4
     - make tran MODE=fast printed the low-power power row as missed and ended with status 1;
       make sndr ended 1 on the unmet one-bit row
     - medium
     - the targets print the rows of their own mode (meas/sim_rows.py) and end 0 once the run
       completed
     - tests/test_meas_sim_rows.py; closed
   * - L5
     - int1_settle in TRI = 1 as a second run per corner doubled the bench's CPU
     - low
     - the zero-state cycles follow the one-bit cycles in every run
     - int1_settle_tri rows in both configurations; closed
   * - L6
     - a run-time choice of streams in the decimator bench miscounted its outputs (Verilator)
     - low
     - the choice is made at compile time (make decim TRI=0|1)
     - make decim with TRI=0, 1 and both; closed
   * - L7
     - the three-level and zero-state devices slow every whole-modulator run by about 40 %,
       and the CI passes 200 core-minutes
     - medium
     - shorter TRI = 1 record (100 cycles a half) and no threshold bench beside the one-bit
       model; the rest is open
     - README CPU table; open with K8
   * - L8
     - in the whole loop the zero state switches at about 72 mV of int2's output at tt, where
       the quantizer bench reads 55 mV: the bench's source (500 ohm, 1 pF) or its phases do not
       stand for int2's held output
     - medium
     - to measure: the kick into int2's output and the reference nodes in the loop; then a
       bench that reads the threshold in the loop, or a quantizer that holds it
     - int2's output against ZERO in the modulator_tri runs (design notes); open, listed in
       signoff/pending; the model with the loop's thresholds still reads 80.6-80.9 dB
   * - L9
     - the datasheet's reference-current table predated refsw's zero-state switches and gave
       only +-FS/2, below the current near zero input
     - low
     - figures from the last whole CI run, and a sentence on zero input
     - datasheet section 4; closed
