# babyscan_tgc_vga

A low-noise, current-mode time-gain-compensation VGA for one CMUT element of a
handheld ultrasound probe, at transistor level in SKY130 with 1.8 V devices
(1.71 to 1.89 V, 0 to 85 C). It takes the element's current at IN and gives 0 to
20 dB of continuous, voltage-controlled current gain into a pseudo-differential
ADC driver. Complementary NMOS and PMOS flipped-voltage-follower (FVF) current
sensors share the input current and feed opposite output sides, so their
second-order terms cancel in the differential output. Gain is set by the ratio of
output to reference devices (1 fixed + 9 steered units per side), untrimmed.

State: the whole VGA works on transistors (schematic, with junction areas and
wire-load estimates) at every corner of the specification but for the start-up
row; the layout, the model and the datasheet are not built yet. Everything open
is in `signoff/pending`.

## Block diagram

```
 IREF ─► vga_bias ── VSET (VDD/2, FVF buffer, filtered), VBN, VBP, VCN, VCP ─────────► every block
            │
 CMUT ─► IN ┼─► vga_half_n: PMOS-LVT follower (gate GN) + NMOS-LVT reference MN2 ─► MN3 1:1 ─► PMOS-LVT mirror 1 + 9 ─► OUTP
 (5 pF)     │       ▲ GN                                                                    ▲ 9 steered (VSP/VSM)
            │  vga_biasamp_n: degenerated OTA, IN against VSET, ~100 kHz servo on GN
            │       ║ C_GG, level shifter GP = GN + VSG
            │  vga_biasamp_p: trims the shifter's current so that IQS (1/96 of MP2) meets its reference
            │       ▼ GP                                                                    ▼ 9 steered (VSP/VSM)
            └─► vga_half_p: NMOS-LVT follower (gate GP) + PMOS-LVT reference MP2 ─────────► PMOS-LVT ratio 1 + 9 ─► OUTN
 VCTRL ─► vga_gainctl ── VSP, VSM (replica-loaded, degenerated pair; ends clamped)
```

Gain = (I(OUTP) - I(OUTN)) / I(IN), output currents leaving the IP into the
driver's virtual ground (bench: 1 kOhm to 0.9 V with 1 pF), input current
entering IN. VCTRL = 0.3 V gives 0 dB, 1.3 V gives 20 dB.

| file | cell |
|---|---|
| `ip/vga_bias.spice` | bias: VSET = VDD/2 (diode-replica divider, FVF buffer, 10 kHz filter), VBN, VBP, VCN, VCP from IREF (10 uA into the pin) |
| `ip/vga_biasamp_n.spice` | IN servo: degenerated OTA drives GN, dominant pole on 10 pF of MIM (~100 kHz crossover) |
| `ip/vga_biasamp_p.spice` | current-balance trim: level shifter GN to GP with C_GG, current-mode integrator on IQS |
| `ip/vga_half_n.spice` | N sensor, turnaround, PMOS-LVT ratio mirror, steering pair into OUTP |
| `ip/vga_half_p.spice` | P sensor, ratio devices in MP2's array, steering pair into OUTN, IQ sense |
| `ip/vga_gainctl.spice` | VCTRL to VSP/VSM |
| `ip/vga_top.spice` | wiring only (joins the break pairs XA-XB, YA-YB, ZA-ZB) |

## Results

Every figure below is **schematic** (no layout yet), from `signoff sim
signoff/vga.toml BENCH --corner CORNER` on the commit that carries this table, one
bench at one corner a run; "worst" is the worst of the five corners of the
locked limits (tt; ss, 1.71 V, 0 C; ff, 1.89 V, 85 C; sf; fs, res/cap as locked).

