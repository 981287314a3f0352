* paths: each half's path from its reference device to its output (babyscan_tgc_vga)
* Design review R15 and architecture decision 5: the N path (MN2, its copy MN3,
* the PMOS turnaround on NT, the ratio mirror, cascode, steering pair, OUTP) and
* the P path (MP2, its ratio devices on the same gate, cascode, steering pair,
* OUTN) must agree in gain and phase at 5 and 10 MHz for the halves' second-order
* terms to cancel in the differential output.
* Whole vga_top in the specification's bench (CMUT = current source with 5 pF,
* VCTRL through 1 kOhm, IREF 10 uA, each output into 1 kOhm to 0.9 V with 1 pF).
* How the reference current is taken: a reference's drain current at AC is its
* gate voltage times its gm from the operating point, i_ref = gm * v(gate); the
* gate nets are vga_top's Y (MN2, MN3) and Z (MP2). The small part due to the
* reference's own drain voltage (gds) is left out. MN2 sinks more and MP2
* sources less for a rising gate, so
*   path_n = I(OUTP) / ( gm(MN2) * v(Y))     path_p = I(OUTN) / (-gm(MP2) * v(Z))
* with output currents leaving the IP; both are +1 at low frequency and 0 dB.
* (@m...[gm] reads the schematic's devices: run with --schematic once the halves
* are drawn.)
* Printed at 0 dB (VCTRL = 0.3 V, the hd2 bench's gain) and at 20 dB (1.3 V,
* names ending _hi): magnitude and phase of each path at 5 and 10 MHz and the
* phase difference N - P; path_dph10_max_deg is the larger magnitude of the two
* gains' differences at 10 MHz. Also printed, at 20 dB from the operating point:
*   out_dc_diff_ua   I(OUTP) - I(OUTN), the differential output DC
*   mirror_n, mirror_p  each output's DC over its reference's DC (nominally 10)
*   mirror_dc_diff_ua  (mirror_n - mirror_p) times the mean reference current:
*                    the part of the differential output DC due to the output
*                    mirrors alone (the rest is the references' own imbalance)
*   r14_*_mv         the drain-voltage differences of design review R14:
*                    MN3 - MN2 (VDS), turnaround MPD - MR0 and MR1 (VSD,
*                    N half), MP2 - MR0 and MR1 (VSD, P half)
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 0.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0 ac 1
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
.control
set num_threads=1
foreach mv 300 1300
  if $mv = 300
    set sfx = ""
  else
    set sfx = "_hi"
  end
  alter vcs dc={$mv}m
  op
  let gmn = @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[gm]
  let gmp = @m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[gm]
  set gmnv = "$&gmn"
  set gmpv = "$&gmp"
  if $mv = 1300
    let idn = abs(@m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[id])
    let idp = abs(@m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[id])
    let iop = i(vop)
    let iom = i(vom)
    let out_dc_diff_ua = 1e6*(iop - iom)
    let mirror_n = iop/idn
    let mirror_p = iom/idp
    let mirror_dc_diff_ua = 1e6*(mirror_n - mirror_p)*(idn + idp)/2
    let vds_mn2 = v(x1.xhn.dmn2)
    let vds_mn3 = v(x1.xhn.dmn3)
    let vsd_mpd = v(vdd) - v(x1.xhn.dpd)
    let vsd_nr0 = v(vdd) - v(x1.xhn.nc)
    let vsd_nr1 = v(vdd) - v(x1.xhn.ns)
    let vsd_mp2 = v(vdd) - v(x1.xhp.dmp2)
    let vsd_pr0 = v(vdd) - v(x1.xhp.nc)
    let vsd_pr1 = v(vdd) - v(x1.xhp.ns)
    let r14_n_mn3_mn2_mv = 1000*(vds_mn3 - vds_mn2)
    let r14_n_mpd_mr0_mv = 1000*(vsd_mpd - vsd_nr0)
    let r14_n_mpd_mr1_mv = 1000*(vsd_mpd - vsd_nr1)
    let r14_p_mp2_mr0_mv = 1000*(vsd_mp2 - vsd_pr0)
    let r14_p_mp2_mr1_mv = 1000*(vsd_mp2 - vsd_pr1)
    print out_dc_diff_ua mirror_n mirror_p mirror_dc_diff_ua
    print vds_mn2 vds_mn3 vsd_mpd vsd_nr0 vsd_nr1 vsd_mp2 vsd_pr0 vsd_pr1
    print r14_n_mn3_mn2_mv r14_n_mpd_mr0_mv r14_n_mpd_mr1_mv r14_p_mp2_mr0_mv r14_p_mp2_mr1_mv
  end
  * six points, 5 to 10 MHz in 1 MHz steps: index 0 is 5 MHz, index 5 is 10 MHz
  ac lin 6 5meg 10meg
  let hn = i(vop)/($gmnv*v(x1.y))
  let hp = i(vom)/(-$gmpv*v(x1.z))
  let path_n_mag5{$sfx} = mag(hn[0])
  let path_n_mag10{$sfx} = mag(hn[5])
  let path_p_mag5{$sfx} = mag(hp[0])
  let path_p_mag10{$sfx} = mag(hp[5])
  let path_n_ph5{$sfx}_deg = 180/pi*cph(hn[0])
  let path_n_ph10{$sfx}_deg = 180/pi*cph(hn[5])
  let path_p_ph5{$sfx}_deg = 180/pi*cph(hp[0])
  let path_p_ph10{$sfx}_deg = 180/pi*cph(hp[5])
  let path_dph5{$sfx}_deg = path_n_ph5{$sfx}_deg - path_p_ph5{$sfx}_deg
  let path_dph10{$sfx}_deg = path_n_ph10{$sfx}_deg - path_p_ph10{$sfx}_deg
  print path_n_mag5{$sfx} path_n_mag10{$sfx} path_p_mag5{$sfx} path_p_mag10{$sfx}
  print path_n_ph5{$sfx}_deg path_n_ph10{$sfx}_deg path_p_ph5{$sfx}_deg path_p_ph10{$sfx}_deg
  print path_dph5{$sfx}_deg path_dph10{$sfx}_deg
  let dtmp = path_dph10{$sfx}_deg
  set d10{$sfx} = "$&dtmp"
end
let dph = vector(2)
let dph[0] = abs($d10)
let dph[1] = abs($d10_hi)
let path_dph10_max_deg = vecmax(dph)
print path_dph10_max_deg
.endc
.end
