# Crossings (design review R18)

Each bench of `signoff/vga.toml` run once at each crossing that the specification's
ranges allow, outside CI, on the schematic. Made by `make crossings`:

```
signoff sim benches/crossings.toml BENCHES --corner CORNER --samples 0 --out build/crossings/CORNER
```

on commit `c8d2c61`. The corners are defined in `benches/crossings.toml`:
x_ss_hot_lv (ss, 1.71 V, 85 C), x_ff_cold_hv (ff, 1.89 V, 0 C), x_ff_hot_lv (ff, 1.71 V, 85 C),
passives typical; x_ss_cold_rlo (ss, 1.71 V, 0 C, res/cap low) and x_ff_hot_rhi
(ff, 1.89 V, 85 C, res/cap high). Each cell is signoff's value and its status
against the locked limit; the mismatch row is left out (--samples 0). Rows that the
specification states at typical only (idd, tgc_tt) are judged here as well,
for information.

| row | limit | unit | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|---|---|
| Gain at the low control end (VCTRL = 0.3 V), 1 MHz, differential output current over input current; target 0 dB | at least -1.5, at most 1.5 | dB | -0.57605 | -0.69048 | -0.75883 | -0.77207 | -0.9416 |
| Gain at the high control end (VCTRL = 1.3 V), 1 MHz; target 20 dB | at least 18.5, at most 21.5 | dB | 19.332 | 19.256 | 19.07 | 19.056 | 19.018 |
| -3 dB bandwidth at 20 dB gain | at least 10 | MHz | 23.725 | 36.893 | 24.798 | 29.634 | 27.468 |
| Input-referred noise current at 5 MHz and 20 dB gain, from .noise | at most 5 | pA/rtHz | 3.6825 | 3.4834 | 3.7515 | 3.4792 | 3.8267 |
| HD2 at 5 MHz, 1 uA peak differential output, 0 dB gain | at most -38 | dBc | -41.801 | -50.821 | -42.63 | -63.668 | -45.283 |
| Input resistance, largest \|Zin\| from 10 kHz to 10 MHz over low, middle and high gain | at most 1000 | Ohm | 884.54 | 575.66 | 893.16 | 666.53 | 709.09 |
| Phase margin, smallest over the active-bias loops (the IN servo through vga_biasamp_n, the current-balance trim through vga_biasamp_p) at low, middle and high gain | at least 45 | deg | 87.42 | 65.277 | 65.684 | 87.364 | 56.538 |
| Gain and output DC within 5% after a full-range control step, up and down | at most 60 | ns | 6.423 | 6.211 | 6.335 | 6.008 | 6.86 |
| Supply current at 20 dB gain, from a transient | at most 350 | uA | 213.3 | 274.11 | 249.55 | 230.38 | 252.75 |
| Time-gain compensation on transistors: worst gain error of a 0 dB burst and a 20 dB-faded burst across a control ramp | at most 1.5 | dB | 0.45102 | 0.54105 | 0.62168 | 1.2371 | 0.70505 |
| The same time-gain compensation run at every corner | at most 1.5 | dB | 0.45102 | 0.54105 | 0.62168 | 1.2371 | 0.70505 |
| Phase margin, smallest over every other feedback loop: the bias buffer and each sensor's own FVF loop, at low, middle and high gain | at least 45 | deg | 58.071 | 47.597 | 59.608 | 58.789 | 53.458 |
| From a 1 us supply ramp, time until the input node, the reference current IQ and the gain are within 5% of their working values | at most 30 | us | 44.503 **missed on the schematic** | 15.471 | 34.504 **missed on the schematic** | 74.466 **missed on the schematic** | 32.594 **missed on the schematic** |
| HD2 stretch target | at most -46 | dBc | -41.801 **missed on the schematic (stretch)** | -50.821 | -42.63 **missed on the schematic (stretch)** | -63.668 | -45.283 **missed on the schematic (stretch)** |
| Noise stretch target | at most 3 | pA/rtHz | 3.6825 **missed on the schematic (stretch)** | 3.4834 **missed on the schematic (stretch)** | 3.7515 **missed on the schematic (stretch)** | 3.4792 **missed on the schematic (stretch)** | 3.8267 **missed on the schematic (stretch)** |
| Continuous control: largest slope of the gain over VCTRL 0.3-1.3 V, 25 mV steps | at most 100 | dB/V | 56.893 | 67.388 | 55.456 | 72.771 | 54.605 |
| Monotonic control: smallest gain step over VCTRL 0.3-1.3 V in 25 mV steps (0.01 dB of numerical tolerance) | at least -0.01 | dB | 7.5886e-08 | -5.025e-10 | 1.0727e-05 | -1.0667e-09 | 1.2704e-06 |

Figures with no row (supply and loops benches):

| figure | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|
| sat_margin_min_mv | -21.711 | 153.1 | 18.813 | -130.64 | -18.007 |
| sat_xbias_mv | 260.63 | 352.67 | 230.95 | 239.2 | 232.03 |
| sat_xsrv_mv | 197.66 | 300.39 | 340.42 | 85.916 | 412.09 |
| sat_xtrm_mv | -21.711 | 271.27 | 233.56 | -130.64 | 331.42 |
| sat_xhn_mv | 72.817 | 169.32 | 30.261 | 71.037 | 151.57 |
| sat_xhp_mv | 109.37 | 199.07 | 18.813 | 40.71 | -18.007 |
| sat_xgc_mv | 49.928 | 153.1 | 87.029 | 55.037 | 147.01 |
| gn_headroom_mv | 216.11 | 366.81 | 391.62 | 97.097 | 486.66 |
| vin_off_mv | 6.9897 | 5.6749 | 3.2117 | 11.387 | 2.0983 |
| pm_bias_deg | 87.42 | 65.277 | 65.684 | 87.364 | 56.538 |
| pm_local_deg | 58.071 | 47.597 | 59.608 | 58.789 | 53.458 |
