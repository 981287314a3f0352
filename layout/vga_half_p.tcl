# vga_half_p.tcl: layout of vga_half_p (P-side FVF current sensor of babyscan_tgc_vga).
# Run from the tree's root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vga_half_p.tcl
# writes build/layout/vga_half_p.mag and its generated device cells.
#
# Floorplan (um, origin lower left, about 70 x 98):
#   top     the shared PMOS-LVT ratio array (MP2, MR0, MR1-9, sense finger MQS), ratio_array.tcl
#   y 80-91 cascodes MKP, MC0, MQC under the array, each with a metal3 drop to its drain's
#           track (DMP2, NC, NQS stay a few um off the array); left of them the steering pair
#           MSM/MSP (layout/steer_pair.tcl, drawn as in the N half: six 6.67 um fingers each,
#           one diffusion, dummies at both ends), NS up to the array from its middle
#   y 57-68 source units MT1-9 with their replica MTR (one row, dummies at both ends);
#           MOS capacitor XCBD at the right; one n-well on VDD over all of it
#   y 0-56  p-substrate: the resistor arrays RTF1-9 and RTR1-9 + RTS, the feed MTF, and the
#           follower MF in its isolated p-well (deep n-well), 4.5 um clear of the n-well above
# Routing: metal1 inside a group, metal2 along rows, metal3 between groups.
# Parasitics (design review R20): Z is the array's gate (ZB, fixed by the shared array, as the
# N half's turnaround gate) plus ZA, kept to MF's drain, the units' drain bus and one metal3
# run to the port pair; IN's metal3 runs apart from ZA's. ZA and ZB are labelled side by side.

set here [file dirname [file normalize [info script]]]
source [file join $here ratio_array.tcl]
source [file join $here steer_pair.tcl]
set out [file normalize [file join $here .. build layout]]
file mkdir $out
cd $out
drc off
units internal
snap internal
cellname rename (UNNAMED) vga_half_p
load vga_half_p
box values 0 0 0 0

# ---- small helpers (um) ----------------------------------------------------------------
# a wire of width W (um) on LAYER from x1 y1 to x2 y2 (horizontal or vertical)
proc wire {layer x1 y1 x2 y2 {w 0.3}} {
    set h [expr {$w / 2.0}]
    lay::rect $layer [expr {min($x1,$x2) - $h}] [expr {min($y1,$y2) - $h}] \
                     [expr {max($x1,$x2) + $h}] [expr {max($y1,$y2) + $h}]
}
# metal1 to metal3 at one point
proc via13 {x y} { lay::via1 $x $y; lay::via2 $x $y }

# Generator MOS, one finger (nf=1, as in the schematic); records the geometry that the
# wiring needs, as the kit's generator draws it (read from its cells on this machine):
# source/drain metal1 strips 0.23 wide at +-(L/2 + 0.145), W - 0.12 long; gate pads 0.23 high
# centred W/2 + 0.32 (pfet) or + 0.275 (nfet) off the centre; ring centre line W/2 + 0.83
# (pfet) or + 0.785 (nfet) off the centre, L/2 + 0.715 at the sides.
proc mos {name type w l x y args} {
    lay::dev $type $name $x $y w $w l $l nf 1 m 1 guard 1 {*}$args
    set sd [expr {$l / 2.0 + 0.145}]
    set gb [expr {[string match p* $type] ? 0.32 : 0.275}]
    set ::G($name,xl) [expr {$x - $sd}]
    set ::G($name,xr) [expr {$x + $sd}]
    set ::G($name,gt) [expr {$y + $w / 2.0 + $gb}]
    set ::G($name,gb) [expr {$y - $w / 2.0 - $gb}]
    set ::G($name,rb) [expr {$y - $w / 2.0 - ([string match p* $type] ? 0.83 : 0.785)}]
    set ::G($name,x) $x
    set ::G($name,y) $y
}
proc g {name key} { return $::G($name,$key) }

# RTR's cell position (below) and its strip x: the VDD drop runs from its first strip
set RRx 38.7; set RRy 23.0
proc rrx {p} { return [expr {$::RRx - 10.395 + 1.89 * $p}] }
set xvdd [rrx 1]

