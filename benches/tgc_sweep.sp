* tgc_sweep: the gain against the DAC code at 1 MHz, for the pre-distortion table (babyscan_tgc_vga)
* TGC mode; the code from benches/tgc_code.spice (its operating point takes c0 = code);
* ac at 1 MHz at 33 codes spaced about evenly in gain, from 0 (END_LO clamped) to 4095
* (END_HI clamped). Writes tgc_sweep.txt (code, gain in dB) for model/tgc_table.py,
* which `make table` runs on this bench's output at tt. Bench as the ac bench's
* (CMUT = current source with 5 pF, each output into 1 kOhm to 0.9 V with 1 pF).
.options reltol=1e-4
.include ../ip/vga_top.spice
.include drive.spice
.include tgc_code.spice
.param code=0
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vctrl 0 dc 0.3
IIN 0 cmut dc 0 ac 1
CMUT cmut 0 5p
VRIN cmut in 0
XC vddd 0 tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tgc_code c0={code}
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
let codes = vector(33)
let gains = vector(33)
let n = 0
echo "code gain_db" > tgc_sweep.txt
foreach c 0 1 2 3 4 6 8 11 16 22 32 45 64 90 128 160 200 256 320 400 512 640 800 1024 1280 1536 1792 2048 2560 3072 3584 3900 4095
  alterparam code = $c
  reset
  op
  ac lin 1 1meg 1meg
  let gdb = db(i(vop) - i(vom))
  let const.codes[n] = $c
  let const.gains[n] = gdb
  echo "$c $&gdb" >> tgc_sweep.txt
  let n = n + 1
end
setplot const
let sweep_points = n
let sweep_gain_top_db = gains[32]
let sweep_gain_bottom_db = gains[0]
print sweep_points sweep_gain_bottom_db sweep_gain_top_db
.endc
.end
