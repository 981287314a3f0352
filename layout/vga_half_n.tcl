# vga_half_n.tcl: layout of vga_half_n (babyscan_tgc_vga), the N-side FVF sensor and its output path.
# Run from the tree's root (make layout):
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/vga_half_n.tcl
# Writes build/layout/vga_half_n.mag and the generated device cells beside it.
#
# Floorplan (x right, y up), one p-tap ring on VSS around everything:
#   left:   the sink's resistor bank (RBR1-9 and RSS, res_high_po_1p41, ten bars and two dummies,
#           RSS in the middle so that its ratio to the replica's chain is held across the bank)
#   bottom: NMOS rows: follower MF (own n-well on IN) at the left; right of it, row 1: the
#           sink's replica MBR, the reference pair MN2/MN3 (A B B A of source-drain-source
#           cells, VSS dummies at both ends in the same diffusion, R25), cascodes MK2/MK3;
#           row 2 above it: the sink units MS1-9 (one diffusion, NSS dummies at both ends);
#           the replica's MOS capacitor XCBD at the right end. MF, MS and MN2/MN3 sit
#           side by side: Y (YA, YB) stays a few um long (R20).
#   middle: a channel of metal2 buses (YA IN NB VCN HA HB VBP VCP OUTP VSS), metal3 drops;
#           the N row and the PMOS row reach them by metal3 drops, the array by its own tracks.
#   upper:  PMOS row: gate helper MH (own n-well on NT, at the left end), its bias MHB1-5
#           (gates on VBH, a port labelled on their own gate track),
#           MBP, and the cascodes MKD, MC0, MKQ under the array, each under the array
#           track it connects to (short NT, DPD, NC, NQN); right of them the steering pair
#           MSP/MSM (layout/steer_pair.tcl: six 6.67 um fingers each, one diffusion, dummies
#           at both ends), its sources NS up to the array by one drop from its middle.
#   top:    the PMOS-LVT ratio array (layout/ratio_array.tcl): MPD, MR0, MR1-9, MQN.
#   right:  helper-loop compensation XRZ and XCZ (MIM) above XCBD.

set here [file dirname [file normalize [info script]]]
source [file join $here ratio_array.tcl]
source [file join $here steer_pair.tcl]
set out [file normalize [file join $here .. build layout]]
file mkdir $out
# a stale top cell would be loaded and painted over: start from none (the generated
# device cells are rewritten; the other half's cells in the same folder are left alone)
file delete -force [file join $out vga_half_n.mag]
cd $out

units internal
snap internal
drc style drc(full)
drc off
load vga_half_n
box values 0 0 0 0

# ---- small helpers (um) ----
proc lay::via3 {x y} {
    lay::rect m3 [expr {$x-0.21}] [expr {$y-0.16}] [expr {$x+0.21}] [expr {$y+0.16}]
    lay::rect m4 [expr {$x-0.165}] [expr {$y-0.165}] [expr {$x+0.165}] [expr {$y+0.165}]
    lay::rect via3 [expr {$x-0.16}] [expr {$y-0.16}] [expr {$x+0.16}] [expr {$y+0.16}]
}
# metal3 from (x, y1) to (x, y2), 0.3 um wide, with a via2 onto metal2 at each end
proc lay::drop {x y1 y2} {
    lay::rect m3 [expr {$x-0.15}] [expr {min($y1,$y2)}] [expr {$x+0.15}] [expr {max($y1,$y2)}]
    lay::via2 $x $y1
    lay::via2 $x $y2
}
# horizontal metal2 wire, 0.26 um high, centred on y
proc lay::hm2 {x1 x2 y {h 0.26}} {
    lay::rect m2 [expr {min($x1,$x2)}] [expr {$y-$h/2}] [expr {max($x1,$x2)}] [expr {$y+$h/2}]
}
# tap strip (horizontal): DIFF/CONT 0.41 um high from x1 to x2 at y (lower edge), with metal1
proc lay::tapbar {diff cont x1 x2 y} {
    lay::tap $diff $cont $x1 $y $x2 [expr {$y+0.41}]
}
# tap strip on any 0.41 um wide rectangle (contacts inset 0.12 across, 0.2 along)
proc lay::tap {diff cont x1 y1 x2 y2} {
    set v [expr {($y2-$y1) > ($x2-$x1)}]
    set ax [expr {$v ? 0.12 : 0.2}]; set ay [expr {$v ? 0.2 : 0.12}]
    lay::rect $diff $x1 $y1 $x2 $y2
    lay::rect li [expr {$x1+0.12}] [expr {$y1+0.12}] [expr {$x2-0.12}] [expr {$y2-0.12}]
    lay::rect $cont [expr {$x1+$ax}] [expr {$y1+$ay}] [expr {$x2-$ax}] [expr {$y2-$ay}]
    lay::rect mcon [expr {$x1+$ax}] [expr {$y1+$ay}] [expr {$x2-$ax}] [expr {$y2-$ay}]
    set mx [expr {$v ? 0.06 : 0.14}]; set my [expr {$v ? 0.14 : 0.06}]
    lay::rect m1 [expr {$x1+$mx}] [expr {$y1+$my}] [expr {$x2-$mx}] [expr {$y2-$my}]
}

