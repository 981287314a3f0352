* half_n_fixture: the circuit around vga_half_n alone, shared by the half bench
* (benches/half_n.sp) and the model's block runs (model/blocks.py). The deck that
* includes it also includes the cells (vga_half_n, vga_bias, vga_biasamp_n, vga_gainctl) and
* benches/half_dc.spice; how the fixture biases the half is in the half bench's header.
* Nodes a deck reads: vcs (control source, VCTRL through 1 kOhm), iin (the CMUT
* current source), in, vpin (ammeter of the half's IN pin), vop (ammeter of OUTP
* into the specification's load).
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
XBIAS vdd 0 iref vset vbn vbp vcn vcp vbh x x vga_bias
XSRV vdd 0 in vset gn vbn vbp vcn vcp vga_biasamp_n
VCS vcs 0 dc 1.3
RCTRL vcs vctrl 1k
XGC vdd 0 vctrl vsp vsm vbn vbp 0 0 0 vga_gainctl
* CMUT element: current source with 5 pF in shunt
IIN 0 in dc 0 ac 1
CMUT in 0 5p
* VPIN: 0 V ammeter in the half's own IN pin (the model's block runs read the
* sensor's pin current apart from the 5 pF and the servo)
VPIN in inh 0
XDUT vdd 0 inh gn outp iqn nb vsp vsm y y h h vbn vbp vcn vcp vbh vga_half_n
* IQ sense into its working level (ammeter VMQ)
VMQ iqn iqv 0
VIQ iqv 0 0.85
* copy of the P half's DC current into IN: follower source (nine sink units
* on NB over RSS's copy) and IQ_P (four VBN units), benches/half_dc.spice
XDC nc nb vbn 0 half_dc
VNC nc 0 {vdd/2}
* the copy's current (out of VNC's + node) turned round into IN
FFEED in vdd VNC 1
* output into the specification's load
VOP outp lp 0
RLP lp vcm 1k
CLP lp vcm 1p
VCM vcm 0 0.9
