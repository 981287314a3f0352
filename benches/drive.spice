* drive: a logic output driver for the benches (babyscan_tgc_vga)
* The sequencer's outputs reach the gain DAC through standard cells; the benches give
* every code bit, LE, END_LO, END_HI and TGC_EN real edges through one of these, with
* the sizes of the kit's sky130_fd_sc_hd__buf_2 (an inverter of 0.42/0.64 um into one
* of 2 x 0.65 / 2 x 1 um), on the logic's own supply VDDD.
.subckt drive VDDD VSSD A Y
XMN1 AB A VSSD VSSD sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMP1 AB A VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=0.64 l=0.15 nf=1 ad=0.186 as=0.186 pd=1.86 ps=1.86
XMN2 Y AB VSSD VSSD sky130_fd_pr__nfet_01v8 w=1.3 l=0.15 nf=2 ad=0.189 as=0.377 pd=1.94 ps=3.88
XMP2 Y AB VDDD VDDD sky130_fd_pr__pfet_01v8_hvt w=2 l=0.15 nf=2 ad=0.29 as=0.58 pd=2.58 ps=5.16
.ends drive
