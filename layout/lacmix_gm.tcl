# ----------------------------------------------------------------------------
# lacmix_gm.tcl   transconductor layout
# ----------------------------------------------------------------------------
# floorplan, x = 0 on the mirror axis, P half left (um)
#   y 40..45   RGP | RGN, straight rsil bars between substrate taps
#   y 10..38   CXP | CXN over the row, IGM (metal3) and PDX (metal2) up the gap
#   y -9..29   CBP | CBN in the lower corners, GP and GN on their bottom plates
#   y -9..9    transistor row in a VSS substrate ring
#              Dum | A B B A A B B A | R | A1 B1 | R | B A A B B A A B | Dum
#   A      two M1 fingers sharing a drain (S G D G S), B the same for M2
#   A1 B1  the 17th finger of M1 and M2
#   R      two MR fingers, Dum two fingers on VSS
# Every island has the same 0.6 um gap, so each finger sees the same STI. The
# right half is the left one mirrored with P and N swapped, wiring included,
# so the rail pairs twist at the axis. With 17 fingers no exact common
# centroid exists in one row, and the single fingers leave M1 and M2 0.04 um
# either side of the axis.
# Sources and drains drop to four metal2 rails under the row, gates rise to
# the G1P, G1N and IGM rails. G1P and G1N climb to TopMetal1, which joins the
# top plates of CB and CX and the end of RG.

# CHILD with its own origin at (x, y) um
proc gm_put {parent child x y {orient 0}} {
    load $parent -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child 0 0 $orient
}

# substrate tap strip in a box
proc gm_tap {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    sg13g2::subconn_draw
}

