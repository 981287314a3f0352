* vga_biasamp_n: slow servo of the input node's DC level (babyscan_tgc_vga)
* A five-transistor OTA compares IN with VSET and drives GN, the gate of the
* N sensor's follower; IN follows GN a follower VSG higher. Its dominant pole
* is the MOS capacitor on GN, so the crossover stays below 0.5 MHz (design
* review R3) and the OTA's voltage noise reaches IN only far below 5 MHz.
* Output stage is the NMOS mirror, so GN can go down to ~0.1 V (R7: GN sits
* ~0.3 V at tt and lower at ss/cold); a folded cascode could not reach that.
* Polarity: IN up -> MIN conducts less -> GN falls -> IN falls.
.subckt vga_biasamp_n VDD VSS IN VSET GN VBN VBP VCN VCP
* tail: one VBP unit (2 uA); the tail node sits ~1.35 V, leaving 0.45 V
XMT TL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: PMOS-LVT so that the tail fits under VDD with inputs at 0.9 V;
* W/L 1/4 keeps gm low, so that with 10 pF the loop crosses over near 55 kHz
* (loops bench, tt)
XMREF D1 VSET TL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIN GN IN TL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* NMOS mirror load, L=4 for output resistance and low flicker noise
XML1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XML2 GN D1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* dominant-pole capacitor on GN, ~10 pF of MIM (4 x 35 x 35 um) to VSS: GN then
* starts low at power-up (a capacitor to VDD dragged GN up with the supply and
* the servo took ~10 us to slew it back), and keeps GN quiet at signal frequencies
XCGN1 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCGN2 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCGN3 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCGN4 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* wire-load estimate (removed once drawn)
CWD1 D1 VSS 2f
CWTL TL VSS 2f
.ends vga_biasamp_n