| row | limit | bench | tt | worst (corner) | met |
|---|---|---|---|---|---|
| gain_0db | -1.5 to 1.5 dB | ac | -0.66 dB | -0.79 dB (sf) | yes |
| gain_20db | 18.5 to 21.5 dB | ac | 19.28 dB | 19.05 dB (ff_hot) | yes |
| bw_20db | >= 10 MHz | ac | 31.7 MHz | 26.5 MHz (fs) | yes |
| noise | <= 5 pA/rtHz | noise | 3.53 | 3.81 (ff_hot) | yes |
| hd2 | <= -38 dBc | hd2 | -47.6 dBc | -43.4 dBc (fs) | yes |
| hd2_mismatch | <= -38 dBc, 20 fixed-seed samples at tt | hd2 | worst -46.0 dBc | | yes |
| rin | <= 1000 Ohm | ac | 595 Ohm | 752 Ohm (ff_hot) | yes |
| pm_bias | >= 45 deg | loops | 85.1 deg | 53.2 deg (ff_hot) | yes |
| settle | <= 60 ns | step | 6.1 ns | 40.1 ns (ss_cold) | yes |
| idd | <= 350 uA at tt | supply | 245.4 uA | | yes |
| tgc_tt | <= 1.5 dB at tt | tgc | 0.54 dB | | yes |
| tgc | <= 1.5 dB | tgc | 0.54 dB | 0.91 dB (sf) | yes |
| pm_local | >= 45 deg | loops | 51.9 deg | 49.4 deg (sf) | yes |
| startup | <= 30 us | startup | 19.9 us | 74.2 us (ss_cold) | **no** (pending) |
| model_gain | <= 0.5 dB | model | | | not built (pending) |
| hd2_stretch | <= -46 dBc at tt | hd2 | -47.6 dBc | | yes (stretch) |
| noise_stretch | <= 3 pA/rtHz at tt | noise | 3.53 | | no (stretch) |
| gain_slope (project) | <= 100 dB/V | sweep | 69.5 dB/V | 73.9 dB/V (sf) | yes |
| gain_monotonic (project) | step >= -0.01 dB | sweep | -3e-10 dB | -3e-9 dB (sf) | yes |

