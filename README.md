# sdm: second-order switched-capacitor delta-sigma modulator, SKY130 1.8 V

sdm is analog IP for the telemetry path of a power-management chip: a second-order, single-bit,
fully differential switched-capacitor delta-sigma modulator on SKY130 1.8 V devices, for rail
voltages and sense-resistor currents sampled in bursts. It runs from 1.62 V to 1.98 V and from
-40 C to 125 C, in two modes chosen by pin: fast (14.08 MHz clock, 80 kHz band, OSR 88) and low
power (1.76 MHz, 10 kHz, every bias current cut to one eighth). Between bursts it powers down and
it wakes fast: every bias line is cut into eight segments, so its current and its gate capacitance
scale together with the mode, and a reset hold after release lets the common-mode loops start at
their steady state (burst-mode wake, the design's own technique).

The loop is the classic CIFB structure with NTF = (1 - z^-1)^2: two delaying integrators with
bottom-plate sampling on MIM capacitors (Cs1 = 1 pF, Ci1 = 4 pF; a1 = b1 = 1/4, a2 = 1/2,
b2 = 1/4), two-stage Miller OTAs with pfet_01v8_lvt inputs and switched-capacitor common-mode
loops (virtual ground 0.6 V, outputs 0.9 V), a StrongARM quantizer with an SR latch, one-bit
reference switches, a non-overlapping two-phase generator with power-down gating, and a
segmented mirror bias. Beyond the specification, a pin (TRI) selects a three-level quantizer on
the same loop: two threshold latches at about +-vref/16 add the level 0 (pin ZERO), for which
the reference switches short each DAC capacitor's plates instead of charging them. The
specification's rows are all judged with TRI = 0.

```
             CLK ─►┌──────────┐ P1 P1D P2 P2D (+ complements), RST (held 16/8 clocks after PD)
      PD, LP ────►│phase_gen │──────────────┬──────────────────┬──────────────┐
                   └──────────┘              │                  │              │
 VINP/VINN ─►┌─integ1──────────────┐  ┌─integ2──────────────┐ ┌─quantizer──────┐
   (0.9 V CM)│ int1_sw + int1_caps │─►│ int2_sw + int2_caps │►│ StrongARM + SR │─► BIT, BITB
             │ ota + cmfb   refsw  │  │ ota + cmfb   refsw  │ │ TRI: two more  │─► ZERO
             └───────▲─────────────┘  └───────▲─────────────┘ │ latches at +-T │   │
                     │                        │               └────────────────┘   │
 VREFP/VREFN ────────┴────────────────────────┴─── DAC level chosen by BIT, ZERO ◄──┘
 IBIAS, LP, PD ─►┌──────┐ VBP / VBPX: 1 + 7 segments of every PMOS current source
                 │ bias │ (VBPX parked at VDDA in low-power mode and in power-down)
                 └──────┘
```

Top cell `sdm` (cells/sdm.spice) ports: VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCMI VCMO IBIAS
CLK LP PD TRI BIT BITB ZERO VDDT1 VDDT2. VDDT1/VDDT2 are the OTA tails' supply pins: tie them to
VDDA; they are separate so that the tail currents can be measured. LP and TRI change only while
PD = 1. The output level is y = ZERO ? 0 : (BIT ? +1 : -1); with TRI = 0, ZERO stays 0.

## 1. Results

Every figure below comes from one whole CI run (`bash .ci/run` on a clean clone, empty HOME,
2026-12-24, on the commit that merged the three-level mode: 51 min 38 s on 8 cores). Three
views are named. "Extracted leaves" is `signoff run
signoff/sdm.toml`: the five leaves drawn in integ1 (ota, cmfb, int1_sw, int1_caps, refsw) run
from their own extraction (`make leaves`: Magic, capacitance only, each leaf alone with its
parallel fingers merged), the other leaves from their schematics with estimated wire loads;
signoff's own tables call these runs "schematic" because undrawn leaves take part in them.
"Extracted" is `signoff run signoff/integ1.toml`: the drawn first integrator as one flat
extraction with the wiring between its leaves. "Model" is the real-number model with the
parameters that the block benches derive at the same corner in the same run, with the drawn
leaves extracted. Each figure is the worst over the corners (tt; ss_hot 1.62 V 125 C; ss_cold
1.62 V -40 C; ff_cold 1.98 V -40 C) and modes that the row names, with the corner and mode where
it falls. Every bench drives the reference pins from 5 ohm with 1 nF at each pin, the reference
input that the datasheet requires.

The table below holds the specification's rows.

| row | figure | limit | worst value (corner, mode) | view |
|---|---|---|---|---|
| ota1_gain | first-integrator OTA DC gain | >= 60 dB | 65.3 dB (ss_hot, low) in both views | extracted; extracted leaves |
| ota1_pm | its differential phase margin | >= 55 deg | 60.8 deg (ff_cold, fast) in both views | extracted; extracted leaves |
| ota1_cm_pm | its common-mode loop margin | >= 45 deg | 55.8 deg (ss_cold, fast); 55.9 deg extracted leaves | extracted; extracted leaves |
| ota2_pm | second-integrator OTA phase margin | >= 55 deg | 73.6 deg (ff_cold, fast; 0.6 pF of quantizer load) | extracted leaves |
| ota2_cm_pm | its common-mode loop margin | >= 45 deg | 61.8 deg (ss_cold, fast) | extracted leaves |
| int1_settle | int1 within 0.1 % of its step | <= 30 ns | 25.6 ns extracted, 25.7 ns extracted leaves (ss_hot) | extracted; extracted leaves |
| wake_fast | PD release to every tail within 2 % | <= 1 us | 0.48 us at zero input (ss_hot) | extracted leaves |
| wake_low | the same, low-power mode | <= 4 us | 1.40 us at zero input (tt) | extracted leaves |
| main_tt | bit-density error at +-FS/2 | <= 1 % FS | 0.013 % FS (tt) | extracted leaves |
| main_corners | the same at every corner | <= 1 % FS | 0.022 % FS (ss_hot, ff_cold) | extracted leaves |
| power_fast | whole-modulator power, fast | <= 4.6 mW | 1.96 mW (tt) | extracted leaves |
| power_low | whole-modulator power, low power | <= 0.6 mW | 0.281 mW (tt) | extracted leaves |
| pd_current | analog power-down current | <= 1 uA | 0.132 uA (tt) | extracted leaves |
| pd_current_hot (stretch) | the same at 125 C | <= 1 uA | 23.7 uA (ff_cold, 125 C), unmet, gates nothing | extracted leaves |
| offset_mismatch (reported) | offset under mismatch, 10 samples | +-8 mV | 3 sigma -11.0 to +11.6 mV (tt), reported only | extracted leaves |
| sndr_fast | peak SNDR over 80 kHz, TRI = 0 | >= 78 dB | 75.9 dB (tt), unmet | model |
| sndr_low | peak SNDR over 10 kHz, TRI = 0 | >= 78 dB | 75.7 dB (tt), unmet | model |
| model_agree | model against transistors, DC at +-FS/2 | <= 0.5 % FS | 0.035 % FS (ff_cold) | model and extracted leaves |
| decim_bench, decim_reset | decimator against a convolution; unknown bits after reset | 0, 0 | 0 failures in 575 outputs (284 of three levels); 0 | logic |
| decim_setup/hold_slow/fast | routed, slow and fast, 5 % derate | >= 0 ns | setup 50.0 ns, hold 0.11 ns (fast) | flow |
| decim_route | routing and antenna violations | 0 | 0 | flow |

`signoff run signoff/integ1.toml` ends SIGNOFF PASS: DRC (KLayout and Magic) has zero errors,
LVS matches integ1 and its five leaves, int1_settle, int1_sampler and the OTA rows are met at
every corner, and the planted layout fault is caught. `signoff run signoff/sdm.toml` ends SIGNOFF
OPEN with the two SNDR rows on the pending list. They miss 78 dB at every corner after three
recorded attempts, each in its own record (doc/attempts/sndr-1.md to sndr-3.md, figures in both
modes at every corner): the specified loop sits on its ceiling, and the noise at int1 (an
estimate from .noise with flicker and from kT/C) costs about 2 dB. signoff prints them as unmet
and recorded as out of reach, and the model bench prints the figures above in every run. These
rows are judged on the one-bit loop (TRI = 0), as the specification states it, the stretch rows
too, so they stay unmet; the three-level mode has rows of its own (below). The offset row binds
nothing.

The project's own rows (signoff/sdm.toml, extracted leaves, and signoff/integ1.toml where
named) from the same run are summarised below.