# A MOS generator cell with its own wiring. DEV e.g. nfet_01v8_lvt; X its centre, DBOT the
# lower edge of its diffusion; STRIPS the nets of its nf+1 source/drain strips, left to right;
# TRK a dict net -> offset above DBOT of that net's metal2 track over the diffusion (via1 on
# each of its strips), or net -> dn: metal1 from its strips down to a bar 0.34-0.64 um under
# the diffusion. The gates get one metal1 bar over their pads and a metal2 track above it.
# Returns a dict: net -> {y x1 x2} (metal2 tracks, gate too), dn -> {y1 y2 x1 x2}, dtop.
# a strip's via1 onto its net's metal2 track at height ty: the track (res: net -> y x1 x2)
# grows to cover it
proc lay::strip_via {res sn sx ty} {
    lay::via1 $sx $ty
    if {[dict exists $res $sn]} {
        lassign [dict get $res $sn] yy a b
        dict set res $sn [list $ty [expr {min($a,$sx-0.16)}] [expr {max($b,$sx+0.16)}]]
    } else {
        dict set res $sn [list $ty [expr {$sx-0.16}] [expr {$sx+0.16}]]
    }
    return $res
}
proc lay::mos {dev name x dbot w l nf strips gate trk} {
    set sh [expr {[string match p* $dev] ? 0.18 : 0.155}]
    set yc [expr {$dbot + $w/2.0 + $sh}]
    set dtop [expr {$dbot + $w}]
    lay::dev $dev $name $x $yc w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
    set p [expr {$l + 0.29}]
    set x0 [expr {$x - $nf*$p/2.0}]
    set res [dict create dtop $dtop]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x0 + $k*$p}] }
    foreach sx $xs sn $strips {
        set t [dict get $trk $sn]
        if {$t eq "dn"} {
            lay::rect m1 [expr {$sx-0.115}] [expr {$dbot-0.64}] [expr {$sx+0.115}] [expr {$dbot+0.1}]
            if {[dict exists $res dn]} {
                lassign [dict get $res dn] a b c d
                dict set res dn [list $a $b [expr {min($c,$sx-0.115)}] [expr {max($d,$sx+0.115)}]]
            } else {
                dict set res dn [list [expr {$dbot-0.64}] [expr {$dbot-0.34}] [expr {$sx-0.115}] [expr {$sx+0.115}]]
            }
        } else {
            set res [lay::strip_via $res $sn $sx [expr {$dbot + $t}]]
        }
    }
    if {[dict exists $res dn]} {
        lassign [dict get $res dn] a b c d
        lay::rect m1 $c $a $d $b
    }
    dict for {nm v} $res {
        if {$nm eq "dn" || $nm eq "dtop"} continue
        lassign $v ty a b
        lay::hm2 $a $b $ty
    }
    # gates: metal1 bar 0.14-0.46 um over the diffusion, via1 at its ends, metal2 track
    set g1 [lindex $xs 0]; set g2 [lindex $xs end]
    set gy [expr {$dtop + 0.30}]
    lay::rect m1 [expr {$g1-0.05}] [expr {$dtop+0.14}] [expr {$g2+0.05}] [expr {$dtop+0.46}]
    set gx1 [expr {($g1+$g2)/2.0 - ($nf > 1 ? ($g2-$g1)/2.0 - 0.3 : 0)}]
    set gx2 [expr {($g1+$g2)/2.0 + ($nf > 1 ? ($g2-$g1)/2.0 - 0.3 : 0)}]
    lay::via1 $gx1 $gy
    lay::via1 $gx2 $gy
    lay::hm2 [expr {$gx1-0.16}] [expr {$gx2+0.16}] $gy
    dict set res $gate [list $gy [expr {$gx1-0.16}] [expr {$gx2+0.16}]]
    dict set res xs $xs
    return $res
}

# A PMOS drawn by lay::mos (returned dict MOS, centre X, diffusion bottom DBOT, width W,
# diffusion half-width HW about X) in its own n-well with an n-tap ring, 0.45 um clear of
# the diffusion at the sides, below the source bar and over the gate, XR um more on the
# right (where the gate track leaves); the source bar (dn) runs to the ring's left side,
# so the ring, the well and the sources are one net. Returns {left bottom right top}.
proc lay::ownwell {mos x hw dbot w xr} {
    set l [expr {$x - $hw - 0.5 - 0.41}]
    set r [expr {$x + $hw + 0.5 + 0.41 + $xr}]
    set b [expr {$dbot - 0.64 - 0.45 - 0.41}]
    set t [expr {$dbot + $w + 0.49 + 0.4 + 0.41}]
    lay::ring nsd nsc $l $b $r $t
    lay::rect nwell [expr {$l-0.2}] [expr {$b-0.2}] [expr {$r+0.2}] [expr {$t+0.2}]
    lassign [dict get $mos dn] a bb c d
    lay::rect m1 [expr {$l+0.06}] $a $d $bb
    return [list $l $b $r $t]
}