Also printed by the benches at tt: peaking at 20 dB 0.50 dB (ac); V(IN) - VDD/2
+7.0 mV (VSET - VDD/2 +3.9 mV), GN 0.33 V, GP 1.46 V, the smallest VDS - VDSAT
over every device of every block at three gains 99.6 mV (the converter's tail),
each block's smallest, and GN's distance to the servo's output limit 271 mV
(98 mV at ss_cold) (supply); supply rejection at 20 dB and 1 MHz: 38.5 uA/V
differential at the output (4.19 uA/V at the input), 850 uA/V of output common
mode (psrr, no row); the five largest noise contributors (MN2 1.60, MN3 1.54, MP2, the P
follower, the turnaround diode, pA/rtHz) and each block's part (noise); each
loop's margin by name (loops). The `sweep` bench writes the gain law, `ac` the
three responses and `hd2` the output waveform for the plots below.

![gain against VCTRL](docs/gain_vs_vctrl.png)
![magnitude response](docs/magnitude.png)
![HD2 spectrum at 0 dB](docs/hd2_spectrum.png)

The plots are made by `docs/make_plots.py` from the tt runs (`make tt`), schematic.

## How to run

Needs ngspice, the SKY130A kit under `$PDK_ROOT`, and the sign-off command
`signoff` (installed on the machine; `signoff help`). `signoff` is the project's
sign-off: only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

```
make setup && make tt     # set up, then the main job: every bench at tt and the plots
make test                 # the tests of the project's own measurement code
```

`make signoff` (or `signoff run signoff/vga.toml`) runs every row at every corner
with the mismatch run and the planted fault; `.ci/run` installs what it uses,
runs `make test`, `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

| path | what |
|---|---|
| `benches/*.sp` | plain ngspice decks: ac, noise, hd2, loops (Tian's double injection), step, startup, supply, tgc, sweep |
| `benches/post/tian.py` | loop gain and phase margin from the loops deck's probe data |
| `benches/post/noise_top.py` | the largest noise contributors at 5 MHz and each block's part |
| `signoff/vga.toml` | the configuration (kind models): cells, benches, project rows, the planted fault; includes the locked `signoff/vga.limits.toml` |
| `signoff/pending` | every row not met and every part not built yet |
| `tests/` | tests of the post scripts and the plot code on own cases; `tests/faults/` the planted fault |
| `docs/failures.md` | design failures met, with cause and fix |
| `docs/attempts/` | recorded attempts at rows still unmet |
| `docs/design_review.rst` | the second review of the plan, case by case |

## Design review of the plan (R1 to R11)

The findings of the plan's design review, each with the run that shows it (tt
unless a corner is named; schematic).

| ID | finding | run | figure seen | state |
|---|---|---|---|---|
| R1 | input current must split equally between the halves | hd2 (shares at 5 and 10 MHz) | N/P 0.68 at 5 MHz, 1.19 at 10 MHz, 55 deg apart (tt); a pad on the N gate made it worse | unmet, pending; HD2 still -47.7 dBc (tt), -43.5 dBc (fs) |
| R2 | CMUT 5 pF against the sensors' inductive input | loops, ac | FVF loops 81 deg (N), 106 deg (P); peaking 0.50 dB; Rin 665 Ohm (976 at ff_hot); BW 26.7 MHz or more | met for the rows; the plan's 400 Ohm budget for Rin is not met |
| R3 | a slow servo on IN, not a fast bias amplifier | loops, noise | servo crossover 100 kHz, 90 deg (63 kHz, 89 deg at ss_cold); servo noise 0.31 pA/rtHz (0.37 at ff_hot) | met |
| R4 | the current-balance loop needs a PI-like controller | loops, startup | trim 85 deg (52.8 at ff_hot); IQ settles in 18.4 us at tt, 74.4 us at ss_cold | margin met; start-up unmet (pending) |
| R5 | the trim's noise must not circulate through MP2, IN, MN2 | noise | vga_biasamp_p's part 0.74 pA/rtHz (0.89 at ss_cold) against 0.5 | unmet, pending |
| R6 | P sensor headroom: LVT reference, saturation margin >= 50 mV | supply | 123 mV at tt, 74 mV at fs, 39 mV at ss_cold (P follower) | unmet at ss_cold, pending |
| R7 | follower bodies on IN; servo outputs within 0.2 V of the rails | supply | GN 0.155 V at ss_cold, 98 mV above the IN servo's output limit (~0.06 V); GP 1.47 V | N side met; GN still below the plan's 0.28 V (halves); GP side with the trim, pending |
| R8 | VSET at VDD/2 through a diode replica | supply | V(IN) - VDD/2 +9 mV (tt), +14 mV (ss_cold), +4 mV (ff_hot) | met |
| R9 | noise budget 3.9 pA/rtHz; long devices; filtered biases | noise | 3.53 pA/rtHz (tt), 3.81 (ff_hot); top five printed | met |
| R10 | gain settles fast after a downward step | step | down 3.5 ns (tt), 4.4 ns (ss_cold); up 5.6 ns (tt), 39.1 ns (ss_cold) | met |
| R11 | each FVF loop can be broken | loops | break pairs YA/YB, ZA/ZB (and XA/XB in vga_bias); each loop printed by name | met |

## Where the design leaves the plan

- **Current-balance trim.** GP - GN moves IQ by about 2 mA/V at 8 uA, so an
  integrator of a folded cascode onto C_GG would need nanosiemens and would slew
  for milliseconds. vga_biasamp_p hangs GP one VSG of a pfet_01v8 level shifter
  above GN (C_GG across it) and trims the shifter's current from a current-mode
  integrator on IQS (docs/failures.md, 1).
- **IN servo** is a single-stage OTA rather than a folded cascode, so that GN
  can go down to ~0.15 V (ss_cold): a weak-inversion PMOS-LVT pair (low VSG, so
  its tails stay saturated) with a tail each and a poly resistor between the
  sources that sets its Gm, into a weak-inversion NMOS mirror (output limit
  ~0.06 V at ss_cold).
- **MN2 and MN3** are nfet_01v8_lvt (the plan's LVT option), W/L 4/2; the
  reference arrays are W/L 12/1.
- **Follower sources** are degenerated and replica-biased inside each half (noise).
- **vga_bias has two more ports, XA and XB**, its VSET buffer's FVF break pair, so
  that the loops bench can measure that loop as it does the halves'.
- **No gate pad on the N side**: the N loop is the faster one here, and a pad
  moved the shares further apart (R1).

## Not done yet

The layout of both halves (and the rows on the extracted core, second review S1),
the model and its bench, the layout and model faults, the datasheet, and the
crossing runs are listed in `signoff/pending`. The model's command bench, the
echo make target and the drawn halves' configurations of kind analog come with
them.