| rows | worst value (corner, mode) | limit |
|---|---|---|
| ota1_op, ota2_op | 14.7 mV (ss_cold, fast) | <= 50 mV |
| ota1_ugf | 55.7 MHz (ss_hot) | >= 50 MHz |
| ota1_idd | 481 uA (tt) | <= 500 uA |
| wrong_decisions | 0 in every run | 0 |
| int1_sampler | 0.0044 % (ff_cold); extracted integ1 0.0088 % (ff_cold) | <= 0.05 % |
| model_a2 | 0.500 at every corner | 0.485-0.515 |
| tail1/2_fast, tail1/2_low | 151.8 uA and 19.35 uA (ss_cold) | 143.1-175 uA, 17.99-21.99 uA |
| sw_ron1, sw_ron2 | 1.58 kOhm (ss_cold); 0.50 kOhm at ff, 1.62 V, 125 C | <= 2 kOhm |
| pg_nonoverlap | 1.71 ns (ff_cold) to 2.65 ns (ss_hot) | 1.5-3 ns |
| pg_early, pg_skew, pg_edge | 0.66 ns, 0.092 ns, 0.40 ns | >= 0.5, <= 0.3, <= 0.5 ns |
| pg_rst_clocks (also from a release in CLK high) | 16 fast, 8 low at every corner | 16, 8 |
| pg_pd_idd, pg_idd_fast | 0.013 uA, 83 uA (tt) | <= 0.1 uA, <= 100 uA |
| q_tdec, q_sign, q_static | 1.87 ns (ss_cold), 1 at every corner, 61.3 nA (ss_hot; 1.0 nA before the threshold latches) | <= 3 ns, 1, <= 100 nA |
| zero_one_bit (ZERO decisions with TRI = 0) | 0 in every modulator run | 0 |
| ota1_gain_aim, ota1_pm_aim (stretch) | 65.3 dB (ss_hot, low), 60.8 deg | >= 66 dB, >= 60 deg |

