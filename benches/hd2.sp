* hd2: second harmonic at 5 MHz, 1 uA peak, 0 dB gain (babyscan_tgc_vga)
* Transient from the operating point; the CMUT source gives 1 uA peak at 5 MHz
* (the differential output is then ~1 uA peak at 0 dB). Harmonics come from
* correlation integrals over a coherent window of 10 periods (3 to 5 us), after
* 15 periods for the slow loops to settle. Time step at most 1 ns, 200 points a period
* of 5 MHz (failure 71 compares it with finer caps). The output current is written to
* hd2_out.txt for the datasheet's spectrum. The deck probes ports only, so it runs
* on the drawn halves' extraction; each sensor's share of the input current
* (design review R1) is the bench shares (benches/review.toml, schematic).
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
.save i(vop) i(vom)
.options reltol=1e-5
.control
tran 0.25n 5u 0 1n
let w = 2*pi*5e6
let y = i(vop) - i(vom)
let s1 = y*sin(w*time)
let c1 = y*cos(w*time)
let s2 = y*sin(2*w*time)
let c2 = y*cos(2*w*time)
meas tran is1 integ s1 from=3u to=5u
meas tran ic1 integ c1 from=3u to=5u
meas tran is2 integ s2 from=3u to=5u
meas tran ic2 integ c2 from=3u to=5u
let a1 = sqrt(is1^2 + ic1^2)/1u
let a2 = sqrt(is2^2 + ic2^2)/1u
let out_pk_ua = 1e6*a1
let hd2_dbc = 20*log10(a2/a1)
print out_pk_ua hd2_dbc
linearize
let yw = i(vop) - i(vom)
wrdata hd2_out.txt yw
.endc
.end
