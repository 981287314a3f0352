* half_p: the P half alone at its 20 dB setting: bandwidth, gain, reference current (babyscan_tgc_vga)
* The specification's bandwidth row held by vga_half_p alone: its FVF takes the
* WHOLE input current (CMUT = current source with 5 pF in shunt), its ratio
* mirror is set to 1 + 9 units, OUTN drives the specification's load (1 kOhm to
* 0.9 V with 1 pF). Gain = |I(OUTN) / I(IN)|: current into IN lowers MP2's,
* so OUTN's moves the other way (the sign is vga_top's subtraction).
* Prints bw_hi_mhz (-3 dB frequency referred to the gain at 100 kHz), gain_db
* (at 1 MHz, mid-band as the ac bench), iq_ua (the reference's DC current, read
* as four times the IQ sense finger's current: MQS is one 3 um finger of MP2's
* unit, on MP2's gate), and the working point in_v, gp_v, z_v, nb_v for
* comparison with the whole VGA.
* A failed measure leaves its vector undefined, and the lines that use it then
* stop the run with an error (no old value is printed).
*
* Bias: the half's working point in vga_top. The P half cannot take its GP,
* NB or IN's DC current from a cell alone, so:
* - vga_bias (IREF 10 uA, as every bench) gives VBN, VBP, VCN, VCP and VSET.
* - vga_gainctl at VCTRL = 1.3 V (through 1 kOhm) gives VSP and VSM at the
*   20 dB end (VSP at its on level, so NS sits near VDD - 0.4 V as in the
*   design; VSM at NR, MSM off).
* - NB: in vga_top it is the N half's sink replica. Here a copy of that
*   replica (same devices: one VBP unit into a W=2 L=2 diode over nine
*   1.41 um poly units, and its 5 pF MOS capacitor), so NB has its own
*   level and impedance at every corner.
* - IN's DC current: in vga_top the N half sinks its follower's current (nine
*   sink units on NB over RSS) and its reference's IQ_N (held by the current
*   balance near four VBN units). Here the same devices sink it from IN: nine
*   units on NB over a copy of RSS, and four VBN units. Their high output
*   impedance leaves the signal to the half's FVF.
* - GP: in vga_top vga_biasamp_p sets it (T over RF, ~50 kOhm, with C_GG,
*   ~10 pF, to GN), which needs both halves; with the N FVF gone, GP alone sets
*   IN (IN = GP - VGS of the follower). A bench integrator (GGP on 1 uF, unity
*   gain near 1.6 Hz) moves GP until IN = VSET, as vga_biasamp_n holds IN in
*   vga_top, and feeds GP through 50 kOhm with 10 pF to VSS, as RF and C_GG do.
* - IQS (IQ_P/4, sourced) goes into 0.85 V, where IQS rests in vga_top
*   (0.84 V tt, 0.87 V ss_cold, 0.80 V ff_hot, whole VGA at 20 dB).
* - The break pair is joined as in vga_top: ZA-ZB (Z).
* Against the whole VGA at 20 dB (both halves extracted, commit 78f8230; supply
* bench's vin_end and gp_v, startup bench's iqp_ua), at tt / ss_cold / ff_hot:
* this bench (extracted half) holds IN at VSET, 0.904 / 0.860 / 0.948 V (the
* VGA's IN is 1 to 8 mV higher), gives GP 1.427 / 1.428 / 1.409 V (within 8 mV of
* the VGA's) and IQ_P 8.28 / 8.28 / 8.35 uA against the VGA's 8.06 / 8.20 /
* 7.86 uA: the bench holds IQ at four VBN units, the VGA's balance at the average
* of both references, which sits up to 6% lower.
.include ../ip/vga_bias.spice
.include ../ip/vga_gainctl.spice
.include ../ip/vga_half_p.spice
.include half_dc.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
XBIAS vdd 0 iref vset vbn vbp vcn vcp x x vga_bias
VCS vcs 0 dc 1.3
RCTRL vcs vctrl 1k
XGC vdd 0 vctrl vsp vsm vbn vbp vga_gainctl
* CMUT element: current source with 5 pF in shunt
IIN 0 in dc 0 ac 1
CMUT in 0 5p
XDUT vdd 0 in gp outn iqs nb vsp vsm z z vbn vbp vcn vcp vga_half_p
* IQ sense into its working level (ammeter VMQ)
VMQ iqs iqv 0
VIQ iqv 0 0.85
* NB: copy of the N half's sink replica
XMBP nb vbp vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBR nb nb nbs 0 sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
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
.control
op
let iq_ua = 4e6 * i(vmq)
let in_v = v(in)
let gp_v = v(gp)
let z_v = v(z)
let nb_v = v(nb)
print iq_ua in_v gp_v z_v nb_v
ac dec 20 10k 300meg
let gdb = db(i(vom))
meas ac gain_db find gdb at=1meg
meas ac g_ref_db find gdb at=100k
let gref = g_ref_db - 3
meas ac bw_hi when gdb=gref fall=last
let bw_hi_mhz = bw_hi / 1e6
print bw_hi_mhz
.endc
.end