# ---- ratio array (shared with vga_half_n): MP2 reference, R0 fixed, R1-9 steered, MQS ----
# Gate ZB; drains DMP2 (reference), NC (fixed), NS (steered), NQS (sense). Drawn exactly as in
# the N half, so that Z here and the turnaround's gate there carry the same array.
set AY 91.0
set A [ratio_array 0.8 $AY ZB DMP2 NC NS NQS 0]
proc track {net} { return [lindex [dict get $::A $net] 2] }
set aring [expr {$AY + 0.405}]     ;# the array ring's bottom side (metal1, VDD)

# ---- source units MT1-9 and replica MTR: one row of W=8 L=2 cells, rings shared -------------
# The replica sits in the middle of its nine units (the copy ratio 9:1 is set by their
# match); a dummy at each end gives the end units the same neighbours.
set Yr 62.4
set MTP 3.43
set row {XDT1 XMT1 XMT2 XMT3 XMT4 XMTR XMT5 XMT6 XMT7 XMT8 XMT9 XDT2}
set k 0
foreach n $row {
    mos $n pfet_01v8_lvt 8 2 [expr {3.0 + $k * $MTP}] $Yr viagb 80 viagt 80
    incr k
}
set x0 [expr {[g XDT1 x] - 1.365}]
set x1 [expr {[g XDT2 x] + 1.365}]
# VDD rails over the ring's top and bottom sides; the bottom one runs on under XCBD's ring
set vb [expr {$Yr - 4.83}]
set vt [expr {$Yr + 4.83}]
lay::rect m1 $x0 [expr {$vb - 0.115}] 69.2 [expr {$vb + 0.115}]
lay::rect m1 $x0 [expr {$vt - 0.115}] $x1 [expr {$vt + 0.115}]
# PBD: one metal1 bar over the top gate pads of MT1-9 and MTR
set ypbd [expr {$Yr + 4.32}]
lay::rect m1 [expr {[g XMT1 x] - 0.98}] [expr {$ypbd - 0.115}] [expr {[g XMT9 x] + 0.98}] [expr {$ypbd + 0.115}]
# dummies: drains, sources and gate to the VDD rail
foreach n {XDT1 XDT2} {
    lay::rect m1 [expr {[g $n x] - 1.26}] [expr {$Yr + 3.8}] [expr {[g $n x] + 1.26}] [expr {$vt + 0.115}]
}
# units: sources on PSS (metal2 at +2.5), drains on ZA (metal2 at -2.5)
set ypss [expr {$Yr + 2.5}]
set yza  [expr {$Yr - 2.5}]
set ypbs [expr {$Yr + 1.0}]
foreach n {XMT1 XMT2 XMT3 XMT4 XMT5 XMT6 XMT7 XMT8 XMT9} {
    lay::via1 [g $n xl] $ypss
    lay::via1 [g $n xr] $yza
}
wire m2 [g XMT1 xl] $ypss [g XMT9 xl] $ypss
set xza 46.0
wire m2 [g XMT1 xr] $yza $xza $yza
# replica: drain to its gate (diode), source to PBS
lay::rect m1 [expr {[g XMTR xr] - 0.115}] [expr {$Yr + 3.8}] [expr {[g XMTR xr] + 0.115}] [expr {$ypbd + 0.115}]
lay::via1 [g XMTR xl] $ypbs

# ---- MOS capacitor XCBD on PBD (W=30 L=20), right of the row in the same n-well ------------
mos XCBD pfet_01v8_lvt 30 20 58.5 73.4 viagb 80 viagl 80 viagr 80
foreach s {xl xr} sgn {-1 1} {
    set xs [g XCBD $s]
    set xr [expr {[g XCBD x] + $sgn * 10.715}]
    lay::rect m1 [expr {min($xs,$xr) - 0.115}] [expr {[g XCBD y] - 5.0}] [expr {max($xs,$xr) + 0.115}] [expr {[g XCBD y] + 5.0}]
}
# gate (bottom pad) to the PBD bar of the row
set xg1 [expr {[g XMT9 x] + 0.7}]
lay::via1 $xg1 $ypbd
lay::via1 49.5 [g XCBD gb]
wire m2 $xg1 $ypbd 48.0 $ypbd
wire m2 48.0 $ypbd 48.0 [g XCBD gb]
wire m2 48.0 [g XCBD gb] 49.5 [g XCBD gb]

