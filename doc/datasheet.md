# sdm: second-order delta-sigma modulator, SKY130 1.8 V

## 1. Description

sdm is a second-order, single-bit, fully differential switched-capacitor delta-sigma modulator on
SKY130 1.8 V devices, for the telemetry path of a power-management chip, with a three-level mode
beyond the specification (pin TRI, section 8). It converts rail voltages and sense-resistor
currents in bursts and is powered down between them. Two modes are selected by
pin: fast (14.08 MHz clock, 80 kHz band, OSR 88) and low power (1.76 MHz, 10 kHz, every bias current
cut to one eighth). Every bias line is cut into eight segments, so a mode change scales current and
gate capacitance together, and a reset hold after power-down release starts both common-mode loops
at their steady state.

The loop is CIFB with NTF = (1 - z^-1)^2: two delaying integrators with bottom-plate sampling on
MIM capacitors (a1 = b1 = 1/4, a2 = 1/2, b2 = 1/4), two-stage Miller OTAs with switched-capacitor
common-mode loops, a StrongARM quantizer with an SR latch and one-bit reference switches. A sinc3
decimator by 88 (rtl/decim_sinc3.sv) turns the bitstream into 21-bit words.

```
            CLK, PD, LP ─► phase_gen ─► P1 P1D P2 P2D, RST
 VINP/VINN ─► integ1 ─► integ2 ─► quantizer ─► BIT/BITB, ZERO ─► decim_sinc3 ─► DOUT[20:0], STB, VALID
 VREFP/VREFN ─► refsw (in each integrator, level chosen by BIT, or the plates shorted by ZERO)
 TRI ─► quantizer (two threshold latches at about +-vref/16)
 IBIAS, LP, PD ─► bias ─► VBP/VBPX (1 + 7 segments of every PMOS source)
```

## 2. Pins

The analog macro `sdm` (cells/sdm.spice) has the pins below.

| pin | direction | function |
|---|---|---|
| VDDA, VSSA | supply | analog supply and ground (1.62-1.98 V) |
| VDDD, VSSD | supply | phase generator, quantizer latch and reference-switch drivers |
| VDDT1, VDDT2 | supply | OTA tail supplies of integ1 and integ2; tie to VDDA |
| VINP, VINN | input | differential input, common mode 0.9 V, +-0.8 V differential full scale |
| VREFP, VREFN | input | references, 1.3 V and 0.5 V, decoupled at the pin |
| VCMI, VCMO | input | virtual-ground and output common-mode levels, 0.6 V and 0.9 V |
| IBIAS | input | 10 uA bias current into the pin |
| CLK | input | 14.08 MHz (LP = 0) or 1.76 MHz (LP = 1) |
| LP | input | low-power mode; change only while PD = 1 |
| PD | input | power-down, active high |
| TRI | input | three-level mode (section 8); change only while PD = 1; tie low for the specified loop |
| BIT, BITB | output | bitstream, valid from the rising CLK edge after each decision |
| ZERO | output | level 0 of the three-level mode, valid with BIT; 0 while TRI = 0 |

The decimator `decim_sinc3` has the ports below.

| port | direction | function |
|---|---|---|
| CLK | input | the modulator's clock |
| PD | input | synchronous reset, active high |
| BIT | input | the modulator's BIT (1 counts +1, 0 counts -1) |
| ZERO | input | the modulator's ZERO (1 counts 0, whatever BIT is); tie low with TRI = 0 |
| DOUT[20:0] | output | two's complement; a constant +1 input reads +88^3 = 681472 |
| STB | output | high for one clock with each new DOUT, every 88 clocks |
| VALID | output | asserted with the third output after PD falls, then held |

## 3. Operating conditions

The design is simulated at the corners below (kit models, junction areas on every device).

| corner | process | supply | temperature | passives |
|---|---|---|---|---|
| tt | typical | 1.8 V | 27 C | typical |
| ss_hot | slow | 1.62 V | 125 C | high R and C |
| ss_cold | slow | 1.62 V | -40 C | high R and C |
| ff_cold | fast | 1.98 V | -40 C | low R and C |

