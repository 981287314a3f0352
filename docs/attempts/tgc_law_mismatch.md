# Row tgc_law_mismatch: attempts

Row (project, design review T4): the spread (sigma) of the gain at the pre-distortion
table's 8 dB code over the 20-sample fixed-seed mismatch run at tt, at most 0.25 dB.
Figure `tgc_law.tgc_g8_db` (`signoff sim signoff/vga.toml tgc_law --corner tt`, 20
samples). The first three attempts were made before the gain DAC existed, with an ideal
DAC in its place (vga_gainctl's V->I pair replaced by two current sources of x 24 uA and
(1 - x) 24 uA, the fold MXH cut, the clamps off; schematic halves; scratch decks under
build/scratch/tgcmm, not kept): the gain at x = 0.15, the 8 dB point there.

| # | steering pair (each half) / replica loads | sigma at 8 dB (dB) | other |
|---|---|---|---|
| 0 | 20/0.5 one finger / 6.67/0.5 (the design of VCTRL mode) | 0.565 | 0 -> 2 dB code step 56 ns to 0.2 dB (ideal DAC, tt) |
| 0a | as 0, replicas made huge (66.7/5) to see the pairs' share | 0.330 | not a design: the replicas' L is not the pairs' |
| 1 | 40/1 / 13.33/1 (four times the area, same W/L) | 0.343 | 0 -> 2 dB step 235 ns: taken |
| 2 | 49/1.22 / 16.3/1.22 (six times) | 0.302 | 0 -> 2 dB step 350 ns against 300 (row tgc_settle_low): rejected |
| 3 | as 1, with the gain DAC on transistors | 0.403 (the CI run on record for de6a2b5, first DAC cut); 0.409 (`signoff sim signoff/vga.toml tgc_law --corner tt`, 20 samples, the DAC of 16 units and a 256-way divider, before failure 64's clamp level) | |

Analysis. In TGC mode the steered current in each half is the replica's current times
the exponential (moderate inversion) of the VT difference between the half's steering
device and the replica, on both sides of the pair; at the 8 dB code the on side carries
~10 uA in W/L 40, where one millivolt moves its current by ~1.5%, the gain by ~0.1 dB.
The error falls with the square root of the area of the pairs and the replicas together,
while the settling near the bottom (row tgc_settle_low) rises with their gate capacitance
over a replica current of well under 1 uA: the two rows pull the same sizes in opposite
ways. Four times the area meets the settling with margin and misses the spread by ~0.1 dB;
six times misses both. What is left to try: a lower W/L at the same area (less gm/I for
the same millivolts, at the cost of the law's shape at the bottom and the DAC's bits
there), or a replica current above 24 uA (the supply budget has ~20 uA).

Since failure 64 (TGC mode's low clamp holds VSP at a replica diode's level, not at NR)
the 0 -> 2 dB step takes 174.5 ns at tt with the pairs of attempt 1 (tgc_step, schematic
DAC, halves extracted), so the settling row no longer bars larger pairs as it barred
attempt 2; but attempt 2's six times the area still left 0.302 dB against 0.25, so area
alone does not close the row, and the replica current (above) is what is left.
