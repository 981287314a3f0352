* tgc_law: the TGC law through the gain DAC at the table's eleven codes (babyscan_tgc_vga)
* TGC mode; ac at 1 MHz at the pre-distortion table's codes for 0, 2, ..., 20 dB
* (benches/tgc_codes.spice, generated with the table at tt). Each code comes from the
* sequencer's lines as benches/tgc_code.spice drives them (through the logic driver; the
* operating point takes the code with LE high, as the DAC's latches do while LE is high).
* Prints:
*   tgc_law_err_db   the largest deviation of the eleven gains from their best straight
*                    line (least squares against the nominal 0, 2, ..., 20 dB)
*   tgc_range_db     G(20 dB code) - G(0 dB code)
*   tgc_g8_db        the gain at the 8 dB code (the mismatch row's figure)
*   tgc_slope        the best line's slope (dB per nominal dB)
* Bench as the ac bench's (CMUT = current source with 5 pF, VCTRL at 0.3 V and unused in
* TGC mode, each output into 1 kOhm to 0.9 V with 1 pF).
.options reltol=1e-4
.include ../ip/vga_top.spice
.include drive.spice
.include tgc_code.spice
.include tgc_codes.spice
.param sel=0
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vctrl 0 dc 0.3
IIN 0 cmut dc 0 ac 1
CMUT cmut 0 5p
VRIN cmut in 0
XC vddd 0 tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tgc_code c0={tgclawcode(sel)}
X1 vdd 0 iref vctrl in outp outn tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vga_top
VOP outp lp 0
VOM outn lm 0
RLP lp vcm 1k
CLP lp vcm 1p
RLM lm vcm 1k
CLM lm vcm 1p
VCM vcm 0 0.9
.control
set num_threads=1
let gains = vector(11)
let nominal = 2 * vector(11)
foreach s 0 1 2 3 4 5 6 7 8 9 10
  alterparam sel = $s
  reset
  op
  ac lin 1 1meg 1meg
  let gdb = db(i(vop) - i(vom))
  let const.gains[$s] = gdb
end
setplot const
* least-squares line through (nominal, gain)
let mx = mean(nominal)
let my = mean(gains)
let tgc_slope = mean((nominal - mx) * (gains - my)) / mean((nominal - mx) * (nominal - mx))
let resid = gains - (my + tgc_slope * (nominal - mx))
let tgc_law_err_db = vecmax(abs(resid))
let tgc_range_db = gains[10] - gains[0]
let tgc_g8_db = gains[4]
print gains
print tgc_law_err_db tgc_range_db tgc_g8_db tgc_slope
.endc
.end
