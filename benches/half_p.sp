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
* - IQS (IQ_P/4, sourced) goes into 0.85 V, where the joined sense rested in
*   vga_top until design review R24 (0.84 V tt, 0.87 V ss_cold, 0.80 V ff_hot,
*   whole VGA at 20 dB); since then the balance's clip holds each sense pin near
*   VBN (0.68 V tt, 0.70 V ss_cold, 0.63 V ff_hot; operating point of the whole
*   VGA at 20 dB, extraction, commit 764cd40). Its cascode makes the current
*   insensitive to the exact level.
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
.include half_p_fixture.spice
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
