# Crossings (design review R18)

Each bench of `signoff/vga.toml` run once at each crossing that the specification's
ranges allow, outside CI, on the schematic. Made by `make crossings`:

```
signoff sim benches/crossings.toml BENCHES --corner CORNER --samples 0 --out build/crossings/CORNER
```

on commit `0a29fba`. The corners are defined in `benches/crossings.toml`:
x_ss_hot_lv (ss, 1.71 V, 85 C), x_ff_cold_hv (ff, 1.89 V, 0 C), x_ff_hot_lv (ff, 1.71 V, 85 C),
passives typical; x_ss_cold_rlo (ss, 1.71 V, 0 C, res/cap low) and x_ff_hot_rhi
(ff, 1.89 V, 85 C, res/cap high). Each cell is signoff's value and its status
against the locked limit; the mismatch row is left out (--samples 0). Rows that the
specification states at typical only (idd, tgc_tt) are judged here as well,
for information.

| row | limit | unit | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|---|---|
| Gain at the low control end (VCTRL = 0.3 V), 1 MHz, differential output current over input current; target 0 dB | at least -1.5, at most 1.5 | dB | -0.10429 | -0.082461 | -0.29138 | -0.10466 | -0.33164 |
| Gain at the high control end (VCTRL = 1.3 V), 1 MHz; target 20 dB | at least 18.5, at most 21.5 | dB | 19.664 | 19.886 | 19.476 | 19.59 | 19.638 |
| -3 dB bandwidth at 20 dB gain | at least 10 | MHz | 27.577 | 39.41 | 29.821 | 33.878 | 33.578 |
| Input-referred noise current at 5 MHz and 20 dB gain, from .noise | at most 5 | pA/rtHz | 3.675 | 3.4563 | 3.7718 | 3.3441 | 3.9109 |
| HD2 at 5 MHz, 1 uA peak differential output, 0 dB gain | at most -38 | dBc | -45.18 | -50.586 | -45.657 | -52.378 | -48.707 |
| Input resistance, largest \|Zin\| from 10 kHz to 10 MHz over low, middle and high gain | at most 1000 | Ohm | 883.11 | 510.71 | 835.44 | 665.19 | 668.88 |
| Phase margin, smallest over the active-bias loops (the IN servo through vga_biasamp_n, the current-balance trim through vga_biasamp_p) at low, middle and high gain | at least 45 | deg | 91.462 | 90.291 | 90.752 | 92.306 | 90.04 |
| Gain and output DC within 5% after a full-range control step, up and down | at most 60 | ns | 7.119 | 6.059 | 6.442 | 6.45 | 6.926 |
| Supply current at 20 dB gain, from a transient | at most 350 | uA | 312.53 | 303.28 | 309.7 | 298.57 | 314.61 |
| Time-gain compensation on transistors: worst gain error of a 0 dB burst and a 20 dB-faded burst across a control ramp | at most 1.5 | dB | 0.30063 | 0.14791 | 0.42 | 0.5848 | 0.26462 |
| The same time-gain compensation run at every corner | at most 1.5 | dB | 0.30063 | 0.14791 | 0.42 | 0.5848 | 0.26462 |
| Phase margin, smallest over every other feedback loop: the bias buffer and each sensor's own FVF loop, at low, middle and high gain | at least 45 | deg | 55.162 | 49.099 | 55.305 | 54.152 | 51.663 |
| From a 1 us supply ramp, time until the input node, the reference current IQ and the gain are within 5% of their working values | at most 30 | us | 17.26 | 17.8 | 16.35 | 16.495 | 15.809 |
| HD2 stretch target | at most -46 | dBc | -45.18 **missed on the schematic (stretch)** | -50.586 | -45.657 **missed on the schematic (stretch)** | -52.378 | -48.707 |
| Noise stretch target | at most 3 | pA/rtHz | 3.675 **missed on the schematic (stretch)** | 3.4563 **missed on the schematic (stretch)** | 3.7718 **missed on the schematic (stretch)** | 3.3441 **missed on the schematic (stretch)** | 3.9109 **missed on the schematic (stretch)** |
| Continuous control: largest slope of the gain over VCTRL 0.3-1.3 V, 25 mV steps | at most 100 | dB/V | 54.947 | 64.278 | 55.342 | 74.286 | 54.758 |
| Monotonic control: smallest gain step over VCTRL 0.3-1.3 V in 25 mV steps (0.01 dB of numerical tolerance) | at least -0.01 | dB | 1.6252e-07 | -9.2477e-10 | 1.065e-05 | -1.3614e-09 | 1.295e-06 |
| Differential output DC, I(OUTP) - I(OUTN), at 20 dB with no input, from the supply bench's transient | at least -2, at most 2 | uA | -0.22121 | 0.54022 | -0.51442 | -0.77586 | -0.77144 |
| Input resistance at ff, 1.71 V, 85 C | at most 1000 | Ohm | 883.11 | 622.13 | 835.44 | 665.19 | 834.62 |
| Input resistance at ss, 1.71 V, 85 C | at most 1000 | Ohm | 883.11 | 669.62 | 835.44 | 883.86 | 668.88 |
| Phase margin of the FVF loops and bias buffer at ff, 1.89 V, 0 C | at least 45 | deg | 49.24 | 49.099 | 49.099 | 49.415 | 48.932 |
| Start-up at ss, 1.71 V, 85 C | at most 30 | us | 17.26 | 11.121 | 16.35 | 15.389 | 15.809 |
| Start-up at ff, 1.71 V, 85 C | at most 30 | us | 17.26 | 16.358 | 16.35 | 16.495 | 18.15 |

Figures with no row (supply and loops benches):

| figure | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|
| sat_margin_min_mv | 15.911 | 54.247 | 30.053 | 37.071 | 49.177 |
| sat_xbias_mv | 260.63 | 352.67 | 230.95 | 239.2 | 232.03 |
| sat_xsrv_mv | 152.06 | 261.15 | 293.22 | 48.214 | 366.68 |
| sat_xtrm_mv | 15.911 | 148.64 | 37.626 | 37.071 | 129.03 |
| sat_xhn_mv | 31.64 | 54.247 | 30.537 | 54.653 | 58.848 |
| sat_xhp_mv | 90.308 | 242.47 | 30.053 | 62.047 | 49.177 |
| sat_xgc_mv | 49.928 | 153.1 | 87.029 | 55.037 | 147.01 |
| gn_headroom_mv | 188.2 | 349.22 | 366.7 | 78.868 | 461.82 |
| vin_off_mv | 8.1766 | 6.4886 | 3.9973 | 13.004 | 2.7436 |
| pm_bias_deg | 91.462 | 90.291 | 90.752 | 92.306 | 90.04 |
| pm_local_deg | 55.162 | 49.099 | 55.305 | 54.152 | 51.663 |