The benches drive every input through a real source impedance: each reference as section 4
requires (5 ohm with 1 nF at the pin), inputs through 100 ohm, the clock through 50 ohm with 1 ns
edges, IBIAS from a PMOS mirror.

## 4. Reference input

VREFP and VREFN charge the bottom plates of the sampling capacitor Cs1 and of integ2's DAC
capacitors at the start of every p2 phase. Each pin therefore takes a charge packet every clock
and must recover within the integrating phase of about 33 ns in fast mode. Each pin must be driven
from a source of at most 5 ohm with 1 nF to VSSA at the pin, so that |Z| <= 5 ohm from DC to
30 MHz. The pin then recovers with a time constant of 5 ns. The benches model exactly this source
(5 ohm, 1 nF at each pin).

The table below gives the mean current drawn from each reference, positive out of the source.
It was measured in the whole CI run of 2026-12-25 on a clean clone, whose circuits are those of
section 5, with DC inputs at +-FS/2, over the same clock cycles as the power figure (modulator
bench, extracted leaves), at tt and as the largest over the four corners. The mean current of
VREFN is negative, so its source must sink current. The mean current scales with the clock rate,
and its drop across 5 ohm is under 45 uV.

| mode | VREFP, tt | VREFN, tt | largest magnitude (corner) | unit | view |
|---|---|---|---|---|---|
| fast (LP = 0) | 7.98 | -7.76 | 8.71, -8.68 (ss_cold, ss_hot) | uA | extracted leaves |
| low power (LP = 1) | 0.97 | -0.95 | 1.09, -1.09 (ss_cold, ss_hot) | uA | extracted leaves |

The figures are at +-FS/2, and the current is larger near zero input, where Cs1's bottom plates
move furthest between the input and the reference.

A weaker source lengthens the first integrator's settling. The table below gives int1_settle on
the extracted integ1 at ss_hot, its worst corner with the required source, against the source
resistance with 1 nF at each pin (`make refsweep` on the drawn integ1 of this release, the
compact floorplan). The specification's limit is 30 ns. The first placement of the drawn block,
which loaded the outputs and virtual grounds with more wiring, read 28.1, 27.7, 32.6 and 49.0 ns
on the same sweep.

| source resistance | settling to 0.1 % | view |
|---|---|---|
| 5 ohm | 25.5 ns | extracted |
| 10 ohm | 25.0 ns | extracted |
| 20 ohm | 24.5 ns | extracted |
| 50 ohm | 39.3 ns | extracted |

Up to 20 ohm the settling holds the limit at this corner (the worst step reads slightly faster
than at 5 ohm; the cause of that was not examined), and 50 ohm misses it. The requirement stays
at 5 ohm, the source that every corner of the sign-off run was judged with.

## 5. Electrical characteristics

The figures below come from one whole CI run on a clean clone (2026-12-24), made with the
reference input of section 4. Each names its view. "Extracted" is the drawn first integrator as
one flat extraction with its wiring (`signoff run signoff/integ1.toml`). "Extracted leaves" is
the whole modulator with the five leaves drawn in integ1 run from their own extraction, each
leaf alone, and the other leaves from their schematics with estimated wire loads (`signoff run
signoff/sdm.toml`). "Model" is the real-number model with the parameters that the block benches
derive at that corner in the same run. Minimum and maximum are over the four corners and the
modes that the row names; limits are the specification's.

| parameter | limit | min | typ (tt) | max | unit | view |
|---|---|---|---|---|---|---|
| OTA1 DC gain | >= 60 | 65.3 | 69.7 | 71.0 | dB | extracted |
| OTA1 phase margin | >= 55 | 60.8 | 65.4 | 82.1 | deg | extracted |
| OTA1 common-mode margin | >= 45 | 55.8 | 80.6 | 88.1 | deg | extracted |
| int1 settling to 0.1 % | <= 30 | 17.4 | 21.4 | 25.6 | ns | extracted |
| int1 sampled-charge residual | | 0.0034 | 0.0035 | 0.0088 | % | extracted |
| wake, fast mode, at zero input | <= 1 | | 0.41 | 0.48 | us | extracted leaves |
| wake, low-power mode, at zero input | <= 4 | 0.84 | 1.40 | 1.40 | us | extracted leaves |
| DC error at +-FS/2, fast | <= 1 | | 0.013 | 0.022 | % FS | extracted leaves |
| power, fast mode | <= 4.6 | | 1.96 | | mW | extracted leaves |
| power, low-power mode | <= 0.6 | | 0.281 | | mW | extracted leaves |
| analog power-down current | <= 1 | | 0.132 | | uA | extracted leaves |
| peak SNDR, fast mode | >= 78 | 75.9 | 75.9 | 76.6 | dB | model, unmet |
| peak SNDR, low-power mode | >= 78 | 75.7 | 75.7 | 76.4 | dB | model, unmet |
| model against transistors, DC at +-FS/2 | <= 0.5 | 0.009 | 0.009 | 0.035 | % FS | model and extracted leaves |
| offset under mismatch, 3 sigma (10 samples) | | -11.0 | | +11.6 | mV | extracted leaves |

