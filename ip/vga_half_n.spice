* vga_half_n: N-side FVF current sensor and its output path (babyscan_tgc_vga)
* The PMOS-LVT follower MF (gate GN, body on IN) and the NMOS reference MN2
* form a flipped-voltage follower that absorbs the input current at IN.
* MQN, one finger of the turnaround's array, gives vga_biasamp_p IQ_N/4 at IQN.
* MN3 copies MN2 1:1 and turns the signal round into a PMOS-LVT ratio mirror:
* one fixed unit and nine steered units, so that both outputs leave through the
* same kind of mirror as the P half (architecture, decision 2). The turnaround
* MPD is cascoded and its gate node NT is driven by a follower (gate helper),
* so that MPD sits at the ratio units' VSD (design review R14) and the N path
* keeps pace with the P path at 10 MHz (R15, decision 5).
* YA (follower drain) and YB (reference gates) are this FVF's gate node, brought
* out as a pair so that a bench can break the loop; vga_top joins them. HA (the
* turnaround's drain side) and HB (the gate helper MH's gate) are the helper
* loop's break pair in the same way.
* Biases: VBP sets 2 uA in a pfet_01v8 of W=4 L=2 (the sink's replica); VBH is
* the gate helper's source bias (pfet_01v8 W=4 L=1 diode, a current that follows
* the PMOS threshold and VDD, R23); VCP is the gate of the output cascode
* (pfet_01v8_lvt W=8 L=0.5 at 8 uA); VCN the gate of an NMOS cascode (its
* replica: W=2 L=1 at 2 uA, source ~0.23 V).
.subckt vga_half_n VDD VSS IN GN OUTP IQN NB VSP VSM YA YB HA HB VBN VBP VCN VCP VBH
* follower: 18 uA, LVT so that GN stays ~0.3 V above VSS (decision 4); body on IN
* removes the body effect (design review R7). W/L 24/0.5 (two 12 um fingers, drain
* YA in the middle): its VSD is only VDD/2 - VGS(MN2) (~0.2 V at ss/1.71 V/0 C), and
* at W/L 12/0.5 it sat 42 mV past VDSAT there (R6 asks 50); at 18 it had 65 mV,
* 50.5 mV once MN2 was drawn in 1 um fingers (R25, extraction) and the balance's
* clip moved IQ (R24); at 24, 62 mV (schematic). Its larger gm lowers Rin and lifts
* HD2 and bandwidth (supply, ac, hd2)
XMF YA GN IN IN sky130_fd_pr__pfet_01v8_lvt w=24 l=0.5 nf=2 ad=3.48 as=6.96 pd=24.58 ps=49.16
* follower sink, 18 uA: nine W=2 L=2 units on a shared degeneration resistor
* (the replica's gate NB is also a port: vga_half_p derives its follower source's
* current from it, so that both followers carry one current, design review R13)
* RSS (11.6 kOhm, ~0.2 V; 1.41 um poly, wide for matching), biased by a replica
* (MBR, one unit over nine RSS units in series, so the ratio is exact) fed
* from one VBP unit. The degeneration (gm*R ~ 2) cuts the sink's noise current,
* which reaches the input one for one, by ~3x (design review R9); L=2 keeps its
* flicker noise low
XMBP NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* units and replica drawn alike (R25): each a source-drain-source cell of two 1 um
* fingers (W/L 2/2 as before, so the current density and the replica ratio hold; VGS
* 6 mV up, 690.3 against 684.4 mV at 2 uA, tt, in units and replica alike), the
* nine units in one diffusion that ends on NSS, MBR in its own that ends on NBS, each
* with a dummy finger at both ends tied to that source (netgen drops them); two
* fingers each so that both ends are sources (nine single fingers end on a drain)
XMBR NB NB NBS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRBR1 NBS NBR1 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR2 NBR1 NBR2 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR3 NBR2 NBR3 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR4 NBR3 NBR4 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR5 NBR4 NBR5 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR6 NBR5 NBR6 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR7 NBR6 NBR7 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR8 NBR7 NBR8 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR9 NBR8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=49.2
* the replica's noise on NB would drive all nine units: a ~5 pF MOS capacitor
* against the replica's ~150 kOhm puts a pole near 0.2 MHz, ~25x down at 5 MHz
XCBD VSS NB VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XMS1 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS2 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS3 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS4 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS5 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS6 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS7 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS8 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMS9 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRSS NSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=49.2
* reference MN2 and its 1:1 copy MN3: IQ = 8 uA. LVT so that the follower keeps
* VSD = IN - Y of ~0.3 V (R6); W/L 4/2: L >= 1 against flicker noise (R9), and
* W/L 2 rather than 4 lowers gm/I and with it the channel noise current (the
* largest single contributor). No gate pad on YB (R1): the N FVF loop is
* already the faster of the two here, and a pad moved the N/P shares further apart.
* Drawn (R25) as four 1 um fingers each: two source-drain-source cells a device, A B B A
* in one diffusion (common centroid), VSS DMN2 VSS DMN3 VSS DMN3 VSS DMN2 VSS, with a
* dummy finger all on VSS at each end, so every drain strip lies between two fingers of
* its own device and the diffusion's ends belong to neither (as two 2 um fingers, MN2
* owned both edge strips). 1 um fingers rather than 2 um ones at W=8: same W/L, so IQ's
* current density, gm/I (noise, R9) and YB's gate area (the N FVF loop) hold. VGS rises
* (narrow fingers: 638.7 against 631.1 mV at 8 uA, tt; 13 mV at ss_cold), taken off the
* follower's VSD: its margin at ss_cold 64.8 -> 51.4 mV (R6 asks 50), BW at 20 dB 34.5 ->
* 31.5 MHz (whole VGA, schematic). A wider pair buys that back and brings the N/P shares
* nearer 1 (R1), but costs the FVF pair's margin and noise: at tt W=8 (2 um fingers) left
* 43.2 deg (row pm_local, >= 45) and 3.85 pA/rtHz (3.54), W=6 (1.5 um) 46.8 deg and 3.73
XMN2 DMN2 YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
XMN3 DMN3 YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
* cascodes on both (R14): equal twins gated by VCN hold MN2 and MN3 at one VDS
* (~0.24 V at tt, 0.22 to 0.27 V over the corners, the two within 6 mV) wherever IN and HA sit, so the
* 1:1 copy needs no drain tracking. L=0.5 keeps the node under MN2 fast
* (gm ~120 uS into ~15 fF, above 1 GHz): it lies in the N FVF loop
XMK2 IN VCN DMN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3 HA VCN DMN3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* turnaround MPD: the ratio unit (W/L 12/1), NOT diode-connected. Its drain DPD
* sits under MKD, the twin of the output cascode MC0 (gate VCP, 8 uA), so MPD's
* VSD equals the ratio units' (~0.40 V, R14; it was 0.61 V as a plain diode)
XMPD DPD NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMKD HA VCP DPD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* gate helper MH (R15): a PMOS-LVT follower from MPD's drain side HA to NT, the
* eleven unit gates (~0.5 pF). As a diode, MPD's 78 uS put a pole at ~27 MHz on
* NT; MH (~0.4 mS at tt) drives NT instead, and the loop NT - MPD - MKD - HA -
* MH holds MPD's current at MN3's (loop gain ~40 dB at 1 MHz; MPD and the ratio units
* share one gate, so the ratio stays a device ratio). Body on its source (own
* n-well): ~0.1 V less VSG, headroom for MK3 where the PMOS is slow and cold.
* HA sits at VDD - VSG(MPD) - VSG(MH): two PMOS-LVT VSGs, which move ~1 V over
* the specification's range, while HA's window (MK3's limit ~VCN - VTn, 0.3-0.4 V;
* MKD's ~VCP + |VTp|, VDD - 0.6 V) moves little (design review R23). At a fixed
* 42 uA no size of MH kept both ends: W/L 20/0.38 left MKD 66 mV into triode at
* fs/1.89 V/85 C and MK3 18 mV at sf/1.71 V/0 C. MH's bias current VBH therefore
* follows the same PMOS threshold and VDD (vga_bias: (VDD/2 - VTp)^2 and a small
* fixed part; 16 uA at sf/1.71 V/0 C, 40 at tt, 78 at fs/1.89 V/85 C): where HA
* would sit high MH carries more and its larger VSG lowers HA, and the reverse.
* W/L 16/0.38 centres HA in that window (MKD 47 mV, MK3 36 mV past VDSAT at those
* two crossings, schematic, supply bench); near threshold at the slow corners,
* strong inversion at the fast ones, where its larger gm also gives the helper
* loop more margin than the fixed 42 uA did (ff_hot)
XMH VSS HB NT NT sky130_fd_pr__pfet_01v8_lvt w=16 l=0.38 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* MH's source: five pfet_01v8 W=8 L=1 on VBH, ten times vga_bias's W=4 L=1 diode
* (8 uA each at tt). Few wide devices keep NT's junctions small; regular VT, so
* that they stay saturated with VSD = VSG(MPD), 0.35 V at the fast hot corner
XMHB1 NT VBH VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB2 NT VBH VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB3 NT VBH VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB4 NT VBH VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB5 NT VBH VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the helper loop's compensation on HA: ~100 fF of MIM (6.8 x 6.8 um; 6 x 6 left
* 47 deg at ff_hot; with MH's bias following the PMOS threshold (R23) MH carries
* least at slow and cold, and 6.4 x 6.4 left 44.8 deg at ss/1.71 V/0 C with low
* passives (make crossings, extraction): 6.8 gives 48.4 there, 7 x 7 50.2 but the N - P
* phase at 10 MHz 5.8 deg at ss_cold against 5.5 at 6.8; paths, schematic) sets its unity gain near
* gm(MPD)/C ~100 MHz; the ~14 kOhm in series puts a zero near the follower's
* pole (gm(MH)/C(NT)). NT drawn holds ~75 fF of wiring (extraction), which lowers
* that pole: RZ l=15 rather than 12 moves the zero with it (ff_hot 48.4 -> 50.5
* deg on the schematic, N - P phase unchanged; l=18 gave 51.6 but less at tt and
* ss_cold). Phase margin: the loops bench breaks this loop at HA/HB
* (pm_fh_*, counted in pm_local_deg). A smaller
* capacitor speeds the N path and costs margin, a larger one the reverse (N - P
* phase at 10 MHz ~0.6 deg more per 0.5 um of side)
XRZ HA NZ VSS sky130_fd_pr__res_high_po_0p35 l=15
XCZ NZ VSS sky130_fd_pr__cap_mim_m3_1 w=6.8 l=6.8
* IQ_N sense for the current balance (vga_biasamp_p): one finger of the
* turnaround array's unit (W 3 of 12, same L, gate NT, same current density),
* IQ_N/4 into IQN through its own VCP cascode (a quarter of MC0), so it sees the
* ratio units' VSD. It hangs on NT, which the gate helper drives, rather than on
* Y, where each femtofarad costs the FVF loops margin (design review R20)
XMQN NQN NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMKQ IQN VCP NQN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the array's units (MP2 or MPD, the ten ratio units) are W/L 12/1 drawn as four
* 3 um fingers (nf=4), so that the IQ sense, one 3 um finger, is the same device
* (a single 12 um finger has another current density: 28% apart at tt)
* fixed ratio-1 unit and its cascode
XMR0 NC NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMC0 OUTP VCP NC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* nine steered units, separate instances so that mismatch draws apart
XMR1 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR2 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR3 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR4 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR5 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR6 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR7 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR8 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR9 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
* steering pair, also the cascode of the steered units: VSP low sends 9 IQ to OUTP
* W/L 40/1 in six 6.67 um fingers (was 20/0.5 in one): the same W/L, so the law and the
* pair's VSG hold, at four times the gate area. In TGC mode the gain is set by the ratio of
* the gain DAC's currents in the replica loads (vga_gainctl), and the pair reproduces it
* only as well as its VT matches the replicas': at 20/0.5 the gain at the 8 dB code had a
* sigma of 0.57 dB over 20 samples (schematic, ideal DAC), at 40/1 0.34, at 49/1.22 0.30
* but the 0 -> 2 dB code step 0.35 us (T2 asks 0.3), the gate load slowing it (design
* review T4; docs/attempts). Finger width and L are the replicas'; sources at both ends
XMSP OUTP VSP NS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=6 ad=5.8 as=7.74 pd=41.76 ps=55.68
XMSM VSS VSM NS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=6 ad=5.8 as=7.74 pd=41.76 ps=55.68
.ends vga_half_n
