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
* Biases: VBP sets 2 uA in a pfet_01v8 of W=4 L=2 (the sink's replica); VCP is
* the gate of the output cascode (pfet_01v8_lvt W=8 L=0.5 at 8 uA); VCN the gate
* of an NMOS cascode (its replica: W=2 L=1 at 2 uA, source ~0.23 V).
.subckt vga_half_n VDD VSS IN GN OUTP IQN NB VSP VSM YA YB HA HB VBN VBP VCN VCP
* follower: 18 uA, LVT so that GN stays ~0.3 V above VSS (decision 4); body on IN
* removes the body effect (design review R7). W/L 18/0.5 (two 9 um fingers, drain
* YA in the middle): its VSD is only VDD/2 - VGS(MN2) (~0.2 V at ss/1.71 V/0 C), and
* at W/L 12/0.5 it sat 42 mV past VDSAT there (R6 asks 50); at 18 it has 65 mV,
* and its larger gm lowers Rin ~10% and lifts HD2 and bandwidth (supply, ac, hd2)
XMF YA GN IN IN sky130_fd_pr__pfet_01v8_lvt w=18 l=0.5 nf=2 ad=2.61 as=5.22 pd=18.58 ps=37.16
* follower sink, 18 uA: nine W=2 L=2 units on a shared degeneration resistor
* (the replica's gate NB is also a port: vga_half_p derives its follower source's
* current from it, so that both followers carry one current, design review R13)
* RSS (11.6 kOhm, ~0.2 V; 1.41 um poly, wide for matching), biased by a replica
* (MBR, one unit over nine RSS units in series, so the ratio is exact) fed
* from one VBP unit. The degeneration (gm*R ~ 2) cuts the sink's noise current,
* which reaches the input one for one, by ~3x (design review R9); L=2 keeps its
* flicker noise low
XMBP NB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR NB NB NBS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
XMS1 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS2 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS3 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS4 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS5 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS6 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS7 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS8 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMS9 YA NB NSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRSS NSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=49.2
* reference MN2 and its 1:1 copy MN3: IQ = 8 uA. LVT so that the follower keeps
* VSD = IN - Y of ~0.3 V (R6); W/L 4/2: L >= 1 against flicker noise (R9), and
* W/L 2 rather than 4 lowers gm/I and with it the channel noise current (the
* largest single contributor). No gate pad on YB (R1): the N FVF loop is
* already the faster of the two here, and a pad moved the N/P shares further apart.
* Drawn as two 2 um fingers each, A B B A in one diffusion (common centroid): MN2's
* drains are the two outer strips, MN3's the middle one, the sources are shared
XMN2 DMN2 YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=1.16 as=0.58 pd=9.16 ps=4.58
XMN3 DMN3 YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
* cascodes on both (R14): equal twins gated by VCN hold MN2 and MN3 at one VDS
* (~0.24 V at tt, 0.22 to 0.27 V over the corners, the two within 6 mV) wherever IN and HA sit, so the
* 1:1 copy needs no drain tracking. L=0.5 keeps the node under MN2 fast
* (gm ~120 uS into ~15 fF, above 1 GHz): it lies in the N FVF loop
XMK2 IN VCN DMN2 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMK3 HA VCN DMN3 VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* turnaround MPD: the ratio unit (W/L 12/1), NOT diode-connected. Its drain DPD
* sits under MKD, the twin of the output cascode MC0 (gate VCP, 8 uA), so MPD's
* VSD equals the ratio units' (~0.40 V, R14; it was 0.61 V as a plain diode)
XMPDA MPDM NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPDB MPDM NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPDC DPD NT MPDM VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMPDD DPD NT MPDM VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMKD HA VCP DPD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* gate helper MH (R15): a PMOS-LVT follower from MPD's drain side HA to NT, the
* eleven unit gates (~0.5 pF). As a diode, MPD's 78 uS put a pole at ~27 MHz on
* NT; MH's ~0.55 mS (42 uA) drives NT instead, and the loop NT - MPD - MKD - HA -
* MH holds MPD's current at MN3's (loop gain ~40 dB at 1 MHz; MPD and the ratio units
* share one gate, so the ratio stays a device ratio). Body on its source (own
* n-well): ~0.1 V less VSG, headroom for MK3 at ss_cold. W/L 20/0.38 (weak
* inversion, so its gm is set by its current) sets HA between MK3's and MKD's
* limits at every corner: W/L 60/0.38 left MKD 32 mV into triode at ff_hot, 10/0.38
* MK3 6 mV from it at ss_cold (with VCN's cascodes at ~0.2 V; supply bench)
XMH VSS HB NT NT sky130_fd_pr__pfet_01v8_lvt w=20 l=0.38 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* MH's bias: five pfet_01v8 W=8 L=1 on VBP, ~8.4 uA each (4x the W=4 L=2 unit's
* W/L; its accuracy only sets MH's gm). Few wide devices keep NT's junctions small
XMHB1 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB2 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB3 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB4 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHB5 NT VBP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* the helper loop's compensation on HA: ~90 fF of MIM (6.4 x 6.4 um: 6 x 6 left
* 47 deg at ff_hot, 7 x 7 cost 6 deg of N - P phase at 10 MHz) sets its unity gain near
* gm(MPD)/C ~100 MHz; the ~14 kOhm in series puts a zero near the follower's
* pole (gm(MH)/C(NT)). NT drawn holds ~75 fF of wiring (extraction), which lowers
* that pole: RZ l=15 rather than 12 moves the zero with it (ff_hot 48.4 -> 50.5
* deg on the schematic, N - P phase unchanged; l=18 gave 51.6 but less at tt and
* ss_cold). Phase margin: the loops bench breaks this loop at HA/HB
* (pm_fh_*, counted in pm_local_deg). A smaller
* capacitor speeds the N path and costs margin, a larger one the reverse (N - P
* phase at 10 MHz ~0.6 deg more per 0.5 um of side)
XRZ HA NZ VSS sky130_fd_pr__res_high_po_0p35 l=15
XCZ NZ VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8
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
XMSP OUTP VSP NS VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMSM VSS VSM NS VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
.ends vga_half_n
