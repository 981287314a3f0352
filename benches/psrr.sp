* psrr: supply rejection at 20 dB gain, for the datasheet (design review R19)
* Bench as ac.sp (CMUT = current source with 5 pF, VCTRL 1.3 V through 1 kOhm,
* IREF 10 uA from a bench source, each output into 1 kOhm to 0.9 V with 1 pF).
* Two .ac runs from one operating point: 1 A of AC input current (gain G), then
* 1 V of AC on VDD (input current off). Output currents leave the IP through
* VOP and VOM. Printed, in uA per volt of supply ripple:
*   psrr_out_diff_ua_per_v  |I(OUTP) - I(OUTN)| / |VDD|
*   psrr_in_diff_ua_per_v   the same referred to the input: / |G|
*   psrr_out_cm_ua_per_v    |(I(OUTP) + I(OUTN)) / 2| / |VDD|
* at 1 MHz (the datasheet's figure) and at 100 kHz (_100k), with the gain used.
* No row judges them.
.include ../ip/vga_top.spice
VDD vdd 0 dc {vdd} ac 0
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 1.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0 ac 0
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
op
* gain: 1 A of input current
alter iin acmag=1
ac dec 20 10k 10meg
let g = mag(i(vop) - i(vom))
meas ac gain_1m find g at=1meg
meas ac gain_100k find g at=100k
* keep the gains past the next analysis (a new plot)
set g1m = "$&gain_1m"
set g100k = "$&gain_100k"
* supply: 1 V on VDD
alter iin acmag=0
alter vdd acmag=1
ac dec 20 10k 10meg
let dif = mag(i(vop) - i(vom))
let cm = mag(i(vop) + i(vom)) / 2
meas ac dif_1m find dif at=1meg
meas ac cm_1m find cm at=1meg
meas ac dif_100k find dif at=100k
meas ac cm_100k find cm at=100k
let psrr_gain_1m_db = 20*log10($g1m)
let psrr_out_diff_ua_per_v = 1e6*dif_1m
let psrr_in_diff_ua_per_v = 1e6*dif_1m/$g1m
let psrr_out_cm_ua_per_v = 1e6*cm_1m
let psrr_out_diff_ua_per_v_100k = 1e6*dif_100k
let psrr_in_diff_ua_per_v_100k = 1e6*dif_100k/$g100k
let psrr_out_cm_ua_per_v_100k = 1e6*cm_100k
print psrr_gain_1m_db psrr_out_diff_ua_per_v psrr_in_diff_ua_per_v psrr_out_cm_ua_per_v
print psrr_out_diff_ua_per_v_100k psrr_in_diff_ua_per_v_100k psrr_out_cm_ua_per_v_100k
.endc
.end
