* model block run: the steering device's gm/ID against its current (babyscan_tgc_vga model)
* One device as each half's steering pair has it (pfet_01v8_lvt W=40 L=1 nf=6, body on
* VDD), source at NR = VDD - 0.39 V (where vga_gainctl's replica holds the pair's
* tail, by its header), drain at the load's 0.9 V; the gate is swept from the source
* down by 1.1 V in 2 mV steps. Writes ID and gm/ID (from the numerical derivative) to
* gmid.txt. Run by model/blocks.py in a folder that holds header.spice.
.include header.spice
VDD vdd 0 {vdd}
VS s vdd -0.39
VD d 0 0.9
VG g s 0
XM d g s vdd sky130_fd_pr__pfet_01v8_lvt w=40 l=1 nf=6 ad=5.8 as=7.74 pd=41.76 ps=55.68
.control
dc vg 0 -1.1 -0.002
let id = i(vd)
let gmid = deriv(id)/id
wrdata gmid.txt id gmid
.endc
.end