# A MOS generator cell drawn as lay::mos (same STRIPS, GATE, TRK and returned dict), whose
# first ND and last ND fingers are dummies in the same continuous diffusion: their gates
# are carried round the cell's outer sides (metal1, 0.27-0.55 um past the end strips) down
# to the bar under the diffusion, so that a dummy's gate and both its strips are on the
# bar's net. The end strips, and every strip between dummies, must be that net with TRK
# "dn" (a dummy beside any other strip would be a real device on it). The real fingers'
# gates get one metal1 bar, clear of the dummies' gate pads, and the metal2 gate track;
# with GX (um) the track is only a 0.8 um stub centred there on the bar (the bar joins the
# gates; a long track would add wiring capacitance along the drain tracks).
proc lay::mosd {dev name x dbot w l strips gate trk nd {gx ""}} {
    set nf [expr {[llength $strips] - 1}]
    set sh [expr {[string match p* $dev] ? 0.18 : 0.155}]
    set yc [expr {$dbot + $w/2.0 + $sh}]
    set dtop [expr {$dbot + $w}]
    lay::dev $dev $name $x $yc w $w l $l nf $nf m 1 guard 0 topc 1 botc 0 \
        full_metal 1 viasrc 100 viadrn 100 viagate 100
    set p [expr {$l + 0.29}]
    set x0 [expr {$x - $nf*$p/2.0}]
    set xs {}
    for {set k 0} {$k <= $nf} {incr k} { lappend xs [expr {$x0 + $k*$p}] }
    set xl [lindex $xs 0]; set xr [lindex $xs end]
    set res [dict create dtop $dtop]
    foreach sx $xs sn $strips {
        set t [dict get $trk $sn]
        if {$t eq "dn"} {
            lay::rect m1 [expr {$sx-0.115}] [expr {$dbot-0.64}] [expr {$sx+0.115}] [expr {$dbot+0.1}]
        } else {
            set res [lay::strip_via $res $sn $sx [expr {$dbot + $t}]]
        }
    }
    # the bar under the diffusion, from one outer gate wire to the other
    dict set res dn [list [expr {$dbot-0.64}] [expr {$dbot-0.34}] [expr {$xl-0.55}] [expr {$xr+0.55}]]
    lay::rect m1 [expr {$xl-0.55}] [expr {$dbot-0.64}] [expr {$xr+0.55}] [expr {$dbot-0.34}]
    dict for {nm v} $res {
        if {$nm eq "dn" || $nm eq "dtop"} continue
        lassign $v ty a b
        lay::hm2 $a $b $ty
    }
    # dummies' gates: a bar over their pads (which end 0.165 um short of the first real
    # strip) and a wire round the outer side down to the bar under the diffusion
    set gl [lindex $xs $nd]; set gr [lindex $xs [expr {$nf - $nd}]]
    lay::rect m1 [expr {$xl-0.55}] [expr {$dbot-0.64}] [expr {$xl-0.27}] [expr {$dtop+0.46}]
    lay::rect m1 [expr {$xl-0.55}] [expr {$dtop+0.14}] [expr {$gl-0.165}] [expr {$dtop+0.46}]
    lay::rect m1 [expr {$xr+0.27}] [expr {$dbot-0.64}] [expr {$xr+0.55}] [expr {$dtop+0.46}]
    lay::rect m1 [expr {$gr+0.165}] [expr {$dtop+0.14}] [expr {$xr+0.55}] [expr {$dtop+0.46}]
    # real gates: metal1 bar 0.28 um clear of the dummies' bars, via1 near its ends, metal2 track
    set gy [expr {$dtop + 0.30}]
    lay::rect m1 [expr {$gl+0.115}] [expr {$dtop+0.14}] [expr {$gr-0.115}] [expr {$dtop+0.46}]
    if {$gx eq ""} {
        set gx1 [expr {$gl + 0.3}]
        set gx2 [expr {$gr - 0.3}]
        lay::via1 $gx1 $gy
        lay::via1 $gx2 $gy
        lay::hm2 [expr {$gx1-0.16}] [expr {$gx2+0.16}] $gy
        dict set res $gate [list $gy [expr {$gx1-0.16}] [expr {$gx2+0.16}]]
    } else {
        lay::via1 $gx $gy
        lay::hm2 [expr {$gx-0.4}] [expr {$gx+0.4}] $gy
        dict set res $gate [list $gy [expr {$gx-0.4}] [expr {$gx+0.4}]]
    }
    dict set res xs $xs
    return $res
}

