# Row output_offset_mismatch: attempts

Row (project, design review R13): the spread (sigma) of the differential output
DC, I(OUTP) - I(OUTN), at 20 dB with no input, over the 20-sample fixed-seed
mismatch run at tt, at most 3 uA. Figure: `supply.out_offset_ua`, run as
`signoff sim signoff/vga.toml supply --corner tt` (20 samples), schematic. Each
output carries 80 uA of DC at 20 dB, so 3 uA is 3.75% of one output.

| # | change | sigma (uA) | other rows |
|---|---|---|---|
| 0 | first landing (trim on IQ_P alone) | 10.8 (9.4 with the first landing's own bench) | |
| 1 | both followers' currents from one replica (the P source's feed copies the N sink's replica), replicas over nine resistor units in series | 6.65 | all met at tt |
| 2 | as 1, resistors res_high_po_1p41 (16x the area of a 0.35 um unit) | 5.25 | all met at tt |
| 3 | as 2, with every reference at its ratio devices' VDS (cascodes under MN2, MN3, MP2 and the turnaround, R14) and the gate helper on NT | 3.95 | all met at the five corners; this is the design now |
| 4 | as 3, MN2 and MN3 at W/L 8/4 (four times the area) | 3.66 | pm_local 37.6 deg at tt (limit 45): rejected |
| 5 | as 3 (with the array units as four fingers, 3.75 uA), the N turnaround's array (MPD, MR0-MR9, the sense finger) at L = 2 | 3.12 | the gate helper's loop 29 deg at ff_hot (pm_local), N - P phase 7.9 deg at 10 MHz (R15): rejected |
| 6 | as 5 with L = 1.5 | 3.30 | gate helper 37 deg at ff_hot, N - P phase 6.7 deg at fs: rejected |
| 7a | MPD and MP2 each a 2 x 2 series-parallel composite of four W/L 12/1 units, XCZ 8 x 8 um (design review R26) | 2.72 (schematic); drawn: 4.08 extraction, 3.48 over 80 samples | gain +1 dB at both ends; rin_ss_hot 1014 Ohm on the extraction: rejected |
| 7b | MPD and MP2 each one W/L 24/2 device | 3.53 (schematic) | 0 dB end +1.37 dB at fs, helper loop 44.9 deg at ff_hot: rejected |

Best figure with every other row met: attempt 3 with the array units drawn as
four 3 um fingers, 3.75 uA (CI's `signoff run`).

Analysis. The spread of IQ_N - IQ_P is now 0.15 uA (1.5 uA at the output);
the rest is the mismatch between each reference and its ratio devices, which
no loop can see without sensing the output currents themselves (a loop on the
output difference carries the whole signal and would remove the IP's gain at
low frequencies). Own runs of device pairs with the kit's mismatch (30 samples
at tt, 8 uA): a pair of pfet_01v8_lvt W/L 12/1 differs by 4.9% (sigma), a pair of
nfet_01v8_lvt W/L 4/2 by 3.2%. MP2 against its ten ratio units, MN2 against MN3
and the turnaround against its ten units each cost 2 to 3 uA at the output. The
sizes are held by the sensors themselves: MP2's VSG sets the P follower's
headroom (R6, 41 mV at ss/0 C) and its gate area the P sensor's speed and share
(R1, R20); MN2's area sets the N sensor's loop (attempt 4); the turnaround's area
sets the N path's pole (R15): attempts 5 and 6 show it, since a larger turnaround
array loads NT, which the gate helper must then drive with more current (about
twice its 42 uA). Reaching 3 uA needs about twice the area in all
three arrays with the sensors' speed kept, i.e. more current in both sensors,
which the supply budget (310 uA of 350 at fs) does not leave.

## Status on the drawn core (layout step)

No new attempt was made in the layout step. With both halves drawn and
extracted, the row reads 4.65 uA (sigma, the same 20 fixed seeds at tt, bench
supply, commit 78f8230), and 3.75 uA on the schematic of the same commit (its
halves now carry the N follower at W/L 18/0.5, MN2/MN3 as two 2 um fingers each,
and IQ at its 8 uA, after the balance's clamp stopped conducting). The extraction
splits each array unit into its drawn fingers, each with its own mismatch draw;
an own scratch run of four separate 3 um pfet_01v8_lvt fingers against one
four-finger device gave the same current spread (sigma 0.27 against 0.29 uA of
9 uA, 40 samples), so the difference is not traced to the model's handling of
fingers, and a sigma from 20 samples is itself uncertain by about 16%. It was not
run with more samples. The analysis above stands; the row stays pending with
4.65 uA on the extracted core as its figure.

## Status with the whole specification built (model step)

The model, its fault, the echo record and the datasheet are built, so the
specification has no part left that this row waited on. No seventh attempt was
simulated. The sign-off run of commit ba32ca0 (`signoff run signoff/vga.toml`,
make datasheet) reads 4.65 uA again, the only item of that run not met. The
remaining directions were weighed on paper only, against the figures above:
- Resistor degeneration of each reference and its ratio devices (which would cut
  the threshold part of the mismatch by 1 + gm R, about 2.5 for 0.1 V): the
  references are the sensors' own devices, and 0.1 V at MP2 or MN2 comes straight
  off the followers' headroom, which is 41 mV at ss_cold for the P follower (R6).
- Sensing the output currents themselves for a slow differential servo: a series
  sense resistor small enough not to move the ratio (10 Ohm, 0.8 mV at 80 uA) turns
  the 3 uA limit into 30 uV, under any servo amplifier's own offset; a copy of the
  output array carries its own mismatch again.
- A power-up calibration (output currents switched to an internal comparator, a
  trim current into the N turnaround) meets the figure in principle, but adds a
  clocked sequencer, a comparator and a trim DAC that the specification does not
  describe (and logic with its own flow, reset test and fault).
- More area in all three arrays with more current in both sensors and the gate
  helper (attempts 4 to 6 show each alone): the supply row leaves 33 uA at tt.
So the row stays printed as unmet with its best figure, 3.75 uA on the schematic
and 4.65 uA on the extracted core (20 fixed-seed samples at tt).

## Attempt 7: references of more area than a unit (design review R26)

The output error weighs about ten times a reference's mismatch and about three
times a ratio unit's, so the references MPD (the N turnaround) and MP2 (the P
sensor) were given four times a unit's area, at the same W/L and current, with
every other device unchanged. Runs on the schematic of the halves (branch h-r26
of this step, `signoff sim signoff/vga.toml BENCH --schematic`; sigma over the
same 20 fixed seeds at tt; the design before it reads 3.75 uA on the schematic):

| # | references | helper loop | sigma (uA) | gain ends (dB) over the five corners | pm_local (deg) | other |
|---|---|---|---|---|---|---|
| 7a | each a 2 x 2 series-parallel composite of four W/L 12/1 units (four separate instances, two in parallel over two in parallel) | CZ 6.4 -> 8 um square (RZ l=15 kept) | **2.72** | 0 dB end +0.92 to +0.99; 20 dB end 20.46 to 21.04 (tt 20.90) | 52.6 at ff_hot (44.2 at tt with CZ 6.4; 43.5 at ff_hot with 7.2, 48.2 with 7.6) | Rin 907 Ohm at both crossings (rin_ff_lv, rin_ss_hot; limit 1000); HD2 -47.3 dBc, noise 3.50 pA/rtHz, start-up 15.4 us (tt); the composites' upper devices in triode (-91 mV at ss_cold), every other device of the halves >= 54.7 mV |
| 7b | each one W/L 24/2 device (nf = 8, 3 um fingers) | CZ 8 um square | 3.53 | 0 dB end +0.34 to +1.37 (fs); 20 dB end 20.28 to 21.16 (fs) | 44.9 at ff_hot | the single long device's threshold differs from the L = 1 unit's, and the difference moves with corner |

What the two show:
- Area at the references works: four times a unit's area at MPD and MP2 takes
  the spread from 3.75 to 2.72 uA on the schematic (7a), as the review's trial
  (2.56 uA) said.
- The ratio: a reference at the unit's W/L but of longer channel (7b) or of
  series units (7a) is not the unit. The composite 7a carries ~11% less current
  than a unit at the same gate voltage, a systematic +0.9 to +1.0 dB on both gain
  ends that hardly moves with corner (the units inside it are the unit), inside
  the gain rows (+-1.5 dB at 0 dB, 18.5 to 21.5 dB at 20 dB) with 0.5 dB to
  spare at the 20 dB end. The single long device 7b moves with corner to
  +1.37 dB at fs, 0.13 dB from the row.
- The helper loop: four unit gates on NT in place of one lower the gate helper's
  pole; a larger compensation capacitor (8 x 8 um of MIM, 64 um2 against 41)
  gives back its margin on the schematic (52.6 deg at ff_hot, against 50.5 deg
  before the change). Its cost to the N - P phase at 10 MHz was not run.

### 7a drawn

7a was then drawn on the design of that time (the reference pair in 1 um
fingers, design review R25; commit 27c4c16 of this step) in the shared ratio
array: each composite as four groups of two cells of 3 um fingers with the
strips VDD | DMID | DREF | DMID | VDD, `D S x9 R0 KL KR KL KR Q | KL KR KL KR R0 S x9 D`,
the inner node on its own metal2 track; both halves DRC-clean and LVS-matched
(signoff run of both kind-analog configurations: SIGNOFF PASS, the layout fault
caught). The N half grew to 7283.5 um2 (from 6614.2), the P half to 7932.4
(6718.9); NT's wiring 75.4 -> 87.7 fF, Z's 82.9 -> 95.2 fF. The supply bench's
saturation check was taught to find a series composite's source-end devices from
the run's netlist and print them apart (-90 to -124 mV, triode by design).
Runs on the extracted core (`signoff sim signoff/vga.toml BENCH --corner C
--samples 0`, and the supply bench at tt with 20 and 80 samples), against the
same tree without the composites:

| figure | without | 7a drawn |
|---|---|---|
| output_offset_mismatch, 20 fixed seeds at tt (limit 3 uA) | 5.24 | **4.08** |
| the same over 80 samples | 4.34 | 3.48 |
| the same on the schematic, 20 seeds | | 2.69 |
| gain_0db over the five corners (dB) | -0.22 to -0.10 | +0.89 to +0.98 |
| gain_20db (dB, limit 21.5) | 19.30 to 19.97 | 20.41 to 21.03 |
| rin_ss_hot (ss, 1.71 V, 85 C; limit 1000 Ohm) | 936 | **1014** |
| hd2 worst (dBc) / hd2 at tt against the stretch -46 | -46.9 / -49.0 | -45.0 / -46.3 |
| hd2_mismatch worst of 20 (dBc) | -47.1 | -45.1 |
| pm_local worst (deg) | 48.0 | 49.9 |
| tgc worst (dB, limit 1.5) | 0.71 | 0.85 |
| model_gain worst / model_gain_vdd at tt (dB, limit 0.5) | 0.06 / 0.12 | 0.33 / 0.40 |
| P half's own bandwidth, worst of three corners (MHz) | 17.9 | 15.5 |
| N - P phase at 10 MHz, tt (schematic, paths) | 4.6 deg | 7.3 deg |

What the drawn attempt shows:
- The spread falls by about a fifth on the drawn core (4.34 -> 3.48 uA over 80
  samples), not by the schematic's 28%: the extraction reads 1.5 times the
  schematic's 2.69 uA. The row stays missed.
- The three more unit gates on Z slow the P sensor's loop: its half's bandwidth
  falls to 15.5 MHz, the input impedance's peak near 9 MHz rises, and the crossing
  row rin_ss_hot, met before, reads 1014 Ohm. HD2 loses 2 to 3 dB (the paths part
  by 2.7 deg at 10 MHz), and the model's agreement loosens to 0.33 dB.
- So area at the references buys less on the drawn core than on the schematic,
  and on the P side it costs the sensor's speed that Rin and HD2 rest on. 7a is
  not taken into the design; its commits (trial 4e7b886, drawn 9076722 to 407e0ce)
  are kept in the project's history by a merge that takes none of their changes.

Left for a later step, each with its own cost: a composite at MPD alone (the N
turnaround, off the P sensor's loop; about half of the gain in spread at most),
or buying back the P loop's speed with more follower current, which the supply
row leaves little room for (328.7 uA of 350 at tt in this step's design).

The row stays pending with its figure on the extracted core of the design as it
stands (signoff/pending).
