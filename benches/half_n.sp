* half_n: the N half alone at its 20 dB setting: bandwidth, gain, reference current (babyscan_tgc_vga)
* The specification's bandwidth row held by vga_half_n alone: its FVF takes the
* WHOLE input current (CMUT = current source with 5 pF in shunt), its ratio
* mirror is set to 1 + 9 units, OUTP drives the specification's load (1 kOhm to
* 0.9 V with 1 pF). Gain = I(OUTP) / I(IN), the output current leaving the half
* through VOP into its load.
* Prints bw_hi_mhz (-3 dB frequency referred to the gain at 100 kHz), gain_db
* (at 1 MHz, mid-band as the ac bench), iq_ua (the reference's DC current, read
* as four times the IQ sense finger's current: the sense is one of the four
* 3 um fingers of a turnaround unit, which copies MN3 = MN2 1:1), and the
* working point in_v, gn_v, y_v for comparison with the whole VGA (ports
* only: an inner net keeps its name on the extraction only while LVS matches).
* A failed measure leaves its vector undefined, and the lines that use it then
* stop the run with an error (no old value is printed).
*
* Bias: the half's working point in vga_top, made from the project's own cells
* where one can stand alone, and from bench copies of the rest:
* - vga_bias (IREF 10 uA, as every bench) gives VBN, VBP, VCN, VCP and VSET.
* - vga_biasamp_n holds IN at VSET through GN, as in vga_top.
* - vga_gainctl at VCTRL = 1.3 V (through 1 kOhm) gives VSP and VSM at the
*   20 dB end: VSP at its on level (NS near VDD - 0.4 V, the ratio units' VSD
*   as in the design), VSM at NR (MSM off). A hard 0 V on VSP would put the
*   nine steered units at another VSD than the fixed one.
* - IN's DC current: in vga_top the P half sources into IN its follower's
*   current (a copy of the N sink's, through NB) and its reference's IQ_P,
*   which the current balance (vga_biasamp_p, which needs both halves) holds
*   near four VBN units (IQ_N/4 + IQ_P/4 = two units). Here a bench copy of
*   that current is built from the same devices: nine N-sink units on NB
*   over a copy of RSS, and four VBN units, drains at VDD/2; FFEED turns the
*   copy round into IN. Its output impedance is ideal (infinite), so that the
*   half's FVF takes all the signal; IQ_N then sits at 4 VBN units plus the
*   copy's error (IQ_N - IQ_P in vga_top is the same follower-copy error).
* - IQN (IQ_N/4, sourced) goes into 0.85 V, where the joined sense rested in
*   vga_top until design review R24 (0.84 V tt, 0.87 V ss_cold, 0.80 V ff_hot,
*   whole VGA at 20 dB); since then the balance's clip holds each sense pin near
*   VBN (0.68 V tt, 0.70 V ss_cold, 0.63 V ff_hot; operating point of the whole
*   VGA at 20 dB, extraction, commit 764cd40). Its cascode makes the current
*   insensitive to the exact level.
* - The break pairs are joined as in vga_top: YA-YB (Y), HA-HB (H).
* Against the whole VGA at 20 dB (both halves extracted, commit 78f8230; supply
* bench's vin_end and gn_v, startup bench's iqn_ua), at tt / ss_cold / ff_hot:
* this bench (extracted half) gives IN 0.907 / 0.868 / 0.947 V and GN 0.366 /
* 0.184 / 0.599 V, both within 1 mV of the VGA's, and IQ_N 8.28 / 8.15 / 8.41 uA
* against the VGA's 8.06 / 8.08 / 7.91 uA: the bench holds IQ at four VBN units,
* the VGA's balance at the average of both references, which sits up to 6% lower.
.include ../ip/vga_bias.spice
.include ../ip/vga_biasamp_n.spice
.include ../ip/vga_gainctl.spice
.include ../ip/vga_half_n.spice
.include half_dc.spice
.include half_n_fixture.spice
.control
op
let iq_ua = 4e6 * i(vmq)
let in_v = v(in)
let gn_v = v(gn)
let y_v = v(y)
print iq_ua in_v gn_v y_v
ac dec 20 10k 300meg
let gdb = db(i(vop))
meas ac gain_db find gdb at=1meg
meas ac g_ref_db find gdb at=100k
let gref = g_ref_db - 3
meas ac bw_hi when gdb=gref fall=last
let bw_hi_mhz = bw_hi / 1e6
print bw_hi_mhz
.endc
.end
