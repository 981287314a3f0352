* supply: supply current at 20 dB gain from a transient, and every device's operating point (babyscan_tgc_vga)
* VDD ramps from 0 in 1 us with IREF present, VCTRL at 1.3 V (20 dB). The supply
* current is averaged over 115-120 us, well after start-up at every corner (no
* .op: a failed operating point could hide a wrong state). Read at 119.9 us:
* V(IN) - VDD/2 and VSET - VDD/2 (R8), the follower gates GN and GP (R7), and
* the differential output DC at 20 dB, out_offset_ua (R13).
* Saturation (R6, R16): VCTRL then steps to 0.8 V (at 120 us) and to 0.3 V
* (at 130 us); at 119.9, 129.9 and 139.9 us the deck stops the transient and
* writes ngspice's `show` table of every MOS (vds, vdsat, id) to
* show_v1300.txt, show_v800.txt and show_v300.txt. The deck names no device,
* so a renamed or extracted device cannot break the run; benches/post/sat_margin.py
* reads the three tables and prints the smallest |VDS| - |VDSAT| over every
* device of every block of vga_top (sat_margin_min_mv), each block's smallest
* (sat_<block>_mv) and the worst device by name. Every device in the tables
* counts, except those listed below and the shorted ones (below); a device it
* cannot read is an error.
*
* The drawn halves are simulated from their extraction (devices X0, X1, ...), so no
* line below names a device of theirs: their MOS capacitors and dummies are
* the devices with no VDS and no current, which sat_margin.py counts apart; every
* other device of the halves is judged, the steering pair's off side too.
* Devices exempt from the saturation check (read by benches/post/sat_margin.py:
* "exempt:" instance path, the gains it applies to, the reason). Paths are the
* flattened instance names below X1; * matches within one level.
* exempt: x1.xbias.xcbn*  all    MOS capacitor (drain = source = bulk), VBN filter
* exempt: x1.xbias.xcbp*  all    MOS capacitor, VBP filter
* exempt: x1.xbias.xccn   all    MOS capacitor, VCN decoupling
* exempt: x1.xbias.xccp   all    MOS capacitor, VCP decoupling
* exempt: x1.xbias.xcbh   all    MOS capacitor, VBH decoupling
* exempt: x1.xbias.xcx    all    MOS capacitor, VSET buffer's compensation
* exempt: x1.xbias.xmncb  all    triode by design: the VCN replica's bottom device (sets VDS of the cascode replica)
* exempt: x1.xbias.xmpvt  all    triode by design: the VCP replica's top device
* exempt: x1.xtrm.xci*    all    MOS capacitor, the trim's integrator
* exempt: x1.xtrm.xcgg*   all    MOS capacitors C_GG between GN and GP
* exempt: x1.xtrm.xmcl    all    anti-windup clamp of the balance integrator: off (cut off) at the working point by design
* exempt: x1.xgc.xmcv*    all    MOS capacitor, divider tap decoupling
* exempt: x1.xgc.xmcnr*   all    MOS capacitor, NR reservoir
* exempt: x1.xgc.xmup     all    switch: pulls VSP to NR below VL (on, triode, at 0.3 V; off otherwise)
* exempt: x1.xgc.xmum     all    switch: pulls VSM to NR above VH (on, triode, at 1.3 V; off otherwise)
* exempt: x1.xgc.xmip     all    inverter driving MUM: logic, on in triode or off
* exempt: x1.xgc.xmin     all    inverter driving MUM: logic, on in triode or off
* exempt: x1.xgc.xmcl*    all    end comparators' input pairs: one side off (cut off) at each end by design
* exempt: x1.xgc.xmch*    all    end comparators' input pairs: one side off at each end by design
* exempt: x1.xgc.xmnl2    all    end comparator's output device: pulled to a rail (triode) at each end by design
* exempt: x1.xgc.xmnh2    all    end comparator's output device: pulled to a rail (triode) at each end by design
* exempt: x1.xgc.xmtl     all    end comparator's tail: drops out when its input pair is cut off (VCTRL beyond VL or VH)
* exempt: x1.xgc.xmth     all    end comparator's tail: drops out when its input pair is cut off
* exempt: x1.xgc.xmdp     v300   replica diode of the off-going gate: off (VSP held at NR by MUP) at 0 dB
* exempt: x1.xgc.xmdm     v1300  replica diode of the off-going gate: off (VSM held at NR by MUM) at 20 dB
* exempt: x1.xgc.xmxh     all    high-end fold: off until VSP reaches its on level, then shorted (VDS = 0) by MUM
* exempt: x1.xgc.xmnp     v1300  V->I input past full steering (VCTRL 1.3 V against VSP ~0.7 V): a closed switch carrying the whole tail, in triode by design; x is then held by MUM
* exempt: x1.xgc.xmep     all    mode logic (TGC_EN's inverter): on in triode or off
* exempt: x1.xgc.xmen     all    mode logic: on in triode or off
* exempt: x1.xgc.xmfp     all    mode logic: on in triode or off
* exempt: x1.xgc.xmfn     all    mode logic: on in triode or off
* exempt: x1.xgc.xmbt*    all    mode switches of the V->I tail's gate: a closed transmission gate (triode) and an open pull-down
* exempt: x1.xgc.xmbc*    all    mode switches of the comparators' tail gate: closed (triode) or open
* exempt: x1.xgc.xmdlo    all    mode switch: holds the low comparator's mirror off in TGC mode; open here
* exempt: x1.xgc.xmdho    all    mode switch: holds the high comparator's mirror off in TGC mode; open here
* exempt: x1.xgc.xmlp*    all    tri-state inverter driving GP in TGC mode: off (high impedance) here
* exempt: x1.xgc.xmln*    all    tri-state inverter driving GP in TGC mode: off here
* exempt: x1.xgc.xmhip    all    END_HI's inverter: logic, on in triode or off
* exempt: x1.xgc.xmhin    all    END_HI's inverter: logic, on in triode or off
* exempt: x1.xgc.xmkp*    all    tri-state inverter driving HO in TGC mode: off here
* exempt: x1.xgc.xmkn*    all    tri-state inverter driving HO in TGC mode: off here
* exempt: x1.xgc.xmsl     all    switch: the low comparator's output switch, closed (triode) in VCTRL mode, open in TGC mode
* exempt: x1.xgc.xmsh     all    switch: the high comparator's output switch, closed or open
* exempt: x1.xgc.xmxs     all    switch: the fold's series switch, closed (triode) in VCTRL mode
* exempt: x1.xgc.xmus     all    mode switch shorting MUP's source NU to NR: closed (triode) in VCTRL mode
* exempt: x1.xgc.xmvl     all    NU's diodes (TGC mode's low clamp level): shorted by MUS in VCTRL mode, no current
* exempt: x1.xgc.xmvs*    all    NU's sink: off in VCTRL mode (its enable XMVE open)
* exempt: x1.xgc.xmve     all    mode switch enabling NU's sink: open in VCTRL mode
* exempt: x1.xdac.*       all    the gain DAC, off in VCTRL mode (TGC_EN low: no current, logic at the rails); supply_tgc judges it in TGC mode
* GN and the servo's output limit (R7): margin of the servo's output device
* report: gn_headroom x1.xsrv.xml2 v1300
.include ../ip/vga_top.spice
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd iref 10u
RIREF vdd iref 100meg
* VCTRL: 1.3 V (20 dB) to 120 us, 0.8 V to 130 us, then 0.3 V (0 dB); 50 ns edges
VCS vcs 0 pwl(0 1.3 120u 1.3 120.05u 0.8 130u 0.8 130.05u 0.3)
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0
CMUT cmut 0 5p
VRIN cmut in 0
X1 vdd 0 iref vctrl in outp outn 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vga_top
VOP outp lp 0
VOM outn lm 0
RLP lp vcm 1k
CLP lp vcm 1p
RLM lm vcm 1k
CLM lm vcm 1p
VCM vcm 0 0.9
.save i(vdd) i(vop) i(vom) v(in) v(x1.vset) v(x1.gn) v(x1.gp) v(vdd) v(vctrl)
.control
set num_threads=1
* the instants at which each gain's operating point is read
stop when time > 119.9u
tran 50n 139.9u 0 50n
show m : vds vdsat id > show_v1300.txt
delete all
stop when time > 129.9u
resume
show m : vds vdsat id > show_v800.txt
delete all
resume
show m : vds vdsat id > show_v300.txt
set tm = 119.9u
meas tran idd_avg avg i(vdd) from=115u to=119.9u
let idd_ua = -1e6*idd_avg
meas tran vin_end find v(in) at=$tm
meas tran gn_v find v(x1.gn) at=$tm
meas tran gp_v find v(x1.gp) at=$tm
meas tran vdd_end find v(vdd) at=$tm
let vin_off_mv = 1000*(vin_end - vdd_end/2)
* VSET against VDD/2 (the bias buffer's part of vin_off_mv; the rest is the servo's offset)
meas tran vset_end find v(x1.vset) at=$tm
let vset_off_mv = 1000*(vset_end - vdd_end/2)
* differential output DC at 20 dB with no input (design review R13): each output
* carries (1 + 9x) IQ of common mode, so this is 10 (IQ_N - IQ_P) plus the output
* mirrors' mismatch; averaged over the same window as the supply current
let odiff = i(vop) - i(vom)
meas tran odiff_avg avg odiff from=115u to=119.9u
let out_offset_ua = 1e6*odiff_avg
let ocm = (i(vop) + i(vom))/2
meas tran ocm_avg avg ocm from=115u to=119.9u
let out_cm_ua = 1e6*ocm_avg
* the control voltage at each reading, for the post script's check
meas tran vctrl_v1300 find v(vctrl) at=119.9u
meas tran vctrl_v800 find v(vctrl) at=129.9u
meas tran vctrl_v300 find v(vctrl) at=139.8u
print idd_ua vin_off_mv vset_off_mv gn_v gp_v out_offset_ua out_cm_ua
.endc
.end
