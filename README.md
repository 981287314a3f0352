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
DRC-clean, LVS-matched and extracted (C only). VCTRL mode meets every locked row
with both halves extracted inside the VGA at the five corners and in the 20-sample
mismatch run at tt, and every project row but `output_offset_mismatch` (seven
attempts recorded). TGC mode, the analog half of the specification's later work (a
dB-linear ramp generator), is built on transistors: a 12-bit gain DAC that sets the
steered fraction as a ratio of unit currents, the mode in the converter, and a
pre-distortion table made at tt; its law, range, noise, supply and saturation rows
run in CI, its mismatch row is unmet, and the benches of its code steps (settling,
glitch) and of the DAC's steps at every carry are built but too slow for CI yet, so
their rows wait in `signoff/pending` (see "TGC mode" below). Everything open is in
`signoff/pending`. The sequencer (SystemVerilog) is the next work.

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
 VCTRL ─► vga_gainctl ── VSP, VSM (replica-loaded, degenerated pair; ends clamped) ──► both steering pairs
 TGC_EN ─┘    ▲ in TGC mode: V->I and comparators off, fold cut, clamps from END_LO / END_HI
 D11..D0, LE ─► vga_gaindac: thermometer decode ─ latches (LE) ─ 64 units + fine splitter ─► VSP, VSM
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
| `ip/vga_gainctl.spice` | VCTRL to VSP/VSM (VCTRL mode); in TGC mode (TGC_EN) the V->I pair and the end comparators off, the fold MXH cut by MXS, the clamps MUP and MUM driven from END_LO and END_HI; the replica loads (13.33/1, two fingers) serve both modes |
| `ip/vga_gaindac.spice` | the gain DAC of TGC mode: x = D/4096 as a ratio of unit currents (64 coarse units of 375 nA, the current unit into a 64-way splitter), thermometer decode before 69 latches transparent while LE is high, 24 uA total from three VBP units; off with TGC_EN low |
| `ip/vga_top.spice` | wiring only; pins VDD VSS IREF VCTRL IN OUTP OUTN TGC_EN LE END_LO END_HI D11..D0 (VCTRL mode: tie TGC_EN, LE, END_LO, END_HI and D low) (joins the break pairs XA-XB, YA-YB, ZA-ZB, HA-HB, QA-QB; carries IQN, IQP, NB and VBH) |

## Results

