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
30. **The balance's anti-windup clamp conducted at the working point.** MCL, meant
   to be off once the sensors run, carried 0.19 to 0.20 uA into IQS at tt, ss_cold
   and ff_hot, and the balance held IQ ~5% under 8 uA (found while biasing the half
   benches against a whole-VGA operating point; supply bench's device tables). The
   clamp's replica assumed MC at ~3 uA; the replica stack takes ~6.5 of the fixed
   8 uA, so MC carries 1.2 to 1.5 uA and IQS rested only ~40 mV over the clamp's
   level. *Fix:* the replica's resistor RCR from RC/2 to RC/4: 2 to 10 nA in the
   clamp, IQ 7.7 to 8.3 uA over the corners, start-up still <= 21.3 us.
31. **With IQ at its 8 uA, the halves fell under R6's 50 mV of saturation margin**
   (42 mV for the N follower MF at ss_cold, 42 mV for MN3 at sf; supply bench), which
   the clamp's leak had hidden. MF's VSD is VDD/2 - VGS(MN2) and MN2's VDS is VCN's
   cascode level. *Fix:* MF W/L 12/0.5 to 18/0.5 (two 9 um fingers; its replica in
   the balance 4/0.5 to 6/0.5) and VCN's replica triode device L 7 to 8.5 (cascode
   level ~0.21 to ~0.24 V): every device of the halves >= 54 mV at the five corners;
   Rin at ss/1.71 V/85 C 911 to 823 Ohm, HD2 at fs -46.3 to -48.0 dBc (schematic).