# ---- frame ----
set H 57.2          ;# ring's outer height
set X0 37.9         ;# left edge of the transistor part (the bank ends at ~36.9)

# ================= resistor bank =================
# Ten res_high_po_1p41 bars of l=49.2 at 3 um pitch: RBR1-5, RSS, RBR6-9 (RSS near the middle:
# the sink's current is set by RSS against the nine replica bars, so it shares their gradient),
# and a dummy bar at each end (both ends on the ring, VSS). The chain's joints alternate top
# and bottom; RSS's top and RBR9's end go to the ring (VSS).
set rx0 2.2
set ryc 28.6
set rpads [expr {25.6}]        ;# terminal centre above/below the bar's centre
set rorder {RDUM1 RBR1 RBR2 RBR3 RBR4 RBR5 RSS RBR6 RBR7 RBR8 RBR9 RDUM2}
set k 0
foreach r $rorder {
    lay::dev res_high_po_1p41 X$r [expr {$rx0 + 3.0*$k}] $ryc l 49.2 guard 0
    incr k
}
proc rpad {k top} {
    global rx0 ryc rpads
    return [list [expr {$rx0 + 3.0*$k}] [expr {$top ? $ryc + $rpads : $ryc - $rpads}]]
}
# joints: (bar, bar, side) - RBR5 top to RBR6 top jumps over RSS on metal2
foreach {a b top} {1 2 1  2 3 0  3 4 1  4 5 0  7 8 0  8 9 1  9 10 0} {
    lassign [rpad $a $top] xa ya
    lassign [rpad $b $top] xb yb
    lay::rect m1 $xa [expr {$ya-0.4}] $xb [expr {$ya+0.4}]
}
lassign [rpad 5 1] xa ya
lassign [rpad 7 1] xb yb
lay::via1 $xa $ya
lay::via1 $xb $yb
lay::hm2 $xa $xb $ya 0.4
# RSS top, RBR9 top and the dummies' upper ends to the ring's top side (VSS)
foreach k {6 10 0 11} {
    lassign [rpad $k 1] xa ya
    lay::rect m1 [expr {$xa-0.4}] $ya [expr {$xa+0.4}] [expr {$H-0.2}]
}
# the dummies' lower ends to the ring's bottom side
foreach k {0 11} {
    lassign [rpad $k 0] xa ya
    lay::rect m1 [expr {$xa-0.4}] 0.2 [expr {$xa+0.4}] $ya
}

# ================= NMOS row =================
set dbn 3.0           ;# diffusion bottom of the NMOS row
# --- follower MF: pfet_01v8_lvt W24 L0.5 as two 12 um fingers (as in the schematic: drain YA
# in the middle, so Y sees one drain strip), in its own n-well with its own n-tap ring, both
# on IN (body on IN, design review R7). 12 um fingers keep the device under the channel.
set xmf [expr {$X0 + 2.6}]
set mf [lay::mos pfet_01v8_lvt XMF $xmf $dbn 12 0.5 2 {IN YA IN} GN {IN dn YA 6.0}]
# own n-well and ring on IN, sources to the ring (the diffusion reaches 0.79 + 0.145 um
# either side of the centre)
lassign [lay::ownwell $mf $xmf 0.935 $dbn 12 1.0] mfl mfb mfr mft
# gate GN: the track runs right over the ring to a port stub
lassign [dict get $mf GN] gy gx1 gx2
lay::hm2 $gx1 [expr {$mfr + 0.8}] $gy
set gn_pin [list [expr {$mfr + 0.6}] $gy]

# Two rows right of MF. Row 1 (diffusion bottom DBN): the replica MBR, the reference pair
# MN2/MN3 and their cascodes; row 2 (DBS) above it: the sink units MS1-9. Every matched
# diffusion ends on its source net, with a dummy finger at each end tied to that net
# (gate and both strips), in the same continuous diffusion (design review R25).
set xs0 44.3          ;# first strip of rows 1 and 2 (0.6 um clear of MF's n-well)
set dbs 8.6           ;# diffusion bottom of row 2 (over the cascodes' 4 um diffusions)

# --- replica MBR, nfet W=2 L=2 as one source-drain-source cell of two 1 um fingers (the
# units' cell), dummies tied to its source NBS; diode-connected: drain track up to gate track
set xmbr [expr {$xs0 + 2*2.29}]
set mbr [lay::mosd nfet_01v8 XMBR $xmbr $dbn 1 2 {NBS NBS NB NBS NBS} NB {NBS dn NB 0.5} 1]
# the gate track runs on 0.6 um to the right for its drop to the channel
lassign [dict get $mbr NB] gy gx1 gx2
lay::rect m2 [expr {$xmbr-0.16}] [expr {$dbn+0.5}] [expr {$xmbr+0.16}] $gy
lay::hm2 $gx1 [expr {$gx2+0.6}] $gy

