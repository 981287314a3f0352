* supply_tgc: supply current in TGC mode at the 20 dB code, and every device's operating point (babyscan_tgc_vga)
* The supply bench in TGC mode. VDD and the logic's VDDD ramp from 0 in 1 us with IREF
* present; the code lines (benches/tgc_code.spice) hold the table's 20 dB code (4095,
* END_HI) with LE high until 5 us, so the DAC's latches take it once the supply is up.
* The supply current (VDD's alone: the logic's drivers are on VDDD, the DAC's own input
* buffers, latches and drivers on VDD) is averaged over 115-119.9 us; the differential
* output DC and the per-output mean are read there too. The code then steps to the 10 dB
* code at 120 us and to the 0 dB code (0, END_LO) at 130 us; at 119.9, 129.9 and
* 139.9 us the deck writes ngspice's `show` table of every MOS to show_g20.txt,
* show_g10.txt and show_g0.txt, and benches/post/sat_margin.py prints the smallest
* |VDS| - |VDSAT| over every device that counts (sat_margin_min_mv) and each block's.
* gains: g20 g10 g0
* Devices exempt from the saturation check (as in the supply bench; paths below X1):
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
* exempt: xc.x*.*         all    the bench's logic drivers (benches/drive.spice), not the IP
* exempt: x1.xgc.xmnp     all    V->I pair, off in TGC mode (its tail's gate at VSS)
* exempt: x1.xgc.xmnm     all    V->I pair, off in TGC mode
* exempt: x1.xgc.xmt*     all    V->I tail, off in TGC mode
* exempt: x1.xgc.xmcl*    all    low comparator, off in TGC mode (tail gate at VDD)
* exempt: x1.xgc.xmch*    all    high comparator, off in TGC mode
* exempt: x1.xgc.xmnl*    all    low comparator's mirror, held off in TGC mode
* exempt: x1.xgc.xmnh*    all    high comparator's mirror, held off in TGC mode
* exempt: x1.xgc.xmtl     all    low comparator's tail, off in TGC mode
* exempt: x1.xgc.xmth     all    high comparator's tail, off in TGC mode
* exempt: x1.xgc.xmip     all    inverter driving MUM: logic
* exempt: x1.xgc.xmin     all    inverter driving MUM: logic
* exempt: x1.xgc.xmep     all    mode logic
* exempt: x1.xgc.xmen     all    mode logic
* exempt: x1.xgc.xmfp     all    mode logic
* exempt: x1.xgc.xmfn     all    mode logic
* exempt: x1.xgc.xmbt*    all    mode switches of the V->I tail's gate (pull-down closed, triode)
* exempt: x1.xgc.xmbc*    all    mode switches of the comparators' tail gate (pull-up closed, triode)
* exempt: x1.xgc.xmdlo    all    mode switch holding the low comparator's mirror off: closed (triode)
* exempt: x1.xgc.xmdho    all    mode switch holding the high comparator's mirror off: closed (triode)
* exempt: x1.xgc.xmlp*    all    tri-state inverter driving GP: logic
* exempt: x1.xgc.xmln*    all    tri-state inverter driving GP: logic
* exempt: x1.xgc.xmhip    all    END_HI's inverter: logic
* exempt: x1.xgc.xmhin    all    END_HI's inverter: logic
* exempt: x1.xgc.xmkp*    all    tri-state inverter driving HO: logic
* exempt: x1.xgc.xmkn*    all    tri-state inverter driving HO: logic
* exempt: x1.xgc.xmsl     all    switch: the low comparator's output switch, closed (triode) in VCTRL mode, open in TGC mode
* exempt: x1.xgc.xmsh     all    switch: the high comparator's output switch, closed or open
* exempt: x1.xgc.xmxs     all    the fold's series switch: open in TGC mode
* exempt: x1.xgc.xmxh     all    the fold: its source cut in TGC mode (design review T1)
* exempt: x1.xgc.xmup     all    switch: END_LO's clamp of VSP to NU (closed, triode, at the 0 dB code; open otherwise)
* exempt: x1.xgc.xmum     all    switch: END_HI's clamp of VSM to NU (closed, triode, at the 20 dB code; open otherwise)
* exempt: x1.xgc.xmus     all    mode switch shorting MUP's source NU to NR: open in TGC mode
* exempt: x1.xgc.xmve     all    mode switch enabling NU's sink: closed (triode) in TGC mode
* exempt: x1.xgc.xmvs2    all    lower half of NU's sink (one 0.42/30 device drawn as two in series): triode by design
* exempt: x1.xgc.xmdp     g0     replica diode of the off-going gate at the 0 dB code: VSP held at NU by MUP (failure 64), a few nA
* exempt: x1.xgc.xmdm     g20    replica diode of the off-going gate at the 20 dB code: VSM held at NU by MUM (failure 65), a few nA
* exempt: x1.xdac.xl*     all    the gain DAC's latches (XL*, XLF*): logic, on in triode or off
* exempt: x1.xdac.xr*     all    the latches' reset switches: open in TGC mode
* exempt: x1.xdac.xmh*    all    code inputs' hold-delay inverters: logic
* exempt: x1.xdac.xmi*    all    code input inverters: logic
* exempt: x1.xdac.xmj*    all    code input inverters: logic
* exempt: x1.xdac.xmr*    all    row decode drivers: logic
* exempt: x1.xdac.xmc*    all    column decode (XMC0-6, XMCB*): logic; and XMCR, the unit reference's low-voltage cascode, held at its units' drain voltage by design (triode edge)
* exempt: x1.xdac.xmp*    all    strobe gates (XMPC*, XMPN*), the mode pull-downs (XMPA, XMPC) and VCTRL mode's pull-downs and pull-ups of idle nodes (XMPD*, XMPUH*): logic or open switches
* exempt: x1.xdac.xml*    all    LE's buffers: logic
* exempt: x1.xdac.xme*    all    TGC_EN's inverters: logic
* exempt: x1.xdac.xs*     all    unit switches (to VSP, VSM, the splitter): closed (triode) or open
* exempt: x1.xdac.xf*     all    splitter group switches: closed (triode) or open
* exempt: x1.xdac.xmfs    all    feed switch: closed (triode) in TGC mode
* exempt: x1.xdac.xmfcs   all    feed switch of the cascode bias: closed (triode) in TGC mode
* exempt: x1.xdac.xmk*    all    unit cascodes: the current unit's carries nothing (its unit feeds the splitter directly) and the pattern cannot single it out, so none is judged here (a gap of this check)
.options reltol=1e-4
.include ../ip/vga_top.spice
.include drive.spice
.include tgc_code.spice
.include tgc_codes.spice
VDD vdd 0 pwl(0 0 1u {vdd})
VDDD vddd 0 pwl(0 0 1u {vdd})
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vctrl 0 dc 0.3
IIN 0 cmut dc 0
CMUT cmut 0 5p
VRIN cmut in 0
XC vddd 0 tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tgc_code
+ c0={tgc_code_20db} c1={tgc_code_10db} c2={tgc_code_0db} t1=120u t2=130u tle0=5u
X1 vdd 0 iref vctrl in outp outn tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vga_top
VOP outp lp 0
VOM outn lm 0
RLP lp vcm 1k
CLP lp vcm 1p
RLM lm vcm 1k
CLM lm vcm 1p
VCM vcm 0 0.9
.save i(vdd) i(vop) i(vom)
.control
set num_threads=1
* the instants at which each gain's operating point is read
stop when time > 119.9u
tran 50n 139.9u 0 50n
show m : vds vdsat id > show_g20.txt
delete all
stop when time > 129.9u
resume
show m : vds vdsat id > show_g10.txt
delete all
resume
show m : vds vdsat id > show_g0.txt
meas tran idd_avg avg i(vdd) from=115u to=119.9u
let idd_ua = -1e6*idd_avg
let odiff = i(vop) - i(vom)
meas tran odiff_avg avg odiff from=115u to=119.9u
let out_offset_ua = 1e6*odiff_avg
let ocm = (i(vop) + i(vom))/2
meas tran ocm_avg avg ocm from=115u to=119.9u
let out_cm_ua = 1e6*ocm_avg
print idd_ua out_offset_ua out_cm_ua
.endc
.end
