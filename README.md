# babyscan_tgc_vga

A low-noise, current-mode time-gain-compensation VGA for one CMUT element of a
handheld ultrasound probe, at transistor level in SKY130 with 1.8 V devices
(1.71 to 1.89 V, 0 to 85 C). It takes the element's current at IN and gives 0 to
20 dB of continuous, voltage-controlled current gain into a pseudo-differential
ADC driver. Complementary NMOS and PMOS flipped-voltage-follower (FVF) current
sensors share the input current and feed opposite output sides, so their
second-order terms cancel in the differential output. Gain is set by the ratio of
output to reference devices (1 fixed + 9 steered units per side), untrimmed.

State: the whole VGA works on transistors, and its core, the two sensor halves
`vga_half_n` and `vga_half_p`, is drawn in Magic Tcl from the kit's generators,
DRC-clean, LVS-matched and extracted (C only). Every locked row is met with both
halves extracted inside the VGA at the five corners of the specification and in
the 20-sample mismatch run at tt; each half alone meets its bandwidth row on its
extraction. The Python model (`model/`) takes its parameters from block runs at
each corner and meets the VGA within 0.06 dB at five control points (row
`model_gain`, model against extraction; sign-off run of ba32ca0, `make datasheet`);
`make echo` passes a fading echo train through it, and `docs/datasheet.md` is
written from that sign-off run. The project row `output_offset_mismatch` is unmet
(4.65 uA on the extracted core against 3, same run; six attempts recorded), and
the echo train's level misses stand listed. Everything
open is in `signoff/pending`.

## Block diagram

```
 IREF ─► vga_bias ── VSET (VDD/2, FVF buffer, filtered), VBN, VBP, VCN, VCP, VBH ────────► every block
            │
 CMUT ─► IN ┼─► vga_half_n: PMOS-LVT follower (gate GN) + NMOS-LVT MN2 (cascoded) ─► MN3 1:1 (cascoded)
 (5 pF)     │       ▲ GN          follower sink (NB) ──┐     ─► turnaround MPD + gate helper (HA/HB) ─► 1 + 9 ─► OUTP
            │  vga_biasamp_n: IN servo (OTA, ~100 kHz) │              └─ IQ_N/4 finger ─┐        ▲ 9 steered (VSP/VSM)
            │       ║ C_GG                             │                          IQN ──┤
            │  vga_biasamp_p: GP = GN + replica stack; PI trim on the clipped sum ◄─────┤ (QA/QB)
            │       ║                                  │                          IQP ──┘
            │       ▼ GP                               ▼ NB (P source copies the N sink)  ┌─ IQ_P/4 finger
            └─► vga_half_p: NMOS-LVT follower (gate GP) + PMOS-LVT MP2 (cascoded) ─► ratio 1 + 9 ─► OUTN
 VCTRL ─► vga_gainctl ── VSP, VSM (replica-loaded, degenerated pair; ends clamped)
```

Gain = (I(OUTP) - I(OUTN)) / I(IN), output currents leaving the IP into the
driver's virtual ground (bench: 1 kOhm to 0.9 V with 1 pF), input current
entering IN. VCTRL = 0.3 V gives 0 dB, 1.3 V gives 20 dB.

| file | cell |
|---|---|
| `ip/vga_bias.spice` | bias: VSET = VDD/2 (diode-replica divider, FVF buffer, 10 kHz filter), VBN, VBP, VCN, VCP from IREF (10 uA into the pin); VBH, the gate helper's bias, following the PMOS threshold and VDD (R23) |
| `ip/vga_biasamp_n.spice` | IN servo: degenerated OTA drives GN, dominant pole on 10 pF of MIM (~100 kHz crossover) |
| `ip/vga_biasamp_p.spice` | current balance: GP one replica stack (P follower over N follower) above GN, C_GG across; each reference's sense finger (IQN, IQP) clipped at twice its working current, then summed (QA, R24); a PI integrator on the sum (QB) trims the stack's current |
| `ip/vga_half_n.spice` | N sensor, cascoded MN2/MN3, turnaround with gate helper, PMOS-LVT ratio mirror, steering pair into OUTP, IQ_N sense finger; exports its sink's bias NB |
| `ip/vga_half_p.spice` | P sensor (source current copied from NB), cascoded MP2, ratio devices in MP2's array, steering pair into OUTN, IQ_P sense finger |
| `ip/vga_gainctl.spice` | VCTRL to VSP/VSM |
| `ip/vga_top.spice` | wiring only (joins the break pairs XA-XB, YA-YB, ZA-ZB, HA-HB, QA-QB; carries IQN, IQP, NB and VBH) |

## Results

