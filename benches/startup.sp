* startup: time from a 1 us supply ramp until IN, IQ and the gain are within 5% of their working values (babyscan_tgc_vga)
* VDD ramps from 0 in 1 us, IREF present; VCTRL = 1.3 V (20 dB). Two runs with
* the input at +0.5 uA and -0.5 uA DC give the gain as their difference; IQ is
* taken from outside as the mean output current over ten (each output carries
* (1 + 9x) IQ, x = 1 at 20 dB); each half's own IQ (OUTP's and OUTN's DC over
* ten, IQ_N and IQ_P) must settle as well, since the current balance holds both
* references (design review R13). Working values: those at 79 us.
* Each output current is read in its load resistor, (V(lp) - V(vcm))/1k, not in the
* port's 0 V source: at a constant 20 ns step the trapezoidal rule can carry an error
* in the 1 pF load capacitor's current from one point to the next with alternating
* sign and no decay while the node voltages stay put (failure 70 gives the run at sf
* where it did). The load's 1 ns time constant is far shorter than the microseconds
* read here.
.include ../ip/vga_top.spice
VDD vdd 0 pwl(0 0 1u {vdd})
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 1.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0.5u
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
.save v(lp) v(lm) v(vcm) v(in)
.control
tran 20n 80u 0 20n
linearize
let pa = (v(lp) - v(vcm))/1k
let ma = (v(lm) - v(vcm))/1k
let va = v(in)
set pl = $curplot
alter iin dc=-0.5u
tran 20n 80u 0 20n
linearize
let pb = (v(lp) - v(vcm))/1k
let mb = (v(lm) - v(vcm))/1k
let g = (({$pl}.pa - {$pl}.ma) - (pb - mb))/1u
let iq = ({$pl}.pa + {$pl}.ma + pb + mb)/40
let vin = ({$pl}.va + v(in))/2
let iqn = ({$pl}.pa + pb)/20
let iqp = ({$pl}.ma + mb)/20
meas tran g_w find g at=79u
meas tran iq_w find iq at=79u
meas tran vin_w find vin at=79u
meas tran iqn_w find iqn at=79u
meas tran iqp_w find iqp at=79u
let eg = abs(g - g_w)/(0.05*abs(g_w))
let eq = abs(iq - iq_w)/(0.05*abs(iq_w))
let ev = abs(vin - vin_w)/(0.05*abs(vin_w))
let eqn = abs(iqn - iqn_w)/(0.05*abs(iqn_w))
let eqp = abs(iqp - iqp_w)/(0.05*abs(iqp_w))
meas tran tg when eg=1 cross=last from=0 to=79u
meas tran tq when eq=1 cross=last from=0 to=79u
meas tran tv when ev=1 cross=last from=0 to=79u
meas tran tqn when eqn=1 cross=last from=0 to=79u
meas tran tqp when eqp=1 cross=last from=0 to=79u
let t = vector(5)
let t[0] = tg
let t[1] = tq
let t[2] = tv
let t[3] = tqn
let t[4] = tqp
let startup_us = 1e6*vecmax(t)
let startup_gain_us = 1e6*tg
let startup_iq_us = 1e6*tq
let startup_in_us = 1e6*tv
let startup_iqn_us = 1e6*tqn
let startup_iqp_us = 1e6*tqp
let iq_ua = 1e6*iq_w
let iqn_ua = 1e6*iqn_w
let iqp_ua = 1e6*iqp_w
let gain_db = 20*log10(abs(g_w))
print startup_us startup_gain_us startup_iq_us startup_in_us startup_iqn_us startup_iqp_us iq_ua iqn_ua iqp_ua gain_db
.endc
.end
