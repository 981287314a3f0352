# steer_pair.tcl: the steering pair MSP/MSM of babyscan_tgc_vga, drawn alike in both halves.
#
# The pair (pfet_01v8_lvt W/L 40/1 as six 6.67 um fingers each, sources at both ends) must
# match the replica loads in vga_gainctl (design review T4), so both halves draw it with this
# one procedure: one continuous diffusion of source-drain-source fingers, the two devices side
# by side in the same orientation, a dummy finger at each end and the middle source strip
# shared:
#   S | S DL S DL S DL S DR S DR S DR S | S      (| : the dummies' gates)
# Each device then has a dummy on its outer side and the other device on its inner side, and
# every drain strip lies between two fingers of its own device. The dummies' gates and strips
# are on the source net (netgen drops them), carried round the outer sides down to the
# source bar under the diffusion, as lay::mosd in vga_half_n.tcl draws its dummies.
#
# Call (after `source layout/ratio_array.tcl`, units internal, the edit cell open):
#   set sp [steer_pair DEV NAME X DBOT W L NF SRC {DRAIN_L GATE_L} {DRAIN_R GATE_R}]
# DEV e.g. pfet_01v8_lvt; X the centre of the diffusion; DBOT its lower edge (um); W the
# width per finger (the generator's w); NF the fingers of each device (even: sources at both
# ends). Returns a dict:
#   SRC     {y1 y2 x1 x2}  the source bar (metal1) under the diffusion, the dummies' wires
#                          at its ends
#   DRAIN_L, DRAIN_R  {y x1 x2}  a metal2 track 0.26 um high over each device's drain strips
#                          (1.0 um over the diffusion's lower edge)
#   GATE_L, GATE_R    {y x1 x2}  a 0.8 um metal2 stub over the middle of each device's gate bar
#   xs      the strips' x, left to right (2 NF + 3 of them); mid  the shared source strip's x
#   dtop    the diffusion's upper edge; box {x1 y1 x2 y2} the metal around it (um)
# The body is the n-well the caller paints, with its taps (none inside the block).

namespace eval lay {}

proc steer_pair {dev name x dbot w l nf src left right} {
    lassign $left dl gl
    lassign $right dr gr
    set strips [list $src $src]
    foreach d [list $dl $dr] {
        for {set k 0} {$k < $nf/2} {incr k} { lappend strips $d $src }
    }
    lappend strips $src
    set n [expr {[llength $strips] - 1}]
    # the generator's origin sits above the diffusion's centre (gate contacts on top only)
    set sh [expr {[string match p* $dev] ? 0.18 : 0.155}]
    set dtop [expr {$dbot + $w}]
    lay::dev $dev $name $x [expr {$dbot + $w/2.0 + $sh}] w $w l $l nf $n m 1 guard 0 \
        topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100
    set p [expr {$l + 0.29}]
    set xs {}
    for {set k 0} {$k <= $n} {incr k} { lappend xs [expr {$x + ($k - $n/2.0)*$p}] }
    set xl [lindex $xs 0]
    set xr [lindex $xs end]
    set res [dict create dtop $dtop xs $xs mid [lindex $xs [expr {$nf + 1}]]]
    # sources down to the bar; drains via1 onto their device's track
    set ty [expr {$dbot + 1.0}]
    foreach sx $xs sn $strips {
        if {$sn eq $src} {
            lay::rect m1 [expr {$sx-0.115}] [expr {$dbot-0.64}] [expr {$sx+0.115}] [expr {$dbot+0.1}]
        } else {
            lay::via1 $sx $ty
            if {[dict exists $res $sn]} {
                dict set res $sn [list $ty [lindex [dict get $res $sn] 1] [expr {$sx+0.16}]]
            } else {
                dict set res $sn [list $ty [expr {$sx-0.16}] [expr {$sx+0.16}]]
            }
        }
    }
    foreach d [list $dl $dr] {
        lassign [dict get $res $d] yy a b
        lay::rect m2 $a [expr {$yy-0.13}] $b [expr {$yy+0.13}]
    }
    lay::rect m1 [expr {$xl-0.55}] [expr {$dbot-0.64}] [expr {$xr+0.55}] [expr {$dbot-0.34}]
    dict set res $src [list [expr {$dbot-0.64}] [expr {$dbot-0.34}] [expr {$xl-0.55}] [expr {$xr+0.55}]]
    # dummies' gates: a bar over their pads (0.165 um short of the first real strip) and a
    # wire round the outer side down to the source bar
    set g1 [lindex $xs 1]
    set g2 [lindex $xs end-1]
    lay::rect m1 [expr {$xl-0.55}] [expr {$dbot-0.64}] [expr {$xl-0.27}] [expr {$dtop+0.46}]
    lay::rect m1 [expr {$xl-0.55}] [expr {$dtop+0.14}] [expr {$g1-0.165}] [expr {$dtop+0.46}]
    lay::rect m1 [expr {$xr+0.27}] [expr {$dbot-0.64}] [expr {$xr+0.55}] [expr {$dtop+0.46}]
    lay::rect m1 [expr {$g2+0.165}] [expr {$dtop+0.14}] [expr {$xr+0.55}] [expr {$dtop+0.46}]
    # each device's gates: one metal1 bar over its six pads, 0.14 um past its end strips
    # (0.28 um apart over the shared strip), a via1 and a metal2 stub at its middle
    set gy [expr {$dtop + 0.30}]
    foreach g [list $gl $gr] a [list 1 [expr {$nf + 1}]] {
        set x1 [lindex $xs $a]
        set x2 [lindex $xs [expr {$a + $nf}]]
        lay::rect m1 [expr {$x1+0.14}] [expr {$dtop+0.14}] [expr {$x2-0.14}] [expr {$dtop+0.46}]
        set gx [expr {($x1 + $x2)/2.0}]
        lay::via1 $gx $gy
        lay::rect m2 [expr {$gx-0.4}] [expr {$gy-0.13}] [expr {$gx+0.4}] [expr {$gy+0.13}]
        dict set res $g [list $gy [expr {$gx-0.4}] [expr {$gx+0.4}]]
    }
    dict set res box [list [expr {$xl-0.55}] [expr {$dbot-0.64}] [expr {$xr+0.55}] [expr {$dtop+0.46}]]
    return $res
}
