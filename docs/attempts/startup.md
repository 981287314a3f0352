# Row startup: attempts

Row: from a 1 us supply ramp, the input node, IQ and the gain within 5% of their
working values within 30 us, at every corner (bench startup). Runs are
`signoff sim signoff/vga.toml startup --corner C` on the schematic.

The time is set by the current-balance trim (vga_biasamp_p). Its integrator on
the IQS node slews at (IQ/96 - 70 nA) / C_I, and the same C_I, sense ratio and
source transconductance set its small-signal crossover, which must stay near
50 kHz or lower: a faster trim fights the P sensor's share of the signal and
lifts the input resistance (row rin) above 1 kOhm near 0.1 MHz. Slew and
crossover therefore move together in this structure.

| # | change | tt | ss_cold | ff_hot | sf | fs | other rows |
|---|---|---|---|---|---|---|---|
| 0 | first cut: C_GN to VDD, C_I 10 pF to VSS | 40.7 | - | - | - | - | |
| 1 | C_GN as MIM to VSS; C_I split VSS/VDD (start near mid-supply) | 18.2 | - | - | - | - | |
| 2 | source MC W/L 4/1 (range at ss_cold), C_I 20 pF split 1:3 | 16.4 | 25.0 | 31.4 | 13.8 | 30.8 | rin 1058-1173 Ohm at ss_cold, ff_hot, fs |
| 3 | MC W/L 2/2 (half the gm), as 2 | 18.4 | 74.4 | 30.9 | 32.0 | 38.8 | rin met (<= 976 Ohm); this is the design now |
| 4 | as 3, C_I split 1:1 | 38.8 | 41.4 | 47.1 | - | 60.9 | |
| 5 | as 3, plus a dead-zone start-up aid (two 1/24 sense copies against 0.5x and 1.5x sinks) | 16.8 | 36.0 | 16.7 | 79.0 | 15.0 | IQ settles at 11 uA at ff_hot (the aid's thresholds track poorly); rin 766 Ohm at tt |

Best figure with every other row met: attempt 3, 74.4 us at ss_cold (18.4 us at tt).
Analysis: a linear integrator cannot both slew the spacing from its power-up
value and keep its crossover low enough for Rin; the cure is a trim that senses
the common-mode current of both sensors (so that it does not see the signal and
can be fast), or a start-up aid whose thresholds track IQ over process. Both
change a cell's ports or the trim's structure, and stay for the next issue.
