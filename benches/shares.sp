* shares: each sensor's share of the input current (design review R1) (babyscan_tgc_vga)
* The hd2 bench's transient (0 dB, 1 uA peak at 5 MHz, window 3 to 5 us), with
* the fundamental of i(MN2) and i(MP2) over the input amplitude (the P share with
* the sign of MP2's drain current turned, since the input current lowers the P
* reference's current), their ratio and phase difference, at 5 MHz and, in a
* second run with 0.5 uA peak, at 10 MHz.
* It probes the reference devices by name, which only the schematic keeps: it
* runs from benches/review.toml with --schematic (make review), outside CI.
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 0.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0 sin(0 1u 5meg 0 0 0)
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
.save @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[id] @m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
.options reltol=1e-5
.control
tran 0.25n 5u 0 0.25n
let w = 2*pi*5e6
let yn = @m.x1.xhn.xmn2.msky130_fd_pr__nfet_01v8_lvt[id]
let yp = -@m.x1.xhp.xmp2.msky130_fd_pr__pfet_01v8_lvt[id]
let ns = yn*sin(w*time)
let nc = yn*cos(w*time)
let ps = yp*sin(w*time)
let pc = yp*cos(w*time)
meas tran ins integ ns from=3u to=5u
meas tran inc integ nc from=3u to=5u
meas tran ips integ ps from=3u to=5u
meas tran ipc integ pc from=3u to=5u
let share_n_5m = sqrt(ins^2 + inc^2)/1u/1u
let share_p_5m = sqrt(ips^2 + ipc^2)/1u/1u
let share_ratio_5m = share_n_5m/share_p_5m
let share_phase_5m = 180/pi*(cph(ins + j(inc)) - cph(ips + j(ipc)))
print share_n_5m share_p_5m share_ratio_5m share_phase_5m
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