Two columns per row: **schematic** (the halves' netlists, no wiring) and
**extraction** (both halves from their layouts, capacitance only, inside
vga_top; the other blocks are schematic). The five corners are those of the
locked limits (tt; ss_cold: ss, 1.71 V, 0 C; ff_hot: ff, 1.89 V, 85 C; sf; fs;
res/cap as locked). Runs, on commit 78f8230, after `make layout`:
- extraction: `signoff sim signoff/vga.toml ac noise hd2 loops step startup supply
  tgc sweep psrr --samples 0` (each row at its own corners; one bench at one corner
  a run), and for the mismatch rows `signoff sim signoff/vga.toml hd2 supply
  --corner tt` (20 fixed-seed samples);
- schematic: the same commands with `--schematic`.
The crossing rows are read at their own corner (ff_hot at 1.71 V; ss_cold at
85 C; ff_hot at 1.89 V and 0 C). CI's `signoff run` gives the extraction's table
in build/signoff/vga/spec/table.md.

| row | limit | bench | tt schematic | tt extraction | worst schematic | worst extraction | met |
|---|---|---|---|---|---|---|---|
| gain_0db | -1.5 to 1.5 dB | ac | -0.09 dB | -0.10 dB | -0.20 dB (ff_hot) | -0.21 dB (ff_hot) | yes |
| gain_20db | 18.5 to 21.5 dB | ac | 19.82 dB | 19.80 dB | 19.33 dB (ff_hot) | 19.30 dB (ff_hot) | yes |
| bw_20db | >= 10 MHz | ac | 38.5 MHz | 36.6 MHz | 34.1 MHz (fs) | 32.6 MHz (fs) | yes |
| noise | <= 5 pA/rtHz | noise | 3.54 | 3.59 | 4.15 (ff_hot) | 4.23 (ff_hot) | yes |
| hd2 | <= -38 dBc | hd2 | -50.3 dBc | -49.6 dBc | -48.0 dBc (fs) | -47.8 dBc (fs) | yes |
| hd2_mismatch | <= -38 dBc, 20 fixed-seed samples at tt | hd2 | worst -49.0 dBc | worst -47.9 dBc | | | yes |
| rin | <= 1000 Ohm | ac | 573 Ohm | 610 Ohm | 687 Ohm (fs) | 734 Ohm (fs) | yes |
| pm_bias | >= 45 deg | loops | 90.3 deg | 90.3 deg | 89.6 deg (ff_hot) | 89.6 deg (ff_hot) | yes |
| settle | <= 60 ns | step | 6.3 ns | 6.5 ns | 7.5 ns (ff_hot) | 7.8 ns (ff_hot) | yes |
| idd | <= 350 uA at tt | supply | 317.1 uA | 317.1 uA |  |  | yes |
| tgc_tt | <= 1.5 dB at tt | tgc | 0.27 dB | 0.32 dB |  |  | yes |
| tgc | <= 1.5 dB | tgc | 0.27 dB | 0.32 dB | 0.67 dB (ff_hot) | 0.71 dB (ff_hot) | yes |
| pm_local | >= 45 deg | loops | 53.6 deg | 54.7 deg | 50.5 deg (ff_hot) | 48.0 deg (ff_hot) | yes |
| startup | <= 30 us | startup | 15.4 us | 15.0 us | 20.5 us (ss_cold) | 20.5 us (ss_cold) | yes |
| model_gain | <= 0.5 dB | model | | 0.060 dB | | 0.060 dB (tt) | yes (model against extraction; run below) |
| hd2_stretch | <= -46 dBc at tt | hd2 | -50.3 dBc | -49.6 dBc |  |  | yes (stretch) |
| noise_stretch | <= 3 pA/rtHz at tt | noise | 3.54 | 3.59 |  |  | no (stretch) |
| gain_slope (project) | <= 100 dB/V | sweep | 69.8 dB/V | 69.8 dB/V | 73.8 dB/V (sf) | 73.3 dB/V (sf) | yes |
| gain_monotonic (project) | step >= -0.01 dB | sweep | 8e-10 dB | 4e-09 dB | -9e-10 dB (sf) | -4e-09 dB (sf) | yes |
| output_offset (project, R13) | -2 to 2 uA | supply | +0.04 uA | +0.04 uA | -1.23 uA (ss_cold) | -1.20 uA (ss_cold) | yes |
| output_offset_mismatch (project, R13) | sigma <= 3 uA, 20 samples at tt | supply | 3.75 uA | 4.65 uA | | | **no** (pending, docs/attempts) |
| rin_ff_lv (project, R18) | <= 1000 Ohm at ff_hot, 1.71 V | ac |  |  | 760 Ohm | 804 Ohm | yes |
| rin_ss_hot (project, R18) | <= 1000 Ohm at ss_cold, 85 C | ac |  |  | 823 Ohm | 880 Ohm | yes |
| pm_local_ff_cold (project, R18) | >= 45 deg at ff_hot, 1.89 V, 0 C | loops |  |  | 50.3 deg | 51.0 deg | yes |
| startup_ss_hot (project, R18) | <= 30 us at ss_cold, 85 C | startup |  |  | 17.4 us | 17.5 us | yes |
| startup_ff_lv (project, R18) | <= 30 us at ff_hot, 1.71 V | startup |  |  | 12.7 us | 11.7 us | yes |

Each half alone (its own configuration, kind analog: DRC, LVS, extraction and the
bench `half`; `signoff run signoff/vga_half_n.toml` and `signoff/vga_half_p.toml`,
same commit):

| row | limit | bench | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|---|
| bw_20db, vga_half_n (extraction) | >= 10 MHz | half_n | 32.3 MHz | 26.7 MHz | 31.7 MHz | yes |
| bw_20db, vga_half_p (extraction) | >= 10 MHz | half_p | 20.3 MHz | 20.4 MHz | 17.9 MHz | yes |

The extracted core's figures sit close to the schematic's: the wiring costs ~5%
of bandwidth, adds ~7% to the input resistance (IN, Y and Z wiring) and 2.5 deg
of the gate-helper loop's margin at ff_hot (NT drawn at 75 fF); DC figures do not
move (the extraction adds capacitance only). `output_offset_mismatch` reads
4.65 uA on the extraction against 3.75 on the schematic. The cause is not traced.
In the extraction each drawn finger is its own device with its own mismatch draw,
so the 20 fixed seeds fall on other devices; four separate 3 um fingers against
one four-finger device gave the same spread in an own scratch run (sigma 0.27
against 0.29 uA of 9 uA, 40 samples), and a sigma estimated from 20 samples is
itself uncertain by ~16%, so the difference may be the draw; it was not run with
more samples.

Also printed by the benches (same runs, extraction unless named): peaking at
20 dB 0.63 dB at tt, 1.27 dB at ff_hot, 0.92 dB at sf (ac); IQ 8.06 uA at tt,
7.89 to 8.14 uA over the corners, IQ_N and IQ_P within 0.13 uA of each other
(startup); V(IN) - VDD/2 +7.4 mV at tt, +12.9 mV at ss_cold (supply); the
smallest VDS - VDSAT over every device of every block at three gains 79 mV at tt,
27 mV at ss_cold (the converter's tail), and at least 54 mV for every device of
the halves at every corner (supply; the halves' MOS capacitors and dummies, read
by their zero VDS and current, are counted and not judged); the largest noise
contributors at tt (the N sink's resistor RSS 1.18, the fingers of MN3 1.12 each
and of MN2 1.11 each, pA/rtHz) and each block's part (N half 2.91, P half 1.25,
servo 0.43, balance 0.20) (noise); each loop's margin by name at tt: servo 90.3,
balance 101.7, bias buffer 71.7, gate helper 55.4, N FVF 86.1, P FVF 102.9, both
FVF loops together 54.7 deg (loops); supply rejection at 20 dB and 1 MHz: 2.22
uA/V at the input, 21.7 uA/V differential and 157 uA/V of output common mode at
the output (tt), 2.52 uA/V input-referred at ff_hot (psrr, no row). The `sweep`
bench writes the gain law, `ac` the three responses and `hd2` the output waveform
for the plots below.

![gain against VCTRL](docs/gain_vs_vctrl.png)
![magnitude response](docs/magnitude.png)
![HD2 spectrum at 0 dB](docs/hd2_spectrum.png)

The plots are made by `docs/make_plots.py` from the tt runs (`make tt`, extraction).

The crossings (ss, 1.71 V, 85 C; ff, 1.89 V, 0 C; ff, 1.71 V, 85 C; ss with
low and ff with high resistors and capacitors) are in `docs/crossings.md`,
made by `make crossings` (outside CI; every bench of `signoff/vga.toml`, so on
the extracted core).

## Model

`model/vga.py` (numpy) is the model of the gain law, of the HD2 that the halves
leave and of the noise density. Its parameters come from block runs at one corner
(`model/blocks.py`, plain decks in `model/decks/`), made by the command bench
`model` of `signoff/vga.toml` through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, so
the halves are extracted in the block runs as in every bench:
- each half alone in its fixture (`benches/half_n_fixture.spice`,
  `benches/half_p_fixture.spice`, shared with the half benches): the DC steered
  fraction over VCTRL, its two-port (output over pin current, pin admittance) at 1,
  5 and 10 MHz at both control ends, and the phasors of a 5 MHz sine;
- one steering device (pfet_01v8_lvt W/L 20/0.5): gm/ID against its current;
- the whole VGA: .noise at 0.3, 0.8 and 1.3 V split by block, and the gain at 1 MHz
  at the five control points 0.3, 0.55, 0.8, 1.05 and 1.3 V, which the model is held to.

The equations (each in `model/vga.py`'s header):
- shares of the input current: s_h = y_h / (y_N + y_P + j w 5 pF);
- gain law: G = s_N (t0_N + (t1_N - t0_N) x) - s_P (t0_P + (t1_P - t0_P) x) = A1 + A9 x,
  where x is the small-signal steered fraction of the nine units, from the DC
  fraction x_dc and the steering devices' gm/ID:
  x = x_dc g(x_dc I9) / (x_dc g(x_dc I9) + (1 - x_dc) g((1 - x_dc) I9));
- HD2: each half a weakly non-linear two-port (its own second-order output and pin
  currents), composed at IN with the shares and the 5 pF; what is left is the N/P
  gain and phase mismatch (`hd2_dbc(..., mismatch=...)`);
- noise: each block's input-referred density S_b = F_b + O_b / |G|^2, solved at the
  two control ends and checked at 0.8 V;
- supply (design review R21, R27, R28): the converter compares VCTRL with VREF =
  VDD/2, a tap of VDD, so the law's middle is a function of VCTRL - VDD/2; fitted at
  the corner's supply, at another supply x_dc(VCTRL, VDD) = x_dc,fit(VCTRL - (VDD -
  VDD_fit)/2), while the clamped ends stay put.