The model's noise at each integrator is an estimate from .noise with flicker and from kT/C, so
the SNDR figures carry that estimate. The SNDR rows are unmet after three attempts, each with
its figures in both modes at every corner in its own record (doc/attempts/), and the rows stand
in the pending list of the sign-off as unmet and recorded as out of reach. The offset figure is
reported before any trim and binds nothing. The integrator figures are those of the extracted
integ1 in the same run; its sign-off configuration reads them.

## 6. Modes, power-down and wake

LP selects the mode and TRI the quantizer (section 8); both may change only while PD = 1. While PD = 1 every bias segment is off, the
OTA outputs and the common-mode nodes are parked, the phase generator holds its phases low and the
analog blocks draw 0.132 uA at tt (extracted leaves, pd bench; 23.7 uA at ff and 125 C, leakage). After PD
falls, the phase generator holds RST for 16 clocks in fast mode and 8 in low-power mode, during
which the integrators are held at their common mode. Every OTA tail is within 2 % of its final
current 0.48 us after release in fast mode and 1.40 us in low-power mode at the worst corner,
at zero input (extracted leaves, wake bench). The figures depend on the input, and a DC input can
lengthen them. The first 50 bits after release are settling and should be discarded.

## 7. Decimator

The decimator is a Hogenauer sinc3 with R = 88 and 21-bit registers. It outputs at fs/88
(160 kS/s fast, 20 kS/s low power) with a droop of 11.8 dB at 80 kHz, so it serves DC and slow
telemetry; the modulator's SNDR is specified on the bitstream. STB marks every new DOUT, and VALID
rises with the third output after PD falls, the first whose window holds only bits taken after the
release. The figures below come from the decimator's own benches (make decim, make flow).

| figure | value |
|---|---|
| outputs against a direct convolution of the model's levels (one bit and three levels) | 575 (284 of three levels), 0 failures |
| unknown bits on DOUT, STB and VALID after reset (Icarus) | 0 |
| setup slack, slow / fast (sky130hd, 70 ns clock, 5 % derate) | 50.0 / 54.1 ns |
| hold slack, slow / fast | 0.49 / 0.11 ns |
| routing and antenna violations | 0 |

## 8. Three-level mode

TRI = 1 selects a three-level quantizer on the same loop and NTF. Every figure of the
specification is stated with TRI = 0, and the specification's SNDR rows stay judged on the
one-bit loop. The quantizer keeps its one-bit latch, whose decision is BIT in both modes, and
adds two threshold latches that are clocked only while TRI = 1. ZERO is 1 when int2's output lies
between the thresholds, and the level is y = ZERO ? 0 : (BIT ? +1 : -1). In the zero state no
reference switch of a DAC closes and a transmission gate shorts its capacitor's two bottom
plates, so the references give no charge and the level needs no element matching. Three latches
were chosen over two whose thresholds switch with TRI so that the one-bit latch, and with it
every row of the specification, carries no added switch, load or delay.

Each threshold comes from a capacitor ratio to vref = VREFP - VREFN: the reference inputs of a
four-input latch are reset to VCMO during p2 and stepped by vref times 1/29 at P2D's fall, so the
threshold follows vref. It is aimed 10 % above vref/16 = 50 mV, where the loop loses least. The
table below gives the quantizer's figures from its benches (quantizer_tri_tb and quantizer_tb,
schematic) in the CI run of section 5; the offset is over ten mismatch samples at tt.

