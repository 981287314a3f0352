* model check run: the whole VGA in TGC mode at the table's eleven codes (babyscan_tgc_vga model)
* As top.sp (the specification's bench), with the gain set by the gain DAC at the
* pre-distortion table's codes for 0, 2, ..., 20 dB (tgc_codes.spice) through the
* sequencer's lines (tgc_code.spice, drive.spice; the operating point takes each code
* with LE high). The gain at 1 MHz, (I(OUTP) - I(OUTN)) / I(IN), and the code, at each.
* Run by model/blocks.py in a folder that holds header.spice, cells.spice, vga_top.spice
* and the three bench includes.
.options reltol=1e-4
.include header.spice
.include cells.spice
.include vga_top.spice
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
foreach s 0 1 2 3 4 5 6 7 8 9 10
  alterparam sel = $s
  reset
  op
  ac lin 1 1meg 1meg
  let tgc_gain_$s = mag(i(vop) - i(vom))
  print tgc_gain_$s
end
.endc
.end
