* vga_biasamp_p: current balance of the two sensors (babyscan_tgc_vga)
* Holds the common part of the references' DC current, IQ = (IQ_N + IQ_P)/2,
* at 8 uA (design review R12, R17; architecture decision 1, as revised).
* Sense: one unit finger of each reference array, a quarter of the N half's
* turnaround unit (which carries IQ_N) and a quarter of MP2, each cascoded at
* VCP like the ratio units, each sourcing into its own pin, IQN and IQP. Their
* sum carries no signal to the extent that the sensors' shares match, since the
* input current raises MN2's current and lowers MP2's by its two shares.
* Overload (design review R24): each sensor is class A, so a burst larger than
* IQ cuts one reference off in turn while the other carries the burst; the sum of
* the two senses then rectifies (a 50 uA, 1 us burst at 20 dB lifted it ~55%),
* the integrator wound the spacing down by ~10 mV, and after the burst IQ fell to
* ~30% and took 3-4 us to return. Each sense is therefore clipped at twice its
* working current before the sum: a fold (two VBN units, 4 uA, and a VCN
* cascode) passes 4 uA - IQ_x/4 to QA, which is never negative, so a sense
* counts at most 4 uA. While one reference is cut off and the other carries
* more than 2 IQ, the clipped sum is 0 + 4 uA, which is what the integrator
* holds: the burst no longer drives it, whichever reference carries it.
* Node QA: two VBP units source 4 uA, the folds take 8 uA - (IQ_N + IQ_P)/4, so
* QA integrates (IQ_N + IQ_P)/4 against 4 uA, on C_I (through RZ, the PI zero)
* at QB. QA and QB are the balance loop's break pair, joined by vga_top (the
* loops bench breaks the loop there; the two senses are two wires).
* The integrator drives MC, a degenerated NMOS that
* takes its current out of a fixed 8 uA into the level-shifter stack at T: a
* replica of the P follower (NMOS-LVT diode, body on its source) over a replica
* of the N follower (PMOS-LVT, gate GN, body on its source), each at the
* followers' current density and drain voltage. T - GN therefore tracks the sum
* of the two followers' gate-source voltages over process, supply and
* temperature (the stack takes 6.1 to 6.3 uA at the five corners; supply
* bench's device tables), and the trim only corrects the remainder. RF and C_GG carry T to
* GP and filter the stack's noise; no DC current flows in RF.
* Polarity: IQ low -> the folds take more -> QA falls -> MC takes less -> the
* stack's VGS and GP - GN rise -> more current circulates through MP2, IN and
* MN2 -> IQ rises.
* Loop: the spacing moves each reference by ~0.7 mA/V (a DC sweep of an ideal
* spacing at tt, flat to ~2 MHz); sense 1/4 of both references, 1/gm of the
* stack ~12 kOhm, MC ~8 uS, C_I ~60 pF, zero near 0.14 MHz, RF*C_GG pole near
* 0.3 MHz (loops bench, break at QA/QB: 95.9 deg at ss_cold to 101.7 deg at fs,
* the same within 0.6 deg as with the joined sense before R24; halves extracted,
* commit 93d8007). The clip moves start-up by +0.5 to +1.3 us at the
* five corners (startup bench: 21.0 us at ss_cold).
.subckt vga_biasamp_p VDD VSS GN GP IQN IQP QA QB VBN VBP VCN VCP
*---------------------------------------------------------------- sense
* clip of each sense at 4 uA (R24): two VBN units sink 4 uA from the pin; the
* fold cascode (W/L 2/1, 2 uA while the sense carries IQ/4) passes the rest to QA.
* Its gate VFC comes from a replica stack, one VBP unit through the cascode's
* twin over a VBN unit's twin (both diodes), so the pin rests where the IREF
* diode's drain sits (~VBN) and the units copy the unit exactly: with the pin
* at ~0.26 V (gate on VCN) they took 4% less (channel-length modulation, L = 2)
* and IQ sat 9% low. The cascode and its twin are LVT: VFC then sits ~VBN +
* 0.55 V, and the stack's VBP unit keeps its VSD at 1.71 V (with nfet_01v8 it
* was 20 mV past VDSAT at ss_cold). A sense above 4 uA cuts its cascode off and its pin rises;
* the units then take exactly 4 uA. The cascode's pole (~50 uS into the pin's
* ~50 fF) lies far above the balance's crossover.
XMFB VFC VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMFR VFC VFC VFD VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFD VFD VFD VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN1 IQN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2 IQN VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFN QA VFC IQN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP1 IQP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBP2 IQP VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMFP QA VFC IQP VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* reference: two VBP units source 4 uA into QA, so that QA balances at
* IQ_N/4 + IQ_P/4 = 4 uA (IQ = 8 uA from IREF = 10 uA)
XMQR1 QA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMQR2 QA VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* integrating capacitor C_I ~60 pF, split between the rails so that QB comes up
* near mid-supply with the ramp, close to its working level (~0.95 V). 60 pF
* rather than 20 keeps the loop's gain low near 0.1-0.3 MHz, where the sense
* carries the sensors' share mismatch and the loop would lift Rin (1.09 kOhm at
* fs with 20 pF); more would slow start-up. RZ in series (~19 kOhm) puts the PI
* zero near 0.14 MHz, for margin
XRZ QB ICI VSS sky130_fd_pr__res_high_po_0p35 l=20
XCI1 VSS ICI VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=20 nf=1 ad=26.10 as=26.10 pd=180.58 ps=180.58
XCI2 VSS ICI VSS VSS sky130_fd_pr__nfet_01v8 w=90 l=20 nf=1 ad=26.10 as=26.10 pd=180.58 ps=180.58
XCI3 VDD ICI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=20 nf=1 ad=26.10 as=26.10 pd=180.58 ps=180.58
XCI4 VDD ICI VDD VDD sky130_fd_pr__pfet_01v8_lvt w=90 l=20 nf=1 ad=26.10 as=26.10 pd=180.58 ps=180.58
*---------------------------------------------------------------- trim
* T sits one stack above GN (~1.46 V at tt), too close to VDD for a degenerated
* source: the fixed part (four VBP units, 8 uA) sources into T and MC, a
* degenerated NMOS, takes the trim back out of it: the stack takes 6.1 to 6.3 uA
* at the five corners (its replicas track the followers), so MC carries 1.3 to 1.8 uA
* over RC (120 kOhm, gm ~ 1/RC ~ 8 uS) and QB rests near 0.84-0.94 V, where the
* folds' cascodes (sources at ~VBN) keep >= 90 mV past VDSAT and the two VBP
* units stay saturated (operating point at the five corners, 20 dB, extraction)
XMC T QB SC VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRC SC VSS VSS sky130_fd_pr__res_high_po_0p35 l=129
XMLB1 T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB2 T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB3 T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLB4 T VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* anti-windup: while the sensors are not yet alive at power-up (IQ = 0) the
* integrator runs down. MCL holds QB above a replica of its own working level:
* one VBP unit (2 uA) through MCR2 (MC's device over RCR = RC/4) and MCR1
* (MCL's device at 4x its size) puts VCL one VGS above VCR ~ VGS(MC) + 2 uA x RC/4;
* MCL, a quarter of MCR1, starts to conduct (~0.5 uA) when QB falls to VCR.
* At the working point MC carries only 1.3 to 1.8 uA (the stack takes ~6.2 uA of
* the 8), so QB rests ~0.16 V over VGS(MC): with RCR = RC/2 the clamp still
* carried 0.19 uA there and held IQ ~5% under 8 uA; with RC/4 it carries
* 2 to 10 nA at the five corners (supply bench's device tables)
XMCB VCL VBP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR1 VCL VCL VCR VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMCR2 VCR VCR SCR VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRCR SCR VSS VSS sky130_fd_pr__res_high_po_0p35 l=32
XMCL VDD VCL QB VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
*---------------------------------------------------------------- level shift
* replica of the P follower (nfet_01v8_lvt W/L 36/0.5 at 18 uA): W/L 12/0.5 at
* ~6 uA, body on its source (isolated p-well, as the follower's on IN)
XMRN T T M M sky130_fd_pr__nfet_01v8_lvt w=12 l=0.5 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* replica of the N follower (pfet_01v8_lvt W/L 24/0.5 at 18 uA): W/L 8/0.5, body
* on its source (own n-well), gate GN as the follower's
XMRP D2 GN M M sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
* drain load: an NMOS-LVT diode at MN2's current density (W/L 3/2 at ~6 uA against
* MN2's 4/2 at 8 uA) puts D2 where Y sits, so the replica's VSD is the follower's
* (IN - Y) at every corner
XMRD D2 D2 VSS VSS sky130_fd_pr__nfet_01v8_lvt w=3 l=2 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* RF (~50 kOhm) with C_GG: pole ~0.3 MHz on the noise of the stack and of its
* sources (the balance's part of the input noise: 0.66 pA/rtHz with one C_GG,
* 0.40 with two); no DC current, so GP = T at DC
XRF T GP VSS sky130_fd_pr__res_high_po_0p35 l=54
* C_GG: ties GP to GN at signal frequencies (decision 1); two nfet MOS
* capacitors, gate GP, channel on GN (inverted at ~1.1 V), ~10 pF
XCGG1 GN GP GN VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
XCGG2 GN GP GN VSS sky130_fd_pr__nfet_01v8 w=30 l=20 nf=1 ad=8.7 as=8.7 pd=60.6 ps=60.6
* wire-load estimate (removed once drawn)
CWT T VSS 3f
CWICI ICI VSS 2f
CWVCL VCL VSS 2f
CWVCR VCR VSS 2f
CWSCR SCR VSS 2f
CWM M VSS 2f
CWD2 D2 VSS 2f
CWSC SC VSS 2f
CWIQN IQN VSS 2f
CWVFC VFC VSS 2f
CWVFD VFD VSS 2f
CWIQP IQP VSS 2f
.ends vga_biasamp_p
