* vga_top: babyscan_tgc_vga, wiring only
* IN takes the CMUT element's current (entering IN); OUTP and OUTN source
* current into the ADC driver's virtual grounds; gain = (I(OUTP) - I(OUTN)) / I(IN),
* 0 dB at VCTRL = 0.3 V to 20 dB at VCTRL = 1.3 V. IREF: 10 uA into the pin.
* TGC mode (TGC_EN high): the gain follows the code D11..D0 (x = D/4096) taken by the
* gain DAC on LE's rising edge; END_LO and END_HI clamp the ends (the sequencer decodes
* them from the code: the 0 dB code and the top code). In VCTRL mode tie TGC_EN, LE,
* END_LO, END_HI and D11..D0 low. Logic levels come from the logic's own supply.
* Y and Z join each half's FVF break pair (YA-YB, ZA-ZB), X the bias buffer's (XA-XB),
* H the N half's gate-helper loop (HA-HB).
* IQN and IQP carry each half's IQ sense to the current balance, and Q joins its
* break pair QA-QB (the clipped sum against the integrator); NB
* carries the N follower sink's bias to the P half, whose follower source copies it.
.subckt vga_top VDD VSS IREF VCTRL IN OUTP OUTN TGC_EN LE END_LO END_HI D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0
XBIAS VDD VSS IREF VSET VBN VBP VCN VCP VBH X X vga_bias
XSRV VDD VSS IN VSET GN VBN VBP VCN VCP vga_biasamp_n
XTRM VDD VSS GN GP IQN IQP Q Q VBN VBP VCN VCP vga_biasamp_p
XHN VDD VSS IN GN OUTP IQN NB VSP VSM Y Y H H VBN VBP VCN VCP VBH vga_half_n
XHP VDD VSS IN GP OUTN IQP NB VSP VSM Z Z VBN VBP VCN VCP vga_half_p
XGC VDD VSS VCTRL VSP VSM VBN VBP TGC_EN END_LO END_HI vga_gainctl
XDAC VDD VSS TGC_EN LE D11 D10 D9 D8 D7 D6 D5 D4 D3 D2 D1 D0 VSP VSM VBN VBP vga_gaindac
.ends vga_top
