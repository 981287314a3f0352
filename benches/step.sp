* step: settling of gain and output DC after a full-range control step (babyscan_tgc_vga)
* VCTRL steps 0.3 -> 1.3 V at 0.5 us and back at 15.5 us, 1 ns edges through 1 kOhm;
* the run ends at 30.5 us. Each dwell (15 us) is long enough for the slow loops at
* its end (the IN servo ~100 kHz, the current balance's PI zero ~0.14 MHz): the
* output DC comes within 0.1% of its final value about 10 us after each step at tt
* (design review R22). The operating point at 0.3 V is the settled state before the
* up step.
* Two copies of the VGA (XA, XB) in one run, their inputs at +0.5 uA and -0.5 uA DC,
* each with its own IREF, VCTRL resistor and loads, share every time step: the gain
* is the difference of their differential output currents over 1 uA, and each
* output's DC current the mean of the two. One time grid for both keeps the step's
* numerical error (the outputs move between 8 and 80 uA) out of the difference,
* which two separate runs did not (R22: a 1 ns step at default tolerance read the
* gain 10.6% off 60 ns after the down step).
* Tolerance: reltol 1e-5 (explicit; the default 1e-3 is the reading R22 found
* numerical). The time step is at most 5 ns: the truncation-error control at reltol
* 1e-5 and the breakpoints at VCTRL's edges keep it far shorter while anything moves
* fast, so a 5% crossing is still resolved to a fraction of a nanosecond, and the
* flat dwells no longer cost 61,000 forced points (failure 71 compares the figures
* with the 0.5 ns cap this deck had). `make step-check` reruns this deck at tt with
* reltol 1e-6 and a 0.25 ns cap and prints both figures.
* Final values: the mean over the last 0.4 us of each dwell. Settling = the last
* time after the step at which the gain leaves 5% of its final value, or an
* output's DC leaves 5% of its own step.
.options reltol=1e-5
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
VCS vcs 0 pwl(0 0.3 0.5u 0.3 0.501u 1.3 15.5u 1.3 15.501u 0.3)
* copy A: input +0.5 uA
IREFA vdd irefa 10u
RIREFA vdd irefa 100meg
RCTRLA vcs vctrla 1k
IINA 0 cmuta dc 0.5u
CMUTA cmuta 0 5p
VRINA cmuta ina 0
XA vdd 0 irefa vctrla ina outpa outna 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vga_top
VOPA outpa lpa 0
VOMA outna lma 0
RLPA lpa vcm 1k
CLPA lpa vcm 1p
RLMA lma vcm 1k
CLMA lma vcm 1p
* copy B: input -0.5 uA
IREFB vdd irefb 10u
RIREFB vdd irefb 100meg
RCTRLB vcs vctrlb 1k
IINB 0 cmutb dc -0.5u
CMUTB cmutb 0 5p
VRINB cmutb inb 0
XB vdd 0 irefb vctrlb inb outpb outnb 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 vga_top
VOPB outpb lpb 0
VOMB outnb lmb 0
RLPB lpb vcm 1k
CLPB lpb vcm 1p
RLMB lmb vcm 1k
CLMB lmb vcm 1p
VCM vcm 0 0.9
.save i(vopa) i(voma) i(vopb) i(vomb)
.control
set num_threads=1
tran 0.5n 30.5u 0 5n
let g = ((i(vopa) - i(voma)) - (i(vopb) - i(vomb)))/1u
let op = (i(vopa) + i(vopb))/2
let om = (i(voma) + i(vomb))/2
* before the up step (the settled operating point at 0 dB) and the end of each dwell
meas tran g0 avg g from=0.1u to=0.5u
meas tran g1 avg g from=15.1u to=15.5u
meas tran g2 avg g from=30.1u to=30.5u
meas tran p0 avg op from=0.1u to=0.5u
meas tran p1 avg op from=15.1u to=15.5u
meas tran p2 avg op from=30.1u to=30.5u
meas tran m0 avg om from=0.1u to=0.5u
meas tran m1 avg om from=15.1u to=15.5u
meas tran m2 avg om from=30.1u to=30.5u
* normalised errors: below 1 when settled
let eg_up = abs(g - g1)/(0.05*abs(g1))
let ep_up = abs(op - p1)/(0.05*abs(p1 - p0))
let em_up = abs(om - m1)/(0.05*abs(m1 - m0))
let eg_dn = abs(g - g2)/(0.05*abs(g2))
let ep_dn = abs(op - p2)/(0.05*abs(p2 - p1))
let em_dn = abs(om - m2)/(0.05*abs(m2 - m1))
meas tran tg_up when eg_up=1 cross=last from=0.5u to=15.5u
meas tran tp_up when ep_up=1 cross=last from=0.5u to=15.5u
meas tran tm_up when em_up=1 cross=last from=0.5u to=15.5u
meas tran tg_dn when eg_dn=1 cross=last from=15.5u to=30.5u
meas tran tp_dn when ep_dn=1 cross=last from=15.5u to=30.5u
meas tran tm_dn when em_dn=1 cross=last from=15.5u to=30.5u
* the largest error in the second half of each dwell (1: at the 5% bound), so that a
* slow drift inside the bound is seen too
meas tran eg_up_late max eg_up from=8u to=15.5u
meas tran ep_up_late max ep_up from=8u to=15.5u
meas tran em_up_late max em_up from=8u to=15.5u
meas tran eg_dn_late max eg_dn from=23u to=30.5u
meas tran ep_dn_late max ep_dn from=23u to=30.5u
meas tran em_dn_late max em_dn from=23u to=30.5u
let t = vector(6)
let t[0] = tg_up - 0.5u
let t[1] = tp_up - 0.5u
let t[2] = tm_up - 0.5u
let t[3] = tg_dn - 15.5u
let t[4] = tp_dn - 15.5u
let t[5] = tm_dn - 15.5u
let settle_up_ns = 1e9*vecmax(t[0,2])
let settle_dn_ns = 1e9*vecmax(t[3,5])
let settle_ns = 1e9*vecmax(t)
let late_err = vector(6)
let late_err[0] = eg_up_late
let late_err[1] = ep_up_late
let late_err[2] = em_up_late
let late_err[3] = eg_dn_late
let late_err[4] = ep_dn_late
let late_err[5] = em_dn_late
let late_err_max = vecmax(late_err)
let gain_before_db = 20*log10(abs(g0))
let gain_after_up_db = 20*log10(abs(g1))
let gain_after_dn_db = 20*log10(abs(g2))
let out_dc_up_ua = 1e6*(p1 + m1)/2
let out_dc_dn_ua = 1e6*(p2 + m2)/2
print settle_ns settle_up_ns settle_dn_ns late_err_max gain_before_db gain_after_up_db gain_after_dn_db out_dc_up_ua out_dc_dn_ua
.endc
.end
