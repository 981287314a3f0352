* half_dc: bench fixture of the half benches (benches/half_n.sp, benches/half_p.sp)
* The DC current that one half sinks from IN in vga_top, made from the same devices
* as vga_half_n: its follower sink (nine W/L 2/2 units on NB, two 1 um fingers each
* as drawn, over a copy of RSS, 1.41 um poly l=49.2) and its reference IQ_N, taken
* as four VBN units (the current balance holds IQ_N/4 + IQ_P/4 at two VBN units).
* Each unit is written as its extraction gives it, two W=1 fingers (A, B): the kit's
* corner shift of VT reads the instance's total w, so nf=2 w=2 sits 2.1 mV of VGS
* from the drawn unit at ss/0 C (identical at tt), ~0.1 uA of IQ in a half bench.
* The half_p bench sinks it from IN as it is; the half_n bench turns it round into
* IN (the P half's current, a copy of the same sink through NB, plus IQ_P).
.subckt half_dc D NB VBN VSS
XMC1A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC1B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC2A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC2B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC3A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC3B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC4A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC4B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC5A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC5B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC6A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC6B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC7A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC7B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC8A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC8B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC9A D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMC9B D NB NCS VSS sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XRCS NCS VSS VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XMQ1 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ3 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ4 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends half_dc
