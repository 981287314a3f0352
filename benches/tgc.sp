* tgc: the main function, time-gain compensation on transistors (babyscan_tgc_vga)
* 5 MHz bursts from the CMUT model: 1 uA peak while VCTRL = 0.3 V (0.5-2.5 us),
* then VCTRL ramps to 1.3 V (2.6-3.6 us), then a burst faded by 20 dB, 0.1 uA
* peak (4.0-6.0 us). Each burst's gain is the fundamental of the differential
* output current over the input amplitude, from correlation integrals over a
* coherent window of 7 periods (1.0-2.4 us and 4.5-5.9 us). err_db is the worse
* of the two bursts' errors against 0 dB and 20 dB. Time step at most 1 ns, 200
* points a period (failure 71 compares it with 0.25 ns).
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 pwl(0 0.3 2.6u 0.3 3.6u 1.3)
RCTRL vcs vctrl 1k
BIN 0 cmut i = (time >= 0.5u && time < 2.5u) ? 1u*sin(2*pi*5meg*(time - 0.5u)) : ((time >= 4u && time < 6u) ? 0.1u*sin(2*pi*5meg*(time - 4u)) : 0)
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
.save i(vop) i(vom) v(vctrl)
.control
tran 0.25n 6.2u 0 1n
let w = 2*pi*5e6
let y = i(vop) - i(vom)
let s1 = y*sin(w*(time - 0.5u))
let c1 = y*cos(w*(time - 0.5u))
let s2 = y*sin(w*(time - 4u))
let c2 = y*cos(w*(time - 4u))
meas tran is1 integ s1 from=1u to=2.4u
meas tran ic1 integ c1 from=1u to=2.4u
meas tran is2 integ s2 from=4.5u to=5.9u
meas tran ic2 integ c2 from=4.5u to=5.9u
let g_lo_db = 20*log10(sqrt(is1^2 + ic1^2)*2/1.4u/1u)
let g_hi_db = 20*log10(sqrt(is2^2 + ic2^2)*2/1.4u/0.1u)
let e = vector(2)
let e[0] = abs(g_lo_db)
let e[1] = abs(g_hi_db - 20)
let err_db = vecmax(e)
print err_db g_lo_db g_hi_db
.endc
.end
