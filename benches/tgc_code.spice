* tgc_code: the sequencer's outputs as a bench drives them (babyscan_tgc_vga)
* A code sequence c0, c1, ... c15 (c0 from the start, ck from time tk; an unused step keeps
* tk = k seconds) on D11..D0, with END_LO high at code 0 and END_HI at code 4095, both changing
* with D as the sequencer's decode of its registered code does (architecture, "TGC mode:
* the ramp generator"). LE is high from the start (with LE low the DAC's latches are
* bistable, so the operating point, and the ac and dc analyses built on it, are taken
* with LE high; at sf that operating point can land with a fine latch at 1 where c0's
* bit is 0, vga_gaindac's strobe comment) until tle0 (50 ns unless set; a bench that ramps the supply holds it longer), then pulses high from tk + 25 ns to tk + 50 ns, half a clock of the
* 20 MHz sequencer after each D change. Bit k's edges come sk_k late (the glitch bench
* skews them by +-2 ns); every edge takes tr, and every line leaves through the driver
* `drive` (benches/drive.spice) on the logic's own supply VDDD. TGC_EN is high when ena = 1.
.func tgcbit(c, k) {floor(c/pow(2, k)) - 2*floor(c/pow(2, k + 1))}
.func tgclo(c) {c < 0.5 ? 1 : 0}
.func tgchi(c) {c > 4094.5 ? 1 : 0}
.subckt tgc_code VDDD VSSD TGC_EN LE END_LO END_HI D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
+ c0=0 c1=0 c2=0 c3=0 c4=0 c5=0 c6=0 c7=0 c8=0 c9=0 c10=0 c11=0 c12=0 c13=0 c14=0 c15=0 t1=1 t2=2
+ t3=3 t4=4 t5=5 t6=6 t7=7 t8=8 t9=9 t10=10 t11=11 t12=12 t13=13 t14=14 t15=15 sk0=0 sk1=0 sk2=0 sk3=0
+ sk4=0 sk5=0 sk6=0 sk7=0 sk8=0 sk9=0 sk10=0 sk11=0 tr=0.5n ena=1 vl=1.8 tle0=50n
VB11 b11 VSSD pwl(0 {vl*tgcbit(c0,11)} {t1+sk11} {vl*tgcbit(c0,11)} {t1+sk11+tr} {vl*tgcbit(c1,11)}
+ {t2+sk11} {vl*tgcbit(c1,11)} {t2+sk11+tr} {vl*tgcbit(c2,11)} {t3+sk11} {vl*tgcbit(c2,11)}
+ {t3+sk11+tr} {vl*tgcbit(c3,11)} {t4+sk11} {vl*tgcbit(c3,11)} {t4+sk11+tr} {vl*tgcbit(c4,11)}
+ {t5+sk11} {vl*tgcbit(c4,11)} {t5+sk11+tr} {vl*tgcbit(c5,11)} {t6+sk11} {vl*tgcbit(c5,11)}
+ {t6+sk11+tr} {vl*tgcbit(c6,11)} {t7+sk11} {vl*tgcbit(c6,11)} {t7+sk11+tr} {vl*tgcbit(c7,11)}
+ {t8+sk11} {vl*tgcbit(c7,11)} {t8+sk11+tr} {vl*tgcbit(c8,11)} {t9+sk11} {vl*tgcbit(c8,11)}
+ {t9+sk11+tr} {vl*tgcbit(c9,11)} {t10+sk11} {vl*tgcbit(c9,11)} {t10+sk11+tr} {vl*tgcbit(c10,11)}
+ {t11+sk11} {vl*tgcbit(c10,11)} {t11+sk11+tr} {vl*tgcbit(c11,11)} {t12+sk11} {vl*tgcbit(c11,11)}
+ {t12+sk11+tr} {vl*tgcbit(c12,11)} {t13+sk11} {vl*tgcbit(c12,11)} {t13+sk11+tr}
+ {vl*tgcbit(c13,11)} {t14+sk11} {vl*tgcbit(c13,11)} {t14+sk11+tr} {vl*tgcbit(c14,11)} {t15+sk11}
+ {vl*tgcbit(c14,11)} {t15+sk11+tr} {vl*tgcbit(c15,11)})
XB11 VDDD VSSD b11 D11 drive
VB10 b10 VSSD pwl(0 {vl*tgcbit(c0,10)} {t1+sk10} {vl*tgcbit(c0,10)} {t1+sk10+tr} {vl*tgcbit(c1,10)}
+ {t2+sk10} {vl*tgcbit(c1,10)} {t2+sk10+tr} {vl*tgcbit(c2,10)} {t3+sk10} {vl*tgcbit(c2,10)}
+ {t3+sk10+tr} {vl*tgcbit(c3,10)} {t4+sk10} {vl*tgcbit(c3,10)} {t4+sk10+tr} {vl*tgcbit(c4,10)}
+ {t5+sk10} {vl*tgcbit(c4,10)} {t5+sk10+tr} {vl*tgcbit(c5,10)} {t6+sk10} {vl*tgcbit(c5,10)}
+ {t6+sk10+tr} {vl*tgcbit(c6,10)} {t7+sk10} {vl*tgcbit(c6,10)} {t7+sk10+tr} {vl*tgcbit(c7,10)}
+ {t8+sk10} {vl*tgcbit(c7,10)} {t8+sk10+tr} {vl*tgcbit(c8,10)} {t9+sk10} {vl*tgcbit(c8,10)}
+ {t9+sk10+tr} {vl*tgcbit(c9,10)} {t10+sk10} {vl*tgcbit(c9,10)} {t10+sk10+tr} {vl*tgcbit(c10,10)}
+ {t11+sk10} {vl*tgcbit(c10,10)} {t11+sk10+tr} {vl*tgcbit(c11,10)} {t12+sk10} {vl*tgcbit(c11,10)}
+ {t12+sk10+tr} {vl*tgcbit(c12,10)} {t13+sk10} {vl*tgcbit(c12,10)} {t13+sk10+tr}
+ {vl*tgcbit(c13,10)} {t14+sk10} {vl*tgcbit(c13,10)} {t14+sk10+tr} {vl*tgcbit(c14,10)} {t15+sk10}
+ {vl*tgcbit(c14,10)} {t15+sk10+tr} {vl*tgcbit(c15,10)})
XB10 VDDD VSSD b10 D10 drive
VB9 b9 VSSD pwl(0 {vl*tgcbit(c0,9)} {t1+sk9} {vl*tgcbit(c0,9)} {t1+sk9+tr} {vl*tgcbit(c1,9)}
+ {t2+sk9} {vl*tgcbit(c1,9)} {t2+sk9+tr} {vl*tgcbit(c2,9)} {t3+sk9} {vl*tgcbit(c2,9)} {t3+sk9+tr}
+ {vl*tgcbit(c3,9)} {t4+sk9} {vl*tgcbit(c3,9)} {t4+sk9+tr} {vl*tgcbit(c4,9)} {t5+sk9}
+ {vl*tgcbit(c4,9)} {t5+sk9+tr} {vl*tgcbit(c5,9)} {t6+sk9} {vl*tgcbit(c5,9)} {t6+sk9+tr}
+ {vl*tgcbit(c6,9)} {t7+sk9} {vl*tgcbit(c6,9)} {t7+sk9+tr} {vl*tgcbit(c7,9)} {t8+sk9}
+ {vl*tgcbit(c7,9)} {t8+sk9+tr} {vl*tgcbit(c8,9)} {t9+sk9} {vl*tgcbit(c8,9)} {t9+sk9+tr}
+ {vl*tgcbit(c9,9)} {t10+sk9} {vl*tgcbit(c9,9)} {t10+sk9+tr} {vl*tgcbit(c10,9)} {t11+sk9}
+ {vl*tgcbit(c10,9)} {t11+sk9+tr} {vl*tgcbit(c11,9)} {t12+sk9} {vl*tgcbit(c11,9)} {t12+sk9+tr}
+ {vl*tgcbit(c12,9)} {t13+sk9} {vl*tgcbit(c12,9)} {t13+sk9+tr} {vl*tgcbit(c13,9)} {t14+sk9}
+ {vl*tgcbit(c13,9)} {t14+sk9+tr} {vl*tgcbit(c14,9)} {t15+sk9} {vl*tgcbit(c14,9)} {t15+sk9+tr}
+ {vl*tgcbit(c15,9)})
XB9 VDDD VSSD b9 D9 drive
VB8 b8 VSSD pwl(0 {vl*tgcbit(c0,8)} {t1+sk8} {vl*tgcbit(c0,8)} {t1+sk8+tr} {vl*tgcbit(c1,8)}
+ {t2+sk8} {vl*tgcbit(c1,8)} {t2+sk8+tr} {vl*tgcbit(c2,8)} {t3+sk8} {vl*tgcbit(c2,8)} {t3+sk8+tr}
+ {vl*tgcbit(c3,8)} {t4+sk8} {vl*tgcbit(c3,8)} {t4+sk8+tr} {vl*tgcbit(c4,8)} {t5+sk8}
+ {vl*tgcbit(c4,8)} {t5+sk8+tr} {vl*tgcbit(c5,8)} {t6+sk8} {vl*tgcbit(c5,8)} {t6+sk8+tr}
+ {vl*tgcbit(c6,8)} {t7+sk8} {vl*tgcbit(c6,8)} {t7+sk8+tr} {vl*tgcbit(c7,8)} {t8+sk8}
+ {vl*tgcbit(c7,8)} {t8+sk8+tr} {vl*tgcbit(c8,8)} {t9+sk8} {vl*tgcbit(c8,8)} {t9+sk8+tr}
+ {vl*tgcbit(c9,8)} {t10+sk8} {vl*tgcbit(c9,8)} {t10+sk8+tr} {vl*tgcbit(c10,8)} {t11+sk8}
+ {vl*tgcbit(c10,8)} {t11+sk8+tr} {vl*tgcbit(c11,8)} {t12+sk8} {vl*tgcbit(c11,8)} {t12+sk8+tr}
+ {vl*tgcbit(c12,8)} {t13+sk8} {vl*tgcbit(c12,8)} {t13+sk8+tr} {vl*tgcbit(c13,8)} {t14+sk8}
+ {vl*tgcbit(c13,8)} {t14+sk8+tr} {vl*tgcbit(c14,8)} {t15+sk8} {vl*tgcbit(c14,8)} {t15+sk8+tr}
+ {vl*tgcbit(c15,8)})
XB8 VDDD VSSD b8 D8 drive
VB7 b7 VSSD pwl(0 {vl*tgcbit(c0,7)} {t1+sk7} {vl*tgcbit(c0,7)} {t1+sk7+tr} {vl*tgcbit(c1,7)}
+ {t2+sk7} {vl*tgcbit(c1,7)} {t2+sk7+tr} {vl*tgcbit(c2,7)} {t3+sk7} {vl*tgcbit(c2,7)} {t3+sk7+tr}
+ {vl*tgcbit(c3,7)} {t4+sk7} {vl*tgcbit(c3,7)} {t4+sk7+tr} {vl*tgcbit(c4,7)} {t5+sk7}
+ {vl*tgcbit(c4,7)} {t5+sk7+tr} {vl*tgcbit(c5,7)} {t6+sk7} {vl*tgcbit(c5,7)} {t6+sk7+tr}
+ {vl*tgcbit(c6,7)} {t7+sk7} {vl*tgcbit(c6,7)} {t7+sk7+tr} {vl*tgcbit(c7,7)} {t8+sk7}
+ {vl*tgcbit(c7,7)} {t8+sk7+tr} {vl*tgcbit(c8,7)} {t9+sk7} {vl*tgcbit(c8,7)} {t9+sk7+tr}
+ {vl*tgcbit(c9,7)} {t10+sk7} {vl*tgcbit(c9,7)} {t10+sk7+tr} {vl*tgcbit(c10,7)} {t11+sk7}
+ {vl*tgcbit(c10,7)} {t11+sk7+tr} {vl*tgcbit(c11,7)} {t12+sk7} {vl*tgcbit(c11,7)} {t12+sk7+tr}
+ {vl*tgcbit(c12,7)} {t13+sk7} {vl*tgcbit(c12,7)} {t13+sk7+tr} {vl*tgcbit(c13,7)} {t14+sk7}
+ {vl*tgcbit(c13,7)} {t14+sk7+tr} {vl*tgcbit(c14,7)} {t15+sk7} {vl*tgcbit(c14,7)} {t15+sk7+tr}
+ {vl*tgcbit(c15,7)})
XB7 VDDD VSSD b7 D7 drive
VB6 b6 VSSD pwl(0 {vl*tgcbit(c0,6)} {t1+sk6} {vl*tgcbit(c0,6)} {t1+sk6+tr} {vl*tgcbit(c1,6)}
+ {t2+sk6} {vl*tgcbit(c1,6)} {t2+sk6+tr} {vl*tgcbit(c2,6)} {t3+sk6} {vl*tgcbit(c2,6)} {t3+sk6+tr}
+ {vl*tgcbit(c3,6)} {t4+sk6} {vl*tgcbit(c3,6)} {t4+sk6+tr} {vl*tgcbit(c4,6)} {t5+sk6}
+ {vl*tgcbit(c4,6)} {t5+sk6+tr} {vl*tgcbit(c5,6)} {t6+sk6} {vl*tgcbit(c5,6)} {t6+sk6+tr}
+ {vl*tgcbit(c6,6)} {t7+sk6} {vl*tgcbit(c6,6)} {t7+sk6+tr} {vl*tgcbit(c7,6)} {t8+sk6}
+ {vl*tgcbit(c7,6)} {t8+sk6+tr} {vl*tgcbit(c8,6)} {t9+sk6} {vl*tgcbit(c8,6)} {t9+sk6+tr}
+ {vl*tgcbit(c9,6)} {t10+sk6} {vl*tgcbit(c9,6)} {t10+sk6+tr} {vl*tgcbit(c10,6)} {t11+sk6}
+ {vl*tgcbit(c10,6)} {t11+sk6+tr} {vl*tgcbit(c11,6)} {t12+sk6} {vl*tgcbit(c11,6)} {t12+sk6+tr}
+ {vl*tgcbit(c12,6)} {t13+sk6} {vl*tgcbit(c12,6)} {t13+sk6+tr} {vl*tgcbit(c13,6)} {t14+sk6}
+ {vl*tgcbit(c13,6)} {t14+sk6+tr} {vl*tgcbit(c14,6)} {t15+sk6} {vl*tgcbit(c14,6)} {t15+sk6+tr}
+ {vl*tgcbit(c15,6)})
XB6 VDDD VSSD b6 D6 drive
VB5 b5 VSSD pwl(0 {vl*tgcbit(c0,5)} {t1+sk5} {vl*tgcbit(c0,5)} {t1+sk5+tr} {vl*tgcbit(c1,5)}
+ {t2+sk5} {vl*tgcbit(c1,5)} {t2+sk5+tr} {vl*tgcbit(c2,5)} {t3+sk5} {vl*tgcbit(c2,5)} {t3+sk5+tr}
+ {vl*tgcbit(c3,5)} {t4+sk5} {vl*tgcbit(c3,5)} {t4+sk5+tr} {vl*tgcbit(c4,5)} {t5+sk5}
+ {vl*tgcbit(c4,5)} {t5+sk5+tr} {vl*tgcbit(c5,5)} {t6+sk5} {vl*tgcbit(c5,5)} {t6+sk5+tr}
+ {vl*tgcbit(c6,5)} {t7+sk5} {vl*tgcbit(c6,5)} {t7+sk5+tr} {vl*tgcbit(c7,5)} {t8+sk5}
+ {vl*tgcbit(c7,5)} {t8+sk5+tr} {vl*tgcbit(c8,5)} {t9+sk5} {vl*tgcbit(c8,5)} {t9+sk5+tr}
+ {vl*tgcbit(c9,5)} {t10+sk5} {vl*tgcbit(c9,5)} {t10+sk5+tr} {vl*tgcbit(c10,5)} {t11+sk5}
+ {vl*tgcbit(c10,5)} {t11+sk5+tr} {vl*tgcbit(c11,5)} {t12+sk5} {vl*tgcbit(c11,5)} {t12+sk5+tr}
+ {vl*tgcbit(c12,5)} {t13+sk5} {vl*tgcbit(c12,5)} {t13+sk5+tr} {vl*tgcbit(c13,5)} {t14+sk5}
+ {vl*tgcbit(c13,5)} {t14+sk5+tr} {vl*tgcbit(c14,5)} {t15+sk5} {vl*tgcbit(c14,5)} {t15+sk5+tr}
+ {vl*tgcbit(c15,5)})
XB5 VDDD VSSD b5 D5 drive
VB4 b4 VSSD pwl(0 {vl*tgcbit(c0,4)} {t1+sk4} {vl*tgcbit(c0,4)} {t1+sk4+tr} {vl*tgcbit(c1,4)}
+ {t2+sk4} {vl*tgcbit(c1,4)} {t2+sk4+tr} {vl*tgcbit(c2,4)} {t3+sk4} {vl*tgcbit(c2,4)} {t3+sk4+tr}
+ {vl*tgcbit(c3,4)} {t4+sk4} {vl*tgcbit(c3,4)} {t4+sk4+tr} {vl*tgcbit(c4,4)} {t5+sk4}
+ {vl*tgcbit(c4,4)} {t5+sk4+tr} {vl*tgcbit(c5,4)} {t6+sk4} {vl*tgcbit(c5,4)} {t6+sk4+tr}
+ {vl*tgcbit(c6,4)} {t7+sk4} {vl*tgcbit(c6,4)} {t7+sk4+tr} {vl*tgcbit(c7,4)} {t8+sk4}
+ {vl*tgcbit(c7,4)} {t8+sk4+tr} {vl*tgcbit(c8,4)} {t9+sk4} {vl*tgcbit(c8,4)} {t9+sk4+tr}
+ {vl*tgcbit(c9,4)} {t10+sk4} {vl*tgcbit(c9,4)} {t10+sk4+tr} {vl*tgcbit(c10,4)} {t11+sk4}
+ {vl*tgcbit(c10,4)} {t11+sk4+tr} {vl*tgcbit(c11,4)} {t12+sk4} {vl*tgcbit(c11,4)} {t12+sk4+tr}
+ {vl*tgcbit(c12,4)} {t13+sk4} {vl*tgcbit(c12,4)} {t13+sk4+tr} {vl*tgcbit(c13,4)} {t14+sk4}
+ {vl*tgcbit(c13,4)} {t14+sk4+tr} {vl*tgcbit(c14,4)} {t15+sk4} {vl*tgcbit(c14,4)} {t15+sk4+tr}
+ {vl*tgcbit(c15,4)})
XB4 VDDD VSSD b4 D4 drive
VB3 b3 VSSD pwl(0 {vl*tgcbit(c0,3)} {t1+sk3} {vl*tgcbit(c0,3)} {t1+sk3+tr} {vl*tgcbit(c1,3)}
+ {t2+sk3} {vl*tgcbit(c1,3)} {t2+sk3+tr} {vl*tgcbit(c2,3)} {t3+sk3} {vl*tgcbit(c2,3)} {t3+sk3+tr}
+ {vl*tgcbit(c3,3)} {t4+sk3} {vl*tgcbit(c3,3)} {t4+sk3+tr} {vl*tgcbit(c4,3)} {t5+sk3}
+ {vl*tgcbit(c4,3)} {t5+sk3+tr} {vl*tgcbit(c5,3)} {t6+sk3} {vl*tgcbit(c5,3)} {t6+sk3+tr}
+ {vl*tgcbit(c6,3)} {t7+sk3} {vl*tgcbit(c6,3)} {t7+sk3+tr} {vl*tgcbit(c7,3)} {t8+sk3}
+ {vl*tgcbit(c7,3)} {t8+sk3+tr} {vl*tgcbit(c8,3)} {t9+sk3} {vl*tgcbit(c8,3)} {t9+sk3+tr}
+ {vl*tgcbit(c9,3)} {t10+sk3} {vl*tgcbit(c9,3)} {t10+sk3+tr} {vl*tgcbit(c10,3)} {t11+sk3}
+ {vl*tgcbit(c10,3)} {t11+sk3+tr} {vl*tgcbit(c11,3)} {t12+sk3} {vl*tgcbit(c11,3)} {t12+sk3+tr}
+ {vl*tgcbit(c12,3)} {t13+sk3} {vl*tgcbit(c12,3)} {t13+sk3+tr} {vl*tgcbit(c13,3)} {t14+sk3}
+ {vl*tgcbit(c13,3)} {t14+sk3+tr} {vl*tgcbit(c14,3)} {t15+sk3} {vl*tgcbit(c14,3)} {t15+sk3+tr}
+ {vl*tgcbit(c15,3)})
XB3 VDDD VSSD b3 D3 drive
VB2 b2 VSSD pwl(0 {vl*tgcbit(c0,2)} {t1+sk2} {vl*tgcbit(c0,2)} {t1+sk2+tr} {vl*tgcbit(c1,2)}
+ {t2+sk2} {vl*tgcbit(c1,2)} {t2+sk2+tr} {vl*tgcbit(c2,2)} {t3+sk2} {vl*tgcbit(c2,2)} {t3+sk2+tr}
+ {vl*tgcbit(c3,2)} {t4+sk2} {vl*tgcbit(c3,2)} {t4+sk2+tr} {vl*tgcbit(c4,2)} {t5+sk2}
+ {vl*tgcbit(c4,2)} {t5+sk2+tr} {vl*tgcbit(c5,2)} {t6+sk2} {vl*tgcbit(c5,2)} {t6+sk2+tr}
+ {vl*tgcbit(c6,2)} {t7+sk2} {vl*tgcbit(c6,2)} {t7+sk2+tr} {vl*tgcbit(c7,2)} {t8+sk2}
+ {vl*tgcbit(c7,2)} {t8+sk2+tr} {vl*tgcbit(c8,2)} {t9+sk2} {vl*tgcbit(c8,2)} {t9+sk2+tr}
+ {vl*tgcbit(c9,2)} {t10+sk2} {vl*tgcbit(c9,2)} {t10+sk2+tr} {vl*tgcbit(c10,2)} {t11+sk2}
+ {vl*tgcbit(c10,2)} {t11+sk2+tr} {vl*tgcbit(c11,2)} {t12+sk2} {vl*tgcbit(c11,2)} {t12+sk2+tr}
+ {vl*tgcbit(c12,2)} {t13+sk2} {vl*tgcbit(c12,2)} {t13+sk2+tr} {vl*tgcbit(c13,2)} {t14+sk2}
+ {vl*tgcbit(c13,2)} {t14+sk2+tr} {vl*tgcbit(c14,2)} {t15+sk2} {vl*tgcbit(c14,2)} {t15+sk2+tr}
+ {vl*tgcbit(c15,2)})
XB2 VDDD VSSD b2 D2 drive
VB1 b1 VSSD pwl(0 {vl*tgcbit(c0,1)} {t1+sk1} {vl*tgcbit(c0,1)} {t1+sk1+tr} {vl*tgcbit(c1,1)}
+ {t2+sk1} {vl*tgcbit(c1,1)} {t2+sk1+tr} {vl*tgcbit(c2,1)} {t3+sk1} {vl*tgcbit(c2,1)} {t3+sk1+tr}
+ {vl*tgcbit(c3,1)} {t4+sk1} {vl*tgcbit(c3,1)} {t4+sk1+tr} {vl*tgcbit(c4,1)} {t5+sk1}
+ {vl*tgcbit(c4,1)} {t5+sk1+tr} {vl*tgcbit(c5,1)} {t6+sk1} {vl*tgcbit(c5,1)} {t6+sk1+tr}
+ {vl*tgcbit(c6,1)} {t7+sk1} {vl*tgcbit(c6,1)} {t7+sk1+tr} {vl*tgcbit(c7,1)} {t8+sk1}
+ {vl*tgcbit(c7,1)} {t8+sk1+tr} {vl*tgcbit(c8,1)} {t9+sk1} {vl*tgcbit(c8,1)} {t9+sk1+tr}
+ {vl*tgcbit(c9,1)} {t10+sk1} {vl*tgcbit(c9,1)} {t10+sk1+tr} {vl*tgcbit(c10,1)} {t11+sk1}
+ {vl*tgcbit(c10,1)} {t11+sk1+tr} {vl*tgcbit(c11,1)} {t12+sk1} {vl*tgcbit(c11,1)} {t12+sk1+tr}
+ {vl*tgcbit(c12,1)} {t13+sk1} {vl*tgcbit(c12,1)} {t13+sk1+tr} {vl*tgcbit(c13,1)} {t14+sk1}
+ {vl*tgcbit(c13,1)} {t14+sk1+tr} {vl*tgcbit(c14,1)} {t15+sk1} {vl*tgcbit(c14,1)} {t15+sk1+tr}
+ {vl*tgcbit(c15,1)})
XB1 VDDD VSSD b1 D1 drive
VB0 b0 VSSD pwl(0 {vl*tgcbit(c0,0)} {t1+sk0} {vl*tgcbit(c0,0)} {t1+sk0+tr} {vl*tgcbit(c1,0)}
+ {t2+sk0} {vl*tgcbit(c1,0)} {t2+sk0+tr} {vl*tgcbit(c2,0)} {t3+sk0} {vl*tgcbit(c2,0)} {t3+sk0+tr}
+ {vl*tgcbit(c3,0)} {t4+sk0} {vl*tgcbit(c3,0)} {t4+sk0+tr} {vl*tgcbit(c4,0)} {t5+sk0}
+ {vl*tgcbit(c4,0)} {t5+sk0+tr} {vl*tgcbit(c5,0)} {t6+sk0} {vl*tgcbit(c5,0)} {t6+sk0+tr}
+ {vl*tgcbit(c6,0)} {t7+sk0} {vl*tgcbit(c6,0)} {t7+sk0+tr} {vl*tgcbit(c7,0)} {t8+sk0}
+ {vl*tgcbit(c7,0)} {t8+sk0+tr} {vl*tgcbit(c8,0)} {t9+sk0} {vl*tgcbit(c8,0)} {t9+sk0+tr}
+ {vl*tgcbit(c9,0)} {t10+sk0} {vl*tgcbit(c9,0)} {t10+sk0+tr} {vl*tgcbit(c10,0)} {t11+sk0}
+ {vl*tgcbit(c10,0)} {t11+sk0+tr} {vl*tgcbit(c11,0)} {t12+sk0} {vl*tgcbit(c11,0)} {t12+sk0+tr}
+ {vl*tgcbit(c12,0)} {t13+sk0} {vl*tgcbit(c12,0)} {t13+sk0+tr} {vl*tgcbit(c13,0)} {t14+sk0}
+ {vl*tgcbit(c13,0)} {t14+sk0+tr} {vl*tgcbit(c14,0)} {t15+sk0} {vl*tgcbit(c14,0)} {t15+sk0+tr}
+ {vl*tgcbit(c15,0)})
XB0 VDDD VSSD b0 D0 drive
VLO lo VSSD pwl(0 {vl*tgclo(c0)} {t1} {vl*tgclo(c0)} {t1+tr} {vl*tgclo(c1)} {t2} {vl*tgclo(c1)}
+ {t2+tr} {vl*tgclo(c2)} {t3} {vl*tgclo(c2)} {t3+tr} {vl*tgclo(c3)} {t4} {vl*tgclo(c3)} {t4+tr}
+ {vl*tgclo(c4)} {t5} {vl*tgclo(c4)} {t5+tr} {vl*tgclo(c5)} {t6} {vl*tgclo(c5)} {t6+tr}
+ {vl*tgclo(c6)} {t7} {vl*tgclo(c6)} {t7+tr} {vl*tgclo(c7)} {t8} {vl*tgclo(c7)} {t8+tr}
+ {vl*tgclo(c8)} {t9} {vl*tgclo(c8)} {t9+tr} {vl*tgclo(c9)} {t10} {vl*tgclo(c9)} {t10+tr}
+ {vl*tgclo(c10)} {t11} {vl*tgclo(c10)} {t11+tr} {vl*tgclo(c11)} {t12} {vl*tgclo(c11)} {t12+tr}
+ {vl*tgclo(c12)} {t13} {vl*tgclo(c12)} {t13+tr} {vl*tgclo(c13)} {t14} {vl*tgclo(c13)} {t14+tr}
+ {vl*tgclo(c14)} {t15} {vl*tgclo(c14)} {t15+tr} {vl*tgclo(c15)})
XLO VDDD VSSD lo END_LO drive
VHI hi VSSD pwl(0 {vl*tgchi(c0)} {t1} {vl*tgchi(c0)} {t1+tr} {vl*tgchi(c1)} {t2} {vl*tgchi(c1)}
+ {t2+tr} {vl*tgchi(c2)} {t3} {vl*tgchi(c2)} {t3+tr} {vl*tgchi(c3)} {t4} {vl*tgchi(c3)} {t4+tr}
+ {vl*tgchi(c4)} {t5} {vl*tgchi(c4)} {t5+tr} {vl*tgchi(c5)} {t6} {vl*tgchi(c5)} {t6+tr}
+ {vl*tgchi(c6)} {t7} {vl*tgchi(c6)} {t7+tr} {vl*tgchi(c7)} {t8} {vl*tgchi(c7)} {t8+tr}
+ {vl*tgchi(c8)} {t9} {vl*tgchi(c8)} {t9+tr} {vl*tgchi(c9)} {t10} {vl*tgchi(c9)} {t10+tr}
+ {vl*tgchi(c10)} {t11} {vl*tgchi(c10)} {t11+tr} {vl*tgchi(c11)} {t12} {vl*tgchi(c11)} {t12+tr}
+ {vl*tgchi(c12)} {t13} {vl*tgchi(c12)} {t13+tr} {vl*tgchi(c13)} {t14} {vl*tgchi(c13)} {t14+tr}
+ {vl*tgchi(c14)} {t15} {vl*tgchi(c14)} {t15+tr} {vl*tgchi(c15)})
XHI VDDD VSSD hi END_HI drive
VLE le VSSD pwl(0 {vl} {tle0} {vl} {tle0+tr} 0 {t1+25n} 0 {t1+25n+tr} {vl} {t1+50n} {vl} {t1+50n+tr} 0
+ {t2+25n} 0 {t2+25n+tr} {vl} {t2+50n} {vl} {t2+50n+tr} 0 {t3+25n} 0 {t3+25n+tr} {vl} {t3+50n} {vl}
+ {t3+50n+tr} 0 {t4+25n} 0 {t4+25n+tr} {vl} {t4+50n} {vl} {t4+50n+tr} 0 {t5+25n} 0 {t5+25n+tr} {vl}
+ {t5+50n} {vl} {t5+50n+tr} 0 {t6+25n} 0 {t6+25n+tr} {vl} {t6+50n} {vl} {t6+50n+tr} 0 {t7+25n} 0
+ {t7+25n+tr} {vl} {t7+50n} {vl} {t7+50n+tr} 0 {t8+25n} 0 {t8+25n+tr} {vl} {t8+50n} {vl}
+ {t8+50n+tr} 0 {t9+25n} 0 {t9+25n+tr} {vl} {t9+50n} {vl} {t9+50n+tr} 0 {t10+25n} 0 {t10+25n+tr}
+ {vl} {t10+50n} {vl} {t10+50n+tr} 0 {t11+25n} 0 {t11+25n+tr} {vl} {t11+50n} {vl} {t11+50n+tr} 0
+ {t12+25n} 0 {t12+25n+tr} {vl} {t12+50n} {vl} {t12+50n+tr} 0 {t13+25n} 0 {t13+25n+tr} {vl}
+ {t13+50n} {vl} {t13+50n+tr} 0 {t14+25n} 0 {t14+25n+tr} {vl} {t14+50n} {vl} {t14+50n+tr} 0
+ {t15+25n} 0 {t15+25n+tr} {vl} {t15+50n} {vl} {t15+50n+tr} 0)
XLE VDDD VSSD le LE drive
VEN en VSSD {vl*ena}
XEN VDDD VSSD en TGC_EN drive
.ends tgc_code
