* half_dc: bench fixture of the half benches (benches/half_n.sp, benches/half_p.sp)
* The DC current that one half sinks from IN in vga_top, made from the same devices
* as vga_half_n: its follower sink (nine W/L 2/2 units on NB over a copy of RSS,
* 1.41 um poly l=49.2) and its reference IQ_N, taken as four VBN units (the current
* balance holds IQ_N/4 + IQ_P/4 at two VBN units). The half_p bench sinks it from
* IN as it is; the half_n bench turns it round into IN (the P half's current, a
* copy of the same sink through NB, plus IQ_P).
.subckt half_dc D NB VBN VSS
XMC1 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC2 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC3 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC4 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC5 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC6 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC7 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC8 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMC9 D NB NCS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCS NCS VSS VSS sky130_fd_pr__res_high_po_1p41 l=49.2
XMQ1 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ2 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ3 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQ4 D VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends half_dc