# ---- cascodes and steering pair, under the array ----------------------------------------
# Each drain of the array leaves its metal2 track by a short metal3 drop to its device.
# MKP, MC0, MQC share VCP on one bar over their top gate pads (tops aligned).
set ytop 90.33
mos XMC0 pfet_01v8_lvt 8 0.5  37.46  [expr {$ytop - 4.83}] viagb 80
mos XMQC pfet_01v8_lvt 2 0.5  40.19  [expr {$ytop - 1.83}] viagb 80
mos XMKP pfet_01v8_lvt 8 0.5  42.92  [expr {$ytop - 4.83}] viagb 80
# VCP
set yvcp [g XMC0 gt]
lay::rect m1 [expr {[g XMC0 x] - 0.23}] [expr {$yvcp - 0.115}] [expr {[g XMKP x] + 0.23}] [expr {$yvcp + 0.115}]
# Steering pair MSM/MSP (layout/steer_pair.tcl, drawn as in the N half): W/L 40/1 as six
# 6.67 um fingers each in one diffusion, MSM left, MSP right (MSP next to MC0, which shares
# OUTN), a dummy at each end; top 0.75 um under the array's n-well, as in the N half. Its
# right end 1.2 um clear of MC0's ring; the VDD metal3 (xvdd) passes over MSP.
set nsp 14
set xsp [expr {34.95 - $nsp*1.29/2.0}]
set sp [steer_pair pfet_01v8_lvt XMS $xsp [expr {$AY - 0.75 - 6.67}] 6.67 1 6 NS {VSS VSM} {OUTN VSP}]
# NS: the source bar up to the array's steered track from the shared middle strip
lassign [dict get $sp NS] a b c d
set yns [expr {($a + $b)/2}]
via13 [dict get $sp mid] $yns
wire m3 [dict get $sp mid] $yns [dict get $sp mid] [track NS]
lay::via2 [dict get $sp mid] [track NS]
# OUTN: MSP's drain track on to MC0's drain
lassign [dict get $sp OUTN] yout a b
lay::via1 [g XMC0 xr] $yout
wire m2 $b $yout [g XMC0 xr] $yout 0.26
# NC, NQS, DMP2: sources of the cascodes up to their tracks
foreach n {XMC0 XMQC XMKP} net {NC NQS DMP2} yv {87.0 88.5 87.0} {
    via13 [g $n xl] $yv
    wire m3 [g $n xl] $yv [g $n xl] [track $net]
    lay::via2 [g $n xl] [track $net]
}
# IQS
lay::via1 [g XMQC xr] 88.5
# VDD: the cells' ring bottoms on metal2, to the VDD metal3 (xvdd) that runs from RTR1 through
# the row's rail to the array's ring (drawn with the resistors below)
set yr2 [g XMC0 rb]
foreach n {XMC0 XMKP} { lay::via1 [g $n x] $yr2 }
lay::via2 $xvdd $yr2
wire m2 $xvdd $yr2 [g XMKP x] $yr2
lay::rect m1 [expr {[g XMQC x] - 0.15}] [expr {$yr2 - 0.1}] [expr {[g XMQC x] + 0.15}] [g XMQC rb]
lay::via1 [g XMQC x] $yr2