proc draw_lacmix_gm {} {
    set w 3.2 ;# the schematic's unit finger, L 0.13 um
    mkdev sg13_lv_nmos gm_pair   w $w l 0.13 nf 2 topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0
    mkdev sg13_lv_nmos gm_single w $w l 0.13 nf 1 topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0
    mkdev sg13_lv_nmos gm_mpd    w 1.0 l 0.13 nf 1 topc 1 botc 0 guard 0 doports 0 viasrc 0 viadrn 0 viagate 0
    mkdev cap_cmim gm_cb w 36.5 l 36.5 wmax 75 lmax 75 doports 0
    mkdev cap_cmim gm_cx w 27.1 l 27.1 wmax 75 lmax 75 doports 0
    mkdev rsil gm_rg w 0.5 l 142 guard 0 bar 0 doports 0
    load lacmix_gm -silent

    # row geometry, device origin at y = 0
    # diffusion -1.695..1.505, strips -1.625..1.435, gate pads 1.645..1.805
    set gap 0.6 ;# diffusion gap between islands
    set wp 1.32 ;# width of a two-finger island
    set ws 0.81 ;# width of a one-finger island
    # metal2 rails, name lo hi, as under the left half
    # (under the right half each net takes its twin's rail)
    set rail {DP {-3.2 -2.0} DN {-4.8 -3.6} SN {-6.4 -5.2} SP {-8.0 -6.8}
              G1P {2.4 3.0} G1N {4.0 4.6} IGM {5.1 5.7}}
    # gate rails 1 um apart, G1P and G1N side by side for 45 um
    set ringlo -9.3 ;# bottom of the substrate ring (its M1 reaches -9.35)
    set ringhi 8.4  ;# top ring strip starts here

    # left half from the centre out, kind and size
    # (the right half swaps A and B)
    set left {A1 1 R 2 A 2 B 2 B 2 A 2 A 2 B 2 B 2 A 2 D 2}
    set isl {}
    set x 0.0
    set first 1
    foreach {k n} $left {
        set wd [expr {$n == 2 ? $wp : $ws}]
        if {$first} { set x [expr {$gap / 2.0 + $wd / 2.0}]; set first 0 } else {
            set x [expr {$x + $wd / 2.0}]
        }
        set kr [string map {A B B A} $k]
        lappend isl [list $k [expr {-$x}] $n] [list $kr $x $n]
        set x [expr {$x + $wd / 2.0 + $gap}]
    }
    set xend [expr {$x - $gap}] ;# outer diffusion edge of the dummies

    foreach it $isl {
        lassign $it k cx n
        if {$n == 2} {
            gm_put lacmix_gm gm_pair $cx 0
            set d [list $cx]
            set s [list [expr {$cx - 0.51}] [expr {$cx + 0.51}]]
            # join the two gate pads
            wire metal1 [expr {$cx - 0.385}] 1.645 [expr {$cx + 0.385}] 1.805
        } else {
            gm_put lacmix_gm gm_single $cx 0
            # the single finger's source faces the axis
            set sgn [expr {$cx < 0 ? 1 : -1}]
            set s [list [expr {$cx + $sgn * 0.255}]]
            set d [list [expr {$cx - $sgn * 0.255}]]
        }
        switch $k {
            A - A1 { set dn DP; set sn SP; set gn G1P }
            B - B1 { set dn DN; set sn SN; set gn G1N }
            R      { set dn IGM; set sn VSS; set gn IGM }
            D      { set dn VSS; set sn VSS; set gn VSS }
        }
        # gate stub up to its rail, the dummies' to the ring
        if {$gn eq "VSS"} { set gtop [expr {$ringhi + 0.1}] } else {
            set rn [expr {$cx > 0 ? [string map {P N N P} $gn] : $gn}]
            lassign [dict get $rail $rn] glo gtop
        }
        wire metal1 [expr {$cx - 0.15}] 1.645 [expr {$cx + 0.15}] $gtop
        if {$gn ne "VSS"} {
            wire via1 [expr {$cx - 0.1}] [expr {$glo + 0.1}] [expr {$cx + 0.1}] [expr {$gtop - 0.1}]
        }
        # source and drain strips down to the rails
        foreach net [list $dn $sn] xs [list $d $s] {
            foreach sx $xs {
                if {$net eq "VSS"} {
                    wire metal1 [expr {$sx - 0.13}] [expr {$ringlo + 0.1}] [expr {$sx + 0.13}] -1.5
                } elseif {$net eq "IGM"} {
                    # replica diode, drain to gate on M2
                    wire via1 [expr {$sx - 0.1}] 0.4 [expr {$sx + 0.1}] 1.2
                    wire via1 [expr {$sx - 0.1}] 1.7 [expr {$sx + 0.1}] 2.0
                    wire metal2 [expr {$sx - 0.15}] 0.35 [expr {$sx + 0.15}] 2.05
                } else {
                    # under the right half a net takes its twin's rail
                    set rn [expr {$cx > 0 ? [string map {P N N P} $net] : $net}]
                    lassign [dict get $rail $rn] lo hi
                    wire metal1 [expr {$sx - 0.13}] $lo [expr {$sx + 0.13}] -1.5
                    wire via1 [expr {$sx - 0.1}] [expr {$lo + 0.1}] [expr {$sx + 0.1}] [expr {$hi - 0.1}]
                }
            }
        }
    }

    # rails, P nets out at the left end and N nets at the right
    # Each pair twists at the axis, DN, SN and G1N across on M2 and DP, SP and
    # G1P on an M3 jumper, clear of A1's and B1's vias (the source twist 0.3 um
    # right of the axis).
    set xa [expr {$xend - 0.2}] ;# past the outermost active strip
    foreach {p n ex j} {DP DN 24.4 0.0 SP SN 27.0 0.3 G1P G1N 30.0 0.0} {
        lassign [dict get $rail $p] plo phi ;# P's rail on the left, N's on the right
        lassign [dict get $rail $n] nlo nhi ;# N's rail on the left, P's on the right
        wire metal2 -$ex $plo [expr {$j - 0.45}] $phi
        wire metal2 -$xa $nlo [expr {$j + 0.2}] $nhi
        wire metal2 [expr {$j - 0.2}] [expr {min($plo, $nlo)}] [expr {$j + 0.2}] [expr {max($phi, $nhi)}]
        wire metal2 [expr {$j - 0.2}] $plo $ex $phi
        wire metal2 [expr {$j + 0.45}] $nlo $xa $nhi
        wire via2 -1.6 [expr {$plo + 0.1}] -1.2 [expr {$phi - 0.1}]
        wire metal3 -1.7 [expr {min($plo, $nlo)}] -1.1 [expr {max($phi, $nhi)}]
        wire metal3 -1.7 $nlo 1.7 $nhi
        wire via2 1.2 [expr {$nlo + 0.1}] 1.6 [expr {$nhi - 0.1}]
    }
    lassign [dict get $rail IGM] lo hi; wire metal2 -3.0 $lo 3.0 $hi

    # substrate ring round the row
    set rx [expr {$xend + 1.5}]
    gm_tap -$rx $ringlo [expr {-$rx + 0.3}] [expr {$ringhi + 0.3}]
    gm_tap [expr {$rx - 0.3}] $ringlo $rx [expr {$ringhi + 0.3}]
    gm_tap -$rx $ringlo $rx [expr {$ringlo + 0.3}]
    gm_tap -$rx $ringhi $rx [expr {$ringhi + 0.3}]

    # MPD on its side above the IGM rail
    lassign [dict get $rail IGM] ilo ihi
    set ym [expr {$ihi + 1.4}]
    gm_put lacmix_gm gm_mpd 0 $ym 90
    wire metal1 -0.335 [expr {$ilo + 0.1}] 0.335 [expr {$ym - 0.125}]
    wire via1 -0.25 [expr {$ilo + 0.1}] 0.25 [expr {$ihi - 0.1}]
    wire metal1 -0.335 [expr {$ym + 0.125}] 0.335 [expr {$ringhi + 0.1}]
    wire metal1 0.545 [expr {$ym - 0.2}] 1.2 [expr {$ym + 0.2}]
    wire via1 0.8 [expr {$ym - 0.15}] 1.15 [expr {$ym + 0.15}]

    # caps, mirrored about the axis, CB in the lower corners, CX above the row
    # top plates (TopMetal1) G1P and G1N, bottom plates (Metal5) GP and SP
    gm_put lacmix_gm gm_cb -50.65 9.85
    gm_put lacmix_gm gm_cb 50.65 9.85
    gm_put lacmix_gm gm_cx -16.55 24.35
    gm_put lacmix_gm gm_cx 16.55 24.35
    foreach sg {-1 1} {
        # x' = sg * x, sg = -1 on the left half
        set X [list apply {{sg a b} {
            set a [expr {$sg * $a}]; set b [expr {$sg * $b}]
            return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]}} $sg]
        set P [expr {$sg < 0}] ;# 1 on the P half
        # G1P/G1N up to the top plates
        lassign [{*}$X 28.0 30.0] a b; stack 2 6 $a 1.9 $b 5.1
        lassign [{*}$X 28.0 33.0] a b; wire metal6 $a 1.9 $b 5.1
        lassign [{*}$X 28.0 30.0] a b; wire metal6 $a 1.9 $b 11.8
        # SP/SN up to CX's bottom plate and down to the pin
        set srail [dict get $rail SP] ;# SN takes SP's place on the right
        lassign [{*}$X 25.2 27.0] a b
        stack 2 5 $a [lindex $srail 0] $b [lindex $srail 1]
        wire metal5 $a [lindex $srail 0] $b 10.8
        wire metal3 $a -10.5 $b [lindex $srail 1]
        # DP/DN down to the pin
        set drail [dict get $rail DP]
        lassign [{*}$X 23.2 24.4] a b
        wire metal3 $a -10.5 $b [lindex $drail 1]
        wire via2 [expr {$a + 0.1}] [expr {[lindex $drail 0] + 0.1}] [expr {$b - 0.1}] [expr {[lindex $drail 1] - 0.1}]
        # GP/GN out to the side edge
        lassign [{*}$X 69.5 78.6] a b; wire metal5 $a 8.85 $b 10.85
    }

    # gate-feed resistors, RGN the mirror image of RGP, 3 um apart
    # The generator's guard ring breaks EXTB.c and Cnt.b, so it is off and
    # substrate taps lie below, between and above the bars.
    set r1 40.5
    set r2 [expr {$r1 + 2.02}]
    gm_put lacmix_gm gm_rg -3.0 $r1 90
    gm_put lacmix_gm gm_rg 3.0 $r2 90
    # taps 0.86 um off a bar's axis (EXTBlock 0.43, EXTB.c 0.31, pSD 0.07, 0.05 spare)
    foreach y [list [expr {$r1 - 1.16}] [expr {$r1 + 0.86}] [expr {$r2 + 0.86}]] {
        gm_tap -66.0 $y 66.0 [expr {$y + 0.3}]
    }
    foreach {sg y} [list -1 $r1 1 $r2] {
        set X [list apply {{sg a b} {
            set a [expr {$sg * $a}]; set b [expr {$sg * $b}]
            return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]}} $sg]
        # outer gate end to CB's top plate
        lassign [{*}$X 74.0 76.6] a b; wire metal2 $a [expr {$y - 0.3}] $b [expr {$y + 0.3}]
        lassign [{*}$X 76.6 78.6] a b; stack 2 6 $a [expr {$y - 1.0}] $b [expr {$y + 1.0}]
        wire metal6 $a 26.0 $b [expr {$y + 1.0}]
        lassign [{*}$X 67.0 78.6] a b; wire metal6 $a 26.0 $b 27.9
        # inner end up to the IGM line
        lassign [{*}$X -70.6 -68.0] a b; wire metal2 $a [expr {$y - 0.3}] $b [expr {$y + 0.3}]
        lassign [{*}$X -70.5 -69.7] a b
        wire via2 [expr {$a + 0.1}] [expr {$y - 0.2}] [expr {$b - 0.1}] [expr {$y + 0.2}]
        wire metal3 $a [expr {$y - 0.3}] $b 45.0
    }
    # IGM up the CX gap
    wire metal3 -70.5 44.2 70.5 45.0
    wire metal3 -1.2 $ilo -0.6 46.0
    wire via2 -1.1 [expr {$ilo + 0.1}] -0.7 [expr {$ihi - 0.1}]
    # PDX up the same gap
    wire metal2 0.75 [expr {$ym - 0.2}] 1.2 46.0
    # VSS ring to the resistor taps
    wire metal1 -0.3 $ringhi 0.3 [expr {$r2 + 1.16}]

    # probe nets, then ports in order
    foreach n {G1P G1N} {
        lassign [dict get $rail $n] lo hi
        box values 0um ${lo}um 0um ${hi}um
        label $n c metal2
    }
    pin GP metal5 -78.6 8.85 -77.6 10.85 1
    pin GN metal5 77.6 8.85 78.6 10.85 2
    pin SP metal3 -27.0 -10.5 -25.2 -9.5 3
    pin SN metal3 25.2 -10.5 27.0 -9.5 4
    pin DP metal3 -24.4 -10.5 -23.2 -9.5 5
    pin DN metal3 23.2 -10.5 24.4 -9.5 6
    pin IGM metal3 -1.2 45.0 -0.6 46.0 7
    pin PDX metal2 0.75 45.0 1.2 46.0 8
    pin VSS metal1 -5.0 $ringlo 5.0 [expr {$ringlo + 0.3}] 9
}
