* noise: input-referred noise current at 5 MHz and 20 dB gain, from .noise (babyscan_tgc_vga)
* Output: the differential load voltage V(LP) - V(LM) = 1 kOhm x (I(OUTP) - I(OUTN));
* input: the CMUT current source, so inoise_spectrum is in A/rtHz at IN.
* Points at 4, 5 and 6 MHz. No KLU here (it breaks .noise). The spectra are written for
* post/noise_top.py, which prints the largest contributors and each block's part.
.include ../ip/vga_top.spice
VDD vdd 0 {vdd}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 1.3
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
op
noise v(lp,lm) iin lin 3 4meg 6meg 1
setplot noise1
let in_5m_pa = 1e12*inoise_spectrum[1]
print in_5m_pa
set filetype=ascii
write noise_spectra.raw all
.endc
.end