The three-level mode's rows (signoff/sdm.toml and signoff/integ1.toml, none locked) from the
same run are below. The model's peak is over the bench's -6 to -2 dBFS grid, with the thresholds
that quantizer_tri_tb measured at that corner in the same run; the transistor runs are the whole
modulator at +-FS/2 with TRI = 1 on the extracted leaves, 100 cycles a half (section 2).

| rows | worst value (corner, mode) | limit | view |
|---|---|---|---|
| model_sndr_tri_fast, _low | 80.6 dB (ss_hot, fast); 81.2 dB (ss_hot, low) | >= 78 dB | model |
| model_sndr_tri_fast_stretch, _low_stretch | 80.6 dB (ss_hot, fast), unmet, gates nothing; low met (81.2 dB) | >= 81 dB | model |
| tri_err_fast, tri_dc_diff_fast | 0.061 % FS and 0.061 % FS at every corner | <= 1, <= 0.5 % FS | extracted leaves; model |
| tri_zero_used, tri_wrong_decisions(_low) | 103-107 zero decisions; 0 wrong | >= 1; 0 | extracted leaves |
| tri_power_fast, tri_power_low | 2.00 mW, 0.287 mW (tt) | <= 4.6, <= 0.6 mW | extracted leaves |
| int1_settle_tri, int1_sampler_tri | 24.4 ns, 0.0067 % (ss_hot); extracted integ1 24.2 ns, 0.0066 % | <= 30 ns, <= 0.05 % | extracted leaves; extracted |
| q_thr_p, q_thr_n | 52.6 mV (ff_cold) to 56.9 mV (ss_hot) | 50-60 mV | schematic |
| q_thr_p_3sigma, q_thr_n_3sigma | sigma 1.645 mV and 1.450 mV (tt, 10 samples) | sigma <= 1.667 mV (3 sigma 5 mV) | schematic |
| q_tri_tdec, q_zero, q_tri_sign, q_tri_static | 2.43 ns (ss_cold), 1, 1, 78.2 nA (ss_hot) | <= 3 ns, 1, 1, <= 100 nA | schematic |