# --- reference pair MN2/MN3, nfet_01v8_lvt W=4 L=2 each as two source-drain-source cells of
# two 1 um fingers, A B B A in one diffusion with the sources shared and a VSS dummy at each end:
#   VSS | VSS DMN2 VSS DMN3 VSS DMN3 VSS DMN2 VSS | VSS
# Both devices see the same strips: each drain strip lies between two of its own fingers,
# and every finger has a VSS strip on one side; the diffusion's ends are the dummies'.
# Its drain tracks (0.2 and 0.8 um up) line up with the cascodes' (DBN + 0.5, + 1.1).
set xab [expr {$xmbr + 2*2.29 + 1.55 + 5*2.29}]
# YB leaves the gate bar by a stub at the centre (its port), clear of DMN3's track.
set ab [lay::mosd nfet_01v8_lvt XMN $xab [expr {$dbn+0.3}] 1 2 \
            {VSS VSS DMN2 VSS DMN3 VSS DMN3 VSS DMN2 VSS VSS} YB {VSS dn DMN2 0.2 DMN3 0.8} 1 $xab]

# --- cascodes MK2 (IN over DMN2) and MK3 (HA over DMN3), nfet W4 L0.5, gates VCN
set xmk2 [expr {$xab + 5*2.29 + 0.55 + 0.3 + 1.6}]
set xmk3 [expr {$xmk2 + 3.0}]
set mk2 [lay::mos nfet_01v8 XMK2 $xmk2 $dbn 4 0.5 1 {DMN2 IN} VCN {DMN2 0.5 IN 1.7}]
set mk3 [lay::mos nfet_01v8 XMK3 $xmk3 $dbn 4 0.5 1 {DMN3 HA} VCN {DMN3 1.1 HA 2.3}]
# drains of the pair to the cascodes' sources on their own tracks
lay::hm2 [lindex [dict get $ab DMN2] 1] [lindex [dict get $mk2 DMN2] 2] [expr {$dbn+0.5}]
lay::hm2 [lindex [dict get $ab DMN3] 1] [lindex [dict get $mk3 DMN3] 2] [expr {$dbn+1.1}]

# --- sink units MS1-9 (row 2), nfet W=2 L=2 each as a source-drain-source cell of two 1 um
# fingers, the nine cells in one diffusion sharing their sources, a dummy at each end tied
# to NSS (gate and both strips; a dummy on VSS beside NSS would be a device across RSS):
#   NSS | NSS YA NSS YA ... NSS YA NSS | NSS
# sources NSS down to the bar under the row, drains YA on metal2, gates NB
set sstrips {NSS}
for {set k 1} {$k <= 9} {incr k} { lappend sstrips NSS YA }
lappend sstrips NSS NSS
set xms [expr {$xs0 + 10*2.29}]
# NB leaves the gate bar by a stub at the right end (its drop), not alongside YA's track
set ms [lay::mosd nfet_01v8 XMS $xms $dbs 1 2 $sstrips NB {NSS dn YA 0.5} 1 [expr {$xms + 9*2.29 - 0.3}]]

# --- MOS capacitor XCBD (nfet W30 L20, gate NB), at the right end, past the sink row
set xtap 91.0                            ;# p-tap column, right of the sink row's end
set xcb [expr {$xtap - 0.2 + 10.29 + 1.5}]
set cb [lay::mos nfet_01v8 XCBD $xcb $dbn 30 20 1 {VSS VSS} NB {VSS dn}]
set XE [expr {$xcb + 10.29 + 1.2}]     ;# right edge of the transistor part
# a p-tap column (VSS) between the rows and XCBD: XCBD's drain side is 30 um tall (latch-up, LU.2)
lay::tap psd psc $xtap 0.41 [expr {$xtap + 0.41}] [expr {$dbn + 30}]
lay::rect m1 [expr {$xtap + 0.06}] 0.2 [expr {$xtap + 0.35}] 1.0

# VSS bars of the pair (with its dummies) and XCBD down to the ring's bottom side
foreach m [list $ab $cb] {
    lassign [dict get $m dn] a b c d
    lay::rect m1 $c 0.2 [expr {$c+0.3}] $b
    lay::rect m1 [expr {$d-0.3}] 0.2 $d $b
}

# NSS (row 2, left end of its bar) and NBS (MBR's bar, right end) to the resistor bank on
# metal2 under row 1 (1.5 and 0.9 um)
# (each via1 on the outer gate wire, 0.15 um in from the bar's end)
lassign [dict get $ms dn] a b c d
lay::via1 [expr {$c+0.15}] [expr {($a+$b)/2}]
lay::rect m2 [expr {$c+0.15-0.16}] 1.35 [expr {$c+0.15+0.16}] [expr {($a+$b)/2}]
lassign [rpad 6 0] xr yr
lay::via1 $xr $yr
lay::rect m2 [expr {$xr-0.16}] 1.35 [expr {$xr+0.16}] $yr
lay::hm2 [expr {$xr-0.16}] [expr {$c+0.31}] 1.5 0.3
lassign [dict get $mbr dn] a b c d
lay::via1 [expr {$d-0.15}] [expr {($a+$b)/2}]
lay::rect m2 [expr {$d-0.15-0.16}] 0.75 [expr {$d-0.15+0.16}] [expr {($a+$b)/2}]
lassign [rpad 1 0] xr yr
lay::via1 $xr $yr
lay::rect m2 [expr {$xr-0.16}] 0.75 [expr {$xr+0.16}] $yr
lay::hm2 [expr {$xr-0.16}] [expr {$d-0.15+0.16}] 0.9 0.3

