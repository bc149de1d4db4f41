# SNDR attempt 2: Cs1 = 2 pF with OTA1 scaled 2x

Cs1 doubled to 2 pF (Ci1 with it, so a1 = b1 stay 1/4) and OTA1 scaled 2x in width and current,
so that its settling is unchanged: the kT/C power of Cs1 and both OTA1 noise powers, white and
flicker, halve, and the noise at int1 falls by a factor of sqrt(2). This is a model study: the
circuits were not redrawn. The run is `python3 meas/sndr_attempts.py` (attempt 2) on the
parameter files of the four model bench runs of attempt 1 (2026-12-24, drawn leaves extracted),
each with its noise at int1 rescaled so; the tone, grid and seed are those of attempt 1.

The table below gives the peak SNDR in both modes at every corner (model view).

| corner | noise at int1, fast / low | peak SNDR fast | peak SNDR low |
| --- | --- | --- | --- |
| tt      | 198 / 193 uV | 77.31 dB at -4.5 dBFS | 76.47 dB at -4.0 dBFS |
| ss_hot  | 206 / 196 uV | 76.58 dB at -3.5 dBFS | 76.75 dB at -4.5 dBFS |
| ss_cold | 178 / 180 uV | 76.73 dB at -4.5 dBFS | 77.30 dB at -3.5 dBFS |
| ff_cold | 190 / 189 uV | 76.90 dB at -4.5 dBFS | 76.78 dB at -3.0 dBFS |

Why it falls short: halving every noise power at int1 gains 0.3 to 1.4 dB, and no corner
reaches 78 dB, because the noiseless loop itself peaks at 77.46 dB with the tt parameters. It
would also double OTA1's current (about 0.5 mW in fast mode) and the reference charge per cycle.
