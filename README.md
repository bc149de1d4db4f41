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
segmented mirror bias.

```
             CLK ─►┌──────────┐ P1 P1D P2 P2D (+ complements), RST (held 16/8 clocks after PD)
      PD, LP ────►│phase_gen │──────────────┬──────────────────┬──────────────┐
                   └──────────┘              │                  │              │
 VINP/VINN ─►┌─integ1──────────────┐  ┌─integ2──────────────┐ ┌─quantizer──────┐
   (0.9 V CM)│ int1_sw + int1_caps │─►│ int2_sw + int2_caps │►│ StrongARM + SR │─► BIT, BITB
             │ ota + cmfb   refsw  │  │ ota + cmfb   refsw  │ └────────────────┘   │
             └───────▲─────────────┘  └───────▲─────────────┘                      │
 VREFP/VREFN ────────┴────────────────────────┴──────────── DAC level chosen by BIT ◄┘
 IBIAS, LP, PD ─►┌──────┐ VBP / VBPX: 1 + 7 segments of every PMOS current source
                 │ bias │ (VBPX parked at VDDA in low-power mode and in power-down)
                 └──────┘
```

Top cell `sdm` (cells/sdm.spice) ports: VDDA VSSA VDDD VSSD VINP VINN VREFP VREFN VCMI VCMO IBIAS
CLK LP PD BIT BITB VDDT1 VDDT2. VDDT1/VDDT2 are the OTA tails' supply pins: tie them to VDDA; they
are separate so that the tail currents can be measured. LP changes only while PD = 1.

## 1. Results

Every figure below comes from one whole CI run (`bash .ci/run` on a clean clone, empty HOME,
2026-12-24): `signoff run signoff/sdm.toml` on the transistor schematics with estimated wire loads
("schematic"), and `signoff run signoff/integ1.toml` on the drawn first integrator, extracted
capacitance only ("extracted"); "model" is the real-number model with the parameters that the
block benches derive at the same corner in the same run. Each figure is the worst over the corners
(tt; ss_hot 1.62 V 125 C; ss_cold 1.62 V -40 C; ff_cold 1.98 V -40 C) and modes that the row
names, with the corner and mode where it falls.

The table below holds the specification's rows.

| row | figure | limit | worst value (corner, mode) | view |
|---|---|---|---|---|
| ota1_gain | first-integrator OTA DC gain | >= 60 dB | 65.3 dB (ss_hot, low); 65.3 dB extracted (ss_hot, low) | schematic; extracted in integ1 |
| ota1_pm | its differential phase margin | >= 55 deg | 63.0 deg (ff_cold, fast); 57.5 deg extracted (ff_cold, fast) | schematic; extracted in integ1 |
| ota1_cm_pm | its common-mode loop margin | >= 45 deg | 62.3 deg (ss_cold, fast); 57.9 deg extracted (ss_cold, fast) | schematic; extracted in integ1 |
| ota2_pm | second-integrator OTA phase margin | >= 55 deg | 81.2 deg (ff_cold, fast) | schematic |
| ota2_cm_pm | its common-mode loop margin | >= 45 deg | 66.6 deg (ss_cold, fast) | schematic |
| int1_settle | int1 within 0.1 % of its step | <= 30 ns | 27.9 ns (ss_cold); extracted 36.0-59.1 ns, unmet | schematic; extracted in integ1 |
| wake_fast | PD release to every tail within 2 % | <= 1 us | 0.48 us (ss_hot) | schematic |
| wake_low | the same, low-power mode | <= 4 us | 1.40 us (ss_cold) | schematic |
| main_tt | bit-density error at +-FS/2 | <= 1 % FS | 0.0044 % FS (tt) | schematic |
| main_corners | the same at every corner | <= 1 % FS | 0.031 % FS (ss_cold) | schematic |
| power_fast | whole-modulator power, fast | <= 4.6 mW | 1.93 mW (tt) | schematic |
| power_low | whole-modulator power, low power | <= 0.6 mW | 0.278 mW (tt) | schematic |
| pd_current | analog power-down current | <= 1 uA | 0.128 uA (tt) | schematic |
| pd_current_hot (stretch) | the same at 125 C | <= 1 uA | 19.7 uA (ff_cold, 125 C), unmet, gates nothing | schematic |
| offset_mismatch (reported) | offset under mismatch, 10 samples | +-8 mV | 3 sigma -4.7 to +4.0 mV (tt) | schematic |
| sndr_fast | peak SNDR over 80 kHz | >= 78 dB | 75.9 dB (ss_cold), unmet (76.1 dB at tt) | model |
| sndr_low | peak SNDR over 10 kHz | >= 78 dB | 75.9 dB (ss_hot), unmet (76.4 dB at tt) | model |
| model_agree | model against transistors, DC at +-FS/2 | <= 0.5 % FS | 0.053 % FS (ss_cold) | model and schematic |
| decim_bench, decim_reset | decimator against a convolution; unknown bits after reset | 0, 0 | 0 failures in 290 outputs; 0 | logic |
| decim_setup/hold_slow/fast | routed, slow and fast, 5 % derate | >= 0 ns | setup 48.7 ns, hold 0.23 ns (fast) | flow |
| decim_route | routing and antenna violations | 0 | 0 | flow |

