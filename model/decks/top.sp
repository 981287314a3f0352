* model check run: the whole VGA at five control points (babyscan_tgc_vga model)
* The specification's bench (CMUT = current source with 5 pF, VCTRL through 1 kOhm,
* IREF 10 uA, each output into 1 kOhm to 0.9 V with 1 pF). First .noise at the two
* control ends and the middle (0.3, 0.8, 1.3 V), 1 to 10 MHz, each spectrum plot
* written as an ASCII raw file (noise_v300.raw, noise_v800.raw, noise_v1300.raw) for
* the per-block split; then the gain at 1 MHz, (I(OUTP) - I(OUTN)) / I(IN), at VCTRL =
* 0.3, 0.55, 0.8, 1.05 and 1.3 V. Each noise analysis after an op makes two plots
* (spectra, then integrals), numbered on from the first: with the noise runs first the
* spectra are noise1, noise3 and noise5 (model/blocks.py checks each file's plot name).
* No KLU here (it breaks .noise). Run by model/blocks.py in a folder that holds
* header.spice, cells.spice and vga_top.spice. model/blocks.py fills in the supply of
* VDD: the corner's vdd parameter for the fit's run, or a supply in volts for the runs
* at the specification's supply ends (row model_gain_vdd), which skip the .noise runs.
.include header.spice
.include cells.spice
.include vga_top.spice
VDD vdd 0 {supply}
IREF vdd iref 10u
RIREF vdd iref 100meg
VCS vcs 0 dc 0.3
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
set filetype=ascii
* the .noise runs only where the model is fitted (model/blocks.py fills in 1); the
* runs at the supply ends need the gains alone (0)
if {noise}
alter vcs dc=0.3
op
noise v(lp,lm) iin lin 10 1meg 10meg 1
setplot noise1
write noise_v300.raw all
setplot const
alter vcs dc=0.8
op
noise v(lp,lm) iin lin 10 1meg 10meg 1
setplot noise3
write noise_v800.raw all
setplot const
alter vcs dc=1.3
op
noise v(lp,lm) iin lin 10 1meg 10meg 1
setplot noise5
write noise_v1300.raw all
setplot const
end
alter vcs dc=0.3
op
ac lin 1 1meg 1meg
let top_gain_0 = mag(i(vop) - i(vom))
print top_gain_0
alter vcs dc=0.55
op
ac lin 1 1meg 1meg
let top_gain_1 = mag(i(vop) - i(vom))
print top_gain_1
alter vcs dc=0.8
op
ac lin 1 1meg 1meg
let top_gain_2 = mag(i(vop) - i(vom))
print top_gain_2
alter vcs dc=1.05
op
ac lin 1 1meg 1meg
let top_gain_3 = mag(i(vop) - i(vom))
print top_gain_3
alter vcs dc=1.3
op
ac lin 1 1meg 1meg
let top_gain_4 = mag(i(vop) - i(vom))
print top_gain_4
.endc
.end
