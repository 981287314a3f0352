* step: settling of gain and output DC after a full-range control step (babyscan_tgc_vga)
* VCTRL steps 0.3 -> 1.3 V at 1 us and back at 3 us, 1 ns edges through 1 kOhm.
* Two runs with the input at +0.5 uA and -0.5 uA DC: gain(t) = the difference of
* the differential output currents over 1 uA, and each output's DC current is
* the mean of the two runs. Settling = the last time after the step at which the
* gain leaves 5% of its final value, or an output's DC leaves 5% of its own step
* (final values taken 0.1 us before the next step or the end).
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 pwl(0 0.3 1u 0.3 1.001u 1.3 3u 1.3 3.001u 0.3)
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0.5u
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
.save i(vop) i(vom)
.control
tran 0.2n 5u 0 0.2n
linearize
let pa = i(vop)
let ma = i(vom)
set pl = $curplot
alter iin dc=-0.5u
tran 0.2n 5u 0 0.2n
linearize
let pb = i(vop)
let mb = i(vom)
let g = (({$pl}.pa - {$pl}.ma) - (pb - mb))/1u
let op = ({$pl}.pa + pb)/2
let om = ({$pl}.ma + mb)/2
* values before each step and at its end
meas tran g0 find g at=0.95u
meas tran g1 find g at=2.9u
meas tran g2 find g at=4.9u
meas tran p0 find op at=0.95u
meas tran p1 find op at=2.9u
meas tran p2 find op at=4.9u
meas tran m0 find om at=0.95u
meas tran m1 find om at=2.9u
meas tran m2 find om at=4.9u
* normalised errors: below 1 when settled
let eg_up = abs(g - g1)/(0.05*abs(g1))
let ep_up = abs(op - p1)/(0.05*abs(p1 - p0))
let em_up = abs(om - m1)/(0.05*abs(m1 - m0))
let eg_dn = abs(g - g2)/(0.05*abs(g2))
let ep_dn = abs(op - p2)/(0.05*abs(p2 - p1))
let em_dn = abs(om - m2)/(0.05*abs(m2 - m1))
meas tran tg_up when eg_up=1 cross=last from=1u to=2.9u
meas tran tp_up when ep_up=1 cross=last from=1u to=2.9u
meas tran tm_up when em_up=1 cross=last from=1u to=2.9u
meas tran tg_dn when eg_dn=1 cross=last from=3u to=4.9u
meas tran tp_dn when ep_dn=1 cross=last from=3u to=4.9u
meas tran tm_dn when em_dn=1 cross=last from=3u to=4.9u
let t = vector(6)
let t[0] = tg_up - 1u
let t[1] = tp_up - 1u
let t[2] = tm_up - 1u
let t[3] = tg_dn - 3u
let t[4] = tp_dn - 3u
let t[5] = tm_dn - 3u
let settle_up_ns = 1e9*vecmax(t[0,2])
let settle_dn_ns = 1e9*vecmax(t[3,5])
let settle_ns = 1e9*vecmax(t)
let gain_before_db = 20*log10(abs(g0))
let gain_after_up_db = 20*log10(abs(g1))
let gain_after_dn_db = 20*log10(abs(g2))
print settle_ns settle_up_ns settle_dn_ns gain_before_db gain_after_up_db gain_after_dn_db
.endc
.end