Drawing the halves (layout scripts, signoff's DRC, LVS and extraction):

32. **Ring contacts met at the corners** (mcon.2, licon.2): contact strips stopped
   0.41 um from a ring's corner. *Fix:* stop them 0.55 um short.
33. **A stale top cell was painted over**: Magic loaded the previous run's .mag and
   DRC reported old errors. *Fix:* each script deletes its own top cell's .mag first
   (and only its own: the other half's generated cells share the folder).
34. **Tap strips broke li.5** (local interconnect short of the contact's ends).
   *Fix:* contacts inset 0.2 um along the strip.
35. **A via1 beside a ring corner made a metal1 notch** (met1.2). *Fix:* via moved
   0.15 um inward; in the P half, a VDD via 0.015 um from an array source strap,
   moved onto the strap.
36. **Dummies too close to the pair** (diff/tap.3): their offsets were taken from the
   finger pitch. *Fix:* placed from the diffusion's edge plus 0.3 um.
37. **Latch-up (LU.2)**: the 30 um tall MOS capacitor's diffusion was more than 15 um
   from a p-tap. *Fix:* a p-tap column beside it.
38. **YB shorted to VSS in the extraction**: a dummy's gate loop overlapped the
   reference pair's gate bar. *Fix:* each dummy's loop runs on its outer side.
39. **signoff could not read the device cells**: `writeall force CELL` writes only
   the top cell. *Fix:* plain `writeall force`.
40. **IN shorted to MKP's drain (LVS)**: a via sat below the drain strip, which spans
   only W - 0.12 um. *Fix:* via inside the strip.
41. **RTF's chain end not on VSS (LVS)**: with `viagb 80` the ring's metal1 bar covers
   only 80% of the side. *Fix:* the tie runs along the ring.
42. **"port ZA has no label on a drawn shape"**: a label past the end of its wire,
   which Magic moved into empty space. *Fix:* labels on the wires.
43. **Magic in batch exits 0 after a Tcl error** (it stops sourcing and reads EOF).
   *Fix:* `layout/batch.tcl` sources the script in `catch` and exits 1; `make layout`
   also checks that the .mag exists.
44. **Benches that probe inside a half broke on its extraction**: hd2 and paths read
   `@m.x1.xhn.xmn2...` and inner nets, and the supply bench exempted MOS capacitors by
   name; the extraction names devices X0, X1, ... *Fix:* hd2 reads ports only; the
   share and path figures moved to `benches/review.toml` (`make review`, schematic);
   the saturation post counts devices with no VDS and no current (capacitors, dummies)
   apart instead of judging them.
45. **The planted turnaround fault patched the schematic**, which is no longer what
   vga.toml simulates. *Fix:* the fault patches the layout script (MK3's drain onto
   the OUTP bus) and rebuilds the layout in signoff's copy.
46. **`mag_path` under a `[[cell]]` is refused** by signoff (the tool notes say it is
   a cell key); it is a `[library]` key.
47. **The model's first gain law missed the middle of the control range by 1.3 dB**
   (scratch run at tt, halves extracted: 3.41 against 3.96 at VCTRL = 0.8 V) when it
   took the steered fraction x from the nine units' DC currents. The steering pair
   sits in moderate inversion: the signal current divides as the two sides'
   transconductances, not as their DC currents, and x then lies nearer 1/2. *Fix:*
   the model takes x = x_dc g(x_dc I9) / (x_dc g(x_dc I9) + (1 - x_dc) g((1 - x_dc) I9))
   with g = gm/ID of one steering device from its own block run; the model now meets
   the VGA within 0.06 dB at the five control points and five corners (make echo).
48. **An echo train under a VCTRL ramp shaped on the typical corner's law leaves the
   echoes up to 3.1 dB off at ff_hot and 2.7 dB at ss_cold** (make echo, model): the
   converter's law moves in its middle with the supply and, less, with process and
   temperature (x at 0.8 V is 0.26 at ff_hot, 0.43 at ss_cold, 0.34 at tt; the
   converter compares VCTRL with VDD/2, and ss_cold runs at 1.71 V, ff_hot at 1.89 V:
   design review R27 corrected the cause first written here, process and temperature
   alone), while the gain rows hold only its two ends. *Fix:* none yet. The dB-linear ramp generator (the specification's later
   work) has to track the law over the corners, for example from a replica of the
   converter in its loop; the miss stands in signoff/pending.
49. **MN2 owned both ends of the reference pair's diffusion, and the sink row had no
   dummies** (design review R25). The strips DMN2 VSS DMN3 VSS DMN2 with separate
   dummy diffusions gave the 1:1 copy a systematic stress mismatch, ten times larger
   at 20 dB, which a C-only extraction cannot show; the sink's nine single fingers
   ended on a drain (YA). *Fix:* each device as source-drain-source cells of 1 um
   fingers in one continuous diffusion: the pair A B B A with VSS dummies at both
   ends, the sink units with dummies tied to NSS and the replica MBR with dummies
   tied to NBS (in its own diffusion, so no dummy bridges NSS and NBS). Netgen drops
   dummies whose gate and strips share one net, even with the body on VSS. The
   narrow fingers raise MN2's VGS by 7.6 mV (tt) and 13 mV (ss_cold), which takes
   the N follower's margin at ss_cold from 64.5 to 51.5 mV (R6 asks 50) and the N
   half's bandwidth row at ss_cold from 26.7 to 21.7 MHz (row 10); a wider pair buys
   the headroom back but not the loop: W = 8 gave pm_local 43.2 deg at tt (schematic).
50. **Redrawing the N sink's replica alone put the output offset at +3.34 uA** (tt,
   extraction; row +-2 uA). The P half's MTF copies MBR (R13), and the 1 um fingers
   moved MBR's VGS by 6 mV. *Fix:* MTF written and drawn as MBR is; the half
   benches' fixtures write their copies as the extraction gives them (two w = 1
   devices a unit): the kit's corner threshold shift reads an instance's total w,
   so nf = 2 with w = 2 sits 2.1 mV of VGS away from two w = 1 fingers at ss, 0 C.
51. **The turnaround's cascodes left saturation at the skew crossings** (design review
   R23): MKD 66 mV into triode at fs, 1.89 V, 85 C (VCTRL 0.8 V) and MK3 18.5 mV at sf,
   1.71 V, 0 C (20 dB). HA = VDD - VSG(MPD) - VSG(MH) carries two PMOS-LVT gate
   voltages and moves about 1 V over the specification's ranges, while its window,
   from MK3's limit (~VCN - VTn) to MKD's (~VCP + |VTp|), moves little; MH's W/L
   20/0.38 at a fixed 42 uA had been sized for one end, and no size serves both (MH's
   current would have to change 5 to 10x between the two crossings). *Fix:* MH's
   bias follows the PMOS threshold and VDD: vga_bias's new output VBH sums a PMOS-LVT
   at VSG = VDD/2 and a small fixed part, copied x10 into MHB (16 uA at sf/1.71 V/0 C,
   40 at tt, 78 at fs/1.89 V/85 C, schematic), MH at W/L 16/0.38. Tried and rejected:
   a lower cascode bias for the N half alone (MPD's VSD then fell under the steered
   units' and the output offset reached +5.4 uA at tt).
52. **After a large burst the sensors' bias collapsed for microseconds** (design review
   R24; bench overload: a 50 uA, 5 MHz, 1 us burst at 20 dB, extraction). Each
   output's DC was 10.6% low 2 us after the burst at tt, 13.9% at ff_hot and 12.6% at
   fs; at 0 dB and tt IQ was 70% low 0.2 us after (own run). Each sensor is class A:
   the burst cuts each reference off in turn, so the sum of the two references'
   sense copies rectified (about 55% high), the balance's integrator ran the GP - GN
   spacing down by about 10 mV, and after the burst IQ fell to 31% and came back at
   the integrator's pace. Freezing the integrator in an own run brought IQ within 5%
   at 0.2 us, so the IN servo was not the cause. *Fix:* each sense is clipped at twice
   its working current before the sum (a fold of two bias units and a cascode, its
   pins held at the bias reference's level by a replica so that the units copy
   exactly; at 0.26 V they took 4% less and IQ sat 9% low): while one reference is cut
   off and the other carries the burst, the clipped sum is what the integrator holds.
   The senses reach vga_biasamp_p apart (IQN, IQP), and the balance's loop breaks at
   the new pair QA/QB. Worst after the fix: 1.97% and 0.012 dB (ff_hot). A first
   version of the bench's gain figure took the recovering differential DC for gain
   (1.35 dB at ff_hot); each window's DC ramp is now removed before the correlation.
   Not covered: a burst of several us still winds the integrator by ~12.6 mV a us at
   ff_hot through what the clip lets pass.
