* sat_two_mos: own case for benches/post/sat_margin.py (two kit MOS devices with known VDS)
* M1 (nfet, W/L 4/2) carries 1 uA as a diode: saturated, VDS = VGS.
* M2 (pfet, W/L 4/2) has its drain held $vdp below its source: in triode for a
* small $vdp, saturated for a large one. M3 is a MOS capacitor (exempted).
* The deck writes show_v1300.txt, show_v800.txt and show_v300.txt as supply.sp does.
* exempt: x3 all MOS capacitor of the test case
* report: m2_margin x2 v800
.param vdp=0.05
VDD vdd 0 1.8
I1 0 n1 1u
X1 n1 n1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
VD2 p2 0 {1.8-vdp}
VG2 g2 0 0.6
X2 p2 g2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
X3 0 n1 0 0 sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
.control
set num_threads=1
op
show m : vds vdsat id > $outdir/show_v1300.txt
show m : vds vdsat id > $outdir/show_v800.txt
show m : vds vdsat id > $outdir/show_v300.txt
print v(n1) > $outdir/vn1.txt
.endc
.end