# ================= channel =================
# metal2 buses; every device terminal reaches its bus by a metal3 drop
set cb0 17.0
set bus [dict create]
set k 0
foreach nm {YA IN NB VCN HA HB VBP VCP OUTP VSS} {
    dict set bus $nm [expr {$cb0 + 0.8*$k}]
    incr k
}
proc bus {nm} { global bus; return [dict get $bus $nm] }
set busx [dict create]
# drop from (x, y) to net's bus, remembering the bus's extent
proc tobus {nm x y} {
    global busx
    lay::drop $x $y [bus $nm]
    if {[dict exists $busx $nm]} {
        lassign [dict get $busx $nm] a b
        dict set busx $nm [list [expr {min($a,$x)}] [expr {max($b,$x)}]]
    } else {
        dict set busx $nm [list $x $x]
    }
}

# NMOS row to the channel
lassign [dict get $mf YA] y a b;  lay::hm2 $a [expr {$mfr - 0.3}] $y; tobus YA [expr {$mfr - 0.5}] $y

# MF's source is on its ring (metal1): a via1 on the ring's top side carries it up
lay::via1 [expr {$mfl + 0.75}] [expr {$mft - 0.2}]
tobus IN [expr {$mfl + 0.75}] [expr {$mft - 0.2}]
lassign [dict get $ms YA] y a b;  tobus YA [expr {$a + 0.5}] $y
lassign [dict get $ms NB] y a b;  tobus NB [expr {$b - 0.5}] $y
lassign [dict get $mbr NB] y a b; tobus NB [expr {$b + 0.3}] $y
lassign [dict get $mk2 IN] y a b; lay::hm2 $a [expr {$b + 0.9}] $y; tobus IN [expr {$b + 0.7}] $y
lassign [dict get $mk2 VCN] y a b; lay::hm2 [expr {$a - 0.6}] $b $y; tobus VCN [expr {$a - 0.4}] $y
lassign [dict get $mk3 VCN] y a b; lay::hm2 $a $b $y; tobus VCN [expr {$b - 0.16}] $y
lassign [dict get $mk3 HA] y a b; lay::hm2 $a [expr {$b + 0.9}] $y; tobus HA [expr {$b + 0.7}] $y
lassign [dict get $cb NB] y a b;  tobus NB [expr {$a + 0.3}] $y

# ================= PMOS row and array =================
set xmh [expr {$X0 + 2.0}]           ;# MH's centre (own well at the left end)
set ax0 [expr {$X0 + 6.0}]           ;# array's n-well, lower-left corner
set ay0 [expr {$H - 0.41 - 0.5 - 5.625}]
set arr [ratio_array $ax0 $ay0 NT DPD NC NS NQN]
lassign [dict get $arr bbox] AL AB AR AT
proc atrack {nm} { global arr; return [lindex [dict get $arr $nm] 2] }

set dtp [expr {$AB - 0.75}]          ;# diffusion top of the PMOS row (gates face the array)
# --- gate helper MH: pfet_01v8_lvt W16 L0.38, body on its source NT: own n-well and n-tap ring
set mh [lay::mos pfet_01v8_lvt XMH $xmh [expr {$dtp - 16 - 1.3}] 16 0.38 1 {NT VSS} HB {NT dn VSS 3.0}]
set mhb [expr {$dtp - 16 - 1.3}]
lassign [lay::ownwell $mh $xmh 0.48 $mhb 16 0.6] mhl mhbt mhr mhtp
# NT: from the ring's top side up to the array's NT track, extended left over MH
lay::via1 [expr {$mhl + 0.7}] [expr {$mhtp - 0.2}]
lay::hm2 [expr {$mhl + 0.5}] [expr {$AL + 0.5}] [atrack NT]
lay::drop [expr {$mhl + 0.7}] [expr {$mhtp - 0.2}] [atrack NT]
lassign [dict get $mh VSS] y a b; lay::hm2 $a [expr {$mhr - 0.1}] $y; tobus VSS [expr {$mhr - 0.3}] $y
lassign [dict get $mh HB] y a b;  lay::hm2 $a [expr {$xmh + 1.0}] $y; tobus HB [expr {$xmh + 0.8}] $y