53. **The P follower left saturation at sf, 1.71 V, 0 C** (-0.46 mV on the extracted
   core after the balance's clip moved IQ; +0.02 mV before), and with MN2 drawn in
   1 um fingers the N follower kept only 50.6 mV at ss_cold against R6's 50. IN sits
   at VDD/2 (+13 mV of VSET and servo offset), so the headroom H = VDD - VSG(MP2) -
   VGS(MN2) is split between the two followers by IN's level: moving IN helps one and
   costs the other, and the two are tightest at different corners (N at ss_cold, P at
   sf/1.71 V/0 C). A wider P follower alone (W 36 in two fingers) gave the P side
   +4 mV but took the N side to 49.7 mV. *Fix:* both followers wider, so that both
   VDSATs fall: the N follower W/L 24/0.5 (two 12 um fingers), the P follower 36/0.5
   (two 18 um fingers; a single 30 um finger gave only +0.9 mV), the balance's
   replicas scaled with them (8/0.5 and 12/0.5). On the extracted core: P +5.8 mV at
   sf/1.71 V/0 C (the IN servo's tail is then the worst device), halves 65.2 / 61.2 mV
   at ss_cold, and their larger gm lowers Rin: 719 Ohm worst at the five corners (fs),
   982 Ohm at fs/1.71 V/85 C, where it had read 1072 (a case the ranges allow, now a
   row). The lasting cure is an IN level that tracks both references' VGS (the
   midpoint of Y and Z), not VDD/2; not built.
54. **The model bench failed on the schematic** (`signoff sim ... model --schematic`:
   "Fatal: Dsub is negative" in the N half's block run) once MN2 and MN3 became
   nf = 4 devices of 1 um fingers (R25). The block runs wrote their own .spiceinit
   (one thread) in their folder, which hides the start-up file signoff's environment
   points at (SPICE_USERINIT_DIR), and with it the kit's `ngbehavior=hsa`, without
   which ngspice checks the multi-finger LVT device's bin on its total width. The
   extracted halves (separate fingers) did not show it. *Fix:* the block runs carry
   signoff's start-up lines over and add one thread (model/blocks.py, with a test).
55. **The gate helper's loop fell to 44.8 deg at ss, 1.71 V, 0 C with low passives**
   (make crossings, extraction; the locked pm_local row asks 45) once MH's bias
   followed the PMOS threshold (R23): MH carries least where the PMOS is slow and
   cold, so the follower's pole gm(MH)/C(NT) moves down there, and low capacitors
   shrink the compensation beside it. More of MH's fixed bias part helps the margin
   but lowers HA, which took MK3 to -21 mV at sf/1.71 V/0 C (W/L 4/4 in place of 2/8;
   2/4 gave 47.0 deg and 15.7 mV). *Fix:* the compensation MIM 6.4 -> 6.8 um square:
   48.4 deg there, the N - P phase at 10 MHz 5.5 deg at ss_cold (7 x 7 gave 50.2 deg
   and 5.8 deg against the review's 6). The case cannot be a row: the locked
   corners fix the passives, and a row's `at` moves supply and temperature only; it
   stands in make crossings.
56. **The gain at the 8 dB code spread 0.57 dB (sigma, 20 samples at tt)** with the
   steering pair at W/L 20/0.5 and the replica loads at 6.67/0.5 (schematic, an ideal
   DAC of current sources; design review T4 estimated 0.4). In TGC mode the gain is set
   by the DAC's ratio in the replica loads, and the pairs of both halves copy it only as
   well as their VT matches the replicas' (in moderate inversion at 8 dB a millivolt is
   ~1.5% of the steered current); a huge replica alone left 0.33 dB, so the pairs and the
   replicas share the error. *Fix, in part:* pair and replicas at four times the area,
   the same W/L (40/1 and 13.33/1, six and two 6.67 um fingers): 0.34 dB. At six times
   (49/1.22) 0.30 dB, but the 0 -> 2 dB code step took 0.35 us against T2's 0.3 (the
   gates' load and a replica current of ~0.5 uA). The row stays unmet (attempts in
   docs/attempts/tgc_law_mismatch.md).
57. **The gain DAC's first latches could not write a 1** through an nfet pass device
   (the node stopped at ~0.8 V). *Fix:* each latch written from both sides at once from
   complementary row lines, the lines built apart from the pins (building RB from the
   loaded R line latched the write the wrong way).
58. **The gain DAC's pulsed latches left every DC and ac analysis undefined**: a latch
   written by a short pulse from LE's rising edge is bistable in an operating point, and
   the solver left some mid-rail (0.2-0.3 mA of crowbar current in simulation only), so
   an ac bench at a code needed initial conditions on internal nodes. *Fix:* latches
   transparent while LE is high (not at sf for a falling fine bit: failure 72; LE
   half a clock after D, so every switch still changes on one edge, T3) and an
   operating point taken with LE high; the hold when D changes
   at LE's falling edge comes from two slow inverters on each code input. Slowing the
   code inputs' own strong inverters instead (L = 1) broke the writes: the latches'
   feedback then won against the weak drivers (fine bits stuck, the gain flat over
   codes 1 to 45 in the table's sweep).
59. **The glitch at a coarse carry is 0.46-0.82 dB** in the DAC's own fixture (tt,
   ss_cold, ff_hot; T3's row asks 0.2): charge, not timing (the bits' +-2 ns skew is
   hidden by the latches). Each minimum switch couples ~0.7 fF gate-to-drain onto VSP or
   VSM over a 1.8 V swing, and a unit leaving the splitter charges its cascode's drain
   (~13 fF) from VSP. Mended with the resegmented DAC: failure 66.
60. **TGC mode drew 379 uA at tt (idd_tgc asks 350)**: with an end comparator's tail off
   and its mirror node held at VSS, the tri-state inverter that drives GP (or HO) to VDD
   in TGC mode pushed current backwards through the comparator's input pair into the
   grounded node (38 + 7 uA; supply_tgc, found by listing each device's current against
   VCTRL mode's). *Fix:* each comparator's output leaves through a pfet switch that TGC
   mode opens.
61. **VCTRL mode's gain at 20 dB read 18.29 dB at tt, 1.71 V (ac bench; 18.57 at 1.89 V,
   model bench's supply ends)**, where a transient (supply bench) showed the usual 80 uA
   of output DC: the operating point had landed the converter in a wrong state. The
   gain DAC's latches, bistable with LE low, made the solver step its gmin and settle
   elsewhere. *Fix:* TGC_EN low resets every latch (X low), so the DAC has one DC state
   in VCTRL mode: 19.81 and 19.85 dB.
62. **CI ran 104 minutes and the step bench timed out (30 minutes at tt, five of five
   runs)** once the gain DAC sat in vga_top: its 1238 MOS instances (64 coarse units,
   69 latches and their decode) made every top-level run slow, in VCTRL mode too, where
   the DAC idles in reset. Timed with `rusage all` on the step deck (two VGAs, 0.3 us,
   tt): ngspice's subcircuit and parameter expansion took 180 s against 4 s without the
   DAC (it grows faster than the square of the instance count: 1,000 and 2,000 plain
   kit devices in a synthetic deck took 10 and 38 s, flat or in a hierarchy alike), and
   the transient 16 s against 2 s. *Fix:* the DAC resegmented to 16 coarse units of
   1.5 uA and an 8-bit divider on the current unit (the same currents, densities and
   12 bits), parallel devices of one size written as one instance with m and the
   kit's mismatch divisor mult: 478 MOS instances, 42 s of expansion and 6 s of
   transient on the same deck; the dac bench takes 2.3 minutes and tgc_step 6.5 at tt,
   so both run in CI. The netlist is now generated (ip/vga_gaindac.py). Its price: a
   coarse carry moves a four-times larger cascode drain (the glitch, failure 59), and
   the divider's MSB step spreads 0.45 LSB (sigma) instead of 0.22.
63. **The gain DAC's divider cascodes were 23 mV into triode at ss_cold (sat_margin_tgc,
   -23.2 mV at the 0 and 20 dB codes)**: VSP or VSM, carrying the full 24 uA, falls to
   ~0.35 V there, and the group cascodes' drains G follow it while their sources H sat
   at VG2 - VGS, 0.12 V above the divider's source. *Fix:* VC's diode widened from W/L
   0.42/1.2 to 0.84/1.2 (U, S and H ~45 mV lower; the units' sinks XMU keep 63.5 to 68 mV of
   saturation margin at ss_cold and 52.8 to 56 mV at ff_hot) and VG2's resistor from 75 to 70 um (H 10 mV closer to S): +28.8 mV at
   ss_cold and +27.3 mV at ff_hot (supply_tgc, schematic DAC, halves extracted).
64. **The 0 -> 2 dB code step took 383 ns at tt (row tgc_settle_low asks 300)**, and the
   gain 450 ns after it still read 1.62 dB against 1.85 after the 20 -> 2 dB step
   (tgc_step, tt, gain DAC schematic, halves extracted): at the 0 dB code END_LO's clamp
   MUP held VSP at NR, so the steering gates (~0.25 pF with the replica and MXH's gate)
   had to slew ~0.48 V down to the replica's VSG at the 2 dB code's 0.35 uA with that
   current alone (1.4 mV/ns in a scratch run that saved VSP). *Fix:* in TGC mode MUP's
   source NU is the VSG of replica diodes (W/L 13.33/1, the replica's finger and L) at
   tens of nA, instead of NR; MUS, a mode switch, shorts NU to NR in VCTRL mode, so that
   mode's low end is unchanged. Four diodes on one 0.42/20 sink gave 161.5 ns but raised
   the 0 dB code's gain by 0.10 dB (tgc_law at tt: range 19.85 dB, conformance 0.068 dB,
   against 19.95 and 0.008); eight diodes on two 0.42/20 in series gave 174.5 ns at tt
   and 0.028 dB (19.925 dB, 0.019 dB), 181 ns at ff_hot, 159 at sf, 187 at fs, but no
   operating point at ss_cold (gmin and source stepping failed; each sink device at the
   kit's longest L, 20 um; at L = 15 it solves at once). Kept: eight diodes, two 0.42/15
   in series. After the restart to 0 dB VSP comes back up to NU through the diodes, not
   through MUP from NR: that step reads 21 ns against 1.1 (its band is 2 dB), and the gain
   150 ns after it 0.13 dB against -0.08 (tt).
65. **The 20 -> 18 dB code step took 61.4 ns at sf (row tgc_settle asks 60; 50.5 ns at
   tt)**: the mirror of failure 64 at the top, where END_HI's clamp MUM held VSM at NR and
   the 18 dB code's ~5 uA had to pull it down ~0.45 V. *Fix:* MUM's source on NU too (the
   two clamps are never on together): the 20 -> 18 dB step takes 22.8 ns at tt and 21.8
   at sf; the 18 -> 20 dB step, 0 before, now waits for VSM to rise to NU through the
   diodes, 14.3 ns at tt, 34.6 at sf, 39.7 at ss_cold; tgc_settle's worst 39.7 ns over
   tt, ss_cold and sf, tgc_settle_low 120.7 to 165.5 ns (tgc_step, gain DAC schematic,
   halves extracted). The 20 dB code's gain moves 0.05 dB down (19.85 dB at tt).
66. **The glitch at the coarse carry 2047 -> 2048 read 0.757 dB at tt in the whole VGA
   (row tgc_glitch asks 0.2; 0.59 to 0.85 dB over the five corners)** with the DAC of
   failure 62 (tgc_step, schematic DAC, halves extracted). A scratch run that saved the
   DAC's nodes showed the cause failure 59 named: the unit that leaves the divider for
   VSP charges its cascode's drain K from its sink node (~0.17 V, where the cascode had
   pulled it while the unit fed the divider) up to VSP (~0.68 V), ~9 fC with the four
   W/L 8/1 cascodes of the resegmented unit, and VSP dipped 31 mV for ~7 ns; and each
   fine bit's switch pair put its gates' charge on VSP and VSM with opposite signs.
   *Fix (a helper's attempt 1, taken):* the unit cascode is one nfet_01v8_lvt W/L 3/1 in
   two fingers (at the VGS of the four W/L 8/1 within a few mV over the corners, so U
   stays where failure 63 put it), with the replica cascode MCR alike, so K holds ~5 fF
   instead of ~31; and a dummy pair per fine bit on a node that carries no current,
   driven from the other gates, cancels the switch pairs' charge in VSP - VSM (494 MOS
   instances). With failure 65's clamps: 0.073 dB at tt, 0.077 to 0.122 dB at the other
   four corners, tgc_settle at most 41.5 ns (tgc_step; docs/attempts/tgc_glitch.md).
67. **tgc_settle was read against a gain that had not settled: 41.5 ns reported at
   ss_cold, 61.8 ns against 60 when read against the settled gain.** benches/tgc_step.sp
   took each step's final value from the 20 ns ending 3 ns before the next code change,
   150 ns after LE for the 2 dB steps (450 ns for the steps near the bottom), and at
   ss_cold the gain after the 18 -> 20 dB step was still moving then, so the band was
   drawn around a gain not yet reached. *Fix (of the reading):* a 650 ns dwell after every
   measured step, the final read 602 to 622 ns after LE (commit c13bb86; 5.8 us a run).
   That run (`signoff sim signoff/vga.toml tgc_step --samples 0`, gain DAC schematic,
   halves extracted): tgc_settle 61.78 ns at ss_cold (the 18 -> 20 dB step, final 20.03
   dB), 32.5 to 42.4 ns at the other corners; tgc_settle_low 166.5 to 198.2 ns (101.7 to
   159.7 read the old way); tgc_glitch unchanged, 0.072 to 0.123 dB. tgc_settle stays
   unmet in signoff/pending; no circuit change tried.
68. **Rin was read only up to 9.29 MHz: rin_fs_hot_lv reported met at 991.46 Ohm, 1021.65
   Ohm against 1000 when read to 10 MHz.** benches/ac.sp took `max zin from=10k to=10meg`
   on the gain sweep `ac dec 20 10k 300meg`, whose 90 points fall at 9.29 and 10.43 MHz
   around 10 MHz, and |Zin| still rises there (the input is inductive), so every Rin
   figure read ~3% low. *Fix (of the reading):* Rin from a sweep of its own, `ac dec 20
   10k 10meg`, whose last point is 10 MHz (commit c13bb86). That run (`signoff sim
   signoff/vga.toml ac --samples 0`, halves extracted): rin 560.9 to 740.3 Ohm over the
   five corners (622.2 at tt), rin_ff_lv 784.4, rin_ss_hot 891.4, met; rin_fs_hot_lv
   1021.65, unmet in signoff/pending; no circuit change tried.
69. **The clean-clone CI of e7d495b failed on time-outs, not on a row (exit 1 after
   9145 s)**: with eight runs side by side, the step bench at all five corners did not
   finish in its 45 minutes, nor startup at ss, 1.71 V, 85 C or supply_tgc at tt in 30;
   every other row read as before, the faults were caught and both halves passed. Alone
   on this machine, that startup run takes 29.7 minutes (14.646 us, as in the CI of
   77912d1), so the default time-out had no margin here. *Fix:* `patience = 3` in
   signoff/vga.toml (every run's time-out tripled); no bench, row or limit changed.
70. **The project's CI did not finish within its 7200 s on commit 0049a4f; a clean-clone
   run here spent 7978 s in signoff's spec check alone.** With eight runs side by side,
   the slowest were those in which Newton iterated 10 to 20 times a time step: startup at
   ff_hot and the hot crossings (1141 to 1904 s, 200 s at tt), supply_tgc at tt and sf
   (2550 and 1948 s, 91 s at ss_cold), and they started late, in row order. Timed with
   `rusage all` on startup at ff_hot (its first 20 us): 53434 iterations for 2783 time
   points; 2380 with the gain DAC's VSP and VSM held by ideal sources. *Cause:* in VCTRL
   mode the DAC's nodes behind its off units, cascodes and divider (S, U1-U15, K0, B,
   H0-H8) were held by leakage alone, a few to tens of mV that moved with VSM through
   the off cascodes; in supply_tgc the same nodes floated during the DAC's own start-up.
   Pulling all of them to VSS made hd2 at tt take ~22 iterations a step (every divider
   device then at VDS = 0 between H and S); abstol 10 pA and vntol 10 uV in the decks
   halved startup's iterations but moved tgc_settle at ss_cold by 0.6 ns and did little
   for tgc_step, so neither was taken. *Attempt, not taken:* in VCTRL mode S, U1-U15, K0
   and B pulled to VSS and H0-H8 to VDD (W/L 0.42/1 and an inverter, 523 MOS; commit
   ca1702c). Alone it cut startup at ff_hot (20 us) to 2629 iterations and supply_tgc at
   tt to 2 minutes, and `signoff sim` at one corner each (halves extracted, DAC schematic) read idd_tgc, sat_margin_tgc,
   startup at ff_hot, hd2 at tt and the DAC's rows at tt as before to three digits; but
   its clean-clone CI read startup at sf 78.97 us against 30 (16.70 before) and
   tgc_settle at ss_cold 62.70 ns (61.78 before), and spent 7204 s in the spec check,
   the step bench taking ~55 minutes a corner. The DAC went back to 494 MOS (9417ce4).
   *Found after:* the 78.97 us was the bench's reading, not the circuit. Rerun with every
   node saved, the first of startup's two runs at sf (+0.5 uA) carried an error in the
   1 pF load capacitors' currents that alternated in sign from one 20 ns point to the
   next without decay (trapezoidal ringing: 0.29 uA in OUTP's port current, under 10 uV
   in any node voltage), so the gain read 10.18 and 9.44 at alternate points to the
   run's end. The deck now reads each output current in its 1 kOhm load resistor:
   16.67 us at sf with the rail-held DAC, and at tt 15.174 us against the port
   source's 15.173 in the CI of ca1702c (`signoff sim ... startup`, halves extracted,
   DAC schematic). With that,
   the rail-held DAC (523 MOS) is taken again, as the second attempt at CI time with
   failure 71; the row order above stands (signoff starts a configuration's runs in row
   order).
71. **The step, hd2, tgc and overload benches held their time step far below what their
   readings need, and that, with failure 70, set CI's time.** step (two VGAs and their
   DACs over 30.5 us) was capped at 0.5 ns: 61,000 points at about two Newton iterations
   each, 44 minutes a corner with eight runs side by side (13,271 s of the 56,790 s
   that the spec check's runs took in the clean-clone CI of 0049a4f); hd2 (the five
   corners and the 20 mismatch samples), tgc and overload were capped at 0.25 ns (8,946,
   2,143 and 2,073 s). Timed with `rusage` at tt (halves extracted, DAC schematic), each
   deck's points were its time span over the cap, so the cost was the cap's, not the
   circuit's. *Fix:* the caps raised to where the readings stay put, each deck at its
   own tolerance (reltol 1e-5 in step and hd2, 1e-4 in overload, the default 1e-3 in
   tgc), with the breakpoints at each edge: step 0.5 -> 5 ns; hd2, tgc and overload
   0.25 -> 1 ns (200 points a period of 5 MHz). At tt, the old cap's figure
   against the new: step settling 12.366 -> 12.371 ns up and 8.78 -> 8.71 ns down (the
   old from the clean-clone CI of ca1702c, whose DAC reads the same at tt), 6,342 points
   instead of 61,000 (`signoff sim ... step --corner tt`:
   12.3706 ns, 4.7 minutes with eight runs side by side; at sf 14.996 -> 14.986 ns and
   at ff_hot 14.065 -> 14.072 ns, the old again from that CI; the
   late error, the largest in each dwell's second half in units of the 5% bound, rose
   from at most 0.025 to 0.050 at ff_hot, point-to-point noise of ~0.25% in the gain at
   the longer step, a twentieth of the bound); hd2 -49.223 -> -49.192 dBc
   (-49.217 at 0.5 ns, -49.210 at 2 ns; own runs of the deck, as for the rest); tgc err_db 0.28475 -> 0.28477 dB; overload
   gain_shift 0.0020 -> 0.0018 dB, cm_dev 0.1225 -> 0.1224%; each at about a quarter of
   the points or fewer. `make step-check` still compares the step deck with reltol 1e-6
   and a 0.25 ns cap. tgc_step (1 ns cap) was left: at tt it took 12,778 points for its
   5.8 us, set by its many code edges, not by the cap.
