* vga_bias: bias generator of babyscan_tgc_vga (one per CMUT channel)
* Every bias derives from the 10 uA pushed into IREF by an NMOS diode of five
* 2 uA units (W=2 L=2), so each output copies exactly the unit other blocks use.
*  VBN  diode gate, RC-filtered (kit poly resistor + NMOS capacitor)
*  VBP  PMOS unit diode (W=4 L=2) fed by a copy of the VBN unit, RC-filtered
*       to VDD
*  VCN  self-biased cascode replica: W=2 L=1 diode over a triode NMOS that
*       drops ~0.23 V at 2 uA, fed by a copy of the VBP unit
*  VCP  replica of the output cascode (pfet_01v8_lvt W=8 L=0.5, 8 uA) whose
*       source is held ~0.40 V below VDD by a triode PMOS-LVT gated by VCP
*  VBH  source bias of the N half's gate helper MH: a pfet_01v8 W=4 L=1 diode
*       whose current follows the PMOS-LVT threshold and VDD (R23)
*  VSET VDD/2: two PMOS-LVT diodes over an equal poly divider put the tap at
*       VDD/2 - VSG; an FVF whose PMOS-LVT follower matches the diodes (same
*       W/L, body tied to source, same current through a mirror of the divider
*       current) adds VSG back; then a ~10 kHz RC (2.24 MOhm poly, MIM
*       capacitors split equally to VDD and VSS so the node sits at VDD/2
*       during the ramp)
* XA (the VSET follower's drain) and XB (the shunt device's gate) are the
* buffer's FVF gate node, brought out as a break pair as in the halves so that
* the loops bench can measure its margin; vga_top joins them.
* No node has a zero-current state: all branches are forced from IREF or are
* passive dividers, so no start-up device is needed.
.subckt vga_bias VDD VSS IREF VSET VBN VBP VCN VCP VBH XA XB

*---------------------------------------------------------------- reference
* IREF diode: five copies of the W=2 L=2 unit share 10 uA, 2 uA each
XMD1 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD3 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD4 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD5 IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* VBN filter: 500 kOhm with ~6.5 pF (+0.5 pF of load gates): corner ~45 kHz;
* above it the resistor's own noise falls as 1/f (~5 nV/rtHz at 1 MHz), and
* tau ~3.5 us keeps start-up below 10 us
XRBN IREF VBN VSS sky130_fd_pr__res_high_po_0p35 l=500
* NMOS capacitor, VGS = VBN ~0.68 V (inversion); L=20 keeps it compact
XCBN1 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBN2 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBN3 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBN4 VSS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

*---------------------------------------------------------------- VBP
* internal branches take their gates from the unfiltered diode nodes (IREF,
* VBPD): same DC value, and they settle at power-up without waiting for the
* output filters; their noise reaches VCN/VCP (cascode gates) or is filtered
* one VBN unit sinks 2 uA from one PMOS unit diode; the sink's VDS (~0.63 V)
* is close to the IREF diode's VGS, so the copy is accurate
XMNP VBPD IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPD VBPD VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VBP filter: 500 kOhm with ~3.3 pF to VDD (+~1 pF of load gates): corner ~75 kHz
XRBP VBPD VBP VSS sky130_fd_pr__res_high_po_0p35 l=500
* PMOS-LVT capacitor to VDD, VSG = 1.17 V (strong inversion)
XCBP1 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XCBP2 VDD VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