# --- the VDD-well row: MHB1-5 (nf=5 of W8 L1), MBP (W4 L2), MKD, MC0, MKQ, MSP, MSM
set px [expr {$AL + 1.6}]
set xmhb [expr {$px + 5*1.29/2.0}]
set mhbd [lay::mos pfet_01v8 XMHB $xmhb [expr {$dtp - 8}] 8 1 5 {VDD NT VDD NT VDD NT} VBH {VDD dn NT 7.0}]
lassign [dict get $mhbd NT] y a b; lay::drop [expr {$b - 0.3}] $y [atrack NT]
# MHB's gates take VBH (vga_bias, design review R23), not VBP: the port's label sits on
# their own gate track
set xmbp [expr {$xmhb + 5*1.29/2.0 + 1.2 + 1.15}]
set mbp [lay::mos pfet_01v8 XMBP $xmbp [expr {$dtp - 4}] 4 2 1 {VDD NB} VBP {VDD dn NB 3.0}]
lassign [dict get $mbp VBP] y a b; lay::hm2 $a [expr {$b + 1.0}] $y; tobus VBP [expr {$b + 0.8}] $y
lassign [dict get $mbp NB] y a b;  lay::hm2 $a [expr {$b + 1.8}] $y; tobus NB [expr {$b + 1.6}] $y

# cascodes: sources up to the array (gate above diffusion, source track highest), drains
# and gates down to the channel; each column 3.2 um wide
set cx [expr {$xmbp + 1.15 + 3.2}]
foreach {nm w s d g} {XMKD 8 DPD HA VCP  XMC0 8 NC OUTP VCP  XMKQ 2 NQN IQN VCP} {
    set m [lay::mos pfet_01v8_lvt $nm $cx [expr {$dtp - $w}] $w 0.5 1 [list $s $d] $g \
               [list $s [expr {$w - 0.55}] $d [expr {$w - 1.15}]]]
    lassign [dict get $m $s] y a b
    lay::drop [expr {$a + 0.16}] $y [atrack $s]
    lassign [dict get $m $d] y a b
    lay::hm2 $a [expr {$b + 1.2}] $y
    if {$d ne "IQN"} { tobus $d [expr {$b + 1.0}] $y } else { set iqn_pin [list [expr {$b + 1.0}] $y] }
    lassign [dict get $m $g] y a b
    lay::hm2 $a [expr {$b + 0.6}] $y
    tobus VCP [expr {$b + 0.4}] $y
    set cx [expr {$cx + 3.2}]
}
# steering pair MSP/MSM (layout/steer_pair.tcl): W/L 40/1 as six 6.67 um fingers each in one
# diffusion, MSP left, MSM right, a dummy at each end, under the array as the cascodes (top
# aligned, the array's n-tap ring 0.95 um over it), its first strip 0.35 um into what was its
# column. The sources NS on the bar under the diffusion, up to the array's NS track by one
# drop at the shared middle strip; the drains OUTP and VSS down to their buses, each from the
# same place on its device's track; the gates VSP and VSM are ports on their stubs.
set nsp 14
set xsp [expr {$cx - 1.25 + $nsp*1.29/2.0}]
set sp [steer_pair pfet_01v8_lvt XMS $xsp [expr {$dtp - 6.67}] 6.67 1 6 NS {OUTP VSP} {VSS VSM}]
lassign [dict get $sp NS] a b c d
lay::via1 [dict get $sp mid] [expr {($a + $b)/2}]
lay::drop [dict get $sp mid] [expr {($a + $b)/2}] [atrack NS]
lassign [dict get $sp OUTP] y a b; tobus OUTP [lindex [dict get $sp xs] 3] $y
lassign [dict get $sp VSS] y a b;  tobus VSS [lindex [dict get $sp xs] 9] $y
set pxe [expr {[lindex [dict get $sp xs] end] + 0.145 + 1.5}]
# n-tap strip (VDD) under the row's tallest devices (MHB, MKD, MC0: 8 um), tied to the
# array's ring by metal1 at the row's left end
set ntb [expr {$dtp - 8 - 1.6}]
lay::tapbar nsd nsc [expr {$AL + 0.4}] $pxe $ntb
lay::rect m1 [expr {$AL + 0.54}] $ntb [expr {$AL + 0.84}] [expr {$AB + 0.6}]
lay::rect nwell $AL [expr {$ntb - 0.2}] [expr {$pxe + 0.2}] [expr {$AB + 0.1}]
# VDD sources (MHB, MBP) down to the strip
foreach m [list $mhbd $mbp] {
    lassign [dict get $m dn] a b c d
    lay::rect m1 $c [expr {$ntb + 0.2}] [expr {$c + 0.3}] $b
}

