* loops: phase margin of every feedback loop by Tian's double injection (babyscan_tgc_vga)
* The deck wires the blocks itself (vga_top's netlist with a probe in each break):
*   srv  the IN servo, broken at GN (driver: vga_biasamp_n's output)     -> pm_bias
*   trm  the current balance, broken at its pair QA/QB (driver: the clipped sum
*        of both halves' IQ senses; load: vga_biasamp_p's integrator)     -> pm_bias
*   fy   the N sensor's FVF loop, broken at YA/YB (driver: the follower) -> pm_local
*   fz   the P sensor's FVF loop, broken at ZA/ZB                        -> pm_local
*   buf  the VSET buffer's FVF loop in vga_bias, broken at XA/XB          -> pm_local
*   fh   the N half's gate-helper loop (MPD, MKD, MH), broken at HA/HB    -> pm_local
*   fy-fz  the P loop measured with the N loop open at AC (a 1 MH inductor
*        in the Y break), combined by post/tian.py with fy into the margin of
*        both FVF loops acting together on IN                             -> pm_local
* Each probe is a 0 V source from the driver side x to the load side y and a
* 0 A source into x; one probe at a time is given 1 V, then 1 A, of AC. Three
* gains: VCTRL = 0.3, 0.8, 1.3 V (named v300, v800, v1300). The 5 pF CMUT capacitance and the loads stay.
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 0.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0
CMUT cmut 0 5p
VRIN cmut in 0
XBIAS vdd 0 iref vset vbn vbp vcn vcp vbh buf_x buf_y vga_bias
XSRV vdd 0 in vset srv_x vbn vbp vcn vcp vga_biasamp_n
XTRM vdd 0 srv_y gp iqn iqp trm_x trm_y vbn vbp vcn vcp vga_biasamp_p
XHN vdd 0 in srv_y outp iqn nb vsp vsm fy_x fy_y fh_x fh_y vbn vbp vcn vcp vbh vga_half_n
XHP vdd 0 in gp outn iqp nb vsp vsm fz_x fz_y vbn vbp vcn vcp vga_half_p
XGC vdd 0 vctrl vsp vsm vbn vbp 0 0 0 vga_gainctl
VPRB_SRV srv_y srv_x dc 0 ac 0
IPRB_SRV 0 srv_x dc 0 ac 0
VPRB_TRM trm_y trm_x dc 0 ac 0
IPRB_TRM 0 trm_x dc 0 ac 0
VPRB_FY fy_y fy_m dc 0 ac 0
LOPEN_FY fy_m fy_x 1f
IPRB_FY 0 fy_x dc 0 ac 0
VPRB_FZ fz_y fz_x dc 0 ac 0
VPRB_BUF buf_y buf_x dc 0 ac 0
VPRB_FH fh_y fh_x dc 0 ac 0
IPRB_FH 0 fh_x dc 0 ac 0
IPRB_BUF 0 buf_x dc 0 ac 0
IPRB_FZ 0 fz_x dc 0 ac 0
VOP outp lp 0
VOM outn lm 0
RLP lp vcm 1k
CLP lp vcm 1p
RLM lm vcm 1k
CLM lm vcm 1p
VCM vcm 0 0.9
.control
foreach mv 300 800 1300
  set g = v$mv
  alter vcs dc={$mv}m
  op
  foreach at srv trm
    alter vprb_$at acmag=1
    ac dec 20 10 1g
    set pv = $curplot
    alter vprb_$at acmag=0
    alter iprb_$at acmag=1
    ac dec 20 10 1g
    alter iprb_$at acmag=0
    let vx = {$pv}.v({$at}_x)
    let vy = {$pv}.v({$at}_y)
    let ip = i(vprb_$at)
    wrdata tian_bias_{$at}_{$g}.txt vx vy ip
  end
  foreach at fy fz buf fh
    alter vprb_$at acmag=1
    ac dec 20 10 1g
    set pv = $curplot
    alter vprb_$at acmag=0
    alter iprb_$at acmag=1
    ac dec 20 10 1g
    alter iprb_$at acmag=0
    let vx = {$pv}.v({$at}_x)
    let vy = {$pv}.v({$at}_y)
    let ip = i(vprb_$at)
    wrdata tian_local_{$at}_{$g}.txt vx vy ip
  end
  * the P loop with the N loop open at AC
  alter lopen_fy = 1e6
  alter vprb_fz acmag=1
  ac dec 20 10 1g
  set pv = $curplot
  alter vprb_fz acmag=0
  alter iprb_fz acmag=1
  ac dec 20 10 1g
  alter iprb_fz acmag=0
  alter lopen_fy = 1e-15
  let vx = {$pv}.v(fz_x)
  let vy = {$pv}.v(fz_y)
  let ip = i(vprb_fz)
  wrdata tian_nest_fy-fz_{$g}.txt vx vy ip
end
.endc
.end
