# Crossings (design review R18)

Each bench of `signoff/vga.toml` run once at each crossing that the specification's
ranges allow, outside CI, with the cells as signoff/vga.toml gives them (the drawn
halves from their extracted layouts; signoff's status words say "schematic" for
every kind-models run). Made by `make crossings` (after `make layout`):

```
signoff sim benches/crossings.toml BENCHES --corner CORNER --samples 0 --out build/crossings/CORNER
```

on commit `ab823b2`. The corners are defined in `benches/crossings.toml`:
x_ss_hot_lv (ss, 1.71 V, 85 C), x_ff_cold_hv (ff, 1.89 V, 0 C), x_ff_hot_lv (ff, 1.71 V, 85 C),
passives typical; x_ss_cold_rlo (ss, 1.71 V, 0 C, res/cap low) and x_ff_hot_rhi
(ff, 1.89 V, 85 C, res/cap high). Each cell is signoff's value and its status
against the locked limit; the mismatch row is left out (--samples 0). Rows that the
specification states at typical only (idd, tgc_tt) are judged here as well,
for information.

Note, edited by hand after generation (the rest is as `docs/crossings_table.py` wrote
it): the Rin cells were read by benches/ac.sp of commit ab823b2, whose maximum stopped
at 9.29 MHz (its sweep had no point between 9.29 and 10.43 MHz), about 3% low
(docs/failures.md 68). Read to 10 MHz (`signoff sim signoff/vga.toml ac --samples 0` at
commit c13bb86), fs at 1.71 V and 85 C gives 1021.65 Ohm against 1000: the cells that
read 982.38 Ohm, all at those conditions, are marked not met. The other Rin cells are at
most 867.65 Ohm as read here; the crossings were not rerun (ss at 1.71 V and 85 C, the
next largest, reads 891.42 Ohm to 10 MHz in that run).

