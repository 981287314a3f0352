* hd2: second harmonic at 5 MHz, 1 uA peak, 0 dB gain (babyscan_tgc_vga)
* Transient from the operating point; the CMUT source gives 1 uA peak at 5 MHz
* (the differential output is then ~1 uA peak at 0 dB). Harmonics come from
* correlation integrals over a coherent window of 10 periods (3 to 5 us), after
* 15 periods for the slow loops to settle. The output current is written to
* hd2_out.txt for the datasheet's spectrum. Also printed: each sensor's share of
* the input current (fundamental of i(MN2) and i(MP2) over the input amplitude)
* (the P share with the sign of MP2's drain current turned, since the input
* current lowers the P reference's current), their ratio and phase difference, at 5 MHz and, in a second run, at 10 MHz (design review R1).
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 0.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0 sin(0 1u 5meg 0 0 0)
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
.save i(vop) i(vom) @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
.options reltol=1e-5
.control
tran 0.25n 5u 0 0.25n
let w = 2*pi*5e6
let y = i(vop) - i(vom)
let yn = @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let yp = -@m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let s1 = y*sin(w*time)
let c1 = y*cos(w*time)
let s2 = y*sin(2*w*time)
let c2 = y*cos(2*w*time)
let ns = yn*sin(w*time)
let nc = yn*cos(w*time)
let ps = yp*sin(w*time)
let pc = yp*cos(w*time)
meas tran is1 integ s1 from=3u to=5u
meas tran ic1 integ c1 from=3u to=5u
meas tran is2 integ s2 from=3u to=5u
meas tran ic2 integ c2 from=3u to=5u
meas tran ins integ ns from=3u to=5u
meas tran inc integ nc from=3u to=5u
meas tran ips integ ps from=3u to=5u
meas tran ipc integ pc from=3u to=5u
let a1 = sqrt(is1^2 + ic1^2)/1u
let a2 = sqrt(is2^2 + ic2^2)/1u
let out_pk_ua = 1e6*a1
let hd2_dbc = 20*log10(a2/a1)
let share_n_5m = sqrt(ins^2 + inc^2)/1u/1u
let share_p_5m = sqrt(ips^2 + ipc^2)/1u/1u
let share_ratio_5m = share_n_5m/share_p_5m
let share_phase_5m = 180/pi*(cph(ins + j(inc)) - cph(ips + j(ipc)))
print out_pk_ua hd2_dbc share_n_5m share_p_5m share_ratio_5m share_phase_5m
linearize
let yw = i(vop) - i(vom)
wrdata hd2_out.txt yw
* the shares again at 10 MHz, 0.5 uA peak (window 20 periods, 3 to 5 us)
alter @iin[sin] = [ 0 0.5u 10meg 0 0 0 ]
tran 0.25n 5u 0 0.25n
let w = 2*pi*10e6
let yn = @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let yp = -@m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let ns = yn*sin(w*time)
let nc = yn*cos(w*time)
let ps = yp*sin(w*time)
let pc = yp*cos(w*time)
meas tran jns integ ns from=3u to=5u
meas tran jnc integ nc from=3u to=5u
meas tran jps integ ps from=3u to=5u
meas tran jpc integ pc from=3u to=5u
let share_n_10m = sqrt(jns^2 + jnc^2)/1u/0.5u
let share_p_10m = sqrt(jps^2 + jpc^2)/1u/0.5u
let share_ratio_10m = share_n_10m/share_p_10m
print share_n_10m share_p_10m share_ratio_10m
.endc
.end