Two columns per row: **schematic** (the halves' netlists, no wiring) and
**extraction** (both halves from their layouts, capacitance only, inside
vga_top; the other blocks are schematic). The five corners are those of the
locked limits (tt; ss_cold: ss, 1.71 V, 0 C; ff_hot: ff, 1.89 V, 85 C; sf; fs;
res/cap as locked). Runs, after `make layout`:
- extraction: the sign-off run `signoff run signoff/vga.toml` of `make datasheet`
  at commit 41a2591 (every row at its own corners, the mismatch rows with 20
  fixed-seed samples at tt, the faults), whose table is
  build/signoff/vga/spec/table.md;
- schematic: at commit 6646269, whose circuit differs from 41a2591 only in the
  gate helper's compensation MIM (6.4 against 6.8 um square): `signoff sim
  signoff/vga.toml ac noise hd2 loops step startup supply tgc sweep psrr overload
  model --schematic --samples 0` and, for the mismatch rows, `signoff sim
  signoff/vga.toml hd2 supply --corner tt --schematic` (20 samples). The model
  bench failed in that schematic run (docs/failures.md 54; mended in the next
  commit); its schematic figures at tt are from `signoff sim signoff/vga.toml
  model --corner tt --schematic` after the mend.
Each crossing row is read at its own corner and conditions (shown in brackets).

| row | limit | tt schematic | tt extraction | worst schematic | worst extraction | met |
|---|---|---|---|---|---|---|
| gain_0db | at least -1.5, at most 1.5 dB | -0.088 | -0.100 | -0.216 (ff_hot) | -0.225 (ff_hot) | yes |
| gain_20db | at least 18.5, at most 21.5 dB | 19.82 | 19.81 | 19.34 (ff_hot) | 19.31 (ff_hot) | yes |
| bw_20db | at least 10 MHz | 38.84 | 35.94 | 34.22 (fs) | 31.67 (fs) | yes |
| noise | at most 5 pA/rtHz | 3.48 | 3.51 | 4.09 (ff_hot) | 4.13 (ff_hot) | yes |
| hd2 | at most -38 dBc | -50.07 | -49.21 | -47.99 (fs) | -47.45 (fs) | yes |
| hd2_mismatch | at most -38 dBc |  |  | -47.39 (tt sample 17) | -47.38 (tt sample 19) | yes |
| rin | at most 1000 Ohm | 566.1 | 603.9 | 668.6 (fs) | 718.8 (fs) | yes |
| pm_bias | at least 45 deg | 90.41 | 90.41 | 89.40 (ff_hot) | 89.39 (ff_hot) | yes |
| settle | at most 60 ns | 6.25 | 6.48 | 7.45 (ff_hot) | 7.72 (ff_hot) | yes |
| idd | at most 350 uA | 328.7 | 328.7 | 328.7 (tt) | 328.7 (tt) | yes |
| tgc_tt | at most 1.5 dB | 0.290 | 0.320 | 0.290 (tt) | 0.320 (tt) | yes |
| tgc | at most 1.5 dB | 0.290 | 0.320 | 0.699 (ff_hot) | 0.718 (ff_hot) | yes |
| pm_local | at least 45 deg | 54.96 | 55.40 | 52.59 (sf) | 53.10 (sf) | yes |
| startup | at most 30 us | 15.23 | 15.17 | 20.57 (ss_cold) | 20.51 (ss_cold) | yes |
| model_gain | at most 0.5 dB | 0.071 | 0.070 |  | 0.097 (ff_hot) | yes |
| hd2_stretch | at most -46 dBc | -50.07 | -49.21 | -50.07 (tt) | -49.21 (tt) | yes (stretch) |
| noise_stretch | at most 3 pA/rtHz | 3.48 | 3.51 | 3.48 (tt) | 3.51 (tt) | no (stretch) |
| gain_slope (project) | at most 100 dB/V | 69.67 | 69.67 | 73.70 (sf) | 73.15 (sf) | yes |
| gain_monotonic (project) | at least -0.01 dB | 4.9e-10 | -5.7e-10 | -5e-09 (sf) | -2.7e-09 (ss_cold) | yes |
| output_offset (project, R13) | at least -2, at most 2 uA | 0.118 | 0.118 | -1.19 (ss_cold) | -1.17 (ss_cold) | yes |
| output_offset_mismatch (project, R13) | at most 3 uA |  |  | 3.88 (tt, sigma of 20 samples) | 5.77 (tt, sigma of 20 samples) | **no** (pending, docs/attempts) |
| model_gain_vdd (project, R28) | at most 0.5 dB | 0.122 | 0.121 |  | 0.121 (tt) | yes |
| rin_ff_lv (project, R18) | at most 1000 Ohm |  |  | 722.8 (ff_hot vdd=1.71) | 761.4 (ff_hot vdd=1.71) | yes |
| rin_ss_hot (project, R18) | at most 1000 Ohm |  |  | 805.1 (ss_cold temp=85) | 864.9 (ss_cold temp=85) | yes |
| pm_local_ff_cold (project, R18) | at least 45 deg |  |  | 51.98 (ff_hot temp=0 vdd=1.89) | 52.37 (ff_hot temp=0 vdd=1.89) | yes |
| startup_ss_hot (project, R18) | at most 30 us |  |  | 17.18 (ss_cold temp=85) | 17.08 (ss_cold temp=85) | yes |
| startup_ff_lv (project, R18) | at most 30 us |  |  | 13.26 (ff_hot vdd=1.71) | 13.22 (ff_hot vdd=1.71) | yes |
| rin_fs_hot_lv (project) | at most 1000 Ohm |  |  | 910.4 (fs temp=85 vdd=1.71) | 982.5 (fs temp=85 vdd=1.71) | yes |
| sat_margin (project, R16, R23) | at least 0 mV | 74.81 | 74.81 | 26.81 (ss_cold) | 26.81 (ss_cold) | yes |
| sat_margin_fs_hot_hv (project, R23) | at least 0 mV |  |  | 10.34 (fs temp=85 vdd=1.89) | 10.36 (fs temp=85 vdd=1.89) | yes |
| sat_margin_sf_cold_lv (project, R23) | at least 0 mV |  |  | 5.77 (sf temp=0 vdd=1.71) | 5.76 (sf temp=0 vdd=1.71) | yes |
| sat_half_n (project, R6) | at least 50 mV | 74.81 | 74.81 | 63.26 (ss_cold) | 65.17 (ss_cold) | yes |
| sat_half_p (project, R6) | at least 50 mV | 203.4 | 203.4 | 61.13 (ss_cold) | 61.17 (ss_cold) | yes |
| overload_gain (project, R24) | at most 0.5 dB | 5.7e-05 | 0.0011 | 0.010 (ff_hot) | 0.014 (ff_hot) | yes |
| overload_iq (project, R24) | at most 10 % | 0.061 | 0.123 | 1.90 (ff_hot) | 2.04 (ff_hot) | yes |

Over 80 samples (`signoff sim signoff/vga.toml supply --corner tt --samples 80`,
extraction, same commit) the output DC spreads 4.18 uA; a sigma from 20 samples
is itself uncertain by ~16%.

Each half alone (its own configuration, kind analog: DRC, LVS, extraction and the
bench `half`; `signoff run signoff/vga_half_n.toml` and `signoff/vga_half_p.toml`,
vga_half_n at commit 41a2591, vga_half_p at 8af3c36, whose P half is the same):

| row | limit | bench | tt | ss_cold | ff_hot | met |
|---|---|---|---|---|---|---|
| bw_20db, vga_half_n (extraction) | >= 10 MHz | half_n | 31.8 MHz | 25.1 MHz | 31.4 MHz | yes |
| bw_20db, vga_half_p (extraction) | >= 10 MHz | half_p | 20.5 MHz | 20.9 MHz | 18.0 MHz | yes |

The extracted core's figures sit close to the schematic's: the wiring costs ~5
to 7% of bandwidth and adds ~7% to the input resistance (IN, Y and Z wiring); DC
figures do not move (the extraction adds capacitance only). `output_offset_mismatch`
reads 5.77 uA on the extraction against 3.88 on the schematic over the same 20
seeds (5.61 at 6646269), and 4.18 uA over 80 extracted samples (6646269): in the extraction each drawn finger
is its own device with its own mismatch draw, so the fixed seeds fall on other
devices, and a sigma from 20 samples is itself uncertain by ~16%.

Also printed by the benches (the sign-off run of 6646269, extraction; the
datasheet's "Other figures" has those of 41a2591 at every corner): peaking at 20 dB 0.52 dB at tt, 1.07 dB
at ff_hot (ac); IQ 7.99 uA at tt, 7.68 to 8.20 uA over the corners, IQ_N and IQ_P
within 0.11 uA of each other (startup); V(IN) - VDD/2 +7.0 mV at tt, +12.3 mV at
ss_cold (supply); supply current at 20 dB 328.7 uA at tt, 366.8 uA at ff_hot and
352.1 uA at fs (no row outside tt); the largest noise contributors at tt (the N
sink's resistor RSS 1.14, the P source's RTS 0.87, the fingers of MN2 and MN3 0.77
each, pA/rtHz) and each block's part (N half 2.83, P half 1.25, servo 0.43,
balance 0.20) (noise); each loop's margin by name at tt: servo 90.4, balance
101.6, bias buffer 71.7, gate helper 55.7, N FVF 89.5, P FVF 102.9, both FVF loops
together 55.4 deg (loops); supply rejection at 20 dB and 1 MHz: 2.04 uA/V at the
input, 19.9 uA/V differential and 158 uA/V of output common mode at the output
(tt), 2.38 uA/V input-referred at ff_hot (psrr, no row). The `sweep` bench writes
the gain law, `ac` the three responses and `hd2` the output waveform for the
plots below.

![gain against VCTRL](docs/gain_vs_vctrl.png)
![magnitude response](docs/magnitude.png)
![HD2 spectrum at 0 dB](docs/hd2_spectrum.png)

The plots are made by `docs/make_plots.py` from the tt runs (`make tt`, extraction; the run of R29's check below, commit 26b2bb6).

The crossings (ss, 1.71 V, 85 C; ff, 1.89 V, 0 C; ff, 1.71 V, 85 C; ss with
low and ff with high resistors and capacitors; and, since design review R23, fs at
1.89 V and 85 C, sf at 1.71 V and 0 C, and fs at 1.71 V and 85 C) are in `docs/crossings.md`,
made by `make crossings` (outside CI; every bench of `signoff/vga.toml`, so on
the extracted core; commit ab823b2). Every locked row is met there but one, which
was then mended: the gate helper's loop (pm_local) read 44.8 deg at ss with low
passives; with its compensation MIM at 6.8 um square (commit 41a2591) it reads
48.4 deg there (`signoff sim benches/crossings.toml loops --corner x_ss_cold_rlo`).
The table also shows what no row holds at the crossings: the supply current over
350 uA where fast and hot (the row is at tt only), the halves' devices under R6's
50 mV (held at the five corners; the rows at the crossings ask 0 mV and are met),
and the project row output_offset at -2.41 and -2.45 uA at fs and 85 C (listed in
`signoff/pending`).

## TGC mode

TGC mode (architecture, "TGC mode: the ramp generator", decisions 9 to 12) sets the
gain from a 12-bit code. The gain DAC sinks the replica loads' 24 uA split as
x_dc = D/4096, a ratio of unit currents; the steering pairs of both halves copy the
split from the replica loads, and the signal divides between each pair's sides as
their transconductances, so the code for each gain comes from a pre-distortion table.

Pins (vga_top): TGC_EN high selects the mode; D11..D0 the code; LE the strobe: the
DAC's latches are transparent while LE is high, so every switch changes on LE's
rising edge, half a clock (25 ns at 20 MHz) after D; D may change at LE's falling
edge (two slow inverters on each code input hold the decode ~1 ns). END_LO (the 0 dB
code, D = 0) and END_HI (the top code, D = 4095) clamp the off-going gate, as
VCTRL mode's comparators do, decoded from the code by the sequencer. Logic levels
come from the logic's own supply.

Table: `make table` runs `benches/tgc_sweep.sp` (the whole VGA at tt, drawn halves
extracted, ac at 1 MHz at 33 codes) and `model/tgc_table.py` inverts its gain into
`rtl/vga_tgc_table.hex` (321 codes, one per 1/16 dB from 0 to 20 dB, for the
sequencer and the model) and `benches/tgc_codes.spice` (the eleven law codes, for the
benches); both are generated, with the run they came from in their first line. The
line runs from the 0 dB code to the top code, so the range is what the top end gives.
Law codes (table of this step): 0, 59, 146, 270, 453, 731, 1166, 1833, 2722, 3582, 4095
for 0, 2, ..., 20 dB.

Changes to VCTRL mode: the steering pairs are W/L 40/1 in six fingers and the replica
loads 13.33/1 in two (the same W/L as before, four times the area, for T4's matching;
both halves redrawn, `layout/steer_pair.tcl`); the fold MXH has a series switch and the
end comparators' outputs leave through switches that TGC mode opens (failure 60). One
pair of replica loads serves both modes: the V->I pair and the DAC each sink 24 uA from
them, so both run them at the pairs' density, and a second set would load VSP/VSM with
its gates in both modes or put a switch's drop into the replica's VSG. Every VCTRL-mode
row is rerun by the sign-off run below.

| row (project) | limit | tt (extraction) | five corners (extraction) | met |
|---|---|---|---|---|
| tgc_law_err | conformance <= 0.25 dB | 0.0067 | not read yet | see pending |
| tgc_range | 19.5 to 20.5 dB | 19.95 | not read yet | see pending |
| tgc_law_mismatch | sigma at the 8 dB code <= 0.25 dB (20 samples, tt) | | not read yet | see pending |
| tgc_noise_10db | <= 5 pA/rtHz | 3.98 | not read yet | see pending |
| idd_tgc | <= 350 uA (tt, 20 dB code) | 333.8 | | yes |
| sat_margin_tgc | >= 0 mV, every device that counts, 20/10/0 dB codes | 51.0 (the DAC's splitter) | not read yet | see pending |
| model_tgc | model against the VGA at the eleven codes <= 0.5 dB | 0.411 | not read yet | see pending |
| dac_step, dac_monotonic | <= 0.1 dB; no step below -0.1 LSB | not in CI (pending `dac_rows`) | | not run |
| tgc_settle, tgc_settle_low, tgc_glitch | <= 60 ns; <= 300 ns; <= 0.2 dB | not in CI (pending `tgc_step_rows`) | | not run; glitch unmet in the DAC's fixture |

Runs: tt columns from `signoff sim signoff/vga.toml ... --corner tt --samples 0` on the
working tree that became commit 0fcdd7f (tgc_law, noise_tgc: before the comparator
switches of failure 60 and the latch reset of failure 61, which touch neither at these
codes), supply_tgc on the tree after failure 60's mend (idd and saturation, the bench's
drivers exempted on rereading its tables), model_tgc from `signoff sim signoff/vga.toml
model --corner tt` before failure 61's mend. Five-corner columns: not read yet: the
clean-clone `.ci/run` of b35f71d had not finished when this was written. The gain DAC and
the converter are schematics (not drawn); the halves are extracted in every run.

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

Model against the extracted VGA (the sign-off run of 6646269, `make datasheet`; the
run of 41a2591 reads model_gain 0.070 at tt and 0.097 worst, model_gain_vdd 0.121,
halves extracted; the model's block runs and the VGA at each corner):

| figure | tt | ss_cold | ff_hot | sf | fs |
|---|---|---|---|---|---|
| model_gain: largest gain difference over the five points (row, <= 0.5 dB) | 0.070 | 0.055 | 0.099 | 0.057 | 0.070 |
| model fitted at the corner's supply against the VGA at 1.71 and 1.89 V (row model_gain_vdd at tt, <= 0.5 dB) | 0.121 | 0.086 | 0.977 | 0.095 | 0.143 |
| HD2 at 5 MHz, 0 dB: model (dBc) | -49.9 | -51.1 | -50.4 | -53.1 | -48.1 |
| HD2 at 5 MHz, 0 dB: bench hd2, extraction (dBc) | -49.3 | -51.9 | -49.2 | -52.7 | -47.5 |
| noise at 0.8 V, 5 MHz: model against the VGA's .noise (%) | -0.82 | -0.79 | -0.78 | -0.81 | -0.78 |

The supply row: at tt both supplies lie 90 mV from the fit, and the law moved by
half the supply step meets the VGA within 0.12 dB. At the corners whose own supply
is an end, one point is the fit itself and the other lies 180 mV away: within
0.09 dB at ss_cold (fit at 1.71 V), but 0.98 dB at ff_hot (fit at 1.89 V, compared
at 1.71 V). The row holds the model at tt only, as design review R28 asks; the
ff_hot figure says the half-step shift is not the whole of the supply's effect
there.

The noise at the two ends is where the model is fitted (at 20 dB it gives the
noise bench's 3.52 pA/rtHz at tt by construction); the middle is its check. The
planted fault `top_p_steering_swapped` (vga_top wires the P half's steering
gates the wrong way round; each half alone is unchanged) moves the row's figure
to 17.96 dB at tt (own run of the model bench on a patched copy at the model step, commit ba32ca0; signoff's fault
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
| vga_half_n | 6614.2 | 413.8 | Magic DRC 0, KLayout DRC 0, LVS match, C extraction | Y = YA + YB 20.7, NT 71.9, HA 12.7, IN 24.0 |
| vga_half_p | 6718.9 | 613.2 | Magic DRC 0, KLayout DRC 0, LVS match, C extraction | Z = ZA + ZB 81.4, IN 25.1 |

Area and wiring_fF are signoff's figures (`signoff run signoff/vga_half_X.toml`,
commit 41a2591 for vga_half_n, 8af3c36 for vga_half_p); the node capacitances are
read from the extracted netlists (`signoff extract`, same commit: the sum of the
wiring capacitors on each net).

- **vga_half_n**: the sink's resistor bank (RBR1-9 with RSS in the middle and a
  dummy bar at each end) on the left; the follower MF in its own n-well on IN (two
  12 um fingers, drain YA in the middle); right of it two NMOS rows: row 1 holds
  the replica MBR, the reference pair MN2/MN3 and their cascodes, row 2 the sink
  units MS1-9. Every matched diffusion ends on its source net with a dummy finger
  tied to that net (design review R25): the pair is
  `VSS | VSS DMN2 VSS DMN3 VSS DMN3 VSS DMN2 VSS | VSS` (each device two
  source-drain-source cells of 1 um fingers, A B B A), the sink
  `NSS | NSS YA NSS ... YA NSS | NSS` and the replica, in its own diffusion,
  `NBS | NBS NB NBS | NBS`, so no dummy bridges two signal nets. Then a channel of
  metal2 buses; a PMOS row with the gate helper MH in its own n-well on NT, its
  bias MHB (gate VBH), the cascodes and the steering pair, each under the array
  track it joins; the ratio array on top; the helper loop's RZ and MIM capacitor at
  the right. One p-tap ring on VSS round the cell. MF, the pair and the sink sit
  side by side so that Y stays ~21 fF (R20).
- **vga_half_p**: the ratio array on top; under it the cascodes MKP, MC0, MQC and
  the steering pair; the source row MT1-9 with its replica MTR in the middle and
  dummies at both ends, and the replica's MOS capacitor, in one n-well on VDD; the
  two resistor arrays (RTR1-9 with RTS in the middle; RTF1-9), each with dummies
  and its own p-tap ring on VSS; the feed MTF (drawn as the N half's MBR, with
  dummies on its source PFS); the follower MF (two 18 um fingers, drain ZA in the
  middle) in an isolated p-well (deep n-well) on IN, its n-well ring tapped to VDD.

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
make table                # TGC mode's pre-distortion table from the VGA at tt (rtl/vga_tgc_table.hex, benches/tgc_codes.spice)
make tgc-slow             # outside CI: the benches dac and tgc_step at the five corners (their rows are pending)
make dac-sweep            # outside CI: every code of the gain DAC at the five corners, docs/dac_sweep.md
```

`make signoff` runs `make layout`, then every row at every corner
with the mismatch run and the planted faults; `.ci/run` installs what it uses,
runs `make test`, `make layout`, `signoff run` on each configuration in `signoff/` and prints
`signoff/pending`.

| path | what |
|---|---|
| `benches/*.sp` | plain ngspice decks: ac, noise, hd2, loops (Tian's double injection), step (two copies of the VGA in one run, R22), startup, supply, tgc, sweep, psrr, overload (R24); half_n, half_p (each half alone at 20 dB: its bandwidth row; `benches/half_dc.spice` is their shared fixture, the DC current one half takes from IN); shares, paths (design review R1, R15: they probe the reference devices by name, so they run on the schematic from `benches/review.toml`) |
| `benches/tgc_law.sp`, `noise_tgc.sp`, `supply_tgc.sp` | TGC mode in CI: the law at the table's eleven codes (ac, 1 MHz; also 20 samples), the noise at the 10 dB code, the supply bench at the 20 dB code (idd, saturation at 20/10/0 dB codes) |
| `benches/dac.sp`, `tgc_step.sp`, `dac_sweep.sp`, `tgc_sweep.sp`, `benches/table.toml` | TGC mode outside CI: the DAC's steps at every carry, the code steps' settling and a carry's glitch (make tgc-slow), every code (make dac-sweep), the table's sweep (make table) |
| `benches/tgc_code.spice`, `benches/drive.spice` | the sequencer's lines as the benches drive them (code sequence, LE half a clock after D, END_LO/END_HI, skewed bits) through a logic driver of buf_2's sizes |
| `model/tgc_table.py` | the pre-distortion table from the tt sweep: `rtl/vga_tgc_table.hex` and `benches/tgc_codes.spice` (both generated) |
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
| `layout/vga_half_n.tcl`, `layout/vga_half_p.tcl`, `layout/ratio_array.tcl`, `layout/steer_pair.tcl` | the halves drawn from the kit's generators (Magic Tcl); the shared PMOS-LVT ratio array and the steering pair each as one procedure |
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

## Design review (R1 to R30, T1 to T4)

The findings of the plan's design review (R1 to R11), of the review of the first
landing (R12 to R21) and of the review of the built specification (R22 to R30),
each with the run that shows it. Runs are those of the table of results (commit
41a2591 for the extraction, 6646269 for the schematic) unless named; tt
unless a corner is named. `make review` runs the two benches that probe inside
the halves by name (shares, paths) on the schematic, since the extraction renames
the halves' devices (benches/review.toml); its figures below are from `make
review` at commit 41a2591 (R1's shares did not move from 6646269's run; the
N - P phase rose by ~0.5 deg with the larger compensation MIM).

| ID | finding | run | figure seen | state |
|---|---|---|---|---|
| R1 | input current must split equally between the halves | shares (make review, schematic) | N/P 0.60 at 5 MHz, 55 deg apart, 1.09 at 10 MHz (tt); 0.49 (ss_cold), 0.88 (ff_hot), 0.73 (sf), 0.53 (fs) at 5 MHz | unmet, pending; HD2 -49.2 dBc (tt), -47.5 dBc (fs), extraction |
| R2 | CMUT 5 pF against the sensors' inductive input | loops, ac | FVF loops together 55.4 deg (tt), >= 52 at every corner (pm_local, with the gate helper: >= 53.1); peaking 0.52 dB (1.07 at ff_hot); Rin 604 Ohm (719 at fs, 865 at ss/1.71 V/85 C, 982 at fs/1.71 V/85 C); BW >= 31.9 MHz | rows met; the plan's 400 Ohm for Rin and 1 dB of peaking (ff_hot) are not |
| R3 | a slow servo on IN, not a fast bias amplifier | loops, noise | servo 90.4 deg (>= 89.4), ~100 kHz; its noise 0.43 pA/rtHz (0.52 at ff_hot) | met |
| R4 | the current-balance loop needs a PI-like controller | loops, startup | balance PI (zero ~0.14 MHz), broken at QA/QB: 96.6 to 102.1 deg; start-up <= 20.5 us | met |
| R5 | the trim's noise must not circulate through MP2, IN, MN2 | noise | the balance's part 0.20 pA/rtHz (0.18 to 0.28 over the corners) | met |
| R6 | P sensor headroom: LVT reference, saturation margin >= 50 mV | supply (rows sat_half_n, sat_half_p) | every device of the halves >= 61.2 mV at the five corners (P half 61.2, N half 65.2 mV at ss_cold), with both followers widened (N 24/0.5, P 36/0.5) | met |
| R7 | follower bodies on IN; servo outputs within 0.2 V of the rails | supply | GN 0.20 V at ss_cold, 133 mV above the servo's output limit; GP 1.41 V at tt, 1.44 V at fs | met (GN's level is the N follower's, below the plan's 0.28 V) |
| R8 | VSET at VDD/2 through a diode replica | supply | V(IN) - VDD/2 +7.0 mV (tt), +12.3 (ss_cold), +1.2 (ff_hot) | met |
| R9 | noise budget 3.9 pA/rtHz; long devices; filtered biases | noise | 3.52 pA/rtHz (tt), 4.15 (ff_hot); top five printed | row met; over the plan's 3.9 at ff_hot |
| R10 | gain settles fast after a downward step | step | down 5.6 ns, up 6.5 ns (tt); worst 7.7 ns (up, ff_hot) | met |
| R11 | each FVF loop can be broken | loops | break pairs YA/YB, ZA/ZB, XA/XB (vga_bias), HA/HB (the gate helper) and QA/QB (the balance); each loop printed by name | met |
| R12 | the balance's sense must carry no signal; start-up | startup, ac, make crossings | sense = sum of both references' fingers; start-up <= 20.5 us (ss_cold), crossings in docs/crossings.md; Rin <= 719 Ohm (fs), 865 Ohm at ss/1.71 V/85 C (rin_ss_hot) | met |
| R13 | IQ_N not held; output DC unbounded | supply (out_offset_ua), startup | both followers' currents from one replica: IQ_N - IQ_P within 0.11 uA at every corner; output DC -1.17 to +0.62 uA; spread 5.77 uA on the extraction, 3.88 uA on the schematic (sigma, 20 samples), 4.18 uA over 80 extracted samples (6646269) | offset met; spread unmet (pending, seven attempts recorded) |
| R14 | references and ratio devices at different VDS | paths (r14_*, make review, schematic) | MN3 - MN2 within 4.4 mV; each reference against its fixed unit within 20.1 mV; against the steered units (drain NS, under the steering pair) up to 65.6 mV (N) and 73.7 mV (P) at ff_hot, 4.8 and -1.8 mV at tt; gain ends -0.10 and 19.81 dB (extraction, tt), within their rows at every corner | met (the ac rows the review names) |
| R15 | N path pole near 27 MHz | paths (make review, schematic) | N - P phase at 10 MHz 5.1 deg (tt), at most 5.5 (ss_cold) over the corners | 6 deg met; decision 5's 150 MHz pole is not (the N path lags as a pole near 120 MHz would) |
| R16 | bias devices outside saturation | supply (row sat_margin) | every device of every block at three gains: >= 26.8 mV at the five corners (the converter's tail at ss_cold) | met |
| R17 | IQ set by copies of other sizes | startup, supply | the sense is one 3 um finger of the four-finger units of each array; IQ 7.68 to 8.20 uA over the corners | met |
| R18 | crossings not run | make crossings | docs/crossings.md (see its command and commit); cases kept as rows: rin_ff_lv, rin_ss_hot, pm_local_ff_cold, startup_ss_hot, startup_ff_lv, and since R23 sat_margin_fs_hot_hv, sat_margin_sf_cold_lv and rin_fs_hot_lv | met (rows) |
| R19 | supply rejection unmeasured | psrr | 2.04 uA/V input-referred, 158 uA/V output common mode at 1 MHz (tt); 2.38 uA/V worst (ff_hot) | figure recorded (no row; datasheet) |
| R20 | loop nodes sensitive to layout | loops, hd2, ac on the extracted core against the schematic (same commit); signoff extract | drawn: Y 20.7 fF (YA 12.8 + YB 7.9), Z 81.4 fF (ZA 33.2 + ZB 48.2), NT 71.9 fF, HA 12.7 fF, IN 24.0 / 25.1 fF (N / P half). schematic (6646269) -> extraction (41a2591, the compensation MIM 6.8 um square in place of 6.4): pm_local 55.0 -> 55.4 deg (tt), 52.6 -> 53.1 (sf, the row's worst); HD2 -50.1 -> -49.2 dBc (tt), -48.0 -> -47.5 (fs); BW 38.8 -> 35.9 MHz (tt), 34.2 -> 31.7 (fs) | rows met on the extraction |
| R21 | the gain law is ratiometric to VDD | model (R28), datasheet (R27) | the converter compares VCTRL with VDD/2; the model's law takes VDD | met (R27, R28) |
| R22 | the settle figure rested on default tolerance and a 1.9 us window | step; make step-check | two copies of the VGA in one run (one time grid for the difference), reltol 1e-5 and a 0.5 ns step explicit, 15 us dwells, final values from each dwell's end; settle 6.48 ns (tt), 7.72 ns worst (ff_hot); in the dwells' second halves the largest error is 0.17 of the 5% bound (ss_cold); tightened once more (reltol 1e-6, 0.25 ns; make step-check, tt): see below the table | met |
| R23 | the turnaround's cascodes left saturation at the skew crossings | supply (rows sat_margin, sat_margin_fs_hot_hv, sat_margin_sf_cold_lv, sat_half_n, sat_half_p); make crossings | MH's bias from vga_bias's VBH follows the PMOS threshold and VDD, MH 16/0.38: every device >= 10.4 mV at fs/1.89 V/85 C (MKD was -65.6) and >= 5.8 mV at sf/1.71 V/0 C (MK3 was -18.5; the P follower, then at -0.5 mV, is back in saturation with both followers widened; the worst device there is now the IN servo's tail); halves >= 61.2 mV at the five corners; gate helper >= 53.1 deg at the five corners, 48.4 at ss/1.71 V/0 C with low passives (compensation MIM 6.8 um square, failure 55) | met |
| R24 | overload: the sensors' bias collapsed after a large burst | overload (rows overload_gain, overload_iq) | 50 uA, 5 MHz, 1 us burst at 20 dB: each output's DC 2 us after within 2.04% (ff_hot; 10.6 / 6.3 / 13.9 / 7.4 / 12.6% at tt / ss_cold / ff_hot / sf / fs before the mend), gain 1 us after within 0.013 dB; each IQ sense clipped at twice its working current before the balance's sum | met (a burst of several us is not covered) |
| R25 | MN2 and MN3 saw different diffusion edges; the sink row had no dummies | signoff run of both halves (DRC, LVS); layout pictures; supply | the pair A B B A as source-drain-source cells of 1 um fingers with VSS dummies in one diffusion; the sink units and MBR with end dummies on NSS / NBS (the P half's MTF drawn alike); LVS match, DRC clean; offset rows as R13 | met |
| R26 | the offset's lever is the references | supply, 20 seeds and 80 samples; docs/attempts/output_offset_mismatch.md | attempt 7: references as four-unit composites, 2.72 uA on the schematic; drawn and extracted 4.08 uA (3.48 over 80 samples), rin_ss_hot 1014 Ohm, HD2 2 to 3 dB worse; not taken | row unmet (pending, attempt recorded) |
| R27 | the law is ratiometric to VDD; the documents said absolute | datasheet (pins, "Gain law and the supply"); pending | VCTRL stated in fractions of VDD; at tt VCTRL = 0.8 V gives 13.48 / 11.96 / 10.09 dB at 1.71 / 1.80 / 1.89 V (model bench, extraction); the pending echo row names supply first, then process and temperature | met |
| R28 | model_gain was close to a self-check | model (row model_gain_vdd) | the model fitted at tt's 1.8 V against the VGA run at 1.71 and 1.89 V, five points each: 0.121 dB (limit 0.5) | met |
| R29 | make setup failed on a fresh machine (PEP 668) | the README's two commands in a fresh clone with the distribution's Python alone (see below the table); .ci/run | make setup makes .venv with /usr/bin/python3; every target and signoff's scripts run in it | met |
| R30 | the review table must name R22 to R29 | this table | | met |
| T1 | the fold MXH and floating clamp gates in TGC mode | tgc_law, tgc_sweep (make table), supply_tgc | MXH cut by MXS; MUP and MUM driven from END_LO and END_HI by tri-state inverters (gates at the rails); the gain rises at every code of the table's sweep (33 codes, tt), range 19.95 dB at tt; the DAC's steps at every carry (bench dac) not yet run on the whole VGA | law met at tt (five corners: TGC table); dac bench pending |
| T2 | 1/t tails after code steps near the bottom | tgc_step (make tgc-slow) | clamps kept from END_LO/END_HI, no filter on VSP/VSM, one DAC a channel; with an ideal DAC the 0 -> 2 dB step settled in 235 ns (tt, schematic); the bench with the DAC on transistors has not completed a corner | pending (tgc_step_rows) |
| T3 | bits that change without a strobe glitch at carries | tgc_step (make tgc-slow); the DAC's own fixture | decode before the latches, every switch on LE's rising edge: the bits' +-2 ns skew does not reach the output; the glitch is charge: 0.46 to 0.82 dB in the DAC's fixture (failure 59) | unmet (pending) |
| T4 | 10 bits too coarse at the bottom; replica loads' mismatch | tgc_law (20 samples), tgc_sweep, docs/attempts/tgc_law_mismatch.md | 12 bits (64 units and a 64-way splitter): 0.059 dB at the bottom code step (tt); pre-distortion table made at tt; pairs and replicas at four times the area; the spread at 8 dB: TGC table | mismatch unmet (pending, three attempts) |

R22, the figure against the bench's own numerics: `make step-check` (commit
26b2bb6, the circuit of 6646269; extraction, tt) ran the step bench as it is and
with its tolerance and time step tightened once more (reltol 1e-6, 0.25 ns):
settle_ns 6.4777 against 6.4818. At the layout step the two-run bench read 6.53 ns
at tt; the gain now comes from one run of two copies, so the step's numerical
error no longer lands in the difference.

R29, set-up on the distribution's Python alone: a fresh clone of commit 26b2bb6,
run as `env -i HOME=(an empty folder) PATH=/usr/local/bin:/usr/bin:/bin PDK_ROOT=...
PYTHON_EXE=... bash -c 'make setup && make tt'`, so that `python3` is
/usr/bin/python3 (3.13, Debian's, which refuses a system-wide pip install): the
environment was made, every bench and the model ran at tt, the plots were drawn,
exit 0. The plots in this README are that run's.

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
target are listed in `signoff/pending`. The dB-linear ramp generator (TGC mode: a
gain DAC, then its sequencer) is the specification's later work and the next
step. Noted without a row: a burst of several microseconds still winds the
balance's integrator through what the clip passes (R24); IN's level splits the
followers' headroom and is held at VDD/2, not at a level that tracks both
references (docs/failures.md 53); the supply current at 20 dB is 366.8 uA at
ff_hot and 352.1 uA at fs (the row holds it at tt only).
