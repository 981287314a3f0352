* dac: the gain DAC's steered fraction and steps, read at the VGA's ports (babyscan_tgc_vga)
* TGC mode, DC, with no input. At each code:
*   I_cm = the per-output mean of the output currents, (I(OUTP) + I(OUTN))/2 (the supply
*          bench's reading); the steered fraction
*          x = (I_cm(D) - I_cm(0)) / (I_cm(4095) - I_cm(0)) (4095: END_HI clamped, x = 1)
* and, at the bottom codes 0 to 3 and the 2 dB table code and the code above it, the
* gain at 1 MHz (ac), where one code moves the gain most.
* The steered fraction is read in the halves' outputs, not in the DAC (design review
* T1), so the extracted halves' renamed devices do not matter.
* Codes: a DC sweep of an index through the code (a B-source per bit, as the sequencer's
* static levels, each read half a unit off the integer against rounding, through the
* logic driver; LE held high, so at sf a point can land with a fine latch at 1 where
* the code's bit is 0: vga_gaindac's strobe comment):
*   sweep 1: both sides of every coarse carry, 256m - 1 and 256m (m = 1 .. 15)
*   sweep 2: the pre-distortion table's eleven codes and the code above each (the top
*            code with the one below), the bottom codes 0 .. 3, and the fine divider's
*            carries 31/32, 63/64, 127/128 at the bottom and 2175/2176 in the middle
* Prints, over every adjacent pair measured (step = (x(D+1) - x(D)) * 4096, in LSB):
*   dac_dnl_lsb          the largest |step - 1|
*   dac_step_min_lsb     the smallest step (monotonic: no step below -0.1 LSB)
*   dac_gain_step_db     the largest |G(D+1) - G(D)| in dB over the ac pairs
*   dac_x_8db            x at the 8 dB table code (against its code / 4096)
* Tolerance explicit: reltol 1e-6 and abstol 1e-14 (an LSB of the output's steered
* current is 72 uA x 9/4096... ~18 nA in I_cm; its steps are read to 1e-3 LSB).
* `make dac-sweep` runs benches/dac_sweep.sp, every code at the five corners.
.options reltol=1e-6 abstol=1e-14
.include ../ip/vga_top.spice
.include drive.spice
.include tgc_codes.spice
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VCS vctrl 0 dc 0.3
* the index and the code it selects (CODE in volts = the code)
VIDX idx 0 dc 0
BC1 code1 0 V = 256*(floor((v(idx) + 0.5)/2) + 1) - 1 + (floor(v(idx) + 0.5) - 2*floor((v(idx) + 0.5)/2))
BC2 code2 0 V = v(idx) < 0.5 ? 0 : v(idx) < 1.5 ? 1 : v(idx) < 2.5 ? 2 : v(idx) < 3.5 ? 3 :
+ v(idx) < 4.5 ? 31 : v(idx) < 5.5 ? 32 : v(idx) < 6.5 ? 63 : v(idx) < 7.5 ? 64 :
+ v(idx) < 8.5 ? 127 : v(idx) < 9.5 ? 128 : v(idx) < 10.5 ? 2175 : v(idx) < 11.5 ? 2176 :
+ v(idx) < 12.5 ? {tgc_code_2db} : v(idx) < 13.5 ? {tgc_code_2db + 1} :
+ v(idx) < 14.5 ? {tgc_code_4db} : v(idx) < 15.5 ? {tgc_code_4db + 1} :
+ v(idx) < 16.5 ? {tgc_code_6db} : v(idx) < 17.5 ? {tgc_code_6db + 1} :
+ v(idx) < 18.5 ? {tgc_code_8db} : v(idx) < 19.5 ? {tgc_code_8db + 1} :
+ v(idx) < 20.5 ? {tgc_code_10db} : v(idx) < 21.5 ? {tgc_code_10db + 1} :
+ v(idx) < 22.5 ? {tgc_code_12db} : v(idx) < 23.5 ? {tgc_code_12db + 1} :
+ v(idx) < 24.5 ? {tgc_code_14db} : v(idx) < 25.5 ? {tgc_code_14db + 1} :
+ v(idx) < 26.5 ? {tgc_code_16db} : v(idx) < 27.5 ? {tgc_code_16db + 1} :
+ v(idx) < 28.5 ? {tgc_code_18db} : v(idx) < 29.5 ? {tgc_code_18db + 1} :
+ v(idx) < 30.5 ? 4094 : 4095
* sweep 1 or 2 (alterparam), and the top code alone for x = 1
.param which=1
.param acode=0
* which = 3: the ac codes, acode 0..3 itself, 4 the 2 dB table code, 5 the code above it
BCODE code 0 V = {which} < 1.5 ? v(code1) : {which} < 2.5 ? v(code2) :
+ {acode} < 3.5 ? {acode} : {acode} < 4.5 ? {tgc_code_2db} : {tgc_code_2db + 1}
BB11 b11 0 V = {vdd}*(floor((v(code) + 0.5)/2048) - 2*floor((v(code) + 0.5)/4096))
BB10 b10 0 V = {vdd}*(floor((v(code) + 0.5)/1024) - 2*floor((v(code) + 0.5)/2048))
BB9 b9 0 V = {vdd}*(floor((v(code) + 0.5)/512) - 2*floor((v(code) + 0.5)/1024))
BB8 b8 0 V = {vdd}*(floor((v(code) + 0.5)/256) - 2*floor((v(code) + 0.5)/512))
BB7 b7 0 V = {vdd}*(floor((v(code) + 0.5)/128) - 2*floor((v(code) + 0.5)/256))
BB6 b6 0 V = {vdd}*(floor((v(code) + 0.5)/64) - 2*floor((v(code) + 0.5)/128))
BB5 b5 0 V = {vdd}*(floor((v(code) + 0.5)/32) - 2*floor((v(code) + 0.5)/64))
BB4 b4 0 V = {vdd}*(floor((v(code) + 0.5)/16) - 2*floor((v(code) + 0.5)/32))
BB3 b3 0 V = {vdd}*(floor((v(code) + 0.5)/8) - 2*floor((v(code) + 0.5)/16))
BB2 b2 0 V = {vdd}*(floor((v(code) + 0.5)/4) - 2*floor((v(code) + 0.5)/8))
BB1 b1 0 V = {vdd}*(floor((v(code) + 0.5)/2) - 2*floor((v(code) + 0.5)/4))
BB0 b0 0 V = {vdd}*(floor((v(code) + 0.5)/1) - 2*floor((v(code) + 0.5)/2))
BLO lo 0 V = v(code) < 0.5 ? {vdd} : 0
BHI hi 0 V = v(code) > 4094.5 ? {vdd} : 0
XD11 vddd 0 b11 d11 drive
XD10 vddd 0 b10 d10 drive
XD9 vddd 0 b9 d9 drive
XD8 vddd 0 b8 d8 drive
XD7 vddd 0 b7 d7 drive
XD6 vddd 0 b6 d6 drive
XD5 vddd 0 b5 d5 drive
XD4 vddd 0 b4 d4 drive
XD3 vddd 0 b3 d3 drive
XD2 vddd 0 b2 d2 drive
XD1 vddd 0 b1 d1 drive
XD0 vddd 0 b0 d0 drive
XLO vddd 0 lo end_lo drive
XHI vddd 0 hi end_hi drive
VLE le0 0 {vdd}
XLE vddd 0 le0 le drive
VEN en0 0 {vdd}
XEN vddd 0 en0 tgc_en drive
IREFA vdd irefa 10u
RIREFA vdd irefa 100meg
IINA 0 ina dc 0 ac 1
CMUTA ina 0 5p
XA vdd 0 irefa vctrl ina outpa outna tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vga_top
VOPA outpa vcm 0
VOMA outna vcm 0
VCM vcm 0 0.9
.control
set num_threads=1
* vectors kept across the sweeps live in the constants' plot, made before any analysis
let i0 = 0
let ifs = 0
let st = vector(32)
let k = 0
let dac_x_8db = 0
let x8_nominal = 0
let gac = vector(6)
* sweep 2 first: its first and last points are the ends, x = 0 (code 0) and x = 1 (4095)
alterparam which = 2
reset
dc vidx 0 31 1
let icm2 = (i(vopa) + i(voma)) / 2
let c2 = v(code)
let const.i0 = icm2[0]
let const.ifs = icm2[31]
let x2 = (icm2 - i0) / (ifs - i0)
* the pairs of sweep 2: (0,1) (1,2) (2,3), then each even index from 4 with the next
let a = 0
while a < 31
  let const.st[k] = (x2[a + 1] - x2[a]) * 4096 / (c2[a + 1] - c2[a])
  let const.k = k + 1
  if a < 3
    let a = a + 1
  else
    let a = a + 2
  end
  if a eq 3
    let a = 4
  end