# ---- resistor arrays (p-substrate, body VSS) --------------------------------------------
# RTR1-9 and RTS: one cell of twelve 1.41 um strips (l=37): a dummy at each end, RTS in the
# middle of the replica's chain, so that the units' degeneration and the replica's nine
# resistors match (the copy ratio rests on it). RTF1-9: eleven strips (l=49.2), dummies at
# the ends. Chains run serpentine, top to bottom, joined head to head on metal1.
proc res {name nx l x y} {
    lay::dev res_high_po_1p41 $name $x $y w 1.41 l $l nx $nx m 1 guard 1 viagb 80 viagt 80
}
# a dummy strip: both heads to the ring (VSS); yh head centre, yg ring centre, d toward the ring's bar
proc tie {x yh yg d} {
    lay::rect m1 [expr {$x - 0.3}] [expr {min($yh,$yg)}] [expr {$x + 0.3}] [expr {max($yh,$yg)}]
    lay::rect m1 [expr {min($x, $x + $d*1.6) - 0.3}] [expr {$yg - 0.115}] [expr {max($x, $x + $d*1.6) + 0.3}] [expr {$yg + 0.115}]
}
res XRTR 12 37 $RRx $RRy
set rrt [expr {$RRy + 19.4975}]
set rrb [expr {$RRy - 19.4975}]
set rgt [expr {$RRy + 21.145}]
set rgb [expr {$RRy - 21.145}]
# strips: 0 dummy, 1-4 RTR1-4, 5 RTS, 6-10 RTR5-9, 11 dummy
foreach {a b} {2 3 7 8 9 10} { lay::rect m1 [rrx $a] [expr {$rrb - 0.4}] [rrx $b] [expr {$rrb + 0.4}] }
foreach {a b} {1 2 3 4 6 7 8 9} { lay::rect m1 [rrx $a] [expr {$rrt - 0.4}] [rrx $b] [expr {$rrt + 0.4}] }
foreach p {0 11} d {1 -1} { tie [rrx $p] $rrt $rgt $d; tie [rrx $p] $rrb $rgb $d }
# over RTS's bottom head on metal2: RTR4 to RTR5 (PBR4), and VDD from RTR1 to RTS
foreach p {4 6} { lay::via1 [rrx $p] [expr {$rrb + 0.5}] }
wire m2 [rrx 4] [expr {$rrb + 0.5}] [rrx 6] [expr {$rrb + 0.5}]
lay::via1 [rrx 5] [expr {$rrb - 0.5}]
wire m2 [rrx 1] [expr {$rrb - 0.5}] [rrx 5] [expr {$rrb - 0.5}]
# VDD: metal3 from RTR1's bottom head up through the row's rail to the array's ring
via13 $xvdd [expr {$rrb - 0.5}]
wire m3 $xvdd [expr {$rrb - 0.5}] $xvdd $aring
via13 $xvdd $vb
# onto a source strap of the array (R0-REF, x = 30.455), which meets its ring there
wire m3 $xvdd $aring 30.455 $aring
via13 30.455 $aring
# PSS (RTS's top) up to the units' source bus
set xpss [rrx 5]
via13 $xpss $rrt
wire m3 $xpss $rrt $xpss $ypss
lay::via2 $xpss $ypss
wire m2 [g XMT9 xl] $ypss $xpss $ypss
# PBS (RTR9's top) up to the replica's source
set xpbs [rrx 10]
via13 $xpbs $rrt
wire m3 $xpbs $rrt $xpbs $ypbs
lay::via2 $xpbs $ypbs
wire m2 [g XMTR xl] $ypbs $xpbs $ypbs

set RFx 11.0; set RFy 28.0
res XRTF 11 49.2 $RFx $RFy
# chain strip k (RTF k+1) sits at j = 9 - k: the chain's top (PFS) is next to MTF
proc rfx {k} { return [expr {$::RFx - 9.45 + 1.89 * (9 - $k)}] }
set rft [expr {$RFy + 25.5975}]
set rfb [expr {$RFy - 25.5975}]
set fgt [expr {$RFy + 27.245}]
set fgb [expr {$RFy - 27.245}]
foreach {a b} {0 1 2 3 4 5 6 7} { lay::rect m1 [rfx $b] [expr {$rfb - 0.4}] [rfx $a] [expr {$rfb + 0.4}] }
foreach {a b} {1 2 3 4 5 6 7 8} { lay::rect m1 [rfx $b] [expr {$rft - 0.4}] [rfx $a] [expr {$rft + 0.4}] }
# chain's end (RTF9 bottom) to the ring (VSS); dummies (k = 9 and -1) to the ring
tie [rfx 8] $rfb $fgb 1
foreach k {9 -1} d {1 -1} { tie [rfx $k] $rft $fgt $d; tie [rfx $k] $rfb $fgb $d }
# the steering pair's MSM: its drain to VSS: metal3 from the place on its track where the N half's MSM leaves its
# own (over the device's second strip) down to RTF's ring (VSS), on the tie of its last dummy
lassign [dict get $sp VSS] y a b
set xvss [lindex [dict get $sp xs] 3]
lay::via2 $xvss $y
wire m3 $xvss $y $xvss $fgt
via13 $xvss $fgt

