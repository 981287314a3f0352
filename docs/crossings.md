# Crossings (design review R18)

Each bench of `signoff/vga.toml` run once at each crossing that the specification's
ranges allow, outside CI, with the cells as signoff/vga.toml gives them (the drawn
halves from their extracted layouts; signoff's status words say "schematic" for
every kind-models run). Made by `make crossings` (after `make layout`):

```
signoff sim benches/crossings.toml BENCHES --corner CORNER --samples 0 --out build/crossings/CORNER
```

on commit `78f8230`. The corners are defined in `benches/crossings.toml`:
x_ss_hot_lv (ss, 1.71 V, 85 C), x_ff_cold_hv (ff, 1.89 V, 0 C), x_ff_hot_lv (ff, 1.71 V, 85 C),
passives typical; x_ss_cold_rlo (ss, 1.71 V, 0 C, res/cap low) and x_ff_hot_rhi
(ff, 1.89 V, 85 C, res/cap high). Each cell is signoff's value and its status
against the locked limit; the mismatch row is left out (--samples 0). Rows that the
specification states at typical only (idd, tgc_tt) are judged here as well,
for information.

| row | limit | unit | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|---|---|
| Gain at the low control end (VCTRL = 0.3 V), 1 MHz, differential output current over input current; target 0 dB | at least -1.5, at most 1.5 | dB | -0.11563 | -0.091064 | -0.27255 | -0.11734 | -0.31005 |
| Gain at the high control end (VCTRL = 1.3 V), 1 MHz; target 20 dB | at least 18.5, at most 21.5 | dB | 19.649 | 19.859 | 19.465 | 19.548 | 19.649 |
| -3 dB bandwidth at 20 dB gain | at least 10 | MHz | 28.029 | 40.143 | 31.077 | 33.433 | 34.18 |
| Input-referred noise current at 5 MHz and 20 dB gain, from .noise | at most 5 | pA/rtHz | 3.7385 | 3.5803 | 3.9012 | 3.4024 | 4.0212 |
| HD2 at 5 MHz, 1 uA peak differential output, 0 dB gain | at most -38 | dBc | -45.926 | -51.387 | -47.342 | -52.615 | -49.106 |
| Input resistance, largest \|Zin\| from 10 kHz to 10 MHz over low, middle and high gain | at most 1000 | Ohm | 880.7 | 506.74 | 802.37 | 678.88 | 651.94 |
| Phase margin, smallest over the active-bias loops (the IN servo through vga_biasamp_n, the current-balance trim through vga_biasamp_p) at low, middle and high gain | at least 45 | deg | 91.252 | 90.091 | 90.508 | 91.066 | 89.941 |
| Gain and output DC within 5% after a full-range control step, up and down | at most 60 | ns | 7.421 | 6.372 | 6.803 | 6.85 | 7.245 |
| Supply current at 20 dB gain, from a transient | at most 350 | uA | 313.57 | 320.41 | 318.2 | 306.41 | 322.91 |
| Time-gain compensation on transistors: worst gain error of a 0 dB burst and a 20 dB-faded burst across a control ramp | at most 1.5 | dB | 0.4249 | 0.23712 | 0.52507 | 0.68199 | 0.31385 |
| The same time-gain compensation run at every corner | at most 1.5 | dB | 0.4249 | 0.23712 | 0.52507 | 0.68199 | 0.31385 |
| Phase margin, smallest over every other feedback loop: the bias buffer and each sensor's own FVF loop, at low, middle and high gain | at least 45 | deg | 53.457 | 51.043 | 53.303 | 52.342 | 52.987 |
| From a 1 us supply ramp, time until the input node, the reference current IQ and the gain are within 5% of their working values | at most 30 | us | 15.944 | 17.544 | 14.322 | 16.7 | 11.699 |
| HD2 stretch target | at most -46 | dBc | -45.926 **missed on the schematic (stretch)** | -51.387 | -47.342 | -52.615 | -49.106 |
| Noise stretch target | at most 3 | pA/rtHz | 3.7385 **missed on the schematic (stretch)** | 3.5803 **missed on the schematic (stretch)** | 3.9012 **missed on the schematic (stretch)** | 3.4024 **missed on the schematic (stretch)** | 4.0212 **missed on the schematic (stretch)** |
| Continuous control: largest slope of the gain over VCTRL 0.3-1.3 V, 25 mV steps | at most 100 | dB/V | 54.9 | 63.846 | 55.222 | 75.484 | 54.901 |
| Monotonic control: smallest gain step over VCTRL 0.3-1.3 V in 25 mV steps (0.01 dB of numerical tolerance) | at least -0.01 | dB | 1.6394e-07 | -1.1494e-09 | 1.217e-05 | -1.9319e-09 | 1.4756e-06 |
| Differential output DC, I(OUTP) - I(OUTN), at 20 dB with no input, from the supply bench's transient | at least -2, at most 2 | uA | -0.22206 | 0.52746 | -0.45007 | -0.8153 | -0.68155 |
| Input resistance at ff, 1.71 V, 85 C | at most 1000 | Ohm | 880.7 | 617.33 | 802.37 | 678.88 | 801 |
| Input resistance at ss, 1.71 V, 85 C | at most 1000 | Ohm | 880.7 | 652.18 | 802.37 | 881.95 | 651.94 |
| Phase margin of the FVF loops and bias buffer at ff, 1.89 V, 0 C | at least 45 | deg | 51.828 | 51.043 | 51.043 | 51.977 | 50.941 |
| Start-up at ss, 1.71 V, 85 C | at most 30 | us | 15.944 | 11.225 | 14.322 | 14.254 | 11.699 |
| Start-up at ff, 1.71 V, 85 C | at most 30 | us | 15.944 | 16.133 | 14.322 | 16.7 | 16.223 |

Figures with no row (supply and loops benches):

| figure | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi |
|---|---|---|---|---|---|
| sat_margin_min_mv | 49.928 | 69.088 | 26.474 | 48.683 | 52.462 |
| sat_xbias_mv | 260.63 | 352.67 | 230.95 | 239.2 | 232.03 |
| sat_xsrv_mv | 152.31 | 261.36 | 293.44 | 48.683 | 366.74 |
| sat_xtrm_mv | 58.991 | 191.12 | 87.236 | 71.318 | 179.28 |
| sat_xhn_mv | 54.954 | 69.088 | 26.898 | 65.205 | 62.879 |
| sat_xhp_mv | 89.885 | 229.06 | 26.474 | 56.789 | 52.462 |
| sat_xgc_mv | 49.928 | 153.1 | 87.029 | 55.035 | 147.01 |
| gn_headroom_mv | 229.95 | 385.08 | 411.38 | 111.56 | 505.62 |
| vin_off_mv | 7.4541 | 5.8806 | 3.3006 | 11.955 | 2.0468 |
| pm_bias_deg | 91.252 | 90.091 | 90.508 | 91.066 | 89.941 |
| pm_local_deg | 53.457 | 51.043 | 53.303 | 52.342 | 52.987 |
