* tgc_step: settling of the gain after code steps in TGC mode, and the glitch at a carry (babyscan_tgc_vga)
* Two copies of the VGA (XA, XB), inputs at +0.5 uA and -0.5 uA DC, share the code
* lines and every time step: the gain is the difference of their differential output
* currents over 1 uA (the step bench's two-run method). The code sequence comes from
* benches/tgc_code.spice: D and END_LO/END_HI change at each step time, LE rises 25 ns
* later (half a clock of the 20 MHz sequencer), and bit k's edges are skewed by +2 ns
* (k even) or -2 ns (k odd) at every step. Codes from the table (benches/tgc_codes.spice).
* Steps (architecture, decision 10; design review T2, T3):
*   A, within 60 ns (row tgc_settle): 2 dB up and down at 6-8 and 18-20 dB (the range's
*      ends above 6 dB), and
*      the restart from 20 dB to 0 dB (END_LO clamped);
*   B, within 300 ns (row tgc_settle_low): 0 to 2 dB, and the restart from 20 dB to 2 dB,
*      where the VSP replica carries well under 1 uA;
*   C, the glitch (row tgc_glitch): the coarse carry 2047 -> 2048 (every bit changes).
* Unmarked steps only move the gain to the next measured one.
* Settling: from LE's rising edge, the last time the gain (dB) is farther from its final
* value (the mean over 20 ns ending 3 ns before the next step's first bit edge, which
* comes 2 ns early) than 0.05 dB or 10% of the
* step in dB, whichever is larger (0 when it is within at once). Glitch: the largest
* excursion of the gain outside the band between its values before and after the step,
* from 5 ns before the step's first bit edge; its value before: the mean over 20 ns
* ending 3 ns before its first bit edge. Windows end 3 ns before the next step.
* Tolerance: reltol 1e-5, time step at most 1 ns (settling read to ~1 ns against 60 and
* 300 ns). Dwells: 650 ns after every A, B and C step, so each final value is read 602 to
* 622 ns after LE (at ss_cold the gain is still creeping 150 ns after the 18 -> 20 dB
* step's LE: a final read there is not the settled gain, docs/failures.md 67); 100 ns
* after the unmarked moves, whose values only set the next step's start.
.options reltol=1e-5
.include ../ip/vga_top.spice
.include drive.spice
.include tgc_code.spice
.include tgc_codes.spice
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
VCS vctrl 0 dc 0.3
XC vddd 0 tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tgc_code
+ c0={tgc_code_6db} c1={tgc_code_8db} c2={tgc_code_6db} c3={tgc_code_18db} c4={tgc_code_20db}
+ c5={tgc_code_18db} c6={tgc_code_20db} c7={tgc_code_0db} c8={tgc_code_2db} c9={tgc_code_20db}
+ c10={tgc_code_2db} c11=2047 c12=2048 t1=0.20u t2=0.85u t3=1.50u t4=1.60u t5=2.25u t6=2.90u
+ t7=3.00u t8=3.65u t9=4.30u t10=4.40u t11=5.05u t12=5.15u sk0=2n sk1=-2n sk2=2n sk3=-2n sk4=2n
+ sk5=-2n sk6=2n sk7=-2n sk8=2n sk9=-2n sk10=2n sk11=-2n
* copy A: input +0.5 uA
IREFA vdd irefa 10u
RIREFA vdd irefa 100meg
IINA 0 cmuta dc 0.5u
CMUTA cmuta 0 5p
VRINA cmuta ina 0
XA vdd 0 irefa vctrl ina outpa outna tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vga_top
VOPA outpa lpa 0
VOMA outna lma 0
RLPA lpa vcm 1k
CLPA lpa vcm 1p
RLMA lma vcm 1k
CLMA lma vcm 1p
* copy B: input -0.5 uA
IREFB vdd irefb 10u
RIREFB vdd irefb 100meg
IINB 0 cmutb dc -0.5u
CMUTB cmutb 0 5p
VRINB cmutb inb 0
XB vdd 0 irefb vctrl inb outpb outnb tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 vga_top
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
tran 1n 5.8u 0 1n
let g = ((i(vopa) - i(voma)) - (i(vopb) - i(vomb)))/1u
let gdb = db(abs(g))
* step 6-8 dB (code change at 0.20u, LE at +25 ns, next change at 0.85u)
meas tran gf_6_8 avg gdb from=8.27e-07 to=8.47e-07
meas tran gb_6_8 avg gdb from=1.77e-07 to=1.97e-07
let tol = 0.1 * abs(gf_6_8 - gb_6_8)
if tol lt 0.05
  let tol = 0.05
end
let out = (abs(gdb - gf_6_8) gt tol) * (time gt 2e-07) * (time lt 8.47e-07)
let ts_6_8 = (vecmax(out * time) - 2.25e-07) * 1e9
if ts_6_8 lt 0
  let ts_6_8 = 0
end
* step 8-6 dB (code change at 0.85u, LE at +25 ns, next change at 1.50u)
meas tran gf_8_6 avg gdb from=1.477e-06 to=1.497e-06
meas tran gb_8_6 avg gdb from=8.27e-07 to=8.47e-07
let tol = 0.1 * abs(gf_8_6 - gb_8_6)
if tol lt 0.05
  let tol = 0.05
end
let out = (abs(gdb - gf_8_6) gt tol) * (time gt 8.5e-07) * (time lt 1.497e-06)
let ts_8_6 = (vecmax(out * time) - 8.75e-07) * 1e9
if ts_8_6 lt 0
  let ts_8_6 = 0
end
* step 18-20 dB (code change at 1.60u, LE at +25 ns, next change at 2.25u)
meas tran gf_18_20 avg gdb from=2.227e-06 to=2.247e-06
meas tran gb_18_20 avg gdb from=1.577e-06 to=1.597e-06
let tol = 0.1 * abs(gf_18_20 - gb_18_20)
if tol lt 0.05
  let tol = 0.05
end
let out = (abs(gdb - gf_18_20) gt tol) * (time gt 1.6e-06) * (time lt 2.247e-06)
let ts_18_20 = (vecmax(out * time) - 1.625e-06) * 1e9
if ts_18_20 lt 0
  let ts_18_20 = 0
end
* step 20-18 dB (code change at 2.25u, LE at +25 ns, next change at 2.90u)
meas tran gf_20_18 avg gdb from=2.877e-06 to=2.897e-06
meas tran gb_20_18 avg gdb from=2.227e-06 to=2.247e-06
let tol = 0.1 * abs(gf_20_18 - gb_20_18)
if tol lt 0.05
  let tol = 0.05
end
let out = (abs(gdb - gf_20_18) gt tol) * (time gt 2.25e-06) * (time lt 2.897e-06)
let ts_20_18 = (vecmax(out * time) - 2.275e-06) * 1e9
if ts_20_18 lt 0
  let ts_20_18 = 0
end
* step 20-0 dB (code change at 3.00u, LE at +25 ns, next change at 3.65u)
meas tran gf_20_0 avg gdb from=3.627e-06 to=3.647e-06
meas tran gb_20_0 avg gdb from=2.977e-06 to=2.997e-06
let tol = 0.1 * abs(gf_20_0 - gb_20_0)
if tol lt 0.05
  let tol = 0.05
end
let out = (abs(gdb - gf_20_0) gt tol) * (time gt 3e-06) * (time lt 3.647e-06)
let ts_20_0 = (vecmax(out * time) - 3.025e-06) * 1e9
if ts_20_0 lt 0
  let ts_20_0 = 0
end
* step 0-2 dB (code change at 3.65u, LE at +25 ns, next change at 4.30u)
meas tran gf_0_2 avg gdb from=4.277e-06 to=4.297e-06
meas tran gb_0_2 avg gdb from=3.627e-06 to=3.647e-06
let tol = 0.1 * abs(gf_0_2 - gb_0_2)
if tol lt 0.05
  let tol = 0.05
end
let out = (abs(gdb - gf_0_2) gt tol) * (time gt 3.65e-06) * (time lt 4.297e-06)
let ts_0_2 = (vecmax(out * time) - 3.675e-06) * 1e9
if ts_0_2 lt 0
  let ts_0_2 = 0
end
* step 20-2 dB (code change at 4.40u, LE at +25 ns, next change at 5.05u)
meas tran gf_20_2 avg gdb from=5.027e-06 to=5.047e-06
meas tran gb_20_2 avg gdb from=4.377e-06 to=4.397e-06
let tol = 0.1 * abs(gf_20_2 - gb_20_2)
if tol lt 0.05
  let tol = 0.05
end
let out = (abs(gdb - gf_20_2) gt tol) * (time gt 4.4e-06) * (time lt 5.047e-06)
let ts_20_2 = (vecmax(out * time) - 4.425e-06) * 1e9
if ts_20_2 lt 0
  let ts_20_2 = 0
end
* step 2047-2048, codes (code change at 5.15u, LE at +25 ns, next change at 5.80u)
meas tran gf_2047_2048 avg gdb from=5.777e-06 to=5.797e-06
meas tran gb_2047_2048 avg gdb from=5.127e-06 to=5.147e-06
let hi = gf_2047_2048
if gb_2047_2048 gt hi
  let hi = gb_2047_2048
end
let lo = gf_2047_2048
if gb_2047_2048 lt lo
  let lo = gb_2047_2048
end
let win = (time gt 5.145e-06) * (time lt 5.797e-06)
let above = vecmax(win * (gdb - hi))
let below = vecmax(win * (lo - gdb))
let tgc_glitch_db = 0
if above gt tgc_glitch_db
  let tgc_glitch_db = above
end
if below gt tgc_glitch_db
  let tgc_glitch_db = below
end
let tgc_settle_ns = 0
if ts_6_8 gt tgc_settle_ns
  let tgc_settle_ns = ts_6_8
end
if ts_8_6 gt tgc_settle_ns
  let tgc_settle_ns = ts_8_6
end
if ts_18_20 gt tgc_settle_ns
  let tgc_settle_ns = ts_18_20
end
if ts_20_18 gt tgc_settle_ns
  let tgc_settle_ns = ts_20_18
end
if ts_20_0 gt tgc_settle_ns
  let tgc_settle_ns = ts_20_0
end
let tgc_settle_low_ns = 0
if ts_0_2 gt tgc_settle_low_ns
  let tgc_settle_low_ns = ts_0_2
end
if ts_20_2 gt tgc_settle_low_ns
  let tgc_settle_low_ns = ts_20_2
end
print ts_6_8 ts_8_6 ts_18_20 ts_20_18 ts_20_0 ts_0_2 ts_20_2
print tgc_settle_ns tgc_settle_low_ns tgc_glitch_db
.endc
.end