The SNDR rows miss 78 dB at every corner after three recorded attempts (the design notes): the
specified loop sits on its ceiling and the noise at int1 (an estimate from .noise with flicker and
from kT/C) costs about 2 dB. int1_settle on the extracted integ1 misses 30 ns at every corner after
four placement attempts, so the drawn first integrator is not signed off; its OTA rows are met in
all eight corner and mode runs. Its tail is the reference pins recovering (1 nF behind 50 ohm, 50
ns): with ideal references the same extracted netlist settles in 25.2-28.1 ns (scratch runs, the
design notes). Both stand in signoff/pending.

The project's own rows (signoff/sdm.toml) from the same run are summarised below.

| rows | worst value (corner, mode) | limit |
|---|---|---|
| ota1_op, ota2_op | 6.7 mV (ss_hot, low) | <= 50 mV |
| ota1_ugf | 59.6 MHz (ss_hot) | >= 50 MHz |
| ota1_idd | 482 uA (tt) | <= 500 uA |
| wrong_decisions | 0 in every run | 0 |
| int1_sampler | 0.028 % (ff_cold) | <= 0.05 % |
| model_a2 | 0.500 at every corner | 0.485-0.515 |
| tail1/2_fast, tail1/2_low | 152.0 uA and 19.35 uA (ss_cold) | 143.1-175 uA, 17.99-21.99 uA |
| sw_ron1, sw_ron2 | 1.56 kOhm (ss_cold); 0.50 kOhm at ff, 1.62 V, 125 C | <= 2 kOhm |
| pg_nonoverlap | 1.71 ns (ff_cold) to 2.65 ns (ss_hot) | 1.5-3 ns |
| pg_early, pg_skew, pg_edge | 0.66 ns, 0.092 ns, 0.40 ns | >= 0.5, <= 0.3, <= 0.5 ns |
| pg_rst_clocks (also from a release in CLK high) | 16 fast, 8 low at every corner | 16, 8 |
| pg_pd_idd, pg_idd_fast | 0.013 uA, 83 uA (tt) | <= 0.1 uA, <= 100 uA |
| q_tdec, q_static | 1.87 ns (ss_cold), 1.0 nA (ss_hot) | <= 3 ns, <= 100 nA |
| ota1_gain_aim, ota1_pm_aim (stretch) | 65.3 dB (ss_hot, low), 63.0 deg | >= 66 dB, >= 60 deg |

The drawn integ1 passes DRC (KLayout and Magic, zero errors) and LVS (six cells match), and its
planted layout fault (tests/faults/sense_res_contact.patch) is caught by LVS. The other planted
faults are caught too: Miller capacitors at a tenth (ota1_pm), int2's Cs2a of three units
(model_a2) and a decimator integrator one bit short (decim_bench). Its picture is
doc/integ1_layout.png.

## 2. CPU time

The whole CI run of section 1 (a clean clone, empty HOME) took 28 min 28 s on 8 cores; a later
whole run on the commit that added these documents gave every figure of section 1 the same, in
25 min 53 s and 112.4 core-minutes on a quieter machine. The table below gives the CPU minutes of each bench in that run, summed over its corners,
modes, samples and fault reruns (ngspice's analysis time for a deck, the command's own CPU time for
a command bench, summed by meas/cpu_table.py).

