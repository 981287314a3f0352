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
   most 976 Ohm (ff_hot). That trim left start-up at 74 us (ss_cold); its five
   attempts are in the history of docs/attempts/startup.md, and the current
   balance that replaced it (notes 17 to 22) meets the row.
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
17. **IQ_N was not held, and the differential output DC spread over 10.8 uA
   (sigma, 20 mismatch samples at tt, 20 dB; design review R13).** KCL at IN fixes
   only IQ_N - IQ_P = I(P follower source) - I(N follower sink), and the two 18 uA
   chains were fed from different bias units (the P feed a VBN unit at 0.37 V of
   VDS against its diode's 0.7 V: 2% low) and set against single 0.35 um resistors
   (1.3% per pair). *Fix:* the P source's replica current is a copy of the N
   sink's replica (same device over the same nine resistor units, so the bias
   chain is common to both followers), the replicas' resistors are nine units in
   series, the resistors 1.41 um wide, and the P source units pfet_01v8_lvt W/L 8/2
   (their feed then sees its diode's VDS). IQ_N - IQ_P fell from -0.3 uA at every
   corner to within 0.08 uA, and its spread from 1.09 to 0.15 uA (own scratch
   runs of the supply operating point, schematic). The output DC spread is now
   set by the reference-to-ratio mismatch (docs/attempts/output_offset_mismatch.md).
18. **The new current balance's trim source had no headroom.** A degenerated PMOS
   sourcing into T (one level-shift stack above GN, ~1.46 V at tt) ran in deep
   triode and IQ settled at 2.3 uA. *Fix:* four VBP units source a fixed 8 uA into
   T and MC, a degenerated NMOS, takes the trim back out.
19. **Breaking the balance at GP measured the IN servo with it (31 deg).** GP
   carries both the balance and part of the servo's loop through C_GG. *Fix:* the N
   copy is turned round inside vga_half_n, so both sense outputs join at IQS, the
   one wire through which the whole balance loop passes; the loops bench breaks it
   there (103 to 108 deg at every corner).
20. **The balance's noise at 5 MHz was 0.60 to 0.73 pA/rtHz** (noise bench's block
   part; R5 asks 0.5): RF's thermal noise and the stack's noise reach GP through a
   single 5 pF C_GG. *Fix:* C_GG 10 pF: 0.40 pA/rtHz at tt then, 0.23 in the
   design now.
21. **Rin rose to 1.09 kOhm at fs near 150 kHz** with a 20 pF integrator: the
   sum of the two references' copies carries the sensors' share mismatch (N/P 0.3
   to 0.7 between 0.3 and 2 MHz), and a fast balance pushes the gate spacing, and
   IN with it, against it. *Fix:* C_I 60 pF and a PI zero (RZ): 740 Ohm at fs,
   837 Ohm at ff_hot and 1.71 V, 883 Ohm at ss_cold and 85 C (crossing rows).
22. **Integrator wind-up at power-up.** While the sensors are not yet alive the
   sum of the copies is zero and the integrator ran to VSS; the spacing then
   overshot and IQ reached 12 uA before a slow climb back (start-up 31.5 us at
   ss_cold). *Fix:* MCL clamps IQS just below a replica of its working level; with
   the IN servo's tails at ~1.3 uA (twice the slew on GN) start-up is at most
   20 us over the five corners.
23. **The level-shifter replica of the N follower sat in triode** (-12 mV at fs):
   its drain diode (nfet_01v8) sat lower than Y. *Fix:* an NMOS-LVT diode at MN2's
   current density, so the replica's drain follows Y.
24. **The gate helper on the N turnaround rang** (+27 to 29 dB at 125 to 160 MHz in
   the N path): the helper loop's unity gain, MPD's gm over ~20 fF on its drain
   node, sat far above the follower's pole on NT. *Fix:* ~90 fF of MIM with
   ~11 kOhm in series on that node. Its margin is now measured by the loops bench
   through a break pair HA/HB (51 deg at ff_hot, 60 at tt).
25. **MN3's drain did not track IN** once the turnaround was cascoded (MN3 - MN2
   VDS -350 mV at ss_cold, +422 mV at ff_hot). *Fix:* equal VCN cascodes under MN2
   and MN3 (within 5 mV at every corner).
26. **The turnaround's cascode MKD sat 32 mV in triode at ff_hot** and MK3 6 mV
   from it at ss_cold for other sizes of the gate helper: the helper's node stacks
   two VSGs below VDD and swings ~0.85 V over the corners. *Fix:* VCN's replica
   drops ~0.2 V (was 0.3) and the helper is W/L 20/0.38: every device of every block
   is saturated at the five corners (supply bench).
27. **The R14 cascode on MP2 lowered IQ by 2 to 5% against an unmatched IQ sense**
   and Rin at ff_hot went to 1.05 kOhm (a branch run before the balance was
   redesigned). *Fix:* the IQ sense is now a finger of MP2's unit under its own
   VCP cascode (and the N copy under its own VCN cascode), and the balance no
   longer senses the P share alone: Rin 740 Ohm at fs.
28. **The IQ sense finger read 28% high.** A 3 um finger of a W/L 12/1
   pfet_01v8_lvt unit drawn as one 12 um finger falls in another bin of the kit's
   models, with 1.26 times the current density at one VSG (own run at tt), and IQ
   settled at 6.2 uA. *Fix:* every unit of the reference arrays is four 3 um
   fingers (nf=4), the same device as the sense finger: IQ 7.7 uA at tt.
29. **The N sense finger on Y cost the FVF loops margin** (Y is the node that R20
   names). *Fix:* the N sense is a finger of the turnaround's array on NT, which
   the gate helper drives, and no longer a finger of MN2 with its own mirror:
   both FVF loops together 52.5 deg at tt (49.9 before), 48.0 with 50 fF more on Y.

## The balance's anti-windup clamp conducted at the working point
- Failed: the clamp MCL, meant to be off once the sensors run, carried 0.19 to 0.20 uA into IQS at
  tt, ss_cold and ff_hot, so the balance held IQ about 5% under its 8 uA (IQ_N 7.5 to 7.8 uA; found
  while biasing the half benches against a full-VGA operating point; supply bench's device tables).
- Cause: the clamp's replica assumed MC at ~3 uA; the replica stack takes ~6.5 of the fixed 8 uA, so
  MC carries only 1.2 to 1.5 uA and IQS rests ~40 mV over the clamp's level instead of ~0.25 V.
- Fix: the replica's resistor RCR from RC/2 to RC/4 (l = 65 to 32): 23 to 35 nA in the clamp, IQ
  7.7 to 8.2 uA at the five corners; start-up 21.1 us at ss_cold (was 20.0), 19.4 and 14.7 us at the
  two start-up crossings (startup bench, rows startup, startup_ss_hot, startup_ff_lv).
