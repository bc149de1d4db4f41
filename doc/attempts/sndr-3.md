# SNDR attempt 3: OTA1 flicker power cut to a quarter

OTA1's input pair given four times the gate area, so that its flicker power falls to a quarter,
with kT/C and OTA1's white noise unchanged; this removes three quarters of the largest noise
term. This is a model study: the circuits were not redrawn. The run is `python3
meas/sndr_attempts.py` (attempt 3) on the parameter files of the four model bench runs of
attempt 1 (2026-12-24, drawn leaves extracted), each with its noise at int1 set to
sqrt(noise^2 - 3/4 flicker^2); the tone, grid and seed are those of attempt 1.

The table below gives the peak SNDR in both modes at every corner (model view).

| corner | noise at int1, fast / low | peak SNDR fast | peak SNDR low |
| --- | --- | --- | --- |
| tt      | 208 / 205 uV | 76.38 dB at -6.0 dBFS | 77.32 dB at -4.5 dBFS |
| ss_hot  | 223 / 213 uV | 76.41 dB at -3.5 dBFS | 76.69 dB at -3.0 dBFS |
| ss_cold | 186 / 183 uV | 76.76 dB at -6.0 dBFS | 76.77 dB at -4.0 dBFS |
| ff_cold | 198 / 198 uV | 76.59 dB at -3.0 dBFS | 76.29 dB at -5.5 dBFS |

Why it falls short: the noise at int1 falls by about a quarter, yet the peak moves by less than
the scatter of the seeded noise (up to 0.8 dB between seeds on the earlier fine-grid run at tt),
and no corner reaches 78 dB. Writing the noise with 6 instead of 10 significant digits moved
two of these figures by up to 0.3 dB, since the seeded noise follows it. The ceiling is the loop's: the specified one-bit loop at OSR 88
peaks at 77.85 dB with ideal parts at this tone (0.1 dB grid), so no noise cut closes the row.
The way past it is a loop with more quantizer levels on the same NTF.
