# ratio_array.tcl: the PMOS-LVT ratio array shared by both halves of babyscan_tgc_vga.
#
# One common-centroid row, in the kit's generator cells (pfet_01v8_lvt, L=1, 3 um fingers):
#   the reference REF (MPD in vga_half_n, MP2 in vga_half_p), fixed unit R0 (W=12), nine
#   steered units R1-9 (W=12 each, drains on one net) and the one-finger IQ sense device Q
#   (W=3), with a dummy pair of fingers at each end, one n-well and one n-tap ring on VDD.
# Every W=12 unit is drawn as two nf=2 cells (two 3 um fingers each) placed mirror-wise
# about the row's centre; netgen merges the two halves (W=6 + W=6 = 12).
# The reference is a 2 x 2 series-parallel composite of four units (design review R26):
# two in parallel from VDD to the inner node DMID, two from DMID to DREF, one gate. Its
# sixteen fingers are four groups of two cells, each group one piece of the continuous
# diffusion with the strips
#   VDD | DMID | DREF | DMID | VDD      (fingers: upper, lower, lower, upper)
# so that every group begins and ends on a VDD strip shared with its neighbour, as the
# units' cells do, and DMID and DREF are each one strip between two of the reference's
# own fingers. K below is one such cell (KL: VDD DMID DREF, KR: DREF DMID VDD). Order of
# the 2-finger cells, left to right (Q sits on the centre line):
#   D S S S S S S S S S R0 KL KR KL KR Q | KL KR KL KR R0 S S S S S S S S S D
# so REF (upper and lower fingers alike), R0, the nine S units and Q share one centroid,
# and every finger of a unit sees the same neighbours (continuous diffusion, sources
# shared with the next cell). DMID runs on its own metal2 track over the reference's
# cells only (across Q, which it does not touch).
#
# Call (after `source layout/ratio_array.tcl`, with the edit cell open, units internal):
#   set pins [ratio_array X0 Y0 GATE DREF DFIX DSTEER DSENSE DMID ?LABEL?]
# X0 Y0 (um) is the lower-left corner of the array's n-well. GATE is the common gate net,
# DREF the reference's drain, DMID its inner node, DFIX R0's drain, DSTEER the steered
# units' drain, DSENSE the sense finger's drain. LABEL 1 also labels the six nets on their
# tracks (for a test cell where they are ports; leave 0 in a half, which labels its own ports).
# Returns a dict:
#   bbox  {x1 y1 x2 y2}  the n-well (um)
#   VDD   {x1 y1 x2 y2}  the ring's metal1, top side (the whole ring is metal1 on VDD)
#   and for each of GATE DREF DFIX DSTEER DSENSE: {xl xr yc} a metal2 track 0.26 um high,
#   centred on yc, running the whole length of the array from xl to xr (both ends open
#   over the ring's left and right sides: connect on metal2, or via2 to metal3, at either end);
#   DMID {xl xr yc}: its track, over the reference's cells only.
# The ring's metal1 is VDD; the sources of all units reach it through the bottom side.
# Size: about 84.6 x 6.4 um.

namespace eval lay {}

# Internal units (5 nm) from um.
proc lay::iu {x} { return [expr {int(round($x * 200.0))}] }

# Paint LAYER on the rectangle x1 y1 x2 y2 (um).
proc lay::rect {layer x1 y1 x2 y2} {
    box values [lay::iu $x1] [lay::iu $y1] [lay::iu $x2] [lay::iu $y2]
    paint $layer
}

# via1 centred at x y: 0.26 um cut area; metal1 0.03 um longer in y, metal2 in x.
proc lay::via1 {x y} {
    lay::rect m1 [expr {$x-0.13}] [expr {$y-0.16}] [expr {$x+0.13}] [expr {$y+0.16}]
    lay::rect m2 [expr {$x-0.16}] [expr {$y-0.13}] [expr {$x+0.16}] [expr {$y+0.13}]
    lay::rect via1 [expr {$x-0.13}] [expr {$y-0.13}] [expr {$x+0.13}] [expr {$y+0.13}]
}

# via2 centred at x y: 0.28 um cut area; metal2 0.05 um longer in y, metal3 0.05 in x.
proc lay::via2 {x y} {
    lay::rect m2 [expr {$x-0.14}] [expr {$y-0.19}] [expr {$x+0.14}] [expr {$y+0.19}]
    lay::rect m3 [expr {$x-0.19}] [expr {$y-0.165}] [expr {$x+0.19}] [expr {$y+0.165}]
    lay::rect via2 [expr {$x-0.14}] [expr {$y-0.14}] [expr {$x+0.14}] [expr {$y+0.14}]
}

