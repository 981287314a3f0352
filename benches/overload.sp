* overload: recovery of the gain and of the sensors' bias after a large burst (babyscan_tgc_vga)
* Design review R24. In a probe the transmit feed-through and the first echoes
* reach the VGA as large bursts, and the near field follows them at once. At
* 20 dB (VCTRL = 1.3 V) the CMUT model carries a 0.1 uA peak 5 MHz probe tone from
* the operating point on, and from 2 to 3 us a 50 uA peak 5 MHz burst (five
* periods) on top of it. Readings over whole periods of the tone:
* - the gain, from correlation integrals of the differential output current
*   with the tone over two periods (0.4 us) centred 1 us after the burst ends
*   (3.8-4.2 us), against the same two periods before the burst (1.4-1.8 us);
*   gain_shift_db = |dB difference|. The differential output's DC still moves
*   while the bias recovers, and a ramp under a two-period window leaks into the
*   correlation (an own run of the first landing's balance at ff_hot read 1.35 dB
*   of gain shift from it, 0.03 dB with the ramp removed): each window's DC
*   and slope are taken from the means over its two periods (exact for a ramp,
*   since the tone averages out over a whole period) and removed first;
* - each output's DC (its mean over two periods, where the tone averages out)
*   2 us after the burst ends (4.8-5.2 us) against the same before (1.4-1.8 us);
*   each output carries (1 + 9x) times its reference's IQ, so this is IQ_N and
*   IQ_P read at the ports; cm_dev_pct = the worse output's |change| in percent.
* 1.4 us before the burst let the tone's start settle (the slow loops hold DC
* only; the tone is 0.1 uA). The deck probes ports only, so it runs on the
* drawn halves' extraction. Tolerance explicit; the time step is at most 1 ns,
* 1/200 of a period (failure 71 compares it with 0.25 ns).
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 1.3
RCTRL vcs vctrl 1k
BIN 0 cmut i = 0.1u*sin(2*pi*5meg*time) + ((time >= 2u && time < 3u) ? 50u*sin(2*pi*5meg*(time - 2u)) : 0)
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
.save i(vop) i(vom)
.options reltol=1e-4 abstol=1e-13 vntol=1e-7
.control
tran 0.25n 5.2u 0 1n
let w = 2*pi*5e6
let y = i(vop) - i(vom)
let op = i(vop)
let om = i(vom)
* before the burst: each period's mean gives the window's DC and slope
meas tran yb1 avg y from=1.4u to=1.6u
meas tran yb2 avg y from=1.6u to=1.8u
let yb = y - (yb1 + yb2)/2 - (yb2 - yb1)*(time - 1.6u)/0.2u
let sbv = yb*sin(w*time)
let cbv = yb*cos(w*time)
meas tran sb integ sbv from=1.4u to=1.8u
meas tran cb integ cbv from=1.4u to=1.8u
meas tran pb avg op from=1.4u to=1.8u
meas tran mb avg om from=1.4u to=1.8u
* 1 us after the burst ends: the gain
meas tran ya1 avg y from=3.8u to=4u
meas tran ya2 avg y from=4u to=4.2u
let ya = y - (ya1 + ya2)/2 - (ya2 - ya1)*(time - 4u)/0.2u
let sav = ya*sin(w*time)
let cav = ya*cos(w*time)
meas tran sa integ sav from=3.8u to=4.2u
meas tran ca integ cav from=3.8u to=4.2u
* 2 us after the burst ends: each output's DC
meas tran pa avg op from=4.8u to=5.2u
meas tran ma avg om from=4.8u to=5.2u
* 1 us after, for the record: each output's DC
meas tran p1 avg op from=3.8u to=4.2u
meas tran m1 avg om from=3.8u to=4.2u
let gain_before_db = 20*log10(sqrt(sb^2 + cb^2)*2/0.4u/0.1u)
let gain_after_db = 20*log10(sqrt(sa^2 + ca^2)*2/0.4u/0.1u)
let gain_shift_db = abs(gain_after_db - gain_before_db)
let d = vector(2)
let d[0] = 100*abs(pa - pb)/abs(pb)
let d[1] = 100*abs(ma - mb)/abs(mb)
let cm_dev_pct = vecmax(d)
let outp_before_ua = 1e6*pb
let outn_before_ua = 1e6*mb
let outp_after_1us_ua = 1e6*p1
let outn_after_1us_ua = 1e6*m1
let outp_after_2us_ua = 1e6*pa
let outn_after_2us_ua = 1e6*ma
print gain_shift_db cm_dev_pct gain_before_db gain_after_db outp_before_ua outn_before_ua outp_after_1us_ua outn_after_1us_ua outp_after_2us_ua outn_after_2us_ua
.endc
.end