72. **The gain DAC's fine latches are not transparent at sf, though the README and the
   DAC's netlist said they were while LE is high.** A block transient outside the
   project's benches (vga_bias, vga_gainctl and vga_gaindac wired as in vga_top, every
   logic pin through 1 kOhm with 0.2 ns edges; its figures are issue 23's, not rerun
   here) held LE high and stepped the code: at sf (1.8 V, 27 C, and 1.71 V, 0 C) every
   fine bit that fell kept its latch at 1 (after 511 -> 0 all eight), while at tt,
   ss_cold, ff_hot and fs every latch followed D. An operating point with LE high at sf
   landed code 8 with every fine latch at 1 (I(VSP) 1.4715 uA against 0.046). With D
   changed while LE is low and LE raised 25 ns later, every latch was written at the
   five corners and at sf, 1.71 V, 0 C. *Cause:* a fine bit's DP(k) is made from DN(k)
   by an inverter (XMJ); with LE high and the latch at 1, the pass device and the
   cell's nfet pull DN(k) down to 0.71 V only, below that inverter's threshold with
   slow nfets and fast pfets, so DP(k) stays at 1.59 V and XF(k) is never pulled low.
   The row lines are made from the pins and do not share this. *Fix:* the documents,
   not the circuit: the README's pins paragraph and the DAC's generator, netlist and
   the tgc_code and dac decks now say that D must change only while LE is low, and
   that at sf an operating point with LE high can land with a fine latch at 1. The
   sequence of the architecture's ramp generator, and of benches/tgc_code.spice, is
   the strobed one. No circuit mend was tried. Per the issue, the benches' operating
   points at sf land in the written state today, but a netlist change elsewhere can
   move one (code 8's did once the idle nodes were held at a rail, failure 70); the
   dac bench at sf reads DNL 1.07 LSB and a smallest step of 0.267 LSB, against 1.22
   and 0.342 at tt (`signoff sim signoff/vga.toml dac --corner sf` and `--corner tt`
   at e09dd75, halves extracted, DAC schematic).
