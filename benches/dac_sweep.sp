* dac_sweep: every code of the gain DAC, read at the VGA's ports (babyscan_tgc_vga)
* TGC mode, DC. Two copies of the VGA (XA, XB) with inputs at +0.5 uA and -0.5 uA DC,
* as the step bench has them, share the code lines. At each code:
*   I_cm = the per-output mean of the output currents, (I(OUTP) + I(OUTN))/2, averaged
*          over both copies (the supply bench's reading); the steered fraction
*          x = (I_cm(D) - I_cm(0)) / (I_cm(4095) - I_cm(0)) (4095: END_HI clamped, x = 1)
*   G    = the DC gain, the difference of the copies' differential outputs over 1 uA
* The steered fraction is read in the halves' outputs, not in the DAC (design review
* T1), so the extracted halves' renamed devices do not matter.
* Codes: one DC sweep of the code itself, 0 to 4095 (a B-source per bit, as the
* sequencer's static levels, each read half a unit off the integer against rounding,
* through the logic driver; LE held high, so at sf a fine bit that falls may stay at 1:
* vga_gaindac's strobe comment, failure 72). Run by
* `make dac-sweep` at the five corners, outside CI (the dac bench runs the codes
* around every carry and the table's codes in CI). Prints, over all 4095 steps:
*   sweep_dnl_lsb, sweep_step_min_lsb, sweep_gain_step_db   as the dac bench's
*   sweep_inl_lsb        the largest |x(D) * 4096 - D| (against the straight line
*                        through the ends: x is read at the ports, so this holds the
*                        steering pair's DC split against its replica loads, not the DAC)
*   sweep_worst_code     the code after the smallest step
* Tolerance explicit: reltol 1e-6 and abstol 1e-14 (an LSB of the output's steered
* current is 72 uA x 9/4096... ~18 nA in I_cm; its steps are read to 1e-3 LSB).
.options reltol=1e-6 abstol=1e-14
.include ../ip/vga_top.spice
.include drive.spice
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VCS vctrl 0 dc 0.3
VIDX code 0 dc 0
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
* copy A: input +0.5 uA
IREFA vdd irefa 10u
RIREFA vdd irefa 100meg
IINA 0 ina dc 0.5u
CMUTA ina 0 5p
XA vdd 0 irefa vctrl ina outpa outna tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vga_top
VOPA outpa vcm 0
VOMA outna vcm 0
* copy B: input -0.5 uA
IREFB vdd irefb 10u
RIREFB vdd irefb 100meg
IINB 0 inb dc -0.5u
CMUTB inb 0 5p
XB vdd 0 irefb vctrl inb outpb outnb tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vga_top
VOPB outpb vcm 0
VOMB outnb vcm 0
VCM vcm 0 0.9
.control
set num_threads=1
dc vidx 0 4095 1
let icm = (i(vopa) + i(voma) + i(vopb) + i(vomb)) / 4
let g = ((i(vopa) - i(voma)) - (i(vopb) - i(vomb))) / 1u
let x = (icm - icm[0]) / (icm[4095] - icm[0])
let d = v(code)
let lsb = vector(4095)
let gst = vector(4095)
let k = 0
while k < 4095
  let lsb[k] = (x[k + 1] - x[k]) * 4096
  let gst[k] = abs(db(g[k + 1]) - db(g[k]))
  let k = k + 1
end
let sweep_dnl_lsb = vecmax(abs(lsb - 1))
let sweep_step_min_lsb = vecmin(lsb)
let sweep_gain_step_db = vecmax(gst)
let sweep_inl_lsb = vecmax(abs(x * 4096 - d))
let worst = 0
let k = 0
while k < 4095
  if lsb[k] eq sweep_step_min_lsb
    let worst = k + 1
  end
  let k = k + 1
end
let sweep_worst_code = worst
wrdata dac_sweep.txt x g
print sweep_dnl_lsb sweep_step_min_lsb sweep_gain_step_db sweep_inl_lsb sweep_worst_code
.endc
.end
