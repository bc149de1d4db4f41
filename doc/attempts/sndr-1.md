# SNDR attempt 1: the one-bit loop as built

The loop was run as built: the model with the parameters that the model bench derives at each
corner from the block benches, with the drawn leaves extracted (`signoff sim signoff/sdm.toml
model --corner CORNER`, 2026-12-24), and `python3 meas/sndr_attempts.py` on those four runs (both steps are `make attempts`).
The tone is bin 73 of 2^16 (15.68 kHz fast, 1.96 kHz low), the amplitude grid -6 to -2 dBFS in
0.5 dB steps, noise seed 1. Nothing was changed; the noise at int1 is the estimate from .noise
with flicker and from kT/C.

The table below gives the peak SNDR in both modes at every corner (model view).

| corner | noise at int1, fast / low | peak SNDR fast | peak SNDR low |
| --- | --- | --- | --- |
| tt      | 280 / 273 uV | 75.91 dB at -3.5 dBFS | 75.74 dB at -3.5 dBFS |
| ss_hot  | 291 / 277 uV | 76.15 dB at -5.0 dBFS | 76.18 dB at -4.5 dBFS |
| ss_cold | 251 / 254 uV | 75.96 dB at -5.5 dBFS | 76.13 dB at -5.0 dBFS |
| ff_cold | 269 / 268 uV | 76.61 dB at -3.5 dBFS | 75.97 dB at -5.0 dBFS |

Why it falls short: at tt the noise at int1 is kT/C of Cs1 126 uV, OTA1 white 127 uV and OTA1
flicker 215 uV (its in-band power as white noise). With no noise at all the same tone and tt
parameters reach 77.46 dB, and the ideal difference equations of the specified loop peak at
77.85 dB on a 0.1 dB grid, so the one-bit (1 - z^-1)^2 loop at OSR 88 sits within 0.2 dB of
78 dB before any noise, and the estimated noise costs about 2 dB. The model bench of a later
whole CI run read 75.91-76.28 dB fast and 75.74-76.36 dB low over the same corners; the runs
differ by up to 0.3 dB at ff_cold, and neither reaches 78 dB.