Model against the extracted VGA (run: `signoff sim signoff/vga.toml ac noise hd2
loops step startup supply tgc sweep psrr model --corner tt,ss_cold,ff_hot,sf,fs
--samples 0` at commit ba32ca0, halves extracted):

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| model_gain: largest gain difference over the five points (row, <= 0.5 dB) | 0.060 | 0.058 | 0.039 | 0.048 | 0.059 |
| HD2 at 5 MHz, 0 dB: model (dBc) | -50.1 | -52.1 | -50.3 | -53.5 | -48.2 |
| HD2 at 5 MHz, 0 dB: bench hd2, extraction (dBc) | -49.6 | -53.2 | -49.6 | -53.2 | -47.8 |
| noise at 0.8 V, 5 MHz: model against the VGA's .noise (%) | -0.76 | -0.76 | -0.65 | -0.76 | -0.73 |

The noise at the two ends is where the model is fitted (at 20 dB it gives the
noise bench's 3.59 pA/rtHz at tt by construction); the middle is its check. The
planted fault `top_p_steering_swapped` (vga_top wires the P half's steering
gates the wrong way round; each half alone is unchanged) moves the row's figure
to 17.96 dB at tt (own run of the model bench on a patched copy; signoff's fault
check runs it at every corner).

`make echo` passes an echo train that fades 20 dB (eleven 5 MHz bursts, 1 uA to
0.1 uA peak over 0.8 to 8.5 cm) through the model at the five corners under two
gain ramps; the record is `docs/echo.md` with `docs/echo.png`. With VCTRL ramped
straight from 0.3 to 1.3 V the output level moves 9.1 to 9.9 dB along the train:
the law is linear in magnitude (1 + 9x), not in dB. With a ramp shaped on the
typical corner's law (what a dB-linear ramp generator designed at tt gives) the
echoes stay within 0.11 dB at tt, 0.14 dB at sf and 0.55 dB at fs, but leave
+-1.5 dB at ss_cold (+2.65 dB) and ff_hot (-3.13 dB), where the middle of the
converter's law moves. Both misses stand in `signoff/pending`. The SNR at the
input, in 2.5 to 7.5 MHz, falls from about 33 dB at the first echo to 17.4 to
19.7 dB at the last (model, five corners).

The datasheet, `docs/datasheet.md`, is written by `make datasheet` from the
sign-off run of `signoff/vga.toml` (with a run of the psrr bench, which has no
row); each of its figures is marked extraction or model.

## Layout

Both halves are drawn by Magic Tcl scripts from the kit's device generators
(`layout/vga_half_n.tcl`, `layout/vga_half_p.tcl`); `make layout` runs them into
`build/layout/` (generated .mag/.gds are not committed). The shared PMOS-LVT
ratio array is one procedure, `layout/ratio_array.tcl`, called by both halves:
the reference unit, the fixed unit R0, the nine steered units and the one-finger
IQ sense device in one common-centroid row
`D S S S S S S S S S R0 REF Q | REF R0 S S S S S S S S S D` (each 12 um unit two
cells of two 3 um fingers placed mirror-wise about the centre, the sense finger Q
on the centre line, dummy fingers at both ends, one n-well and n-tap ring on
VDD), so that the two halves' arrays, and with them NT and Z, are drawn alike.

| cell | area (um2) | wiring_fF | checks | extracted loop nodes (fF) |
|---|---|---|---|---|
| vga_half_n | 6614.2 | 400.2 | Magic DRC 0, KLayout DRC 0, LVS match, C extraction | Y = YA + YB 14.7, NT 75.4, HA 13.3, IN 21.3 |
| vga_half_p | 6718.9 | 613.3 | Magic DRC 0, KLayout DRC 0, LVS match, C extraction | Z = ZA + ZB 82.9, IN 27.4, PBD 57.6, NS 43.5 |

Area and wiring_fF are signoff's figures (`signoff run signoff/vga_half_X.toml`,
commit 78f8230); the node capacitances are read from the extracted netlists
(`signoff extract`).