| parameter | limit | min | typ (tt) | max | unit |
|---|---|---|---|---|---|
| threshold, positive and negative | 50-60 | 52.6 | 55.0 | 56.9 | mV |
| threshold offset, 3 sigma (positive / negative) | <= 5 | | 4.93 / 4.35 | | mV |
| decision time, threshold latches | <= 3 | 1.22 | 1.63 | 2.43 | ns |
| zero at x2 = 0; sign at +-2T | 1 | 1 | 1 | 1 | |
| static current, TRI = 1 / TRI = 0 | <= 100 | 3.6 / 0.43 | 7.6 / 3.7 | 78.2 / 61.3 | nA |
| zero-state short, worst over 0.4-1.4 V (ss_cold, extracted refsw) | | | | 0.72 | kOhm |

In the whole modulator the zero state switches at about 72 mV of int2's output at tt
(66-88 mV over the corners), not at the bench's figure; the cause is not yet measured, and the
model with 72.4 mV reads 80.9 dB fast and 80.6 dB low at tt. The quantizer's inputs load int2's
output with 0.10 pF per side while the latches are reset
and 0.50 pF while they evaluate (tt); the OTA2 bench carries 0.6 pF (phase margin 73.6 deg
at ff_cold, fast). The table
below gives the loop's figures in TRI = 1 from the same run: the model at every corner with the
thresholds measured at that corner, and the whole modulator on transistors (extracted leaves).

| parameter | limit | min | typ (tt) | max | unit | view |
|---|---|---|---|---|---|---|
| peak SNDR, fast mode | >= 78 (81 stretch) | 80.6 | 81.1 | 81.8 | dB | model |
| peak SNDR, low-power mode | >= 78 (81 stretch) | 81.2 | 81.2 | 81.7 | dB | model |
| DC error at +-FS/2, fast | <= 1 | 0.061 | 0.061 | 0.061 | % FS | extracted leaves |
| model against transistors, DC at +-FS/2 | <= 0.5 | 0.061 | 0.061 | 0.061 | % FS | model and extracted leaves |
| int1 settling to 0.1 %, zero-state cycles | <= 30 | 16.2 | 20.5 | 24.4 | ns | extracted leaves |
| power, fast / low-power mode | <= 4.6 / 0.6 | | 2.00 / 0.287 | | mW | extracted leaves |

The SNDR figures are the peak over the bench's grid of -6 to -2 dBFS, and in fast mode at tt the
peak falls at -2 dBFS, the grid's top, so they bound the peak from below. The noise at int1 is
the estimate of section 5 (280 uV a clock at tt); without it the three-level loop reads about
86 dB, and without OTA1's flicker about 83 dB (design notes). The transistor runs read the same
triangular estimate over 80 cycles a half: on the ideal three-level loop it reads 0.0000 % FS,
and its step is one level in its first or last weight (0.061 % FS), which every corner shows. The
decimator takes ZERO beside BIT and counts y; a constant level reads 0 or +-88^3 in either mode.
With the worst of the ten threshold samples (51.8 mV positive, 52.6 mV negative) the model at tt
reads 81.2 dB fast and 81.1 dB low.

## 9. Typical performance curves

The curves below are drawn by doc/plots.py from the runs named in each title.

![Output spectrum, fast mode (model, tt)](sndr_fast_spectrum.png)
![SNDR against input amplitude, fast mode (model, tt)](sndr_fast_amplitude.png)
![Output spectrum, low-power mode (model, tt)](sndr_low_spectrum.png)
![SNDR against input amplitude, low-power mode (model, tt)](sndr_low_amplitude.png)
![Output spectrum, fast mode, TRI = 1 (model, tt)](sndr_fast_tri_spectrum.png)
![SNDR against input amplitude, fast mode, TRI = 1 (model, tt)](sndr_fast_tri_amplitude.png)
![Peak SNDR over the test tones, fast mode (model, tt)](tone_sweep.png)
![int1 settling in a stretched p2 (extracted integ1, tt)](int1_settle.png)
![Wake from power-down, fast mode, at zero input (extracted leaves, tt)](wake.png)
![The drawn first integrator](integ1_layout.png)