| row | limit | unit | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi | x_fs_hot_hv | x_sf_cold_lv | x_fs_hot_lv |
|---|---|---|---|---|---|---|---|---|---|---|
| Gain at the low control end (VCTRL = 0.3 V), 1 MHz, differential output current over input current; target 0 dB | at least -1.5, at most 1.5 | dB | -0.1153 | -0.093848 | -0.27732 | -0.1113 | -0.33457 | -0.53943 | -0.17506 | -0.5794 |
| Gain at the high control end (VCTRL = 1.3 V), 1 MHz; target 20 dB | at least 18.5, at most 21.5 | dB | 19.654 | 19.86 | 19.469 | 19.546 | 19.632 | 19.038 | 19.779 | 18.909 |
| -3 dB bandwidth at 20 dB gain | at least 10 | MHz | 28.125 | 39.478 | 31.539 | 33.104 | 33.588 | 32.147 | 35.986 | 25.038 |
| Input-referred noise current at 5 MHz and 20 dB gain, from .noise | at most 5 | pA/rtHz | 3.6697 | 3.5012 | 3.873 | 3.3352 | 3.9512 | 4.0528 | 3.3657 | 3.8068 |
| HD2 at 5 MHz, 1 uA peak differential output, 0 dB gain | at most -38 | dBc | -45.68 | -50.98 | -47.624 | -51.488 | -48.668 | -47.415 | -53.08 | -43.536 |
| Input resistance, largest \|Zin\| from 10 kHz to 10 MHz over low, middle and high gain | at most 1000 | Ohm | 866.07 | 503.07 | 759.45 | 687.14 | 640.26 | 729.91 | 717.81 | 982.38 **not met read to 10 MHz (note)** |
| Phase margin, smallest over the active-bias loops (the IN servo through vga_biasamp_n, the current-balance trim through vga_biasamp_p) at low, middle and high gain | at least 45 | deg | 91.523 | 90.084 | 90.232 | 91.603 | 89.822 | 89.845 | 89.17 | 91.831 |
| Gain and output DC within 5% after a full-range control step, up and down | at most 60 | ns | 7.3632 | 6.348 | 6.7566 | 6.7751 | 7.2306 | 7.6893 | 7.3779 | 7.72 |
| Supply current at 20 dB gain, from a transient | at most 350 | uA | 315.86 | 351.58 **missed on the schematic** | 346.02 | 297.58 | 369.45 **missed on the schematic** | 374.21 **missed on the schematic** | 292.68 | 351.42 **missed on the schematic** |
| Time-gain compensation on transistors: worst gain error of a 0 dB burst and a 20 dB-faded burst across a control ramp | at most 1.5 | dB | 0.42971 | 0.2483 | 0.55036 | 0.67955 | 0.34858 | 0.87261 | 0.46525 | 0.96708 |
| The same time-gain compensation run at every corner | at most 1.5 | dB | 0.42971 | 0.2483 | 0.55036 | 0.67955 | 0.34858 | 0.87261 | 0.46525 | 0.96708 |
| Phase margin, smallest over every other feedback loop: the bias buffer and each sensor's own FVF loop, at low, middle and high gain | at least 45 | deg | 51.492 | 52.236 | 55.974 | 44.792 **missed on the schematic** | 53.819 | 58.597 | 49.96 | 56.623 |
| From a 1 us supply ramp, time until the input node, the reference current IQ and the gain are within 5% of their working values | at most 30 | us | 15.356 | 15.122 | 15.438 | 16.653 | 16.706 | 14.546 | 20.782 | 17.047 |
| HD2 stretch target | at most -46 | dBc | -45.68 **missed on the schematic (stretch)** | -50.98 | -47.624 | -51.488 | -48.668 | -47.415 | -53.08 | -43.536 **missed on the schematic (stretch)** |
| Noise stretch target | at most 3 | pA/rtHz | 3.6697 **missed on the schematic (stretch)** | 3.5012 **missed on the schematic (stretch)** | 3.873 **missed on the schematic (stretch)** | 3.3352 **missed on the schematic (stretch)** | 3.9512 **missed on the schematic (stretch)** | 4.0528 **missed on the schematic (stretch)** | 3.3657 **missed on the schematic (stretch)** | 3.8068 **missed on the schematic (stretch)** |
| Continuous control: largest slope of the gain over VCTRL 0.3-1.3 V, 25 mV steps | at most 100 | dB/V | 54.96 | 63.704 | 55.176 | 75.75 | 54.816 | 77.167 | 72.31 | 60.433 |
| Monotonic control: smallest gain step over VCTRL 0.3-1.3 V in 25 mV steps (0.01 dB of numerical tolerance) | at least -0.01 | dB | 1.566e-07 | -6.5641e-09 | 1.1705e-05 | -8.525e-10 | 1.3417e-06 | 3.4493e-06 | 1.455e-09 | 9.7007e-05 |
| Differential output DC, I(OUTP) - I(OUTN), at 20 dB with no input, from the supply bench's transient | at least -2, at most 2 | uA | -0.14925 | 0.60987 | -0.42869 | -0.77069 | -0.76923 | -2.4131 **missed on the schematic** | -1.1804 | -2.4536 **missed on the schematic** |
| Input resistance at ff, 1.71 V, 85 C | at most 1000 | Ohm | 866.07 | 598.01 | 759.45 | 687.14 | 758.19 | 982.38 **not met read to 10 MHz (note)** | 717.81 | 982.38 **not met read to 10 MHz (note)** |
| Input resistance at ss, 1.71 V, 85 C | at most 1000 | Ohm | 866.07 | 640.21 | 759.45 | 867.65 | 640.26 | 729.91 | 689.15 | 982.38 **not met read to 10 MHz (note)** |
| Phase margin of the FVF loops and bias buffer at ff, 1.89 V, 0 C | at least 45 | deg | 53.244 | 52.236 | 52.236 | 49.542 | 52.142 | 56.1 | 51.173 | 56.1 |
| Start-up at ss, 1.71 V, 85 C | at most 30 | us | 15.356 | 14.729 | 15.438 | 13.525 | 16.706 | 14.546 | 15.803 | 17.047 |
| Start-up at ff, 1.71 V, 85 C | at most 30 | us | 15.356 | 15.698 | 15.438 | 16.653 | 17.497 | 17.047 | 20.782 | 17.047 |
| Input resistance at fs, 1.71 V, 85 C | at most 1000 | Ohm | 866.07 | 759.45 | 759.45 | 867.65 | 758.19 | 982.38 **not met read to 10 MHz (note)** | 689.15 | 982.38 **not met read to 10 MHz (note)** |
| Smallest VDS - VDSAT over every device of every block at 0, 12 and 20 dB | at least 0 | mV | 49.928 | 66.745 | 27.54 | 31.008 | 48.79 | 10.355 | 5.763 | 16.016 |
| Smallest VDS - VDSAT over every device at fs, 1.89 V, 85 C | at least 0 | mV | 99.174 | 70.417 | 70.417 | 89.794 | 48.79 | 10.355 | 91.71 | 10.355 |
| Smallest VDS - VDSAT over every device at sf, 1.71 V, 0 C | at least 0 | mV | 40.187 | 60.756 | 60.756 | 31.008 | 60.785 | 33.329 | 5.763 | 33.329 |
| Smallest VDS - VDSAT over the N half's devices at 0, 12 and 20 dB (design review R6) | at least 50 | mV | 63.13 | 66.745 | 27.944 **missed on the schematic** | 64.734 | 92.455 | 43.878 **missed on the schematic** | 33.724 **missed on the schematic** | 16.016 **missed on the schematic** |
| Smallest VDS - VDSAT over the P half's devices at 0, 12 and 20 dB (design review R6) | at least 50 | mV | 90.419 | 231.47 | 27.54 **missed on the schematic** | 62.867 | 48.79 **missed on the schematic** | 10.355 **missed on the schematic** | 5.9257 **missed on the schematic** | 16.349 **missed on the schematic** |
| Gain 1 us after a 50 uA peak, 5 MHz, 1 us burst at 20 dB against the gain before it (0.1 uA probe tone, two whole periods) | at most 0.5 | dB | 0.0058816 | 0.0017755 | 0.0087795 | 0.0070909 | 0.031233 | 0.032523 | 0.0099582 | 0.031829 |
| Each output's DC (its reference's IQ times the gain) 2 us after the same burst against its value before, the worse output | at most 10 | % | 0.75374 | 1.239 | 1.1368 | 1.1258 | 1.9532 | 2.2727 | 0.44913 | 1.0879 |