# ---- feed MTF (nfet W=2 L=2, gate NB) beside RTF's top ----------------------------------
# The same device as the N half's replica MBR, which it copies (design review R13, R25): one
# source-drain-source cell of two 1 um fingers, with a dummy finger at each end tied to its
# source PFS (gate and both strips), in one diffusion inside its guard ring (VSS):
#   PFS | PFS PBD PFS | PFS
# strips (generator, nf=4, W=1): x = MX + 2.29 * (k - 2), metal1 0.23 wide, +-0.44 in y;
# gate pads 0.23 high at MY +- 0.775, from 0.165 past one strip to 0.165 short of the next
set MX 28.0; set MY 50.0
lay::dev nfet_01v8 XMTF $MX $MY w 1 l 2 nf 4 m 1 guard 1 viagb 80
set G(XMTF,x) $MX
set G(XMTF,rb) [expr {$MY - 0.5 - 0.785}]
set mtfs {}
for {set k 0} {$k <= 4} {incr k} { lappend mtfs [expr {$MX + 2.29 * ($k - 2)}] }
set gty [expr {$MY + 0.775}]
# PFS: the four source strips on a metal2 track 0.25 um under the centre
set ypfs [expr {$MY - 0.25}]
foreach k {0 1 3 4} { lay::via1 [lindex $mtfs $k] $ypfs }
wire m2 [lindex $mtfs 0] $ypfs [lindex $mtfs 4] $ypfs 0.26
# dummies' gates: each top pad down to its outer strip on metal1
foreach k {0 4} sg {1 -1} {
    set xo [lindex $mtfs $k]
    lay::rect m1 [expr {min($xo, $xo + $sg*0.4) - 0.115}] [expr {$MY + 0.3}] \
                 [expr {max($xo, $xo + $sg*0.4) + 0.115}] [expr {$gty + 0.115}]
}
# real gates: one metal1 bar over the top pads of fingers 1 and 2 (0.28 um clear of the
# dummies' pads), NB up on metal2 to the port
set gx1 [expr {[lindex $mtfs 1] + 0.115}]
set gx2 [expr {[lindex $mtfs 3] - 0.115}]
lay::rect m1 $gx1 [expr {$gty - 0.115}] $gx2 [expr {$gty + 0.115}]
set xnb [expr {$MX + 1.15}]
lay::via1 $xnb $gty
wire m2 $xnb $gty $xnb 52.2
# PFS: chain top to the source track
lay::via1 [rfx 0] $rft
wire m2 [rfx 0] $rft [lindex $mtfs 0] $rft
wire m2 [lindex $mtfs 0] $rft [lindex $mtfs 0] $ypfs
# PBD: the drain strip up to the row's PBD bar on metal3
set ypbdm [expr {$MY + 0.25}]
via13 $MX $ypbdm
wire m3 $MX $ypbdm $MX $ypbd
via13 $MX $ypbd

# VSS: the rings of RTF, RTR and MTF on metal2
lay::via1 $RFx $fgb
lay::via1 $RRx $rgb
wire m2 $RFx $fgb $RRx $fgb
wire m2 $RRx $fgb $RRx $rgb
lay::via1 [g XMTF x] [g XMTF rb]
lay::via1 31.0 $rgt
wire m2 [g XMTF x] [g XMTF rb] [g XMTF x] 46.0
wire m2 [g XMTF x] 46.0 31.0 46.0
wire m2 31.0 46.0 31.0 $rgt

