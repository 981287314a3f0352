* ac: gain at both control ends, bandwidth at 20 dB, input resistance (babyscan_tgc_vga)
* Bench as in the specification: CMUT = current source with 5 pF in shunt,
* VCTRL through 1 kOhm, IREF 10 uA, each output into 1 kOhm to 0.9 V with 1 pF.
* Gain = (I(OUTP) - I(OUTN)) / I(IN), output currents leaving the IP (through
* VOP, VOM into the loads), input current from the CMUT source.
* Rin = |V(IN) / I(VRIN)|, VRIN a 0 V probe between the CMUT node and IN, so the
* CMUT's 5 pF stays outside the measured current. Rin is read from a sweep of its own,
* 10 kHz to 10 MHz, whose last point is 10 MHz itself: the gain sweep's grid has no point
* there (9.29 and 10.43 MHz), and |Zin| still rises at 10 MHz (the input is inductive).
* The three gain curves are written to ac_v300.txt, ac_v800.txt and ac_v1300.txt for
* the datasheet.
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 0.3
RCTRL vcs vctrl 1k
IIN 0 cmut dc 0 ac 1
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
* low end, middle, high end of the control range
op
ac dec 20 10k 300meg
let gdb = db(i(vop) - i(vom))
meas ac gain_lo_db find gdb at=1meg
wrdata ac_v300.txt gdb
ac dec 20 10k 10meg
let zin = mag(v(in) / i(vrin))
meas ac rin_lo_ohm max zin
set rlo = "$&rin_lo_ohm"
alter vcs dc=0.8
op
ac dec 20 10k 300meg
let gdb = db(i(vop) - i(vom))
meas ac gain_mid_db find gdb at=1meg
wrdata ac_v800.txt gdb
ac dec 20 10k 10meg
let zin = mag(v(in) / i(vrin))
meas ac rin_mid_ohm max zin
set rmid = "$&rin_mid_ohm"
alter vcs dc=1.3
op
ac dec 20 10k 10meg
let zin = mag(v(in) / i(vrin))
meas ac rin_hi_ohm max zin
set rhi = "$&rin_hi_ohm"
ac dec 20 10k 300meg
let gdb = db(i(vop) - i(vom))
meas ac gain_hi_db find gdb at=1meg
wrdata ac_v1300.txt gdb
meas ac peak_hi_db max gdb from=1meg to=300meg
let gref = gain_hi_db - 3
meas ac bw_hi when gdb=gref fall=last
let bw_hi_mhz = bw_hi / 1e6
let peaking_hi_db = peak_hi_db - gain_hi_db
let rin = vector(3)
let rin[0] = $rlo
let rin[1] = $rmid
let rin[2] = $rhi
let rin_max_ohm = vecmax(rin)
print bw_hi_mhz peaking_hi_db rin_max_ohm
.endc
.end