# Place a generator cell (DEVICE without the sky130_fd_pr__ prefix) centred at x y (um),
# instance NAME; ARGS are generator parameters. Returns the cell name.
proc lay::dev {device name x y args} {
    set parent [cellname list self]
    set c [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    box values 0 0 0 0
    getcell $c child 0 0 parent [lay::iu $x] [lay::iu $y]
    identify $name
    select clear
    return $c
}

# A tap ring: DIFF/CONT (nsd/nsc or psd/psc) of 0.41 um with a contact strip, local
# interconnect and metal1 on every side; x1 y1 x2 y2 are the ring's outer edges.
proc lay::ring {diff cont x1 y1 x2 y2} {
    set w 0.41
    foreach {a b c d} [list $x1 $y1 $x2 [expr {$y1+$w}] \
                            $x1 [expr {$y2-$w}] $x2 $y2 \
                            $x1 $y1 [expr {$x1+$w}] $y2 \
                            [expr {$x2-$w}] $y1 $x2 $y2] {
        lay::rect $diff $a $b $c $d
        lay::rect li [expr {$a+0.12}] [expr {$b+0.12}] [expr {$c-0.12}] [expr {$d-0.12}]
        lay::rect m1 [expr {$a+0.06}] [expr {$b+0.06}] [expr {$c-0.06}] [expr {$d-0.06}]
    }
    # contacts: strips of 0.17 um, 0.12 um inside the diffusion, stopped 0.55 um short
    # of the corners (mcon.2 and licon.2 between the two strips that meet there)
    set h 0.12
    set e 0.55
    foreach {a b c d} [list [expr {$x1+$e}] [expr {$y1+$h}] [expr {$x2-$e}] [expr {$y1+$h+0.17}] \
                            [expr {$x1+$e}] [expr {$y2-$h-0.17}] [expr {$x2-$e}] [expr {$y2-$h}] \
                            [expr {$x1+$h}] [expr {$y1+$e}] [expr {$x1+$h+0.17}] [expr {$y2-$e}] \
                            [expr {$x2-$h-0.17}] [expr {$y1+$e}] [expr {$x2-$h}] [expr {$y2-$e}]] {
        lay::rect $cont $a $b $c $d
        lay::rect mcon $a $b $c $d
    }
}

# Label a port NAME on LAYER at x y (um).
proc lay::pin {name layer x y} {
    box values [lay::iu $x] [lay::iu $y] [lay::iu $x] [lay::iu $y]
    label $name FreeSans 0.2 0 0 0 c $layer
}

proc ratio_array {x0 y0 gate dref dfix dsteer dsense dmid {labels 0}} {
    # Generator geometry of a W=3 L=1 pfet_01v8_lvt finger (um, about the cell's centre):
    # finger pitch 1.29, diffusion y -1.68..1.32, gate pads (metal1) y 1.525..1.755.
    set p 1.29
    set unit {w 3 l 1 m 1 guard 0 topc 1 botc 0 full_metal 1 viasrc 100 viadrn 100 viagate 100}
    # metal2 tracks (y about the cells' centre): one drain net each, gate above the diffusion
    set ty [dict create $gate 1.64 $dref 0.9 $dfix 0.4 $dsteer -0.1 $dsense -0.6]
    # the reference's inner node: a track below the others, over its cells only
    set ymid -1.1
    # ring (outer edges) 0.52 um outside the diffusion at the sides, 0.52 below and
    # 0.4 above the gate poly; n-well 0.2 um past the ring
    set row {D S S S S S S S S S R0 KL KR KL KR Q KL KR KL KR R0 S S S S S S S S S D}
    # each cell's three strips (left, middle, right); Q has two, drawn apart below
    set net [dict create D {VDD VDD VDD} S [list VDD $dsteer VDD] R0 [list VDD $dfix VDD] \
                 KL [list VDD $dmid $dref] KR [list $dref $dmid VDD]]

    # x of each cell's centre, from the left end (x = 0 at the first dummy's centre)
    set xs {}
    set x 0.0
    set prev ""
    foreach c $row {
        if {$prev eq ""} {
        } elseif {$c eq "Q"} {
            set x [expr {$x + $p + $p/2.0}]
        } elseif {$prev eq "Q"} {
            # break the diffusion after Q's drain: 0.3 um gap
            set x [expr {$x + 0.79 + 0.30 + 1.435}]
        } else {
            set x [expr {$x + 2*$p}]
        }
        lappend xs $x
        set prev $c
    }
    set xlast [lindex $xs end]
    # array frame, about the cells' centre line (y = 0 at the cells' origin)
    set ringl [expr {-1.435 - 0.52 - 0.41}]
    set ringr [expr {$xlast + 1.435 + 0.52 + 0.41}]
    set ringb [expr {-1.68 - 0.52 - 0.41}]
    set ringt [expr {1.805 + 0.40 + 0.41}]
    # shift so that the n-well's lower-left corner lands on x0 y0
    set dx [expr {$x0 - ($ringl - 0.2)}]
    set dy [expr {$y0 - ($ringb - 0.2)}]

    # the cells
    set i 0
    set n 0
    foreach c $row xc $xs {
        set X [expr {$xc + $dx}]
        if {$c eq "Q"} {
            lay::dev pfet_01v8_lvt XQ $X $dy {*}$unit nf 1
        } else {
            incr n
            lay::dev pfet_01v8_lvt X${c}_$n $X $dy {*}$unit nf 2
        }
        incr i
    }

    # source/drain strips: sources (shared between neighbouring cells) go down to the
    # ring's bottom side (VDD); drains get one via1 to their net's metal2 track
    set sy1 [expr {$ringb + 0.06 + $dy}]
    set xmid {}
    set sy2 [expr {-1.60 + $dy}]
    foreach c $row xc $xs {
        set X [expr {$xc + $dx}]
        if {$c eq "Q"} {
            set strips [list [expr {$X - $p/2}] VDD [expr {$X + $p/2}] $dsense]
        } else {
            lassign [dict get $net $c] sl d sr
            set strips [list [expr {$X - $p}] $sl $X $d [expr {$X + $p}] $sr]
        }
        foreach {sx sn} $strips {
            if {$sn eq "VDD"} {
                lay::rect m1 [expr {$sx-0.115}] $sy1 [expr {$sx+0.115}] $sy2
            } elseif {$sn eq $dmid} {
                lay::via1 $sx [expr {$ymid + $dy}]
                lappend xmid $sx
            } else {
                lay::via1 $sx [expr {[dict get $ty $sn] + $dy}]
            }
        }
    }

    # gates: one metal1 bar over the gate pads of every real finger (0.32 um high, so
    # that via1 lands on it); the dummies' gate pads go up to the ring (VDD)
    set g1 [expr {[lindex $xs 1] - 1.125 + $dx}]
    set g2 [expr {[lindex $xs end-1] + 1.125 + $dx}]
    lay::rect m1 $g1 [expr {1.48+$dy}] $g2 [expr {1.80+$dy}]
    foreach xc [list [lindex $xs 0] [lindex $xs end]] {
        foreach off {-0.645 0.645} {
            set X [expr {$xc + $off + $dx}]
            lay::rect m1 [expr {$X-0.48}] [expr {1.525+$dy}] [expr {$X+0.48}] [expr {$ringt - 0.2 + $dy}]
        }
    }
    # gate bar to its metal2 track: a via1 over every second cell boundary
    set gy [expr {[dict get $ty $gate] + $dy}]
    for {set k 2} {$k < [llength $xs] - 1} {incr k 4} {
        set X [expr {[lindex $xs $k] + $dx}]
        if {[lindex $row $k] ne "Q"} { lay::via1 [expr {$X + $p/2}] $gy }
    }

    # ring and well
    set L [expr {$ringl + $dx}]; set R [expr {$ringr + $dx}]
    set B [expr {$ringb + $dy}]; set T [expr {$ringt + $dy}]
    lay::ring nsd nsc $L $B $R $T
    lay::rect nwell [expr {$L-0.2}] [expr {$B-0.2}] [expr {$R+0.2}] [expr {$T+0.2}]

    # metal2 tracks over the whole array, ends over the ring's sides
    set pins [dict create bbox [list [expr {$L-0.2}] [expr {$B-0.2}] [expr {$R+0.2}] [expr {$T+0.2}]] \
                  VDD [list [expr {$L+0.06}] [expr {$T-0.35}] [expr {$R-0.06}] [expr {$T-0.06}]]]
    dict for {nm yc} $ty {
        set Y [expr {$yc + $dy}]
        lay::rect m2 [expr {$L+0.06}] [expr {$Y-0.13}] [expr {$R-0.06}] [expr {$Y+0.13}]
        dict set pins $nm [list [expr {$L+0.06}] [expr {$R-0.06}] $Y]
        if {$labels} { lay::pin $nm m2 [expr {$L+0.3}] $Y }
    }
    # the inner node's track, from the reference's first DMID strip to its last
    set Y [expr {$ymid + $dy}]
    set ml [expr {[tcl::mathfunc::min {*}$xmid] - 0.16}]
    set mr [expr {[tcl::mathfunc::max {*}$xmid] + 0.16}]
    lay::rect m2 $ml [expr {$Y-0.13}] $mr [expr {$Y+0.13}]
    dict set pins $dmid [list $ml $mr $Y]
    if {$labels} { lay::pin $dmid m2 [expr {$ml+0.3}] $Y }
    if {$labels} { lay::pin VDD m1 [expr {($L+$R)/2}] [expr {$T-0.2}] }
    return $pins
}