| bench | runs | CPU minutes | slowest run (min) |
|---|---|---|---|
| modulator (sdm, with the model beside it in fast mode) | 8 | 56.9 | 20.4 (ff_cold, fast) |
| offset (sdm) | 10 | 24.7 | 2.6 |
| int1_settle (integ1, extracted) | 4 | 9.2 | 2.3 |
| model (sdm, with the fault's reruns) | 8 | 7.8 | 1.1 |
| wake (sdm) | 8 | 7.8 | 1.7 |
| phase_gen_tb (sdm) | 8 | 7.3 | 1.5 |
| int1_settle (sdm) | 4 | 6.4 | 1.7 |
| decim_flow (sdm) | 1 | 4.0 | 4.0 |
| pd (sdm) | 5 | 3.4 | 0.8 |
| ota1_ac (integ1, extracted) | 8 | 1.6 | 0.2 |
| quantizer_tb (sdm) | 4 | 1.5 | 0.4 |
| ota1_ac (sdm, with the fault's reruns) | 16 | 1.1 | 0.1 |
| ota2_ac (sdm) | 8 | 0.6 | 0.1 |
| decim_bench (sdm, with the fault's rerun) | 2 | 0.3 | 0.2 |
| switch_ron (sdm) | 5 | 0.1 | 0.1 |
| decim_reset (sdm) | 1 | 0.0 | 0.0 |
| all | 100 | 132.8 | |

That is within the 170 core-minutes budgeted with the model and decimator, and no bench run
reaches 25 minutes, so CI fits 120 minutes on a 2-core machine. The slowest run, the ff_cold
modulator, is the closest to its bound (20.4 of 25 minutes); about one minute of it is the model's
block benches. The time step follows ngspice's default control: the whole-loop benches force
time points at the quantizer's decision instead of tightening trtol (the design notes).

## 3. Set-up and use

Two commands do all set-up on a fresh machine with this project's tools (ngspice 45, Magic,
Netgen and KLayout, Verilator and Icarus Verilog, OpenROAD with Yosys and the stock flow in
FLOW_HOME, the sky130A kit under PDK_ROOT, and `signoff`):

    make tran MODE=fast CORNER=tt      # the main job: the whole modulator on transistors
    bash .ci/run                       # installs what it uses, then passes the tests: make check

`make check` is the test command: the measurement tests (pytest), `make layout`, then
`signoff run` on every configuration in signoff/. Other targets are listed in the table below.

| target | what it runs |
|---|---|
| make wake MODE=fast\|low CORNER=... | power-down release, tail currents |
| make settle CORNER=... | first-integrator settling and sampled charge |
| make ota MODE=... CORNER=... | OTA loops (ota1_ac, ota2_ac) |
| make pd CORNER=... | power-down current after the loop has run |
| make layout, make drc, make lvs | the drawn first integrator, its DRC and LVS |
| make pex CORNER=... | int1_settle on the extracted integ1 |
| make sndr MODE=... CORNER=... | the model at that corner: spectrum and SNDR against amplitude (PNG) |
| make sweep CORNER=... | the model's peak SNDR at each of the 14 test tones (table, PNG) |
| make decim | the decimator's bench (Verilator, the model's bitstream) and reset test (Icarus) |
| make flow | the decimator through the stock flow, slack at slow and fast, violations |
| make crossings | each block's shortest bench at the crossings (outside CI) |
| make dcsweep CORNER=... | the whole modulator at seven DC levels (outside CI) |
| make test | the measurement tests |

MODE is fast or low; CORNER is one of the specification's corners (tt, ss_hot, ss_cold,
ff_cold). A wrong name stops with a message that lists the valid ones. `make sndr` exits
non-zero while the SNDR rows are unmet, after drawing its plots.

## 4. signoff

The project needs `signoff`, the sign-off command installed on this machine (`signoff help`).
`signoff run signoff/sdm.toml` runs every bench at every corner and mode the specification names,
holds each figure to the locked limits (signoff/sdm.limits.toml, a copy of the specification's
file that signoff compares with the lock itself), plants the faults of tests/faults/, and ends
with one line. `signoff run signoff/integ1.toml` does the same for the drawn first integrator,
with DRC, LVS and extraction. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything
that failed stands in signoff/pending, the list of what is not met or not built yet, each row
with its reason. Both configurations end SIGNOFF OPEN today (the last CI run).

## 5. Layout of the project

    cells/     one block a file, hand-written SPICE (leaf blocks, and the parents integ1, integ2, sdm)
    benches/   plain ngspice decks run by signoff; crossings.toml for the runs outside CI
    layout/    integ1.tcl (Magic script over the kit's generators), plot.py (the layout picture)
    benches/   also model_bench.py and modulator_bench.py, the command benches of the model
    model/     sdm_model.sv (real-number behavioural model), ideal.params
    rtl/       decim_sinc3.sv (sinc3 decimator by 88)
    tb/        model_tb.sv, decim_tb.sv (Verilator), decim_reset_tb.sv (Icarus)
    flow/      the decimator through the stock OpenROAD flow (config.mk, constraint.sdc, run.sh)
    meas/      the Python measurements behind the benches (numpy), SNDR and plots
    signoff/   sdm.toml, integ1.toml, sdm.limits.toml (locked), pending
    tests/     pytest tests of meas/; cases/ (self-written inputs), faults/ (planted bugs)
    doc/       datasheet, design notes (failures, causes, fixes), the design-review table,
               the curves and their generator plots.py, the layout picture
