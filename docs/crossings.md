# Crossings (design review R18)

Each bench of `signoff/vga.toml` run once at each crossing that the specification's
ranges allow, outside CI, on the schematic. Made by `make crossings`:

```
signoff sim benches/crossings.toml BENCHES --corner CORNER --samples 0 --out build/crossings/CORNER
```

on commit `33617d2`. The corners are defined in `benches/crossings.toml`:
x_ss_hot_lv (ss, 1.71 V, 85 C), x_ff_cold_hv (ff, 1.89 V, 0 C), x_ff_hot_lv (ff, 1.71 V, 85 C),
passives typical; x_ss_cold_rlo (ss, 1.71 V, 0 C, res/cap low) and x_ff_hot_rhi
(ff, 1.89 V, 85 C, res/cap high). Each cell is signoff's value and its status
against the locked limit; the mismatch row is left out (--samples 0). Rows that the
specification states at typical only (idd, tgc_tt) are judged here as well,
for information.

| row | limit | unit | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|---|---|
| Gain at the low control end (VCTRL = 0.3 V), 1 MHz, differential output current over input current; target 0 dB | at least -1.5, at most 1.5 | dB | -0.10001 | -0.082204 | -0.41047 | -0.091141 | -0.52806 |
| Gain at the high control end (VCTRL = 1.3 V), 1 MHz; target 20 dB | at least 18.5, at most 21.5 | dB | 19.75 | 19.889 | 19.436 | 19.704 | 19.441 |
| -3 dB bandwidth at 20 dB gain | at least 10 | MHz | 28.347 | 38.34 | 29.587 | 34.036 | 32.176 |
| Input-referred noise current at 5 MHz and 20 dB gain, from .noise | at most 5 | pA/rtHz | 3.6382 | 3.3885 | 3.7461 | 3.3409 | 3.9093 |
| HD2 at 5 MHz, 1 uA peak differential output, 0 dB gain | at most -38 | dBc | -44.87 | -50.138 | -44.385 | -57.119 | -47.199 |
| Input resistance, largest \|Zin\| from 10 kHz to 10 MHz over low, middle and high gain | at most 1000 | Ohm | 848.76 | 507.6 | 820.65 | 665.99 | 679.94 |
| Phase margin, smallest over the active-bias loops (the IN servo through vga_biasamp_n, the current-balance trim through vga_biasamp_p) at low, middle and high gain | at least 45 | deg | 91.172 | 90.253 | 90.394 | 92.188 | 89.965 |
| Gain and output DC within 5% after a full-range control step, up and down | at most 60 | ns | 6.859 | 5.98 | 6.195 | 6.2 | 6.759 |
| Supply current at 20 dB gain, from a transient | at most 350 | uA | 307.51 | 296.93 | 298.04 | 298.02 | 301.79 |
| Time-gain compensation on transistors: worst gain error of a 0 dB burst and a 20 dB-faded burst across a control ramp | at most 1.5 | dB | 0.21238 | 0.11154 | 0.43685 | 0.5229 | 0.40624 |
| The same time-gain compensation run at every corner | at most 1.5 | dB | 0.21238 | 0.11154 | 0.43685 | 0.5229 | 0.40624 |
| Phase margin, smallest over every other feedback loop: the bias buffer and each sensor's own FVF loop, at low, middle and high gain | at least 45 | deg | 55.766 | 47.321 | 56.543 | 55.085 | 51.372 |
| From a 1 us supply ramp, time until the input node, the reference current IQ and the gain are within 5% of their working values | at most 30 | us | 17.283 | 17.227 | 16.357 | 17.022 | 15.868 |
| HD2 stretch target | at most -46 | dBc | -44.87 **missed on the schematic (stretch)** | -50.138 | -44.385 **missed on the schematic (stretch)** | -57.119 | -47.199 |
| Noise stretch target | at most 3 | pA/rtHz | 3.6382 **missed on the schematic (stretch)** | 3.3885 **missed on the schematic (stretch)** | 3.7461 **missed on the schematic (stretch)** | 3.3409 **missed on the schematic (stretch)** | 3.9093 **missed on the schematic (stretch)** |
| Continuous control: largest slope of the gain over VCTRL 0.3-1.3 V, 25 mV steps | at most 100 | dB/V | 56.402 | 64.42 | 56.148 | 75.961 | 54.473 |
| Monotonic control: smallest gain step over VCTRL 0.3-1.3 V in 25 mV steps (0.01 dB of numerical tolerance) | at least -0.01 | dB | 1.4749e-07 | -2.8872e-06 | 8.5583e-06 | -4.3794e-10 | 1.0121e-06 |
| Differential output DC, I(OUTP) - I(OUTN), at 20 dB with no input, from the supply bench's transient | at least -2, at most 2 | uA | -0.40121 | 0.33413 | -1.4035 | -0.87848 | -2.3916 **missed on the schematic** |
| Input resistance at ff, 1.71 V, 85 C | at most 1000 | Ohm | 848.76 | 606.6 | 820.65 | 665.99 | 822.06 |
| Input resistance at ss, 1.71 V, 85 C | at most 1000 | Ohm | 848.76 | 677.57 | 820.65 | 849.58 | 679.94 |
| Phase margin of the FVF loops and bias buffer at ff, 1.89 V, 0 C | at least 45 | deg | 46.675 | 47.321 | 47.321 | 46.844 | 47.173 |
| Start-up at ss, 1.71 V, 85 C | at most 30 | us | 17.283 | 13.987 | 16.357 | 15.447 | 15.868 |
| Start-up at ff, 1.71 V, 85 C | at most 30 | us | 17.283 | 15.909 | 16.357 | 17.022 | 18.173 |

Figures with no row (supply and loops benches):

| figure | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|
| sat_margin_min_mv | 16.81 | 59.307 | 35.303 | 36.957 | 6.41 |
| sat_xbias_mv | 260.63 | 352.67 | 230.95 | 239.2 | 232.03 |
| sat_xsrv_mv | 152.07 | 261.16 | 293.23 | 48.218 | 366.68 |
| sat_xtrm_mv | 16.81 | 148.97 | 39.253 | 36.957 | 130.23 |
| sat_xhn_mv | 37.05 | 59.307 | 36.62 | 56.046 | 67.61 |
| sat_xhp_mv | 92.999 | 209.8 | 35.303 | 44.462 | 6.41 |
| sat_xgc_mv | 49.927 | 153.1 | 87.03 | 55.037 | 147.01 |
| gn_headroom_mv | 188.99 | 349.54 | 367.93 | 79.077 | 462.61 |
| vin_off_mv | 8.1623 | 6.4832 | 3.9782 | 12.996 | 2.731 |
| pm_bias_deg | 91.172 | 90.253 | 90.394 | 92.188 | 89.965 |
| pm_local_deg | 55.766 | 47.321 | 56.543 | 55.085 | 51.372 |