# ================= compensation XRZ, XCZ (helper loop, on HA) =================
# above XCBD, under the array's right end
set xrz [expr {$xcb - 13.0}]
set yrz 37.0
set lrz 15
lay::dev res_high_po_0p35 XRZ $xrz $yrz l $lrz guard 0
# terminals of the 0.35 x LRZ bar: metal1 pads centred LRZ/2 + 1.0 um from its centre
set rzt [expr {$yrz + $lrz/2.0 + 1.0}]
set rzb [expr {$yrz - $lrz/2.0 - 1.0}]
set xcz $xcb
set ycz 40.0
lay::dev cap_mim_m3_1 XCZ $xcz $ycz w 6.8 l 6.8
# XRZ's lower end is HA: via1, metal2 stub, drop to the HA bus
lay::via1 $xrz $rzb
lay::hm2 $xrz [expr {$xrz + 0.76}] $rzb
tobus HA [expr {$xrz + 0.6}] $rzb
# its upper end NZ to the MIM's top plate (metal4): via1, via2, via3 beside the pad
lay::via1 $xrz $rzt
lay::hm2 $xrz [expr {$xrz + 0.76}] $rzt
lay::via2 [expr {$xrz + 0.6}] $rzt
lay::rect m3 [expr {$xrz + 0.45}] [expr {$rzt - 0.165}] [expr {$xrz + 1.4}] [expr {$rzt + 0.165}]
lay::via3 [expr {$xrz + 1.2}] $rzt
lay::rect m4 [expr {$xrz + 1.0}] [expr {$rzt - 0.2}] [expr {$xcz - 0.6}] [expr {$rzt + 0.2}]
lay::rect m4 [expr {$xcz - 1.4}] [expr {$ycz + 2.0}] [expr {$xcz - 0.6}] [expr {$rzt + 0.2}]
# the MIM's bottom plate (metal3) to the VSS bus, its via2 off the capacitor
lay::rect m3 [expr {$xcz + 3.0}] [expr {$ycz - 5.0}] [expr {$xcz + 3.6}] [expr {$ycz - 3.3}]
tobus VSS [expr {$xcz + 3.3}] [expr {$ycz - 4.6}]

# ================= channel buses, ports =================
dict for {nm xx} $busx {
    lassign $xx a b
    lay::hm2 [expr {$a - 0.3}] [expr {$b + 0.3}] [bus $nm] 0.3
}
# VSS bus to the ring's left side
lay::hm2 0.1 [expr {[lindex [dict get $busx VSS] 0]}] [bus VSS] 0.3
lay::via1 0.205 [bus VSS]

# ---- the p-tap ring on VSS around the whole half ----
set W [expr {max($XE, $AR) + 0.8}]
lay::ring psd psc 0 0 $W $H

# ---- ports (labels on metal in the top cell), in the subcircuit's order ----
# YA on the sink's drain track and YB on the pair's gate track, a few um apart (vga_top
# joins them); HA and HB at the left ends of their neighbouring buses
proc busl {nm {dx 0.05}} {
    global busx
    return [list [expr {[lindex [dict get $busx $nm] 0] - 0.3 + $dx}] [bus $nm]]
}
lay::pin VDD m1 [expr {$AL + 0.69}] [expr {($ntb + $AB)/2}]
lay::pin VSS m2 1.0 [bus VSS]
lay::pin IN m2 {*}[busl IN]
lay::pin GN m2 {*}$gn_pin
lay::pin OUTP m2 {*}[busl OUTP]
lay::pin IQN m2 {*}$iqn_pin
lay::pin NB m2 {*}[busl NB]
lassign [dict get $sp VSP] y a b
lay::pin VSP m2 [expr {($a + $b)/2}] $y
lassign [dict get $sp VSM] y a b
lay::pin VSM m2 [expr {($a + $b)/2}] $y
lassign [dict get $ms YA] y a b
lay::pin YA m2 [expr {$b - 0.3}] $y
lassign [dict get $ab YB] y a b
lay::pin YB m2 [expr {($a + $b)/2}] $y
lay::pin HA m2 {*}[busl HA]
# HB's bus runs on to just short of HA's, so that the pair's labels sit together
set hbe [expr {[lindex [dict get $busx HA] 0] - 1.0}]
lay::hm2 [lindex [dict get $busx HB] 1] $hbe [bus HB] 0.3
lay::pin HB m2 [expr {$hbe - 0.1}] [bus HB]
# VBN: no device in this half; a metal2 stub
lay::rect m2 [expr {$X0 - 0.6}] 25.2 [expr {$X0 + 0.4}] 25.6
lay::pin VBN m2 [expr {$X0 - 0.1}] 25.4
lay::pin VBP m2 {*}[busl VBP]
lay::pin VCN m2 {*}[busl VCN]
lay::pin VCP m2 {*}[busl VCP]
lassign [dict get $mhbd VBH] y a b
lay::pin VBH m2 [expr {($a + $b)/2}] $y
select top cell
drc on
drc check
drc catchup
set nerr [drc list count total]
puts "vga_half_n: DRC errors (Magic, full) = $nerr"
if {$nerr > 0} { puts [drc listall why] }
writeall force
quit -noprompt