- **vga_half_n**: the sink's resistor bank (RBR1-9 with RSS in the middle and a
  dummy bar at each end) on the left; an NMOS row with the follower MF in its own
  n-well on IN (two 9 um fingers, drain YA in the middle), the sink units MS1-9 beside their replica, the reference pair
  MN2/MN3 as A B B A with dummies (each now two 2 um fingers), the cascodes and
  the replica's MOS capacitor; a channel of metal2 buses; a PMOS row with the gate
  helper MH in its own n-well on NT, its bias, the cascodes and the steering pair,
  each under the array track it joins; the ratio array on top; the helper loop's
  RZ and MIM capacitor at the right. One p-tap ring on VSS round the cell. MF,
  the sink and MN2/MN3 sit side by side so that Y stays ~15 fF (R20).
- **vga_half_p**: the ratio array on top; under it the cascodes MKP, MC0, MQC and
  the steering pair; the source row MT1-9 with its replica MTR in the middle and
  dummies at both ends, and the replica's MOS capacitor, in one n-well on VDD; the
  two resistor arrays (RTR1-9 with RTS in the middle; RTF1-9), each with dummies
  and its own p-tap ring on VSS; the feed MTF; the follower MF in an isolated
  p-well (deep n-well) on IN, its n-well ring tapped to VDD.

