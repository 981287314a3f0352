* sweep: gain against VCTRL from 0.3 to 1.3 V in 25 mV steps (babyscan_tgc_vga)
* The gain is continuous and monotonic (no switch-like step): two DC sweeps of
* the control source with the input at +0.5 uA and -0.5 uA give the gain as the
* difference of the differential output currents over 1 uA. Prints the largest
* slope of the gain in dB per volt and the smallest 25 mV step (negative where
* the gain falls), and writes the curve to gain_vs_vctrl.txt for the datasheet.
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 0.3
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
.control
dc vcs 0.3 1.3 0.025
let ya = i(vop) - i(vom)
set pl = $curplot
alter iin dc=-0.5u
dc vcs 0.3 1.3 0.025
let g = ({$pl}.ya - (i(vop) - i(vom)))/1u
let gdb = 20*log10(abs(g))
let n = length(gdb)
let step = gdb[1,n-1] - gdb[0,n-2]
let gain_slope_max_dbv = vecmax(step)/0.025
let gain_step_min_db = vecmin(step)
let gain_span_db = gdb[n-1] - gdb[0]
print gain_slope_max_dbv gain_step_min_db gain_span_db
wrdata gain_vs_vctrl.txt gdb
.endc
.end
