* dac_unit: the gain DAC (vga_gaindac) alone on its loads, DC at a few codes
* Fixture: vga_bias (IREF 10 uA) for VBN/VBP, the two replica loads from NR through
* ~16 kOhm as in vga_gainctl, the steering gates as 0.45 pF on VSP and VSM. Each code
* is an operating point with the 69 latches set by .ic to the code's levels (the
* DC solution a strobe leads to); x from the DAC's port currents, equal to the
* replica currents at DC. Prints, in LSB of 4096: the fine MSB step (31 -> 32), the
* first coarse carry (63 -> 64), the middle carry (2047 -> 2048); the total current
* (uA), the DAC's own supply current (uA), and with TGC_EN low the current it
* draws from VSP and VSM and from VDD (nA).
.include ../ip/vga_gaindac.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
XBIAS vdd 0 iref vset vbn vbp vcn vcp vbh xx xx vga_bias
* replica loads and NR, as in vga_gainctl (ammeters VIP/VIM at their sources)
XMDP VSP VSP NRP vdd sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=2 ad=1.93 as=3.87 pd=13.9 ps=27.8
XMDM VSM VSM NRM vdd sky130_fd_pr__pfet_01v8_lvt w=13.33 l=1 nf=2 ad=1.93 as=3.87 pd=13.9 ps=27.8
VIP NR NRP 0
VIM NR NRM 0
XRNR vdd NR 0 sky130_fd_pr__res_high_po_0p35 l=16
XMCNR1 0 NR 0 0 sky130_fd_pr__nfet_01v8 w=30 l=15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XMCNR2 0 NR 0 0 sky130_fd_pr__nfet_01v8 w=30 l=15 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
* the steering pairs' gates of both halves (pfet_01v8_lvt W/L 40/1 each): ~0.45 pF a node
CSP VSP vdd 0.45p
CSM VSM vdd 0.45p
* DAC (ammeters VDP/VDM at its outputs, VDDA its supply)
VDP VSP DSP 0
VDM VSM DSM 0
VDDA vdd vdda 0
XD vdda 0 en lestr d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 DSP DSM vbn vbp vga_gaindac
.param code=0 en=1
VEN en 0 {1.8*en}
VLE lestr 0 0
VD0 d0 0 {1.8*(floor(code/1)%2)}
VD1 d1 0 {1.8*(floor(code/2)%2)}
VD2 d2 0 {1.8*(floor(code/4)%2)}
VD3 d3 0 {1.8*(floor(code/8)%2)}
VD4 d4 0 {1.8*(floor(code/16)%2)}
VD5 d5 0 {1.8*(floor(code/32)%2)}
VD6 d6 0 {1.8*(floor(code/64)%2)}
VD7 d7 0 {1.8*(floor(code/128)%2)}
VD8 d8 0 {1.8*(floor(code/256)%2)}
VD9 d9 0 {1.8*(floor(code/512)%2)}
VD10 d10 0 {1.8*(floor(code/1024)%2)}
VD11 d11 0 {1.8*(floor(code/2048)%2)}
.ic v(xd.x0)={vdd*(floor(code/64) > 0)} v(xd.q0)={vdd*(floor(code/64) <= 0)} v(xd.x1)={vdd*(floor(code/64) > 1)} v(xd.q1)={vdd*(floor(code/64) <= 1)} v(xd.x2)={vdd*(floor(code/64) > 2)} v(xd.q2)={vdd*(floor(code/64) <= 2)} v(xd.x3)={vdd*(floor(code/64) > 3)} v(xd.q3)={vdd*(floor(code/64) <= 3)} v(xd.x4)={vdd*(floor(code/64) > 4)} v(xd.q4)={vdd*(floor(code/64) <= 4)} v(xd.x5)={vdd*(floor(code/64) > 5)} v(xd.q5)={vdd*(floor(code/64) <= 5)} v(xd.x6)={vdd*(floor(code/64) > 6)} v(xd.q6)={vdd*(floor(code/64) <= 6)} v(xd.x7)={vdd*(floor(code/64) > 7)} v(xd.q7)={vdd*(floor(code/64) <= 7)} v(xd.x8)={vdd*(floor(code/64) > 8)} v(xd.q8)={vdd*(floor(code/64) <= 8)} v(xd.x9)={vdd*(floor(code/64) > 9)} v(xd.q9)={vdd*(floor(code/64) <= 9)} v(xd.x10)={vdd*(floor(code/64) > 10)} v(xd.q10)={vdd*(floor(code/64) <= 10)} v(xd.x11)={vdd*(floor(code/64) > 11)} v(xd.q11)={vdd*(floor(code/64) <= 11)} v(xd.x12)={vdd*(floor(code/64) > 12)} v(xd.q12)={vdd*(floor(code/64) <= 12)} v(xd.x13)={vdd*(floor(code/64) > 13)} v(xd.q13)={vdd*(floor(code/64) <= 13)} v(xd.x14)={vdd*(floor(code/64) > 14)} v(xd.q14)={vdd*(floor(code/64) <= 14)} v(xd.x15)={vdd*(floor(code/64) > 15)} v(xd.q15)={vdd*(floor(code/64) <= 15)} v(xd.x16)={vdd*(floor(code/64) > 16)} v(xd.q16)={vdd*(floor(code/64) <= 16)} v(xd.x17)={vdd*(floor(code/64) > 17)} v(xd.q17)={vdd*(floor(code/64) <= 17)} v(xd.x18)={vdd*(floor(code/64) > 18)} v(xd.q18)={vdd*(floor(code/64) <= 18)} v(xd.x19)={vdd*(floor(code/64) > 19)} v(xd.q19)={vdd*(floor(code/64) <= 19)} v(xd.x20)={vdd*(floor(code/64) > 20)} v(xd.q20)={vdd*(floor(code/64) <= 20)} v(xd.x21)={vdd*(floor(code/64) > 21)} v(xd.q21)={vdd*(floor(code/64) <= 21)} v(xd.x22)={vdd*(floor(code/64) > 22)} v(xd.q22)={vdd*(floor(code/64) <= 22)} v(xd.x23)={vdd*(floor(code/64) > 23)} v(xd.q23)={vdd*(floor(code/64) <= 23)} v(xd.x24)={vdd*(floor(code/64) > 24)} v(xd.q24)={vdd*(floor(code/64) <= 24)} v(xd.x25)={vdd*(floor(code/64) > 25)} v(xd.q25)={vdd*(floor(code/64) <= 25)} v(xd.x26)={vdd*(floor(code/64) > 26)} v(xd.q26)={vdd*(floor(code/64) <= 26)} v(xd.x27)={vdd*(floor(code/64) > 27)} v(xd.q27)={vdd*(floor(code/64) <= 27)} v(xd.x28)={vdd*(floor(code/64) > 28)} v(xd.q28)={vdd*(floor(code/64) <= 28)} v(xd.x29)={vdd*(floor(code/64) > 29)} v(xd.q29)={vdd*(floor(code/64) <= 29)} v(xd.x30)={vdd*(floor(code/64) > 30)} v(xd.q30)={vdd*(floor(code/64) <= 30)} v(xd.x31)={vdd*(floor(code/64) > 31)} v(xd.q31)={vdd*(floor(code/64) <= 31)} v(xd.x32)={vdd*(floor(code/64) > 32)} v(xd.q32)={vdd*(floor(code/64) <= 32)} v(xd.x33)={vdd*(floor(code/64) > 33)} v(xd.q33)={vdd*(floor(code/64) <= 33)} v(xd.x34)={vdd*(floor(code/64) > 34)} v(xd.q34)={vdd*(floor(code/64) <= 34)} v(xd.x35)={vdd*(floor(code/64) > 35)} v(xd.q35)={vdd*(floor(code/64) <= 35)} v(xd.x36)={vdd*(floor(code/64) > 36)} v(xd.q36)={vdd*(floor(code/64) <= 36)} v(xd.x37)={vdd*(floor(code/64) > 37)} v(xd.q37)={vdd*(floor(code/64) <= 37)} v(xd.x38)={vdd*(floor(code/64) > 38)} v(xd.q38)={vdd*(floor(code/64) <= 38)} v(xd.x39)={vdd*(floor(code/64) > 39)} v(xd.q39)={vdd*(floor(code/64) <= 39)} v(xd.x40)={vdd*(floor(code/64) > 40)} v(xd.q40)={vdd*(floor(code/64) <= 40)} v(xd.x41)={vdd*(floor(code/64) > 41)} v(xd.q41)={vdd*(floor(code/64) <= 41)} v(xd.x42)={vdd*(floor(code/64) > 42)} v(xd.q42)={vdd*(floor(code/64) <= 42)} v(xd.x43)={vdd*(floor(code/64) > 43)} v(xd.q43)={vdd*(floor(code/64) <= 43)} v(xd.x44)={vdd*(floor(code/64) > 44)} v(xd.q44)={vdd*(floor(code/64) <= 44)} v(xd.x45)={vdd*(floor(code/64) > 45)} v(xd.q45)={vdd*(floor(code/64) <= 45)} v(xd.x46)={vdd*(floor(code/64) > 46)} v(xd.q46)={vdd*(floor(code/64) <= 46)} v(xd.x47)={vdd*(floor(code/64) > 47)} v(xd.q47)={vdd*(floor(code/64) <= 47)} v(xd.x48)={vdd*(floor(code/64) > 48)} v(xd.q48)={vdd*(floor(code/64) <= 48)} v(xd.x49)={vdd*(floor(code/64) > 49)} v(xd.q49)={vdd*(floor(code/64) <= 49)} v(xd.x50)={vdd*(floor(code/64) > 50)} v(xd.q50)={vdd*(floor(code/64) <= 50)} v(xd.x51)={vdd*(floor(code/64) > 51)} v(xd.q51)={vdd*(floor(code/64) <= 51)} v(xd.x52)={vdd*(floor(code/64) > 52)} v(xd.q52)={vdd*(floor(code/64) <= 52)} v(xd.x53)={vdd*(floor(code/64) > 53)} v(xd.q53)={vdd*(floor(code/64) <= 53)} v(xd.x54)={vdd*(floor(code/64) > 54)} v(xd.q54)={vdd*(floor(code/64) <= 54)} v(xd.x55)={vdd*(floor(code/64) > 55)} v(xd.q55)={vdd*(floor(code/64) <= 55)} v(xd.x56)={vdd*(floor(code/64) > 56)} v(xd.q56)={vdd*(floor(code/64) <= 56)} v(xd.x57)={vdd*(floor(code/64) > 57)} v(xd.q57)={vdd*(floor(code/64) <= 57)} v(xd.x58)={vdd*(floor(code/64) > 58)} v(xd.q58)={vdd*(floor(code/64) <= 58)} v(xd.x59)={vdd*(floor(code/64) > 59)} v(xd.q59)={vdd*(floor(code/64) <= 59)} v(xd.x60)={vdd*(floor(code/64) > 60)} v(xd.q60)={vdd*(floor(code/64) <= 60)} v(xd.x61)={vdd*(floor(code/64) > 61)} v(xd.q61)={vdd*(floor(code/64) <= 61)} v(xd.x62)={vdd*(floor(code/64) > 62)} v(xd.q62)={vdd*(floor(code/64) <= 62)} v(xd.xf0)={vdd*(floor(code/1)%2)} v(xd.qf0)={vdd*(1-floor(code/1)%2)} v(xd.xf1)={vdd*(floor(code/2)%2)} v(xd.qf1)={vdd*(1-floor(code/2)%2)} v(xd.xf2)={vdd*(floor(code/4)%2)} v(xd.qf2)={vdd*(1-floor(code/4)%2)} v(xd.xf3)={vdd*(floor(code/8)%2)} v(xd.qf3)={vdd*(1-floor(code/8)%2)} v(xd.xf4)={vdd*(floor(code/16)%2)} v(xd.qf4)={vdd*(1-floor(code/16)%2)} v(xd.xf5)={vdd*(floor(code/32)%2)} v(xd.qf5)={vdd*(1-floor(code/32)%2)}
.nodeset v(vsp)=0.68 v(vsm)=0.68 v(nr)=1.39 v(xd.a)=0.643 v(xd.vc)=0.79 v(xd.s)=0.23
.control
set num_threads=1
let y = vector(7)
let it = vector(7)
alterparam code=31
reset
tran 10p 10p
let y[0] = i(vdp)[0]/(i(vdp)[0] + i(vdm)[0])*4096
let it[0] = i(vdp)[0] + i(vdm)[0]
alterparam code=32
reset
tran 10p 10p
let y[1] = i(vdp)[0]/(i(vdp)[0] + i(vdm)[0])*4096
let it[1] = i(vdp)[0] + i(vdm)[0]
alterparam code=63
reset
tran 10p 10p
let y[2] = i(vdp)[0]/(i(vdp)[0] + i(vdm)[0])*4096
let it[2] = i(vdp)[0] + i(vdm)[0]
alterparam code=64
reset
tran 10p 10p
let y[3] = i(vdp)[0]/(i(vdp)[0] + i(vdm)[0])*4096
let it[3] = i(vdp)[0] + i(vdm)[0]
alterparam code=2047
reset
tran 10p 10p
let y[4] = i(vdp)[0]/(i(vdp)[0] + i(vdm)[0])*4096
let it[4] = i(vdp)[0] + i(vdm)[0]
alterparam code=2048
reset
tran 10p 10p
let y[5] = i(vdp)[0]/(i(vdp)[0] + i(vdm)[0])*4096
let it[5] = i(vdp)[0] + i(vdm)[0]
alterparam code=4095
reset
tran 10p 10p
let y[6] = i(vdp)[0]/(i(vdp)[0] + i(vdm)[0])*4096
let it[6] = i(vdp)[0] + i(vdm)[0]
let dac_idd_ua = i(vdda)[0]*1e6
let dac_step_fine_msb_lsb = y[1] - y[0]
let dac_step_carry64_lsb = y[3] - y[2]
let dac_step_carry2048_lsb = y[5] - y[4]
let dac_x4095_lsb = y[6]
let dac_itot_ua = mean(it)*1e6
print dac_step_fine_msb_lsb dac_step_carry64_lsb dac_step_carry2048_lsb dac_x4095_lsb
print dac_itot_ua dac_idd_ua
alterparam en=0
alterparam code=2048
reset
tran 10p 10p
let dac_off_na = (i(vdp)[0] + i(vdm)[0])*1e9
let dac_off_idd_na = i(vdda)[0]*1e9
print dac_off_na dac_off_idd_na
.endc
.end