![vga_half_n layout](docs/layout_vga_half_n.png)
![vga_half_p layout](docs/layout_vga_half_p.png)

The pictures are made by `make layout-png` (`layout/png.py`, KLayout with the
kit's layer colours) from the GDS of `make layout`.

Planted layout faults: `tests/faults/array_steered_on_fixed.patch` (one steered
cell's drain on the fixed unit's track in the shared array; `signoff/vga_half_p.toml`,
LVS must fail) and `tests/faults/n_half_no_turnaround.patch` (the N half's copy
MK3 strapped to OUTP instead of its turnaround; `signoff/vga.toml`, the extracted
core's gain_0db must fail). Both rebuild the layout in signoff's copy (`make layout`).

## How to run

`make setup` makes a virtual environment, `.venv`, with the distribution's
Python (`python3 -m venv`; Debian's python3-venv) and installs the packages the
project imports into it; every other target runs in it, and its `bin/` leads
`PATH`, so that signoff's post scripts and the model's command bench run in it
too (design review R29: a system-wide pip install is refused on a machine whose
only Python is the distribution's). `.ci/run` installs python3-venv and makes the
environment from `/usr/bin/python3`.

Needs ngspice, the SKY130A kit under `$PDK_ROOT`, and the sign-off command
`signoff` (installed on the machine; `signoff help`). `signoff` is the project's
sign-off: only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means
that everything that failed is listed in `signoff/pending`.

```
make setup && make tt     # set up, then the main job: draw the halves, every bench at tt, the plots
make test                 # the tests of the project's own measurement code
make step-check           # outside CI: the step bench at tt, and tightened once more (R22)
make review               # outside CI: the benches that probe inside the halves (shares, paths), schematic
make crossings            # outside CI: every bench at the crossings, docs/crossings.md
make layout               # the drawn halves from layout/vga_half_*.tcl (Magic, batch) into build/layout/
make layout-png           # docs/layout_CELL.png of each drawn half (KLayout, the kit's colours)
make echo                 # the model bench at the five corners, then the echo train: docs/echo.md, docs/echo.png
make datasheet            # signoff run of signoff/vga.toml, the psrr bench, the echo train: docs/datasheet.md
```

`make signoff` runs `make layout`, then every row at every corner
with the mismatch run and the planted faults; `.ci/run` installs what it uses,
runs `make test`, `make layout`, `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

| path | what |
|---|---|
| `benches/*.sp` | plain ngspice decks: ac, noise, hd2, loops (Tian's double injection), step, startup, supply, tgc, sweep, psrr; half_n, half_p (each half alone at 20 dB: its bandwidth row; `benches/half_dc.spice` is their shared fixture, the DC current one half takes from IN); shares, paths (design review R1, R15: they probe the reference devices by name, so they run on the schematic from `benches/review.toml`) |
| `benches/half_n_fixture.spice`, `benches/half_p_fixture.spice` | the circuit around each half alone, shared by the half benches and the model's block runs |
| `model/vga.py` | the model: gain law, HD2 of the halves and their mismatch, noise density |
| `model/blocks.py`, `model/decks/` | the model's block runs at one corner (each half alone, the steering device, the whole VGA) |
| `model/bench.py` | the command bench `model` (row model_gain) |
| `model/echo.py` | the echo train through the model (`make echo`) |
| `benches/post/tian.py` | loop gain and phase margin from the loops deck's probe data |
| `benches/post/noise_top.py` | the largest noise contributors at 5 MHz and each block's part |
| `benches/post/sat_margin.py` | the smallest VDS - VDSAT over every device of every block, from the supply deck's tables |
| `benches/crossings.toml` | the crossing corners (outside `signoff/`, so CI does not run them); `make crossings` writes `docs/crossings.md` |
| `benches/review.toml` | the review benches that read inside the halves (shares, paths), run on the schematic by `make review`, outside CI |
| `layout/vga_half_n.tcl`, `layout/vga_half_p.tcl`, `layout/ratio_array.tcl` | the halves drawn from the kit's generators (Magic Tcl); the shared PMOS-LVT ratio array as one procedure |
| `signoff/vga.toml` | the configuration (kind models): cells (both halves from their layouts), benches (the model's command bench too), project rows, the planted faults; includes the locked `signoff/vga.limits.toml` |
| `signoff/vga_half_n.toml`, `signoff/vga_half_p.toml` | the drawn halves (kind analog): DRC, LVS, C extraction and the bench `half` on the extracted half; include the locked `signoff/vga_half_n.limits.toml`, `signoff/vga_half_p.limits.toml` |
| `layout/batch.tcl`, `layout/png.py` | run one layout script in Magic with a failing exit status on error; render a drawn cell's GDS to a picture |
| `signoff/pending` | every row not met and every part not built yet |
| `tests/` | tests of the post scripts, the model, the echo train, the plot, table and datasheet code on own cases; `tests/faults/` the planted faults (patches of the layout scripts and of vga_top) |
| `docs/failures.md` | design failures met, with cause and fix |
| `docs/attempts/` | recorded attempts at rows still unmet |
| `docs/datasheet.md` | the datasheet (generated by `make datasheet` with `docs/make_datasheet.py`, from the sign-off run it names) |
| `docs/echo.md`, `docs/echo.png` | the echo train's record (generated by `make echo` or `make datasheet` with `model/echo.py`) |
| `docs/crossings.md` | the crossings table (generated by `make crossings` with `docs/crossings_table.py`, with its command and commit) |
| `docs/layout_vga_half_n.png`, `docs/layout_vga_half_p.png` | pictures of the drawn halves (generated by `make layout-png` with `layout/png.py`) |
| `docs/design_review.rst` | the second review of the plan, case by case |

## Design review (R1 to R21)

The findings of the plan's design review (R1 to R11) and of the review of the
first landing (R12 to R21), each with the run that shows it. Runs are those of
the table of results unless named (commit 78f8230), on the extracted core unless
marked schematic; tt unless a corner is named. `make review` runs the two benches
that probe inside the halves by name (shares, paths) on the schematic, since the
extraction renames the halves' devices (benches/review.toml).

| ID | finding | run | figure seen | state |
|---|---|---|---|---|
| R1 | input current must split equally between the halves | shares (make review, schematic) | N/P 0.62 at 5 MHz, 55 deg apart, 1.13 at 10 MHz (tt); 0.57 (ss_cold), 0.87 (ff_hot), 0.79 (sf), 0.53 (fs) at 5 MHz | unmet, pending; HD2 -49.6 dBc (tt), -47.8 dBc (fs), extraction |
| R2 | CMUT 5 pF against the sensors' inductive input | loops, ac | FVF loops together 54.7 deg (52.1 sf); peaking 0.63 dB (1.27 at ff_hot); Rin 610 Ohm (734 at fs, 880 at ss/1.71 V/85 C with high passives); BW >= 32.6 MHz | rows met; the plan's 400 Ohm for Rin and 1 dB of peaking (ff_hot) are not |
| R3 | a slow servo on IN, not a fast bias amplifier | loops, noise | servo 90.3 deg, ~100 kHz; its noise 0.43 pA/rtHz (0.52 at ff_hot) | met |
| R4 | the current-balance loop needs a PI-like controller | loops, startup | balance PI (zero ~0.14 MHz): 96.5 to 102.0 deg; start-up <= 20.5 us | met |
| R5 | the trim's noise must not circulate through MP2, IN, MN2 | noise | the balance's part 0.20 pA/rtHz (0.17 to 0.29 over the corners) | met |
| R6 | P sensor headroom: LVT reference, saturation margin >= 50 mV | supply | every device of the halves >= 54 mV at the five corners (P follower 54.8 mV at ss_cold; N follower, now W/L 18/0.5, 67 mV) | met |
| R7 | follower bodies on IN; servo outputs within 0.2 V of the rails | supply | GN 0.18 V at ss_cold, 113 mV above the servo's output limit; GP 1.43 V at tt, below T's limit (VDD - ~0.15 V) | met (GN's level is the N follower's, below the plan's 0.28 V) |
| R8 | VSET at VDD/2 through a diode replica | supply | V(IN) - VDD/2 +7.4 mV (tt), +12.9 (ss_cold), +1.7 (ff_hot) | met |
| R9 | noise budget 3.9 pA/rtHz; long devices; filtered biases | noise | 3.59 pA/rtHz (tt), 4.23 (ff_hot); top five printed | row met; over the plan's 3.9 at ff_hot |
| R10 | gain settles fast after a downward step | step | down 5.6 ns, up 6.5 ns (tt); worst 7.8 ns (ff_hot) | met |
| R11 | each FVF loop can be broken | loops | break pairs YA/YB, ZA/ZB, XA/XB (vga_bias) and HA/HB (the gate helper); each loop printed by name | met |
| R12 | the balance's sense must carry no signal; start-up | startup, ac, make crossings | sense = sum of both references' fingers; start-up <= 20.5 us (ss_cold), <= 17.5 us at the crossings (docs/crossings.md); Rin <= 734 Ohm (fs), 880 Ohm at ss/1.71 V/85 C (rin_ss_hot) | met |
| R13 | IQ_N not held; output DC unbounded | supply (out_offset_ua), startup | both followers' currents from one replica: IQ_N - IQ_P within 0.13 uA at every corner; output DC -1.20 to +0.60 uA; spread 4.65 uA on the extraction, 3.75 uA on the schematic (sigma, 20 samples) | offset met; spread unmet (pending, attempts recorded) |
| R14 | references and ratio devices at different VDS | paths (r14_*, make review, schematic) | MN3 - MN2 within 5.5 mV; each reference against its fixed unit within 21 mV; against the steered units (drain NS, under the steering pair) up to 60 mV (N) and 75 mV (P) at ff_hot, 4.5 and -1.5 mV at tt; gain ends -0.10 and 19.80 dB (extraction, tt), within their rows at every corner | met (the ac rows the review names) |
| R15 | N path pole near 27 MHz | paths (make review, schematic) | N - P phase at 10 MHz 4.6 deg (tt), at most 5.0 (ss_cold) over the corners | 6 deg met; decision 5's 150 MHz pole is not (the N path lags as a pole near 120 MHz would) |
| R16 | bias devices outside saturation | supply (sat_margin) | every device of every block at three gains: >= 27 mV at the five corners (the converter's tail at ss_cold); crossings in docs/crossings.md | met |
| R17 | IQ set by copies of other sizes | startup, supply | the sense is one 3 um finger of the four-finger units of each array; IQ 7.89 to 8.14 uA over the corners (the balance's clamp no longer conducts at the working point) | met |
| R18 | crossings not run | make crossings | docs/crossings.md (commit 78f8230, extracted core): every locked and project row met at the five crossings (Rin <= 882 Ohm, start-up <= 17.5 us, pm_local >= 51.0 deg; stretch rows aside); five cases kept as rows (rin_ff_lv, rin_ss_hot, pm_local_ff_cold, startup_ss_hot, startup_ff_lv); the halves' devices 27 mV past VDSAT at ff/1.71 V/85 C (no row) | met |
| R19 | supply rejection unmeasured | psrr | 2.22 uA/V input-referred, 157 uA/V output common mode at 1 MHz (tt); 2.52 uA/V worst (ff_hot) | figure recorded (no row) |
| R20 | loop nodes sensitive to layout | loops, hd2, ac on the extracted core against the schematic (same commit) | drawn: Y 14.7 fF, Z 82.9 fF, NT 75.4 fF (estimate 30). FVF loops together 53.6 -> 54.7 deg (tt); N FVF 86.7 -> 86.1, P FVF 102.2 -> 102.9; gate helper 59.6 -> 55.4 (tt), 50.5 -> 48.0 deg (ff_hot, the row's worst); HD2 -50.3 -> -49.6 dBc (tt), -48.0 -> -47.8 (fs); BW 38.5 -> 36.6 MHz (tt), 34.1 -> 32.6 (fs) | rows met on the extraction; the gate helper at ff_hot is the thinnest margin (3.0 deg) |
| R21 | the gain law is ratiometric to VDD | sweep | the converter's taps are fractions of VDD (vga_gainctl) | stated here; the model's law takes VDD when the model is built |

## Where the design leaves the plan

- **Gate helper's bias (R23).** MH's current comes from vga_bias's new output VBH
  and follows the PMOS threshold and VDD (a PMOS-LVT at VSG = VDD/2 plus a small
  fixed part, x10 into MHB: 16 uA at sf/1.71 V/0 C, 40 at tt, 78 at fs/1.89 V/85 C,
  schematic), so that HA = VDD - VSG(MPD) - VSG(MH) stays between MK3's and MKD's
  limits at every corner; MH is W/L 16/0.38. vga_bias and vga_half_n gain the port VBH.
- **The balance's senses clipped (R24).** Each half's IQ sense reaches
  vga_biasamp_p on its own pin (IQN, IQP), is clipped at twice its working current,
  and only then summed, so a large burst, which cuts each class-A reference off in
  turn, no longer winds up the integrator; the balance's loop breaks at QA/QB.
- **Current balance (architecture decision 1, as revised).** GP - GN moves each
  reference by ~0.7 mA/V, so the spacing is not trimmed across C_GG by a folded
  cascode. vga_biasamp_p hangs GP one replica stack above GN: a replica of the P
  follower (NMOS-LVT diode) over a replica of the N follower (PMOS-LVT, gate GN),
  each at the followers' current density and drain voltage, so the stack tracks
  the spacing the followers need over process, supply and temperature (its
  current is 6.1 to 6.3 uA at the five corners: supply bench's device tables,
  extraction). A PI integrator (C_I ~60 pF, RZ) trims the stack's current; its
  input sums one 3 um finger of each reference array (IQ_N/4 from the N
  turnaround's array at IQN, IQ_P/4 from MP2's at IQP), each clipped at twice its
  working current first (R24), which carries no signal to the extent that the
  shares match, against two VBN units. An anti-windup clamp holds the integrator
  near a replica of its working level at power-up. Ports: vga_biasamp_p is
  `VDD VSS GN GP IQN IQP QA QB VBN VBP VCN VCP` (QA, the clipped sum, and QB, the
  integrator's input, are the loop's break pair, joined in vga_top).
- **IQ_N - IQ_P by construction (R13).** The P follower source's replica is fed
  by a copy of the N sink's replica (same device over the same nine resistor
  units), so both followers carry one current; vga_half_n exports its sink's
  bias as port NB and vga_half_p takes it. The P source units are
  pfet_01v8_lvt W/L 8/2 with 0.15 V of degeneration (the N sink's 0.2 V left
  them near triode at ff/1.89 V/85 C with high resistors).
- **Drains equalised (R14) and the N path (R15).** MN2 and MN3 sit under equal
  VCN cascodes, MP2 and the turnaround MPD under twins of the output cascode
  (VCP). MPD is not a diode: a PMOS-LVT source follower (the gate helper MH,
  ~42 uA) drives NT, the eleven unit gates, and the helper loop (MPD, its
  cascode, MH) is compensated on HA with ~90 fF and ~14 kOhm. vga_half_n has a
  break pair HA/HB for that loop, joined in vga_top.
- **Array units as four fingers.** Each unit of the reference arrays (MP2, MPD and
  the ratio units, W/L 12/1) is four 3 um fingers (nf=4), so the sense finger is
  the same device; a single 12 um finger carries 28% less current density in
  the kit's models (own run).
- **IN servo** is a single-stage OTA rather than a folded cascode, so that GN
  can go down to ~0.18 V (ss_cold, supply bench): a weak-inversion PMOS-LVT pair with a tail
  each (~1.3 uA) and a poly resistor between the sources that sets its Gm, into a
  weak-inversion NMOS mirror (output limit ~0.07 V at ss_cold).
- **P follower** is nfet_01v8_lvt W/L 24/0.5 (the plan's 12/0.5 left it 23 mV past
  VDSAT at ss_cold; R6, supply bench, schematic).
- **MN2 and MN3** are nfet_01v8_lvt (the plan's LVT option), W/L 4/2, each four
  1 um fingers (nf = 4) drawn as two source-drain-source cells, A B B A in one
  diffusion with VSS dummies at both ends (design review R25; W = 8 in 2 um fingers
  would keep the old VGS but took pm_local to 43.2 deg).
- **Follower sources** are degenerated and replica-biased inside each half
  (noise); their resistors are 1.41 um poly, the replicas' nine units in series.
- **vga_bias has two more ports, XA and XB**, its VSET buffer's FVF break pair, so
  that the loops bench can measure that loop as it does the halves'. Its VCN
  replica puts the NMOS cascodes' sources at ~0.24 V (0.22 to 0.27 V over the
  corners; supply bench's device tables).
- **Followers** are wider than the plan's 12/0.5: the N follower pfet_01v8_lvt
  W/L 24/0.5 (two 12 um fingers), the P follower nfet_01v8_lvt 36/0.5 (two 18 um
  fingers). IN sits near VDD/2, so the headroom VDD - VSG(MP2) - VGS(MN2) is split
  between them by IN's level; the N side is tightest at ss_cold, the P side at
  sf/1.71 V/0 C (design review R23's crossing). Wider followers lower both VDSATs
  (docs/failures.md 53), and their gm lowers Rin. The balance's replicas follow
  them (8/0.5 and 12/0.5).
- **No gate pad on the N side** (R1): the shares still differ (N/P 0.62 at 5 MHz at tt; bench shares, make review, schematic).
- **Model (architecture, "Model (third step)").** x(VCTRL) in the gain law is the
  small-signal steered fraction, derived from the DC fraction and the steering
  devices' gm/ID (the DC fraction alone missed the VGA by 1.3 dB at 0.8 V: the
  pair is in moderate inversion; docs/failures.md). The noise density's block
  contributions come from the whole VGA's .noise split by block at the two ends,
  not from separate block .noise runs. The model's bench runs the whole VGA at the
  five control points itself, beside the block runs.

## Not done yet

The unmet project row `output_offset_mismatch` (docs/attempts), the echo train's
level misses (docs/echo.md), review items R1 and R15's pole and the noise stretch
target are listed in `signoff/pending`. The dB-linear ramp generator is the
specification's later work.
