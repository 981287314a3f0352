* vga_gainctl: gain-control converter of babyscan_tgc_vga (first cut)
* Turns VCTRL (0.3 V -> x = 0, 0 dB; 1.3 V -> x = 1, 20 dB) into the gate
* voltages VSP/VSM of the steering pairs (pfet_01v8_lvt W=20 L=0.5, 72 uA each).
* - V->I: an nfet_01v8_lvt pair (VCTRL against VREF), source-degenerated, tail
*   12 VBN units (24 uA); its drains sink straight from VSP and VSM.
* - Replica load: each output is a diode-connected pfet_01v8_lvt at the steering
*   device's current density (24 uA in W=6.67 vs 72 uA in W=20), source on NR.
*   The steering pair reproduces the diode current ratio (x = I(VSP)/24 uA), and
*   its tail NS sits near NR = VDD - 24 uA * 16 kOhm ~ VDD - 0.39 V at every
*   corner, because the on level is NR minus a replica VSG.
* - Ends: a comparator per end (VCTRL against divider taps VL ~0.222*VDD and
*   VH ~0.639*VDD) turns on a pfet switch from NR to the off-going gate, so at
*   both ends the off gate is held at NR (VSG of the off device ~0) through a
*   bounded impedance, and the end gains rest on device ratios alone.
* - MXH (gate VSP) lifts VSM toward NR as VSP reaches its on level: it folds the
*   top of the law so that x is ~1 well before VH, and speeds the VSM edge.
* - TGC mode (TGC_EN high; architecture, "TGC mode: the ramp generator"): the gain DAC
*   (vga_gaindac) sinks the replica loads' 24 uA instead; the V->I tail and both
*   comparators are off (their bias gates switched to the off rail), MXS cuts the fold
*   MXH (design review T1), and the end clamps MUP and MUM are driven from END_LO and
*   END_HI through tri-state inverters on their gate nodes, whose comparator drivers are
*   then held off, so that no clamp gate floats (T1, T2); the clamps then hold the
*   off-going gate at NU, eight replica diodes' VSG at tens of nA, not at NR, so that a
*   step off an end starts near the off device's threshold (failures 64, 65).
* Supply ~28 uA at tt in VCTRL mode (24 tail, 2 + 2 comparators, 1 divider); 1 uA
* (the divider) in TGC mode.
* Biases: VBN sets 2 uA in nfet_01v8 W=2 L=2; VBP sets 2 uA in pfet_01v8 W=4 L=2.
.subckt vga_gainctl VDD VSS VCTRL VSP VSM VBN VBP TGC_EN END_LO END_HI
* reference divider: 36 equal segments (about 50 kOhm each, 1 uA at 1.8 V);
* VL at 8/36, VREF at 18/36 (VDD/2), VH at 23/36 of VDD. Ratios, not absolute values,
* set the taps; all three follow VDD by the same fraction.
XRV0 VSS RV1 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV1 RV1 RV2 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV2 RV2 RV3 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV3 RV3 RV4 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV4 RV4 RV5 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV5 RV5 RV6 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV6 RV6 RV7 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV7 RV7 VL VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV8 VL RV9 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV9 RV9 RV10 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV10 RV10 RV11 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV11 RV11 RV12 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV12 RV12 RV13 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV13 RV13 RV14 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV14 RV14 RV15 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV15 RV15 RV16 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV16 RV16 RV17 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV17 RV17 VREF VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV18 VREF RV19 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV19 RV19 RV20 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV20 RV20 RV21 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV21 RV21 RV22 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV22 RV22 VH VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV23 VH RV24 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV24 RV24 RV25 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV25 RV25 RV26 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV26 RV26 RV27 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV27 RV27 RV28 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV28 RV28 RV29 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV29 RV29 RV30 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV30 RV30 RV31 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV31 RV31 RV32 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV32 RV32 RV33 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV33 RV33 RV34 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV34 RV34 RV35 VSS sky130_fd_pr__res_high_po_0p35 l=50
XRV35 RV35 VDD VSS sky130_fd_pr__res_high_po_0p35 l=50
* tap decoupling, ~0.8 pF each: holds the taps against the comparator and V->I
* gate kick at full-range VCTRL steps (pfet to VDD for VL, which is too low to invert an nfet)
XMCVL VDD VL VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCVR VSS VREF VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMCVH VSS VH VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* --- V->I: nfet pair, common tail, degeneration 2 x ~4 kOhm (a = I*R ~0.1 V):
* weak inversion (W=40) so that the off side cuts off exponentially within
* ~0.35 V of VREF (x < 0.1 % at VL), the degeneration keeps the dB slope of
* the law below ~70 dB/V.
* VCTRL side: sinks from VSP (x rises with VCTRL); LVT for tail headroom (VREF 0.9 V at tt)
XMNP VSP VCTRL SA VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* VREF side: sinks from VSM
XMNM VSM VREF SB VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=0.5 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XRSA SA ST VSS sky130_fd_pr__res_high_po_0p35 l=4
XRSB SB ST VSS sky130_fd_pr__res_high_po_0p35 l=4
* tail: 12 VBN units = 24 uA (sets the slew of the on-going gate, ~70 mV/ns on
* 0.3 pF); separate instances. At VCTRL = 0.3 V all of it flows in XMNM and
* its degeneration: ST = VREF - VGS(XMNM) - 24 uA x 4 kOhm, which left a VBN
* copy (VDSAT ~0.12 V) in triode at ss/0 C (design review R16). Mended by VREF
* one tap higher (VDD/2) and a wider pair (lower VGS), not by a weak-inversion
* tail: that one took a 20% kick from ST at full-range steps (settling 79 ns).
XMT1 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT2 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT3 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT4 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT5 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT6 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT7 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT8 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT9 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT10 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT11 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMT12 ST VBT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* --- replica loads: same VSG as the steering devices at their density. Each is a
* third of a steering device (W/L 40/1, six 6.67 um fingers, 72 uA): two fingers of the
* same width and L (W/L 13.33/1) at 24 uA, the V->I tail's or the gain DAC's whole
* current; body on VDD as in the VGA half. One pair of replicas serves both modes: the
* V->I pair (VCTRL mode) and the gain DAC (TGC mode) each sink 24 uA from VSP and VSM,
* so both run them at the pair's current density, and a second set (switched in by
* mode) would load VSP/VSM with its gates in both modes or put a switch's drop into the
* replica's VSG. L = 1 (was 0.5) with the steering pair, for TGC mode's matching
* (design review T4); the same W/L, so the VCTRL law holds
* VSP replica diode: 24 uA in W=13.33 = 72 uA in W=40
XMDP VSP VSP NR VDD sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=2 ad=1.93 as=3.87 pd=13.9 ps=27.8
* VSM replica diode
XMDM VSM VSM NR VDD sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=2 ad=1.93 as=3.87 pd=13.9 ps=27.8
* high-end fold: about half a diode (W/L 7.2/1), driven by VSP; pulls VSM up as VSP
* reaches its on level (x -> 1 by ~0.95 V at tt) and holds VSM near NR at the top.
* In TGC mode its source is cut by MXS (design review T1: left on, it folds the DAC's
* ratio to x/(1 - 0.54x)); MXS is a wide switch in VCTRL mode (~1 mV at its current)
XMXH VSM VSP NXH VDD sky130_fd_pr__pfet_01v8_lvt w=7.2 l=1 nf=1 ad=2.088 as=2.088 pd=14.98 ps=14.98
* NR drop: 24 uA x ~16 kOhm ~ 0.39 V, so NS ~ VDD - 0.39 V (window 1.25 V .. VDD - 0.30 V)
XRNR VDD NR VSS sky130_fd_pr__res_high_po_0p35 l=16
* NR reservoir, 2 x ~3.8 pF: carries the charge of the rising gate during a step
* (NR moves < 50 mV); L kept within the kit's 20 um model range
XMCNR1 VSS NR VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMCNR2 VSS NR VSS VSS sky130_fd_pr__nfet_01v8 w=30 l=15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* --- low end: VCTRL < VL turns MUP on and holds VSP at NR (x = 0)
* 5-transistor comparator, 2 uA; GP swings 0 .. ~CL, full VSG on the switch
* tail: one VBP unit
XMTL CL VBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* inputs W/L 4/0.5: weak inversion, fully steered 0.1 V below VL (VCTRL = 0.3 V)
XMCL1 DL VCTRL CL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCL2 GPC VL CL VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 1:1 mirror: GP low when VCTRL < VL
XMNL1 DL DL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNL2 GP DL VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* VSP pull-up: regular Vt so GP ~0.9 V (comparator high level) keeps it off;
* strong with GP at 0 (VSG = NR); short L keeps GP light (fast release at the up-step)
XMUP VSP GP NU VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* MUP's source NU (design review T2; failure 64): NR through MUS in VCTRL mode, so the
* low end is x = 0 as before; in TGC mode MUS opens and NU is the VSG of eight replica
* diodes (XMVL, W/L 13.33/1 x8, the replica's L and finger) at NU's sink current, a
* level at which the VSP replica carries ~1/8 of that sink. Clamped to NR, VSP had to
* slew ~0.48 V on ~0.25 pF of steering gates with the 2 dB code's 0.35 uA (the 0 -> 2 dB
* step took 383 ns at tt); from NU it moves ~0.15 V. Eight diodes (not one at the
* eighth) pull VSP up eight times harder after the restart to 0 dB, and their gates sit
* on NU, not on VSP, once the clamp opens
XMUS NU TE NR VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMVL NU NU NR VDD sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=2 ad=1.93 as=3.87 pd=13.9 ps=27.8 m=8 mult=8
* NU's sink from VBN (2 uA in W/L 2/2): two W/L 0.42/15 in series, tens of nA; enabled
* by TE (TGC mode). L = 20, the kit's longest, left the operating point unsolvable at
* ss, 0 C (gmin and source stepping failed; failure 64)
XMVS1 NU VBN NV1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMVS2 NV1 VBN NVS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMVE NVS TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* --- high end: VCTRL > VH turns MUM on and holds VSM at NR (x = 1)
* tail: one VBP unit; CH ~ VH + 0.45 V leaves >0.2 V at VDD = 1.71 V
XMTH CH VBC VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH1 DH VCTRL CH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCH2 HOC VH CH VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* HO high (~CH) when VCTRL > VH, 0 otherwise
XMNH1 DH DH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNH2 HO DH VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverter to full swing; with HO at ~CH its pfet sees VSG < 0.4 V (off), no static
* current; L=0.5 limits the crossing current to a few uA
XMIP GM HO VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMIN GM HO VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* VSM pull-up, as MUP
XMUM VSM GM NU VDD sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
* its source is NU too (NR in VCTRL mode, the diodes' level in TGC mode; the two clamps
* are never on together): the 20 -> 18 dB code step released VSM from NR and took
* 61.4 ns at sf (tgc_settle asks 60; failure 65)
* --- mode: TGC_EN high selects TGC mode. TE/TB: TGC_EN buffered and inverted on VDD
* (the logic's level comes in from its own supply; minimum inverters, static)
XMEP TB TGC_EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMEN TB TGC_EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMFP TE TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMFN TE TB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* V->I tail gate VBT: VBN through a transmission gate in VCTRL mode, VSS in TGC mode.
* The gates are DC; the gate's ~10 kOhm into the tail's ~0.4 pF is a ~4 ns corner
XMBTN VBN TB VBT VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBTP VBN TE VBT VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBTO VBT TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* comparator tail gate VBC: VBP in VCTRL mode, VDD in TGC mode
XMBCN VBP TB VBC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBCP VBP TE VBC VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMBCO VBC TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the comparators' mirror gates held at VSS in TGC mode, so that their output devices
* are off and leave GP and HO to the tri-state inverters below
XMDLO DL TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMDHO DH TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* GP (MUP's gate) = not END_LO in TGC mode, left to the comparator in VCTRL mode:
* a tri-state inverter (two series devices each side; enables TE/TB outside)
XMLP1 GL1 TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLP2 GP END_LO GL1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMLN2 GP END_LO GL2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMLN1 GL2 TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* HO (the high comparator's output, MUM on when HO is high) = END_HI in TGC mode:
* END_HI inverted, then a tri-state inverter as for GP
XMHIP EHB END_HI VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMHIN EHB END_HI VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKP1 GK1 TB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMKP2 HO EHB GK1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMKN2 HO EHB GK2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMKN1 GK2 TE VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* the comparators' outputs through pfet switches (TE low: on in VCTRL mode, W/L 1/0.15,
* a few kOhm into GP's and HO's femtofarads): in TGC mode, with GP or HO driven to VDD by
* the tri-state inverters, the input pairs conducted backwards from the output to the
* grounded mirror node (38 uA at tt, failure 60); TE high opens them
XMSL GPC TE GP VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSH HOC TE HO VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* MXS: the fold's series switch (T1), on in VCTRL mode (gate TE at VSS, VSG = NR ~1.4 V):
* W/L 10/0.15, ~0.3 kOhm, a few mV at MXH's current; off in TGC mode (gate at VDD)
XMXS NXH TE NR VDD sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* wire-load estimate (removed once drawn)
CWNR NR VSS 3f
CWVREF VREF VSS 3f
CWVL VL VSS 3f
CWVH VH VSS 3f
CWSA SA VSS 3f
CWSB SB VSS 3f
CWST ST VSS 3f
CWCL CL VSS 3f
CWDL DL VSS 3f
CWGP GP VSS 3f
CWCH CH VSS 3f
CWDH DH VSS 3f
CWHO HO VSS 3f
CWGM GM VSS 3f
CWGPC GPC VSS 1f
CWHOC HOC VSS 1f
CWNXH NXH VSS 3f
CWVBT VBT VSS 3f
CWVBC VBC VSS 3f
CWRV1 RV1 VSS 1f
CWRV2 RV2 VSS 1f
CWRV3 RV3 VSS 1f
CWRV4 RV4 VSS 1f
CWRV5 RV5 VSS 1f
CWRV6 RV6 VSS 1f
CWRV7 RV7 VSS 1f
CWRV9 RV9 VSS 1f
CWRV10 RV10 VSS 1f
CWRV11 RV11 VSS 1f
CWRV12 RV12 VSS 1f
CWRV13 RV13 VSS 1f
CWRV14 RV14 VSS 1f
CWRV15 RV15 VSS 1f
CWRV16 RV16 VSS 1f
CWRV17 RV17 VSS 1f
CWRV19 RV19 VSS 1f
CWRV20 RV20 VSS 1f
CWRV21 RV21 VSS 1f
CWRV22 RV22 VSS 1f
CWRV24 RV24 VSS 1f
CWRV25 RV25 VSS 1f
CWRV26 RV26 VSS 1f
CWRV27 RV27 VSS 1f
CWRV28 RV28 VSS 1f
CWRV29 RV29 VSS 1f
CWRV30 RV30 VSS 1f
CWRV31 RV31 VSS 1f
CWRV32 RV32 VSS 1f
CWRV33 RV33 VSS 1f
CWRV34 RV34 VSS 1f
CWRV35 RV35 VSS 1f
.ends vga_gainctl
