* noise_tgc: input-referred noise current at 5 MHz in TGC mode at the 10 dB code (babyscan_tgc_vga)
* As the noise bench (output V(LP) - V(LM) = 1 kOhm x (I(OUTP) - I(OUTN)), input the
* CMUT current source, so inoise_spectrum is in A/rtHz at IN; points at 4, 5 and 6 MHz;
* no KLU), with the gain set by the gain DAC at the table's 10 dB code
* (benches/tgc_codes.spice) through the sequencer's lines (benches/tgc_code.spice; the
* operating point takes the code with LE high). The DAC's and the replica loads' noise
* on VSP and VSM is common to both outputs and cancels in the differential output to
* the halves' mismatch (architecture, decision 11); this bench reads what is left.
.options reltol=1e-4
.include ../ip/vga_top.spice
.include drive.spice
.include tgc_code.spice
.include tgc_codes.spice
VDD vdd 0 {vdd}
VDDD vddd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vctrl 0 dc 0.3
IIN 0 cmut dc 0 ac 1
CMUT cmut 0 5p
VRIN cmut in 0
XC vddd 0 tgc_en le end_lo end_hi d11 d10 d9 d8 d7 d6 d5 d4 d3 d2 d1 d0 tgc_code c0={tgc_code_10db}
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
op
noise v(lp,lm) iin lin 3 4meg 6meg 1
setplot noise1
let tgc_in_5m_pa = 1e12*inoise_spectrum[1]
print tgc_in_5m_pa
.endc
.end
