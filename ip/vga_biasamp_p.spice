* vga_biasamp_p: current-balance trim between the two followers' gates (babyscan_tgc_vga)
* GP = GN + VSG(MLS): a pfet_01v8 level shifter hangs GP one VSG above GN, so
* GP follows GN (the IN servo moves both gates together) and the capacitor CGG
* ties them at signal frequencies (decision 1). The trim sets the spacing
* GP - GN, which sets IQ, through the shifter's current: IQS (a 1/96 copy of
* the P reference from vga_half_p) is compared with a ~70 nA sink at node IQS,
* whose capacitor integrates the difference; that voltage drives MC, the
* shifter's current source. IQ low -> IQS falls -> MC conducts more -> VSG(MLS)
* and the spacing rise -> IQ rises.
* Loop: the spacing moves IQ by ~2 mA/V at 8 uA, so the integrator is slowed by
* the 1/96 sense ratio and ~20 pF; crossover ~50 kHz, well below the FVF loops.
.subckt vga_biasamp_p VDD VSS GN GP IQS VBN VBP VCN VCP
* reference: 1/30 of a VBN unit (W/L 0.5/15 against 2/2), ~70 nA; with the sense
* device's own ratio (1/96 of MP2, and its L differs) this holds IQ near 8 uA at tt
XMQR IQS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* integrating capacitor, ~20 pF: one nfet MOS capacitor to VSS and three
* pfet_01v8_lvt MOS capacitors to VDD, so that at power-up IQS starts near 3/4 of
* the supply, near its working level (VDD - VSG of MC); from either rail the
* trim slewed for 15 us or more (row startup). 20 pF rather than 10 pF keeps
* the trim's crossover near 50 kHz, where its bump in Rin stays below 1 kOhm
XCI1 VSS IQS VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XCI2 VDD IQS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XCI3 VDD IQS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XCI4 VDD IQS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
* shifter current source: PMOS-LVT, so its gate (node IQS) rests ~1.2-1.4 V and
* keeps the sense device MQS saturated. W/L 2/2: wide enough to give the ~8 uA
* that ss/0 C needs with only ~0.2 V across it (W/L 1/4 ran out of range there),
* and with half the gm of W/L 4/1, whose faster trim raised Rin to 1.17 kOhm
* near 0.1 MHz at fs
XMC GP IQS VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* level shifter: pfet_01v8 (VSG ~1.15 V at ~2 uA, the sum of the two LVT
* followers' gate-source voltages), body on its source GP (own n-well)
XMLS VSS GN GP GP sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* C_GG: ties GP to GN at signal frequencies and filters the shifter's noise;
* nfet MOS capacitor, gate GP, channel on GN (inverted at ~1.15 V), ~5 pF
XCGG GN GP GN VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
.ends vga_biasamp_p
