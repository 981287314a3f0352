* sat_composite: own case for benches/post/sat_margin.py (series composites, design review R26)
* X1-X4: a PMOS 2 x 2 series-parallel composite (pfet_01v8_lvt W/L 3/1, gate PG, bodies on
* VDD): X1, X2 from VDD to the inner node PM (X2 written source first, as an extraction
* may), X3, X4 from PM to PD, held 0.6 V below VDD. X1 and X2 run in triode by design.
* X5: the same device on the same gate beside it, its drain held 50 mV below VDD: in triode,
* and not part of any composite, so it must be judged (and be the worst).
* X6, X7: an NMOS series pair (nfet_01v8 W/L 2/1, gate NG): X6 from 0 to NM (written
* source first), X7 from NM to ND, held at 1.0 V. X6 runs in triode by design.
* X8: a diode-connected nfet, saturated. Markers (* case: ...) let the tests change one line.
* The deck writes show_v1300.txt, show_v800.txt and show_v300.txt as supply.sp does.
VDD vdd 0 1.8
VPG pg 0 0.9
VPD pd 0 1.2
X1 pm pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
X2 vdd pg pm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
X3 pd pg pm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
X4 pd pg pm vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* case: extra
VP5 p5 0 1.75
X5 p5 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
VNG ng 0 0.9
VND nd 0 1.0
X6 0 ng nm 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
X7 nd ng nm 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
CPM pm 0 10f
I8 vdd n8 2u
X8 n8 n8 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
.control
set num_threads=1
op
show m : vds vdsat id > $outdir/show_v1300.txt
show m : vds vdsat id > $outdir/show_v800.txt
show m : vds vdsat id > $outdir/show_v300.txt
.endc
.end
