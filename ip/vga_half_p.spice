* vga_half_p: P-side FVF current sensor and its output path (babyscan_tgc_vga)
* The NMOS-LVT follower MF (gate GP, body on IN in an isolated p-well) and the
* PMOS-LVT reference MP2 form a flipped-voltage follower on IN. The ratio
* devices (one fixed, nine steered) share MP2's gate and array and feed OUTN
* through a cascode and the steering pair. MQS, one finger of MP2, gives
* vga_biasamp_p IQ_P/4 at IQS.
* ZA (follower drain) and ZB (reference gates) are this FVF's gate node, brought
* out as a pair so that a bench can break the loop; vga_top joins them.
* Biases: NB (the N half's sink replica gate) sets the source's replica; VCP
* is the gate of the output cascode (pfet_01v8_lvt W=8 L=0.5 at 8 uA).
.subckt vga_half_p VDD VSS IN GP OUTN IQS NB VSP VSM ZA ZB VBN VBP VCN VCP
* follower: 18 uA (the same branch current as the N follower, in series), LVT
* for headroom (decision 4), body on IN (R7); W/L 36/0.5 as two 18 um fingers
* (drain ZA in the middle): near weak inversion its VDSAT is lowest, and at
* ss/1.71 V/0 C it has only VDD/2 - VSG(MP2) ~0.13 V of VDS (margin past VDSAT
* 23 mV at W=12, 33 at 18, 41 at 24; supply bench). At sf/1.71 V/0 C, where the
* slow N and fast P leave IN highest against ZA, W=24 sat at -0.5 mV (design
* review R23's crossing); 36 in two fingers gives +3.8 mV there (a single 30 um
* finger +0.9), and lowers Rin (supply, ac; schematic)
XMF ZA GP IN IN sky130_fd_pr__nfet_01v8_lvt w=36 l=0.5 nf=2 ad=5.22 as=10.44 pd=36.58 ps=73.16
* follower source, 18 uA: nine pfet_01v8_lvt W=8 L=2 units (wide, for a low
* VDSAT) on a shared degeneration resistor RTS (~8.7 kOhm, ~0.15 V; 1.41 um
* poly, wide for matching) to VDD, biased by a replica (MTR, one unit under nine
* RTS units in series, so the ratio is exact); as on the N side the
* degeneration cuts this source's noise current, which reaches the input one for
* one, by ~2.5x (R9); 0.15 V rather than the N side's 0.2 V leaves the units
* ~60 mV past VDSAT at ff/1.89 V/85 C with high resistors (6 mV at 0.2 V, where
* their current fell and the output DC moved -2.4 uA).
* The replica's current is derived from the N half's (design review R13): MTF copies the N sink's replica (gate NB, same device over the same
* nine resistor units), so both followers carry one current and KCL at IN then
* leaves IQ_N - IQ_P to the copies' mismatch alone; the common noise of NB moves
* both followers' currents together, which cancels at IN. LVT units put PBD near
* 0.95 V, so MTF sees the VDS of the diode it copies (~0.7 V). Drawn as MBR is (R25):
* one source-drain-source cell of two 1 um fingers, end dummies tied to PFS
XMTF PBD NB PFS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRTF1 PFS PFR1 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF2 PFR1 PFR2 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF3 PFR2 PFR3 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF4 PFR3 PFR4 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF5 PFR4 PFR5 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF6 PFR5 PFR6 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF7 PFR6 PFR7 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF8 PFR7 PFR8 VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XRTF9 PFR8 VSS VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XMTR PBD PBD PBS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRTR1 VDD PBR1 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR2 PBR1 PBR2 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR3 PBR2 PBR3 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR4 PBR3 PBR4 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR5 PBR4 PBR5 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR6 PBR5 PBR6 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR7 PBR6 PBR7 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR8 PBR7 PBR8 VSS sky130_fd_pr__res_high_po_1p41 l=37
XRTR9 PBR8 PBS VSS sky130_fd_pr__res_high_po_1p41 l=37
* the replica's noise on PBD would drive all nine units: a ~5 pF MOS capacitor
* against the replica's ~150 kOhm puts a pole near 0.2 MHz, ~25x down at 5 MHz
XCBD VDD PBD VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XMT1 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT2 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT3 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT4 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT5 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT6 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT7 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT8 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMT9 ZA PBD PSS VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRTS VDD PSS VSS sky130_fd_pr__res_high_po_1p41 l=37
* reference MP2: IQ = 8 uA, LVT for the follower's headroom (R6); W/L 12/1
* rather than 8/1 lowers VSG by ~40 mV, which the NMOS follower needs at
* ss/1.71 V/0 C (it had 3 mV past VDSAT there)
XMP2 DMP2 ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
* MP2's cascode (R14): the twin of the output cascode MC0 (gate VCP, 8 uA), so
* MP2's drain sits where its ratio devices' drains sit (~VDD - 0.4 V) and not at
* IN (~VDD/2); the node lies in the P FVF loop: L=0.5, a pole near 1 GHz
XMKP IN VCP DMP2 VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* IQ_P sense for the current balance (vga_biasamp_p): one finger of MP2's unit
* (W 3 of 12, same L, same current density), IQ_P/4 into IQS through a cascode
* at VCP (W/L 2/0.5, the output cascode's density), so its drain sits where the
* ratio units' drains sit
XMQS NQS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=3 l=1 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMQC IQS VCP NQS VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* the array's units (MP2 or MPD, the ten ratio units) are W/L 12/1 drawn as four
* 3 um fingers (nf=4), so that the IQ sense, one 3 um finger, is the same device
* (a single 12 um finger has another current density: 28% apart at tt)
* fixed ratio-1 unit and its cascode
XMR0 NC ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMC0 OUTN VCP NC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* nine steered units, separate instances so that mismatch draws apart
XMR1 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR2 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR3 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR4 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR5 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR6 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR7 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR8 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR9 NS ZB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=4 ad=3.48 as=3.48 pd=24.6 ps=24.6
* steering pair, also the cascode of the steered units: VSP low sends 9 IQ to OUTN
* W/L 40/1 in six 6.67 um fingers (was 20/0.5 in one): the same W/L, so the law and the
* pair's VSG hold, at four times the gate area. In TGC mode the gain is set by the ratio of
* the gain DAC's currents in the replica loads (vga_gainctl), and the pair reproduces it
* only as well as its VT matches the replicas': at 20/0.5 the gain at the 8 dB code had a
* sigma of 0.57 dB over 20 samples (schematic, ideal DAC), at 40/1 0.34, at 49/1.22 0.30
* but the 0 -> 2 dB code step 0.35 us (T2 asks 0.3), the gate load slowing it (design
* review T4; docs/attempts). Finger width and L are the replicas'; sources at both ends
XMSP OUTN VSP NS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=6 ad=5.8 as=7.74 pd=41.76 ps=55.68
XMSM VSS VSM NS VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=6 ad=5.8 as=7.74 pd=41.76 ps=55.68
.ends vga_half_p