end
let const.dac_x_8db = x2[18]
let const.x8_nominal = c2[18] / 4096
* sweep 1: the 15 coarse carries
alterparam which = 1
reset
dc vidx 0 29 1
let icm1 = (i(vopa) + i(voma)) / 2
let x1 = (icm1 - i0) / (ifs - i0)
let m = 0
while m < 15
  let const.st[k] = (x1[2*m + 1] - x1[2*m]) * 4096
  let const.k = k + 1
  let m = m + 1
end
* the gain at 1 MHz at the bottom codes and the 2 dB code's pair, where one code moves
* the gain most (dB per LSB falls as the gain rises; a step of s LSB elsewhere moves it
* s times that code's share, and the steps above hold s)
alterparam which = 3
alterparam acode = 0
reset
op
ac lin 1 1meg 1meg
let const.gac[0] = db(i(vopa) - i(voma))
alterparam acode = 1
reset
op
ac lin 1 1meg 1meg
let const.gac[1] = db(i(vopa) - i(voma))
alterparam acode = 2
reset
op
ac lin 1 1meg 1meg
let const.gac[2] = db(i(vopa) - i(voma))
alterparam acode = 3
reset
op
ac lin 1 1meg 1meg
let const.gac[3] = db(i(vopa) - i(voma))
alterparam acode = 4
reset
op
ac lin 1 1meg 1meg
let const.gac[4] = db(i(vopa) - i(voma))
alterparam acode = 5
reset
op
ac lin 1 1meg 1meg
let const.gac[5] = db(i(vopa) - i(voma))
setplot const
let gs = vector(4)
let gs[0] = abs(gac[1] - gac[0])
let gs[1] = abs(gac[2] - gac[1])
let gs[2] = abs(gac[3] - gac[2])
let gs[3] = abs(gac[5] - gac[4])
let pairs = k
let dac_dnl_lsb = vecmax(abs(st - 1))
let dac_step_min_lsb = vecmin(st)
let dac_gain_step_db = vecmax(gs)
print st gac
print pairs dac_dnl_lsb dac_step_min_lsb dac_gain_step_db dac_x_8db x8_nominal
.endc
.end