The specification's main figure, 78 dB, is met in this mode at every corner in both modes, on the model
with the noise at int1 as estimated (280 uV a clock at tt). The 81 dB stretch figure misses in
fast mode at ss_hot by 0.4 dB; three noise seeds move a peak by up to 0.8 dB, and without OTA1's
flicker the same loop reads about 83 dB (design notes). The fast-mode peak at tt falls at -2 dBFS,
the top of the grid, so that figure bounds the peak from below. In the whole loop the zero
state switches at about 72 mV of int2's output at tt, not at the bench's 55 mV (design notes,
signoff/pending); the model with 72.4 mV still reads 80.9 dB fast and 80.6 dB low. The transistor runs' DC error,
0.061 % FS at every corner, is one level at the first or last weight of the 80-cycle estimate.

The redrawn integ1 (layout/integ1.tcl, 615 lines with the zero-state switches in refsw, P and N
halves mirrored about one centre line) took 78,025 um2 before those switches were added, half of
the first placement; the area was not measured again. Its wiring beyond int1_caps is 44 fF on each
virtual ground and 182 fF on each output, every P net within 0.3 % of its N twin; the outputs miss
their 150 fF target because 71 fF of it is the drawn Miller capacitor's own fringe (the design
notes). The planted faults are all caught: the sense resistors' contacts left out of the layout
script (LVS), the quantizer's input pair swapped (q_sign), its positive threshold's step
capacitor doubled (q_thr_p), int2's Cs2a of three units (model_a2) and a decimator integrator one
bit short (decim_bench). The picture is doc/integ1_layout.png.

## 2. CPU time