*---------------------------------------------------------------- VCN
* one VBP-unit copy feeds 2 uA into the replica stack
XMPC VCN VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* replica of the load cascode: W=2 L=1 diode at 2 uA
XMNC VCN VCN SCN VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* triode device gated by VCN: long L so that 2 uA drops ~0.25 V across it (L=8.5:
* the halves' cascodes under MN2 and MN3 then sit at 0.22 to 0.27 V, so MN2 and
* MN3 are >= 70 mV past VDSAT at every corner (L=7, ~0.21 V, left 42 mV at sf;
* design review R6), and MK3 keeps 65 mV at ss/0 C; L=10.5 gave ~0.3 V)
XMNCB SCN VCN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* decoupling of VCN to VSS (~0.4 pF), VGS ~1 V
XCCN VSS VCN VSS VSS sky130_fd_pr__nfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*---------------------------------------------------------------- VCP
* four VBN-unit copies sink 8 uA: full-size replica, same current density and
* width as the output cascodes (a W=2 copy sits ~35 mV off by narrow width)
XMNV1 VCP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNV2 VCP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNV3 VCP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNV4 VCP IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* replica cascode: pfet_01v8_lvt W=8 L=0.5 diode, body at VDD like the loads
XMPV VCP VCP SVP VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* triode PMOS-LVT gated by VCP drops ~0.40 V at 8 uA (0.36-0.46 V over
* corners: its VT tracks the replica's, its mobility does not)
XMPVT SVP VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=1.65 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* decoupling of VCP to VDD (~0.4 pF), VSG ~1 V
XCCP VDD VCP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*---------------------------------------------------------------- VBH
* Bias of the N half's gate helper MH (design review R23). MH's source NT sits
* at VDD - VSG(MPD), its gate HA a VSG(MH) lower: two PMOS-LVT VSGs below VDD,
* which move ~1 V over the specification's range, while HA's window (MK3's limit
* ~VCN - VTn, 0.3-0.4 V above VSS, to MKD's ~VCP + |VTp|, ~0.6 V below VDD) moves
* little. At a fixed current MH had to be sized for one end: in strong inversion
* where the PMOS is fast and hot (HA high, MKD in triode at fs/1.89 V/85 C) and
* near threshold where it is slow and cold (HA low, MK3 in triode at sf/1.71 V/
* 0 C). Its current therefore follows the same PMOS threshold and VDD: a
* PMOS-LVT with VSG = VSET = VDD/2 carries (VDD/2 - VTp)^2, ~9x more at
* fs/1.89 V/85 C than at sf/1.71 V/0 C; where HA would sit high, MH carries more
* and its larger VSG lowers HA, and the reverse. A fixed part (one long VBN
* copy, ~0.5 uA) keeps MH's gm, and the helper loop's margin, where the
* PMOS-LVT part is smallest. The sum feeds a pfet_01v8 diode of half MH's source
* unit (W=4 L=1 against five W=8 L=1): MH takes ten times it, 16 uA at
* sf/1.71 V/0 C, 40 at tt, 78 at fs/1.89 V/85 C (supply bench, schematic); MHB
* are regular-VT so that they stay saturated with VSD = VSG(MPD) (0.35 V there)
XMHT HTN VSET VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1.43 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMHN1 HTN HTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHN2 VBH HTN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHF VBH IREF VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMHP VBH VBH VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* decoupling of VBH to VDD (~0.4 pF)
XCBH VDD VBH VDD VDD sky130_fd_pr__pfet_01v8 w=5 l=10 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

*---------------------------------------------------------------- VSET
* divider: VDD - d - d - R - T - R - VSS, so V(T) = VDD/2 - d (d = diode VSG)
* diodes: PMOS-LVT W=16 L=2 in weak inversion at ~1.8 uA keep 2d ~1.07 V,
* leaving ~0.4 V on the divider at 1.71 V; L=2 for low DIBL/CLM so the copy
* below matches; each body on its own source (separate wells)
XMS1 DA DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMS2 DB DB DA DA sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* equal legs of 200 kOhm (0.35 um poly, same length): divider current ~1.8 uA
XRD1 DB T VSS sky130_fd_pr__res_high_po_0p35 l=200
XRD2 T VSS VSS sky130_fd_pr__res_high_po_0p35 l=200
* copy of the divider current (gate on the top diode) for the follower
XMSM NM DA VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNM NM NM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMNS XA NM VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* FVF: follower matched to the diodes (W=16 L=2, body on source, own well) at
* the same current, so V(VSO) = V(T) + d = VDD/2
XMF XA T VSO VSO sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
* shunt device (~4 uA): LVT and wide so X sits low (0.42-0.54 V), giving the
* follower a VSD (0.32-0.52 V) close to the diodes' and keeping it saturated
XMFS VSO XB VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* FVF compensation (~1.2 pF at X): makes X the dominant pole, loop unity gain
* ~10 MHz with >60 deg margin (the loop oscillates without it); PMOS-LVT
* capacitor to VDD, VSG ~1.3 V (inversion)
XCX VDD XB VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=15 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* output source: three VBP-unit copies (6 uA), above the largest follower
* current (~3 uA at ff/1.89 V/85 C)
XMFP1 VSO VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP2 VSO VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFP3 VSO VBPD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* VSET filter: 4 x 560 kOhm (2.24 MOhm) with 7.3 pF: corner ~10 kHz
XRS1 VSO F1 VSS sky130_fd_pr__res_high_po_0p35 l=560
XRS2 F1 F2 VSS sky130_fd_pr__res_high_po_0p35 l=560
XRS3 F2 F3 VSS sky130_fd_pr__res_high_po_0p35 l=560
XRS4 F3 VSET VSS sky130_fd_pr__res_high_po_0p35 l=560
* MIM capacitors split equally to VSS and VDD (2 x 1.8 pF each side, 30x30 um
* units): linear, so VSET sits at VDD/2 through the supply ramp and need not
* wait for the 16 us RC; VSET keeps following VDD/2 at high frequency too
XCSN1 VSET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSN2 VSET VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSP1 VSET VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCSP2 VSET VDD sky130_fd_pr__cap_mim_m3_1 w=30 l=30

*---------------------------------------------------------------- wiring
* wire-load estimate (removed once drawn)
CWVBPD VBPD VSS 3f
* wire-load estimate (removed once drawn)
CWSCN SCN VSS 2f
* wire-load estimate (removed once drawn)
CWSVP SVP VSS 2f
* wire-load estimate (removed once drawn)
CWHTN HTN VSS 2f
* wire-load estimate (removed once drawn)
CWDA DA VSS 3f
* wire-load estimate (removed once drawn)
CWDB DB VSS 2f
* wire-load estimate (removed once drawn)
CWT T VSS 2f
* wire-load estimate (removed once drawn)
CWNM NM VSS 2f
* wire-load estimate (removed once drawn)
CWX XA VSS 3f
* wire-load estimate (removed once drawn)
CWVSO VSO VSS 3f
* wire-load estimate (removed once drawn)
CWF1 F1 VSS 2f
* wire-load estimate (removed once drawn)
CWF2 F2 VSS 2f
* wire-load estimate (removed once drawn)
CWF3 F3 VSS 2f
.ends vga_bias