Figures with no row (supply and loops benches):

| figure | x_ss_hot_lv | x_ff_cold_hv | x_ff_hot_lv | x_ss_cold_rlo | x_ff_hot_rhi | x_fs_hot_hv | x_sf_cold_lv | x_fs_hot_lv |
|---|---|---|---|---|---|---|---|---|
| sat_margin_min_mv | 49.928 | 66.745 | 27.54 | 31.008 | 48.79 | 10.355 | 5.763 | 16.016 |
| sat_xbias_mv | 260.63 | 352.67 | 230.95 | 239.2 | 232.03 | 176.1 | 300.27 | 172.1 |
| sat_xsrv_mv | 152.45 | 261.49 | 293.55 | 48.883 | 366.77 | 415.81 | 5.763 | 341.99 |
| sat_xtrm_mv | 79.158 | 160.34 | 111.02 | 31.008 | 203.12 | 139.48 | 34.374 | 44.893 |
| sat_xhn_mv | 63.13 | 66.745 | 27.944 | 64.734 | 92.455 | 43.878 | 33.724 | 16.016 |
| sat_xhp_mv | 90.419 | 231.47 | 27.54 | 62.867 | 48.79 | 10.355 | 5.9257 | 16.349 |
| sat_xgc_mv | 49.928 | 153.1 | 87.029 | 55.035 | 147.01 | 118.34 | 77.775 | 43.275 |
| gn_headroom_mv | 256.16 | 407.55 | 439.08 | 132.3 | 532.95 | 583.47 | 88.093 | 486.62 |
| vin_off_mv | 7.0242 | 5.5024 | 2.8716 | 11.449 | 1.6163 | 1.2892 | 12.818 | 2.8177 |
| pm_bias_deg | 91.523 | 90.084 | 90.232 | 91.603 | 89.822 | 89.845 | 89.17 | 91.831 |
| pm_local_deg | 51.492 | 52.236 | 55.974 | 44.792 | 53.819 | 58.597 | 49.96 | 56.623 |
