# Design failures

Each entry: what failed, its cause, its fix. Runs named are `signoff sim
signoff/vga.toml BENCH --corner tt` on the schematic unless said otherwise.

1. **IQ could not be trimmed by an integrator on C_GG.** The plan's trim
   (a folded cascode integrating onto the capacitor between GN and GP) meets a
   plant whose IQ moves by about 2 mA per volt of GP - GN at 8 uA (a DC sweep of
   GP with an ideal servo on IN: 7.6 uA to 21.5 uA over 10 mV). A loop near
   50 kHz then needs a transconductance of nanosiemens, which also slews the
   ~1.15 V spacing for milliseconds at start-up. *Fix:* vga_biasamp_p hangs GP one
   VSG of a pfet_01v8 level shifter above GN (C_GG across it) and trims the
   shifter's current from a current-mode integrator on the IQS node (a 1/64 sense
   copy against a ~70 nA sink). The loops bench shows the trim at 85 deg at tt
   and 53 deg at ff_hot.
2. **The standard-VT output cascode could not carry its current.** A pfet_01v8
   cascode under VCP had its source above VDD (found in the vga_bias run).
   *Fix:* the output cascodes and steering pairs are pfet_01v8_lvt.
3. **The N sensor took a quarter of the input current.** With an nfet_01v8 MN2
   (VGS 0.70 V) the PMOS follower had 0.19 V of VSD, its gain collapsed and the
   N share at 5 MHz was 0.27 against 0.78 for P. *Fix:* MN2 and MN3 are
   nfet_01v8_lvt (decision 4's LVT option); the follower keeps ~0.12 V past VDSAT.
4. **Noise 4.98 pA/rtHz at tt, at the limit.** The noise bench's contributors:
   the follower sink (nine W=2 L=2 units, 2.8 pA/rtHz together), the follower
   source on the P side (2.0) and MN2, MN3 near weak inversion (1.9 each). The
   follower sources' noise current reaches the input one for one. *Fix:* both
   follower sources are degenerated (~0.2 V on a kit poly resistor, replica-biased)
   and MN2, MN3 run at W/L 2 instead of 4. First try of the fix gave 9.2 pA/rtHz:
   the replicas' own noise on the units' shared gate drove all nine units. A
   ~5 pF MOS capacitor on each replica gate brought it to 3.5 pA/rtHz.
5. **Start-up took 41 us (row startup, 30 us).** The servo's capacitor on GN went
   to VDD, so GN rose with the supply and the servo slewed ~10 us to bring it
   back; the trim's integrator started at VSS, so IQ overshot to ~25 uA and the
   trim slewed for ~15 us. *Fix:* the GN capacitor is MIM to VSS, and the trim's
   capacitor is split between VSS and VDD so IQS starts near its working level:
   18 us.
6. **The VSET buffer's FVF oscillated** (vga_bias block run). *Fix:* ~1.2 pF on the
   shunt gate makes it the dominant pole; the loops bench shows 72 deg.
7. **VSET took ~20 us to start** when the bias branches took their gates from the
   filtered VBN and VBP (vga_bias block run). *Fix:* internal branches take the
   unfiltered diode nodes, which have the same DC value.
8. **The kit's MOS models stop at L = 20 um** ("could not find a valid
   modelname" for L = 40 um capacitors). *Fix:* larger MOS capacitors are several
   instances of L = 20 um or less.
9. **Rin rose to 1.17 kOhm near 0.1 MHz at fs (row rin).** Widening the trim's
   source MC to W/L 4/1 (for its range at ss_cold) raised the trim's gain; near
   its crossover the trim works against the P sensor's share of the signal,
   which it sees in IQS. *Fix:* MC at W/L 2/2 (range kept, half the gm): Rin at
   most 976 Ohm (ff_hot). The start-up row that this slows is unmet and recorded
   in docs/attempts/startup.md.
10. **Full-range control steps kicked the converter's divider taps** and their
   recovery took tens of ns (vga_gainctl block run). *Fix:* 0.85 pF of MOS
   capacitance on each tap.
11. **The IN servo's tail was in triode at every corner** (design review R16;
   bench supply, every device listed). The five-transistor OTA got its low Gm
   (~3.5 uS for a ~55 kHz crossover on 10 pF) from a W/L 1/4 PMOS-LVT pair in
   strong inversion, whose VSG of ~0.8 V put the tail node at 1.71 V (tt); at
   ss_cold the tail carried 0.72 uA of 2. *Fix:* a wide PMOS-LVT pair (W/L 30/2)
   in weak inversion (VSG ~0.45-0.6 V), a tail each, and a poly resistor between
   the two sources that sets Gm without a DC drop; the NMOS mirror load in weak
   inversion (W/L 16/8) so that the output stays saturated down to ~0.06 V
   (ss_cold). Worst servo device 84.8 mV past VDSAT at ss_cold.
12. **Rin rose to 1029 Ohm at ff_hot** with that servo at 250 kOhm of
   degeneration (crossover 56 kHz at ff_hot, against 63 kHz before): the
   current-balance trim's Rin bump is less covered by a slower servo. 120 kOhm
   (89 kHz at ff_hot) gave 860 Ohm at ff_hot but still 1046 Ohm at the crossing
   ff/1.71 V/85 C. *Fix:* 60 kOhm (crossover 100 kHz tt, 112 kHz ff_hot, servo
   margin >= 88 deg): Rin 752 Ohm at ff_hot, 893 Ohm at ff/1.71 V/85 C.
13. **The converter's tail fell into triode at VCTRL = 0.3 V, ss_cold** (-22 mV):
   the whole 24 uA flows in XMNM and its 4 kOhm, so ST = VREF - VGS - 0.1 V.
   A first fix, a weak-inversion tail mirrored from its own diode, settled in
   79 ns at ss_cold (row 60 ns): ST's full-range jump kicked the tail gate through
   Cgd by ~20% of its current. *Fix:* VREF one tap higher (18/36 of VDD) and the
   V->I pair at W=40: +27 mV at ss_cold, settling 43.9 ns at ss_cold.
14. **ngspice `stop when time > t` fires again at every step after t**, so a
   `resume` advanced one step (the supply bench's second and third tables were
   read at 120 us). *Fix:* `delete all` before the next `stop`.
15. **A `meas` result is lost when the next analysis opens a new plot** (psrr
   bench: "vector gain_1m is not available"). *Fix:* keep it in a `set` variable.
16. **ngspice's `show` cuts device names at 21 characters.** *Fix:* the post
   script reads each device's path from the model column (path:model) and
   refuses a name cut inside its path, or two devices that read the same.
