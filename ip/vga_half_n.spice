* vga_half_n: N-side FVF current sensor and its output path (babyscan_tgc_vga)
* The PMOS-LVT follower MF (gate GN, body on IN) and the NMOS reference MN2
* form a flipped-voltage follower that absorbs the input current at IN.
* MQN, one finger of MN2, gives vga_biasamp_p IQ_N/4 at IQN (sourced).
* MN3 copies MN2 1:1 and turns the signal round into a PMOS-LVT ratio mirror:
* one fixed unit and nine steered units, so that both outputs leave through the
* same kind of mirror as the P half (architecture, decision 2).
* YA (follower drain) and YB (reference gates) are this FVF's gate node, brought
* out as a pair so that a bench can break the loop; vga_top joins them.
* Biases: VBP sets 2 uA in a pfet_01v8 of W=4 L=2 (the sink's replica); VCP is
* the gate of the output cascode (pfet_01v8_lvt W=8 L=0.5 at 8 uA).
.subckt vga_half_n VDD VSS IN GN OUTP IQN NB VSP VSM YA YB VBN VBP VCN VCP
* follower: 18 uA, LVT so that GN stays ~0.3 V above VSS (decision 4); body on IN
* removes the body effect (design review R7); W/L 12/0.5 for gm ~ 0.25 mS
XMF YA GN IN IN sky130_fd_pr__pfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
* follower sink, 18 uA: nine W=2 L=2 units on a shared degeneration resistor
* (the replica's gate NB is also a port: vga_half_p derives its follower source's
* current from it, so that both followers carry one current, design review R13)
* RSS (11.6 kOhm, ~0.2 V), biased by a replica (MBR, one unit over 9 x RSS) fed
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
* 1/9 of RBR: nine 112 um bars in the replica's place would be 9x the area
XRSS NSS VSS VSS sky130_fd_pr__res_high_po_1p41 l=49.2
* reference MN2 and its 1:1 copy MN3: IQ = 8 uA. LVT so that the follower keeps
* VSD = IN - Y of ~0.3 V (R6); W/L 4/2: L >= 1 against flicker noise (R9), and
* W/L 2 rather than 4 lowers gm/I and with it the channel noise current (the
* largest single contributor). No gate pad on YB (R1): the N FVF loop is
* already the faster of the two here, and a pad moved the N/P shares further apart
XMN2 IN YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN3 NT YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* IQ_N sense for the current balance (vga_biasamp_p): one finger of MN2's unit
* (W 1 of 4, same L, same current density) sinks IQ_N/4 from a 1:1 pfet_01v8
* mirror, which sources it into IQN. The mirror's diode (W/L 4/1 at 2 uA, VSG
* ~0.95 V) puts MQN's drain near MN2's (IN, VDD/2)
XMQN NQN YB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMPN1 NQN NQN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMPN2 IQN NQN VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* turnaround: PMOS-LVT diode, same unit as the ratio devices (W/L 12/1)
XMPD NT NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
* fixed ratio-1 unit and its cascode
XMR0 NC NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMC0 OUTP VCP NC VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.6 ps=16.6
* nine steered units, separate instances so that mismatch draws apart
XMR1 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR2 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR3 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR4 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR5 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR6 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR7 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR8 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
XMR9 NS NT VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12 l=1 nf=1 ad=3.48 as=3.48 pd=24.6 ps=24.6
* steering pair, also the cascode of the steered units: VSP low sends 9 IQ to OUTP
XMSP OUTP VSP NS VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMSM VSS VSM NS VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
* wire-load estimate on internal nets (to be removed once the half is drawn)
CWNT NT VSS 10f
CWNC NC VSS 3f
CWNS NS VSS 5f
CWBD NB VSS 2f
CWBS NBS VSS 2f
CWSS NSS VSS 2f
CWQN NQN VSS 2f
.ends vga_half_n
