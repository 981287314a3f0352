* vga_biasamp_n: slow servo of the input node's DC level (babyscan_tgc_vga)
* A single-stage OTA (PMOS-LVT pair with a tail each and a degeneration
* resistor between their sources, NMOS mirror load) compares IN with VSET and
* drives GN, the gate of the N sensor's follower; IN follows GN a
* follower VSG higher. Its dominant pole is the capacitor on GN, so the
* crossover stays below 0.5 MHz (design review R3) and the OTA's voltage noise
* reaches IN only far below 5 MHz.
* Headroom (design review R16): the input pair is wide PMOS-LVT in weak
* inversion (VSG ~0.45 V at tt, ~0.58 V at ss/0 C), so each tail node sits
* ~VSET + 0.6 V at worst and its VBP source keeps ~0.23 V of VSD at 1.71 V
* (the five-transistor OTA before it had VSG ~0.8 V and a tail in triode).
* A wide pair alone would have ~20 uS and put the crossover near 250 kHz; a
* poly resistor between the two sources (each side has its own tail, so it
* carries no DC) holds the pair's Gm to a crossover of ~100 kHz with 10 pF
* (loops bench: 63 kHz ss_cold, 112 kHz ff_hot). Slower is worse for Rin where
* the current balance acts: at 250 kOhm (56 kHz at ff_hot) Rin rose to
* 1.03 kOhm at ff_hot. The tails carry ~1.3 uA each (L=3) over ~100 kOhm rather
* than 0.7 uA over 60 kOhm: the same Gm, but twice the slew on GN, which sets
* start-up at ss/0 C (22.4 -> 21.6 us) and Rin's bump at ss/1.71 V/85 C
* (927 -> 801 Ohm).
* Output (R7): the NMOS mirror load works in weak inversion (VDSAT ~0.07 V), so
* GN can go down to ~0.12 V with its output device saturated (GN ~0.16 V at
* ss/0 C). Its noise current (~20 uS per device) sets most of the servo's
* share of the input noise: ~C_CMUT/C_GN of the current noise on GN.
* Polarity: IN up -> MIN conducts less -> GN falls -> IN falls.
.subckt vga_biasamp_n VDD VSS IN VSET GN VBN VBP VCN VCP
* tails: VBP copies at L=3 (two thirds of a unit's current, ~1.3 uA each);
* VDSAT ~0.15 V; up to ~2.6 uA into 10 pF moves GN in a few us at power-up
XMTA TLA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTB TLB VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* input pair: PMOS-LVT W/L 30/2 in weak inversion (low VSG; L=2 for low DIBL,
* so the pair's unequal drain voltages cost little offset); bodies on VDD
XMREF D1 VSET TLA VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMIN GN IN TLB VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* degeneration: ~100 kOhm of kit poly between the sources
XRDG TLA TLB VSS sky130_fd_pr__res_high_po_0p35 l=100
* NMOS mirror load, W/L 16/8: weak inversion for a low VDSAT, L=8 so that GN
* far below D1 costs little current error (offset at IN) and little flicker noise
XML1 D1 D1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XML2 GN D1 VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* dominant-pole capacitor on GN, ~10 pF of MIM (4 x 35 x 35 um) to VSS: GN then
* starts low at power-up (a capacitor to VDD dragged GN up with the supply and
* the servo took ~10 us to slew it back), and keeps GN quiet at signal frequencies
XCGN1 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCGN2 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCGN3 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
XCGN4 GN VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35
* wire-load estimate (removed once drawn)
CWD1 D1 VSS 2f
CWTLA TLA VSS 2f
CWTLB TLB VSS 2f
.ends vga_biasamp_n