# ---- follower MF: nfet_01v8_lvt W=36 L=0.5 as two 18 um fingers (sources outside, drain ZA
# in the middle) in an isolated p-well on IN ---------------------------------------------------
# deep n-well 1.03 um past the cell's p-well, n-well ring over its edge tapped to VDD,
# the cell's own ring (p-tap) is the isolated well's tap, on IN with both sources. The
# fingers' top sits where the 24 um single finger's did (FY + 9 = 48), so GP and ZA keep
# their tracks.
set FX 56.0; set FY 39.0
lay::dev nfet_01v8_lvt XMF $FX $FY w 18 l 0.5 nf 2 m 1 guard 1 viagl 80 viagr 80
set ::G(XMF,xl) [expr {$FX - 0.79}]
set ::G(XMF,xr) [expr {$FX + 0.79}]
set ::G(XMF,xd) $FX
set ::G(XMF,gt) [expr {$FY + 9.0 + 0.275}]
set ::G(XMF,gb) [expr {$FY - 9.0 - 0.275}]
set ::G(XMF,x) $FX
set ::G(XMF,y) $FY
set dx 2.66; set dy 11.08
lay::rect dnwell [expr {$FX-$dx}] [expr {$FY-$dy}] [expr {$FX+$dx}] [expr {$FY+$dy}]
set ox [expr {$dx+0.40}]; set oy [expr {$dy+0.40}]
set ix [expr {$dx-1.03}]; set iy [expr {$dy-1.03}]
lay::rect nwell [expr {$FX-$ox}] [expr {$FY-$oy}] [expr {$FX+$ox}] [expr {$FY-$iy}]
lay::rect nwell [expr {$FX-$ox}] [expr {$FY+$iy}] [expr {$FX+$ox}] [expr {$FY+$oy}]
lay::rect nwell [expr {$FX-$ox}] [expr {$FY-$oy}] [expr {$FX-$ix}] [expr {$FY+$oy}]
lay::rect nwell [expr {$FX+$ix}] [expr {$FY-$oy}] [expr {$FX+$ox}] [expr {$FY+$oy}]
set tx [expr {$ox-0.3}]; set ty [expr {$oy-0.3}]
lay::ring nsd nsc [expr {$FX-$tx}] [expr {$FY-$ty}] [expr {$FX+$tx}] [expr {$FY+$ty}]
# the n-well ring's tap to VDD: metal3 up to the row's rail
set xfv 57.0
set yft [expr {$FY+$ty-0.205}]
via13 $xfv $yft
wire m3 $xfv $yft $xfv $vb
via13 $xfv $vb
# IN: source strip and body ring joined, then metal3/metal2 to MKP's drain
lay::rect m1 [expr {$FX-1.48}] [expr {$FY-6.0}] [expr {[g XMF xl]+0.115}] [expr {$FY+6.0}]
lay::rect m1 [expr {[g XMF xr]-0.115}] [expr {$FY-6.0}] [expr {$FX+1.48}] [expr {$FY+6.0}]
# (metal3 straight up over XCBD, clear of ZA's metal3: IN-ZA coupling sits across MF)
set xin 55.3; set yin 84.0
via13 $xin [expr {$FY+4.0}]
wire m3 $xin [expr {$FY+4.0}] $xin $yin
lay::via2 $xin $yin
lay::via1 [g XMKP xr] $yin
wire m2 [g XMKP xr] $yin $xin $yin
# ZA: drain up to the units' drain bus, and on to the port next to ZB
set yzf 46.5
lay::via1 [g XMF xd] $yzf
wire m2 [g XMF xd] $yzf $xza $yzf
lay::via2 $xza $yzf
wire m3 $xza $yzf $xza 90.3
lay::via2 $xza $yza
# GP: a via1 on each finger's gate contact, joined on metal2 over the drain strip
lay::via1 [expr {$FX-0.395}] [g XMF gt]
lay::via1 [expr {$FX+0.395}] [g XMF gt]
wire m2 [expr {$FX-0.395}] [g XMF gt] [expr {$FX+0.395}] [g XMF gt] 0.26

# ZB: the array's gate track down to its port, beside ZA's
set xzb 46.9
lay::via2 $xzb [track ZB]
wire m3 $xzb [track ZB] $xzb 90.3

# ---- one n-well on VDD over the rows, the capacitor, the cascodes and the array -----------
lay::rect nwell 0.8 57.0 70.0 $AY

# ---- ports ----------------------------------------------------------------------------------
lay::pin VDD m1 5.0 $vb
lay::pin VSS m2 20.0 [expr {$RFy - 27.245}]
lay::pin IN m3 $xin 60.0
wire m2 $FX [g XMF gt] [expr {$FX+1.2}] [g XMF gt] 0.26
lay::pin GP m2 [expr {$FX+1.0}] [g XMF gt]
lay::pin OUTN m2 36.5 $yout
wire m2 [g XMQC xr] 88.5 [g XMQC xr] 87.3
lay::pin IQS m2 [g XMQC xr] 87.4
lay::pin NB m2 $xnb 52.2
lassign [dict get $sp VSP] y a b
lay::pin VSP m2 [expr {($a + $b)/2}] $y
lassign [dict get $sp VSM] y a b
lay::pin VSM m2 [expr {($a + $b)/2}] $y
lay::pin ZA m3 $xza 90.2
lay::pin ZB m3 $xzb 90.5
lay::pin VCP m1 [g XMQC x] $yvcp
# ports with no device in this half: short metal2 stubs
foreach p {VBN VBP VCN} yy {3.0 4.0 5.0} {
    wire m2 47.0 $yy 48.0 $yy
    lay::pin $p m2 47.5 $yy
}

# ---- check and save -------------------------------------------------------------------------
select top cell

drc style drc(full)
drc on
drc check
drc catchup
drc count total
writeall force
quit -noprompt
