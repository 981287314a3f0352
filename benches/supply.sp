* supply: supply current at 20 dB gain from a transient, and the operating point (babyscan_tgc_vga)
* VDD ramps from 0 in 1 us with IREF present; the supply current is averaged
* over 115-120 us, well after start-up at every corner (no .op: a failed
* operating point could hide a wrong state). Also printed at 119.9 us:
* V(IN) - VDD/2 (R8), the follower gates GN and GP (R7), and the smallest
* VDS - VDSAT over the halves' signal devices in saturation (R6; the dump
* device of each steering pair is off at 20 dB), with the cascodes under MN2,
* MN3, MP2 and the turnaround MPD, the N half's gate helper MH and its bias.
.include ../ip/vga_top.spice
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 1.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0
CMUT cmut 0 5p
VRIN cmut in 0
X1 vdd 0 iref vctrl in outp outn vga_top
VOP outp lp 0
VOM outn lm 0
RLP lp vcm 1k
CLP lp vcm 1p
RLM lm vcm 1k
CLM lm vcm 1p
VCM vcm 0 0.9
.save i(vdd) v(in) v(x1.gn) v(x1.gp) v(vdd)
.save @m.x1.xhn.xmf.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhn.xms1.msky130_fd_pr__nfet_01v8[vds] @m.x1.xhn.xms1.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x1.xhn.xmn3.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xhn.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat]
.save @m.x1.xhn.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhn.xmr0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmr0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhn.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhn.xmr1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.x1.xhn.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds] @m.x1.xhp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat] @m.x1.xhp.xmt1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xhp.xmt1.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.x1.xhp.xmqs.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhp.xmqs.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhp.xmr0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhp.xmr0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhp.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhp.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhp.xmr1.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhp.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.x1.xhp.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhp.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.x1.xhn.xmk2.msky130_fd_pr__nfet_01v8[vds] @m.x1.xhn.xmk2.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xhn.xmk3.msky130_fd_pr__nfet_01v8[vds] @m.x1.xhn.xmk3.msky130_fd_pr__nfet_01v8[vdsat] @m.x1.xhn.xmkd.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmkd.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.save @m.x1.xhn.xmh.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhn.xmh.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.x1.xhn.xmhb1.msky130_fd_pr__pfet_01v8[vds] @m.x1.xhn.xmhb1.msky130_fd_pr__pfet_01v8[vdsat] @m.x1.xhp.xmkp.msky130_fd_pr__pfet_01v8_lvt[vds] @m.x1.xhp.xmkp.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.control
tran 50n 120u 0 50n
* the instant at which the operating point is read
set tm = 119.9u
meas tran idd_avg avg i(vdd) from=115u to=120u
let idd_ua = -1e6*idd_avg
meas tran vin_end find v(in) at=$tm
meas tran gn_v find v(x1.gn) at=$tm
meas tran gp_v find v(x1.gp) at=$tm
meas tran vdd_end find v(vdd) at=$tm
let vin_off_mv = 1000*(vin_end - vdd_end/2)
let m = vector(23)
let d_n_mf = abs(@m.x1.xhn.xmf.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmf.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_mf find d_n_mf at=$tm
let m[0] = m_n_mf
let d_n_ms1 = abs(@m.x1.xhn.xms1.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xhn.xms1.msky130_fd_pr__nfet_01v8[vdsat])
meas tran m_n_ms1 find d_n_ms1 at=$tm
let m[1] = m_n_ms1
let d_n_mn2 = abs(@m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran m_n_mn2 find d_n_mn2 at=$tm
let m[2] = m_n_mn2
let d_n_mn3 = abs(@m.x1.xhn.xmn3.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmn3.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran m_n_mn3 find d_n_mn3 at=$tm
let m[3] = m_n_mn3
let d_n_mpd = abs(@m.x1.xhn.xmpd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmpd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_mpd find d_n_mpd at=$tm
let m[4] = m_n_mpd
let d_n_mr0 = abs(@m.x1.xhn.xmr0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmr0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_mr0 find d_n_mr0 at=$tm
let m[5] = m_n_mr0
let d_n_mc0 = abs(@m.x1.xhn.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_mc0 find d_n_mc0 at=$tm
let m[6] = m_n_mc0
let d_n_mr1 = abs(@m.x1.xhn.xmr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_mr1 find d_n_mr1 at=$tm
let m[7] = m_n_mr1
let d_n_msp = abs(@m.x1.xhn.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_msp find d_n_msp at=$tm
let m[8] = m_n_msp
let d_p_mf = abs(@m.x1.xhp.xmf.msky130_fd_pr__nfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmf.msky130_fd_pr__nfet_01v8_lvt[vdsat])
meas tran m_p_mf find d_p_mf at=$tm
let m[9] = m_p_mf
let d_p_mt1 = abs(@m.x1.xhp.xmt1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xhp.xmt1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran m_p_mt1 find d_p_mt1 at=$tm
let m[10] = m_p_mt1
let d_p_mp2 = abs(@m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_p_mp2 find d_p_mp2 at=$tm
let m[11] = m_p_mp2
let d_p_mqs = abs(@m.x1.xhp.xmqs.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmqs.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_p_mqs find d_p_mqs at=$tm
let m[12] = m_p_mqs
let d_p_mr0 = abs(@m.x1.xhp.xmr0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmr0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_p_mr0 find d_p_mr0 at=$tm
let m[13] = m_p_mr0
let d_p_mc0 = abs(@m.x1.xhp.xmc0.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmc0.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_p_mc0 find d_p_mc0 at=$tm
let m[14] = m_p_mc0
let d_p_mr1 = abs(@m.x1.xhp.xmr1.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmr1.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_p_mr1 find d_p_mr1 at=$tm
let m[15] = m_p_mr1
let d_p_msp = abs(@m.x1.xhp.xmsp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmsp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_p_msp find d_p_msp at=$tm
let m[16] = m_p_msp
let d_n_mk2 = abs(@m.x1.xhn.xmk2.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xhn.xmk2.msky130_fd_pr__nfet_01v8[vdsat])
meas tran m_n_mk2 find d_n_mk2 at=$tm
let m[17] = m_n_mk2
let d_n_mk3 = abs(@m.x1.xhn.xmk3.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x1.xhn.xmk3.msky130_fd_pr__nfet_01v8[vdsat])
meas tran m_n_mk3 find d_n_mk3 at=$tm
let m[18] = m_n_mk3
let d_n_mkd = abs(@m.x1.xhn.xmkd.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmkd.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_mkd find d_n_mkd at=$tm
let m[19] = m_n_mkd
let d_n_mh = abs(@m.x1.xhn.xmh.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhn.xmh.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_n_mh find d_n_mh at=$tm
let m[20] = m_n_mh
let d_n_mhb1 = abs(@m.x1.xhn.xmhb1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.x1.xhn.xmhb1.msky130_fd_pr__pfet_01v8[vdsat])
meas tran m_n_mhb1 find d_n_mhb1 at=$tm
let m[21] = m_n_mhb1
let d_p_mkp = abs(@m.x1.xhp.xmkp.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x1.xhp.xmkp.msky130_fd_pr__pfet_01v8_lvt[vdsat])
meas tran m_p_mkp find d_p_mkp at=$tm
let m[22] = m_p_mkp
let sat_margin_min_mv = 1000*vecmin(m)
print idd_ua vin_off_mv gn_v gp_v sat_margin_min_mv
.endc
.end
