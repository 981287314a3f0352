# Crossings (design review R18)

Each bench of `signoff/vga.toml` run once at each crossing that the specification's
ranges allow, outside CI, on the schematic. Made by `make crossings`:

```
signoff sim benches/crossings.toml BENCHES --corner CORNER --samples 0 --out build/crossings/CORNER
```

on commit `27708b8`. The corners are defined in `benches/crossings.toml`:
x_ss_hot_lv (ss, 1.71 V, 85 C), x_ff_cold_hv (ff, 1.89 V, 0 C), x_ff_hot_lv (ff, 1.71 V, 85 C),
passives typical; x_ss_cold_rlo (ss, 1.71 V, 0 C, res/cap low) and x_ff_hot_rhi
(ff, 1.89 V, 85 C, res/cap high). Each cell is signoff's value and its status
against the locked limit; the mismatch row is left out (--samples 0). Rows that the
specification states at typical only (idd, tgc_tt) are judged here as well,
for information.

| row | limit | unit | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|---|---|
| Gain at the low control end (VCTRL = 0.3 V), 1 MHz, differential output current over input current; target 0 dB | at least -1.5, at most 1.5 | dB | -0.57732 | -0.69134 | -0.76058 | -0.77449 | -0.94356 |
| Gain at the high control end (VCTRL = 1.3 V), 1 MHz; target 20 dB | at least 18.5, at most 21.5 | dB | 19.33 | 19.255 | 19.068 | 19.054 | 19.016 |
| -3 dB bandwidth at 20 dB gain | at least 10 | MHz | 23.742 | 36.903 | 24.805 | 29.653 | 27.472 |
| Input-referred noise current at 5 MHz and 20 dB gain, from .noise | at most 5 | pA/rtHz | 3.6817 | 3.4833 | 3.7514 | 3.4778 | 3.8269 |
| HD2 at 5 MHz, 1 uA peak differential output, 0 dB gain | at most -38 | dBc | -41.829 | -50.829 | -42.637 | -64.412 | -45.285 |
| Input resistance, largest \|Zin\| from 10 kHz to 10 MHz over low, middle and high gain | at most 1000 | Ohm | 883.16 | 647.18 | 1046 **missed on the schematic** | 665.87 | 824.73 |
| Phase margin, smallest over the active-bias loops (the IN servo through vga_biasamp_n, the current-balance trim through vga_biasamp_p) at low, middle and high gain | at least 45 | deg | 87.33 | 65.156 | 65.802 | 86.971 | 56.501 |
| Gain and output DC within 5% after a full-range control step, up and down | at most 60 | ns | 6.423 | 6.211 | 6.335 | 6.007 | 6.86 |
| Supply current at 20 dB gain, from a transient | at most 350 | uA | 213.3 | 274.11 | 249.55 | 230.36 | 252.75 |
| Time-gain compensation on transistors: worst gain error of a 0 dB burst and a 20 dB-faded burst across a control ramp | at most 1.5 | dB | 0.45426 | 0.54279 | 0.62415 | 1.2433 | 0.70703 |
| The same time-gain compensation run at every corner | at most 1.5 | dB | 0.45426 | 0.54279 | 0.62415 | 1.2433 | 0.70703 |
| Phase margin, smallest over every other feedback loop: the bias buffer and each sensor's own FVF loop, at low, middle and high gain | at least 45 | deg | 58.065 | 47.598 | 59.622 | 58.778 | 53.478 |
| From a 1 us supply ramp, time until the input node, the reference current IQ and the gain are within 5% of their working values | at most 30 | us | 44.397 **missed on the schematic** | 15.739 | 35.236 **missed on the schematic** | 74.486 **missed on the schematic** | 32.989 **missed on the schematic** |
| HD2 stretch target | at most -46 | dBc | -41.829 **missed on the schematic (stretch)** | -50.829 | -42.637 **missed on the schematic (stretch)** | -64.412 | -45.285 **missed on the schematic (stretch)** |
| Noise stretch target | at most 3 | pA/rtHz | 3.6817 **missed on the schematic (stretch)** | 3.4833 **missed on the schematic (stretch)** | 3.7514 **missed on the schematic (stretch)** | 3.4778 **missed on the schematic (stretch)** | 3.8269 **missed on the schematic (stretch)** |
| Continuous control: largest slope of the gain over VCTRL 0.3-1.3 V, 25 mV steps | at most 100 | dB/V | 56.894 | 67.387 | 55.456 | 72.765 | 54.605 |
| Monotonic control: smallest gain step over VCTRL 0.3-1.3 V in 25 mV steps (0.01 dB of numerical tolerance) | at least -0.01 | dB | 8.6107e-08 | -9.5307e-10 | 1.0725e-05 | 3.1185e-10 | 1.674e-06 |

Figures with no row (supply and loops benches):

| figure | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|
| sat_margin_min_mv | -22.046 | 153.1 | 18.817 | -131.64 | -18.005 |
| gn_headroom_mv | 216.47 | 367.03 | 391.65 | 97.867 | 486.53 |
| vin_off_mv | 7.3063 | 5.8827 | 3.2383 | 12.071 | 1.9778 |
| pm_bias_deg | 87.33 | 65.156 | 65.802 | 86.971 | 56.501 |
| pm_local_deg | 58.065 | 47.598 | 59.622 | 58.778 | 53.478 |
