* half_p_fixture: the circuit around vga_half_p alone, shared by the half bench
* (benches/half_p.sp) and the model's block runs (model/blocks.py). The deck that
* includes it also includes the cells (vga_half_p, vga_bias, vga_gainctl) and
* benches/half_dc.spice; how the fixture biases the half is in the half bench's header.
* Nodes a deck reads: vcs (control source, VCTRL through 1 kOhm), iin (the CMUT
* current source), in, vpin (ammeter of the half's IN pin), vom (ammeter of OUTN
* into the specification's load).
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
XBIAS vdd 0 iref vset vbn vbp vcn vcp vbh x x vga_bias
VCS vcs 0 dc 1.3
RCTRL vcs vctrl 1k
XGC vdd 0 vctrl vsp vsm vbn vbp 0 0 0 vga_gainctl
* CMUT element: current source with 5 pF in shunt
IIN 0 in dc 0 ac 1
CMUT in 0 5p
* VPIN: 0 V ammeter in the half's own IN pin (the model's block runs read the
* sensor's pin current apart from the 5 pF and the servo)
VPIN in inh 0
XDUT vdd 0 inh gp outn iqs nb vsp vsm z z vbn vbp vcn vcp vga_half_p
* IQ sense into its working level (ammeter VMQ)
VMQ iqs iqv 0
VIQ iqv 0 0.85
* NB: copy of the N half's sink replica, as its extraction gives it (two W=1 fingers;
* benches/half_dc.spice says why)
XMBP nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBRA nb nb nbs 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XMBRB nb nb nbs 0 sky130_fd_pr__nfet_01v8 w=1 l=2 nf=1 ad=0.145 as=0.145 pd=1.29 ps=1.29
XRBR1 nbs nbr1 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR2 nbr1 nbr2 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR3 nbr2 nbr3 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR4 nbr3 nbr4 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR5 nbr4 nbr5 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR6 nbr5 nbr6 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR7 nbr6 nbr7 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR8 nbr7 nbr8 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XRBR9 nbr8 0 0 sky130_fd_pr__res_high_po_1p41 l=49.2
XCBD 0 nb 0 0 sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
* the N half's DC sink on IN: follower sink (nine units on NB over RSS's
* copy) and IQ_N (four VBN units), benches/half_dc.spice
XDC in nb vbn 0 half_dc
* GP: integrator holding IN at VSET (IN low -> GPI rises -> GP and IN rise);
* RGPI only gives the node a DC path (error ~0.1 mV)
GGP 0 gpi vset in 10u
CGPI gpi 0 1u
RGPI gpi 0 1g
RGP gpi gp 50k
CGP gp 0 10p
* output into the specification's load
VOM outn lm 0
RLM lm vcm 1k
CLM lm vcm 1p
VCM vcm 0 0.9