The last whole CI run (2026-12-25, a clean clone whose circuits and decks are those of
section 1, beside the specification's lock, empty HOME, CI=true) passed in 74 min 38 s and
465.8 core-minutes (sdm 439.8, integ1 26.0). Every figure of the results tables of section 1
reads the same in that run; the model's one-bit SNDR at ff_cold in fast mode, which those tables
do not give, read 76.72 dB against 76.64 dB. The table below gives the CPU minutes of each
bench in that run, summed over its corners, modes, samples and fault reruns (ngspice's analysis
time for a deck, the command's own CPU time for a command bench, summed by meas/cpu_table.py).

| bench | runs | CPU minutes | slowest run (min) |
|---|---|---|---|
| modulator (sdm, with the model beside it in fast mode) | 8 | 191.4 | 56.9 (ff_cold, fast) |
| offset (sdm) | 10 | 77.1 | 12.8 |
| model (sdm, with the fault's reruns) | 8 | 47.9 | 10.8 (ff_cold) |
| modulator_tri (sdm, TRI = 1, with the model beside it in fast mode) | 5 | 34.0 | 11.5 (ff_cold, fast) |
| int1_settle (integ1, extracted) | 4 | 24.1 | 6.9 (ff_cold) |
| pd (sdm) | 5 | 21.7 | 4.5 |
| quantizer_tri_tb (sdm, with 10 samples and the fault's reruns) | 18 | 20.2 | 1.4 |
| wake (sdm) | 8 | 19.4 | 7.0 (ff_cold, low) |
| int1_settle (sdm) | 4 | 10.7 | 3.0 |
| phase_gen_tb (sdm) | 8 | 6.9 | 1.4 |
| quantizer_tb (sdm, with the fault's reruns) | 8 | 5.4 | 0.8 |
| decim_flow (sdm) | 1 | 3.2 | 3.2 |
| ota1_ac (integ1, extracted) | 8 | 1.9 | 0.3 |
| ota1_ac (sdm) | 8 | 0.7 | 0.1 |
| ota2_ac (sdm) | 8 | 0.7 | 0.1 |
| decim_bench (sdm, with the fault's rerun) | 2 | 0.3 | 0.2 |
| switch_ron (sdm) | 5 | 0.1 | 0.1 |
| decim_reset (sdm) | 1 | 0.0 | 0.0 |
| all | 119 | 465.8 | |

This is over the architecture's budget of 200 core-minutes, and the slowest run, the ff_cold
fast-mode modulator at 56.9 CPU-minutes, is over its 25-minute limit; both stand as unmet in
signoff/pending (ci_cpu_budget). The run before, of 2026-12-24 on the same circuits and decks,
took 290.8 core-minutes in 51 min 38 s and 38.5 CPU-minutes for that modulator run. Between the
two runs the CPU minutes of one bench moved from 0.67 times (decim_flow) to 4.3 times (pd); the
cause was not measured. The run before the three-level mode took 153.7 core-minutes and
25.0 minutes for the slowest run. The quantizer's two threshold latches and the zero-state
switches add to every whole-modulator run with TRI = 0 as well: the tt fast-mode modulator went
from about 13 to 18.2 CPU-minutes (run of 2026-12-24), as ngspice's matrix load grows with the
device count. Why ff_cold costs more than the other corners is located: fast devices at -40 C take
6.8 Newton iterations a time point against 3.6-4.2 elsewhere (the design notes), with no floating
node or solver behind it. Each bench's `minutes` is a hang guard of at least four times its
slowest run in the last two whole runs: 230 for the modulator, 60 for modulator_tri, 52 for the
offset bench, 44 for the model, 20 for the flow and signoff's default of 30 for the rest.

## 3. Set-up and use

Two commands do all set-up on a fresh machine with this project's tools (ngspice 45, Magic,
Netgen and KLayout, Verilator and Icarus Verilog, OpenROAD with Yosys and the stock flow in
FLOW_HOME, the sky130A kit under PDK_ROOT, and `signoff`):

    make tran MODE=fast CORNER=tt      # the main job: the whole modulator on transistors
    bash .ci/run                       # installs what it uses, then passes the tests: make check

`make check` is the test command: the measurement tests (pytest), `make layout`, `make leaves`,
then `signoff run` on every configuration in signoff/. Other targets are listed in the table below.

| target | what it runs |
|---|---|
| make wake MODE=fast\|low CORNER=... | power-down release at zero input, tail currents |
| make settle CORNER=... | first-integrator settling and sampled charge |
| make ota MODE=... CORNER=... | OTA loops (ota1_ac, ota2_ac) |
| make pd CORNER=... | power-down current after the loop has run |
| make layout, make drc, make lvs | the drawn first integrator, its DRC and LVS |
| make pex CORNER=... | int1_settle on the extracted integ1 |
| make leaves | the drawn leaves extracted with parallel fingers merged (build/leaves/) |
| make refsweep [CORNER=ss_hot] | int1_settle on the extracted integ1 against the reference source, 5-50 ohm (outside CI) |
| make tran MODE=... CORNER=... TRI=0\|1 | the whole modulator on transistors at +-FS/2; TRI=1 runs the three-level bench (modulator_tri) |
| make sndr MODE=... CORNER=... TRI=0\|1 | the model at that corner: spectrum and SNDR against amplitude (PNG), one bit or three levels |
| make sweep CORNER=... | the model's peak SNDR at each of the 14 test tones (table, PNG) |
| make finegrid CORNER=... | the model's peak SNDR at the fixed tone on a 0.1 dB grid, ideal and corner parameters, three seeds |
| make attempts | the SNDR rows' three attempts on the model, both modes, every corner (the tables of doc/attempts/) |
| make thresholds CORNER=... THR="P,N ..." [MODE=...] | the model in TRI = 1 at given quantizer thresholds (mV), beside the bench's own |
| make noisetable | the noise at int1 by source at tt and ss_hot, both modes, and the TRI = 1 SNDR without OTA1's flicker |
| make decim [TRI=0\|1] | the decimator's bench (Verilator, the model's one-bit and three-level streams, or one mode's with TRI) and reset test (Icarus) |
| make flow | the decimator through the stock flow, slack at slow and fast, violations |
| make crossings | each block's shortest bench at the crossings (outside CI) |
| make dcsweep CORNER=... [TRI=1] [VICM=0.8] | the whole modulator at seven DC levels, at an input common mode (outside CI) |
| make test | the measurement tests |

MODE is fast or low, TRI is 0 or 1, and CORNER is one of the specification's corners (tt, ss_hot,
ss_cold, ff_cold). A wrong value stops with a message that lists the valid ones. The targets that
run a bench build the drawn integ1 and its leaves' extraction first (make layout, make leaves),
a few seconds in a fresh clone. The targets of one run (tran, wake, settle, ota, pd, sndr) print
the run's figures and the rows of its own mode as `signoff sim` judged them (meas/sim_rows.py),
and end with status 0 once the run has completed; a row not measured, or no row at all, ends with
status 1. `signoff sim` also judges the other mode's rows on a run (a low-power power row on a
fast-mode run); those are left out, with a count. A row's verdict is `signoff run`'s, and an unmet
row (the one-bit SNDR rows) is printed as missed without changing the status.

## 4. signoff

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`signoff run signoff/sdm.toml` runs every bench at every corner and mode the specification names,
holds each figure to the locked limits (signoff/sdm.limits.toml, a copy of the specification's
file that signoff compares with the lock itself), plants the faults of tests/faults/, and ends
with one line. `signoff run signoff/integ1.toml` does the same for the drawn first integrator,
with DRC, LVS and extraction. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, the list of what is not met or not built yet, each row
with its reason. In the last CI run signoff/integ1.toml ends SIGNOFF PASS and signoff/sdm.toml
ends SIGNOFF OPEN (the two SNDR rows, unmet and recorded as out of reach). signoff/pending also
lists the phase_gen crossing and the CI's CPU budget, which signoff does not judge.

## 5. Layout of the project

    cells/     one block a file, hand-written SPICE (leaf blocks, and the parents integ1, integ2, sdm)
    benches/   plain ngspice decks run by signoff, model_bench.py and modulator_bench.py (the
               command benches of the model), crossings.toml for the runs outside CI
    layout/    integ1.tcl (Magic script over the kit's generators), leaves_ext.tcl (the leaves'
               merged extraction), plot.py (the layout picture)
    model/     sdm_model.sv (real-number behavioural model), ideal.params
    rtl/       decim_sinc3.sv (sinc3 decimator by 88)
    tb/        model_tb.sv, decim_tb.sv (Verilator), decim_reset_tb.sv (Icarus)
    flow/      the decimator through the stock OpenROAD flow (config.mk, constraint.sdc, run.sh)
    meas/      the Python measurements behind the benches (numpy), SNDR and plots
    signoff/   sdm.toml, integ1.toml, sdm.limits.toml (locked), pending
    tests/     pytest tests of meas/; cases/ (self-written inputs), faults/ (planted bugs)
    doc/       datasheet, design notes (failures, causes, fixes), the design-review table,
               the curves and their generator plots.py, the layout picture, and attempts/ (the
               SNDR rows' three records, made by make attempts)
