# ----------------------------------------------------------------------------
# lacmix_quad.tcl   switching quad layout
# ----------------------------------------------------------------------------
# floorplan, 104 um x 108 um, mirrored about x = XC (um, origin at the ring's
# outer corner)
#   top    CCP (DP over SBP) | CCN (DN over SBN)
#          metal3 tracks  S3 SBN SBP S2 IFN IFP S1 VG PDB  (S1-S3 VDD shields)
#          n-well tap strip on VDD
#   row    X A B D C C D B A  MR1 MPSa MPSb MR2  A B D C C D B A X
#          gate buses GP, GN below on metal3
#   low    CLP (LOP over GP) | CLN (LON over GN)
#   sides  RGP | RGN, each two 71 um legs joined at the top
#   ring   substrate taps on VSS
# Each switch's four units share one mean x (common centroid), and the
# dummies X have every terminal on VDD.
# Every source and drain strip rises on metal2 to the top of the track stack,
# the same length for every strip, and drops a via2 on its own track. A unit's
# two inner strips are its source (SB, less junction on the RF node), the
# three outer ones its drain (IF).

# CHILD with its own origin at (x, y) um, orientation 0 or h
proc quad_at {parent child x y {orient 0}} {
    load $parent -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child 0 0 $orient
}

proc draw_lacmix_quad {} {
    set W 104.0 ; set H 108.0          ;# cell outline (ring's outer edge)
    set XC 52.0                        ;# centre line
    set YR 42.4                        ;# switch unit origin (row) height

    # --- devices from the kit's generators (w per finger) ---
    # switch unit and dummy: 15 um / 0.25 um in 4 fingers, gate contacts below
    mkdev sg13_lv_pmos lacmix_quad_sw  w 3.75 l 0.25 nf 4 topc 0 viagate 0
    # replica half: 0.94 um / 0.25 um, gate contact below like the switches
    mkdev sg13_lv_pmos lacmix_quad_rep w 0.94 l 0.25 nf 1 topc 0 viagate 0
    # half of MPS: 20 um / 0.13 um in 4 fingers, gate (PDB) contacts above
    mkdev sg13_lv_pmos lacmix_quad_pds w 5.0  l 0.13 nf 4 botc 0 viagate 0
    # Cc and Clo: lmax and wmax lift the generator's 30 um cut
    mkdev cap_cmim lacmix_quad_cc w 45 l 45 wmax 45 lmax 45
    mkdev cap_cmim lacmix_quad_cl w 32 l 32 wmax 45 lmax 45
    # gate feed: two 71 um legs of 0.5 um rsil, joined at the top on metal2
    # No guard ring of its own, because its contacts would crowd the cell's
    # ring, which ties the substrate about 1 um away.
    mkdev rsil lacmix_quad_rg w 0.5 l 71 nx 2 bar 0 guard 0

    load lacmix_quad -silent
    set top lacmix_quad

    # --- nets and heights ---
    # M3 tracks above the row (y1 y2 from YR), buses below
    # The VDD shields S1-S3 give each of IFP, IFN, SBP and SBN one like
    # neighbour and one shield, so the SB-to-IF couplings of A + C and B + D
    # stay equal.
    array set trk {
        PDB {4.3 5.1}  VG {5.6 6.4}  S1 {6.9 7.5}
        IFP {8.0 9.2}  IFN {9.7 10.9}  S2 {11.4 12.0}
        SBP {12.5 13.7} SBN {14.2 15.4}  S3 {15.9 16.5}
        GP {-5.0 -4.0} GN {-6.6 -5.6}
    }
    set ttop [expr {$YR + 16.5}]       ;# top of the track stack
    set bbot [expr {$YR - 6.6}]        ;# bottom of the bus pair
    set ntap [expr {$YR + 3.1}]        ;# centre of the n-well tap strip
    # unit type: inner strips (source), outer strips (drain), gate
    array set net {
        A {SBP IFP GP}  B {SBP IFN GN}  C {SBN IFN GP}  D {SBN IFP GN}
        X {VDD VDD VDD}
    }

    # --- the switch row: 9 units a side at 3.6 um pitch, right side mirrored ---
    set order {X A B D C C D B A}
    for {set k 0} {$k < 9} {incr k} {
        set d [expr {6.75 + (8 - $k) * 3.6}]
        set t [lindex $order $k]
        foreach {x o} [list [expr {$XC - $d}] 0 [expr {$XC + $d}] h] {
            quad_at $top lacmix_quad_sw $x $YR $o
            lassign $net($t) ns nd ng
            foreach dx {-1.26 0 1.26} { quad_strip $x $dx $YR -1.75 $nd }
            foreach dx {-0.63 0.63}   { quad_strip $x $dx $YR -1.75 $ns }
            # gate bar over the four gate contacts
            wire metal1 [expr {$x - 1.075}] [expr {$YR - 2.12}] [expr {$x + 1.075}] [expr {$YR - 1.92}]
            if {$t eq "X"} {
                # dummy: gate bar joined to the strips, all on VDD
                wire metal1 [expr {$x - 1.41}] [expr {$YR - 2.12}] [expr {$x + 1.41}] [expr {$YR - 1.70}]
            } else {
                quad_gate $x $YR $ng
            }
        }
    }

    # --- replicas MR1 (GP) and MR2 (GN), mirrored: drain VG, source VDD ---
    set yrep [expr {$YR - 1.405}]      ;# gate contact at the switches' height
    foreach {x o g s} [list [expr {$XC - 4.05}] 0 GP 1 [expr {$XC + 4.05}] h GN -1] {
        quad_at $top lacmix_quad_rep $x $yrep $o
        quad_strip $x [expr {-0.315 * $s}] $YR -1.75 VG
        quad_strip $x [expr {0.315 * $s}] $YR -1.75 VDD
        quad_gate $x $YR $g
    }

    # --- MPS halves on the centre line: a = outer GP, b (mirrored) = outer GN ---
    set ymps [expr {$YR - 0.6}]
    foreach {x o no ni} [list [expr {$XC - 1.6}] 0 GP GN [expr {$XC + 1.6}] h GN GP] {
        quad_at $top lacmix_quad_pds $x $ymps $o
        foreach dx {-1.02 0 1.02} { quad_fall $x $dx [expr {$ymps - 2.565}] $no }
        foreach dx {-0.51 0.51}   { quad_fall $x $dx [expr {$ymps - 2.565}] $ni }
    }
    # PDB: one gate bar over both halves, a via on the centre line up to its track
    wire metal1 [expr {$XC - 2.495}] [expr {$ymps + 2.545}] [expr {$XC + 2.495}] [expr {$ymps + 2.745}]
    wire metal1 [expr {$XC - 0.15}] [expr {$ymps + 2.545}] [expr {$XC + 0.15}] [expr {$ymps + 3.05}]
    wire via1   [expr {$XC - 0.1}] [expr {$ymps + 2.8}] [expr {$XC + 0.1}] [expr {$ymps + 3.0}]
    wire metal2 [expr {$XC - 0.1}] [expr {$ymps + 2.75}] [expr {$XC + 0.1}] [expr {$YR + 5.1}]
    quad_via2 $XC [expr {$YR + 4.7}] 0.2

    # --- one n-well over the row, its tap strip on VDD above the row ---
    wire nwell [expr {$XC - 37.4}] [expr {$YR - 3.6}] [expr {$XC + 37.4}] [expr {$YR + 4.0}]
    wire nsd   [expr {$XC - 37.07}] [expr {$ntap - 0.5}] [expr {$XC + 37.07}] [expr {$ntap + 0.5}]
    wire nsc   [expr {$XC - 37.0}] [expr {$ntap - 0.43}] [expr {$XC + 37.0}] [expr {$ntap + 0.43}]
    wire metal1 [expr {$XC - 37.05}] [expr {$ntap - 0.43}] [expr {$XC + 37.05}] [expr {$ntap + 0.43}]

    # --- tracks above and buses below ---
    foreach n {PDB S1 IFP IFN S2 SBP SBN S3} {
        lassign $trk($n) a b
        wire metal3 [expr {$XC - 37.3}] [expr {$YR + $a}] [expr {$XC + 37.3}] [expr {$YR + $b}]
    }
    # VG runs on to both resistors; the buses span both resistors alike
    lassign $trk(VG) a b
    wire metal3 2.08 [expr {$YR + $a}] [expr {$W - 2.08}] [expr {$YR + $b}]
    foreach n {GP GN} {
        lassign $trk($n) a b
        wire metal3 2.76 [expr {$YR + $a}] [expr {$W - 2.76}] [expr {$YR + $b}]
    }

    # --- capacitors, mirrored about the centre line ---
    # Cc above the tracks: bottom plate (metal5) tab down to its SB track
    set ycc [expr {$YR + 17.3 + 23.1}]
    quad_at $top lacmix_quad_cc [expr {$XC - 24.6}] $ycc 0
    quad_at $top lacmix_quad_cc [expr {$XC + 24.6}] $ycc h
    quad_tab [expr {$XC - 24.6}] [expr {$YR + 17.9}] $YR SBP
    quad_tab [expr {$XC + 24.6}] [expr {$YR + 17.9}] $YR SBN
    # Clo below the buses: bottom plate tab up to its gate bus
    set ycl [expr {$YR - 7.6 - 16.6}]
    quad_at $top lacmix_quad_cl [expr {$XC - 18.5}] $ycl 0
    quad_at $top lacmix_quad_cl [expr {$XC + 18.5}] $ycl h
    quad_tab [expr {$XC - 18.5}] [expr {$YR - 8.1}] $YR GP
    quad_tab [expr {$XC + 18.5}] [expr {$YR - 8.1}] $YR GN

    # --- gate feeds RGP (left) and RGN (right, mirrored) ---
    # legs 0.68 um apart, end pads 35.7 um from the centre
    set yrg [expr {$YR + 27.7}]
    foreach {x s g} [list 2.6 1 GP [expr {$W - 2.6}] -1 GN] {
        quad_at $top lacmix_quad_rg $x $yrg [expr {$s > 0 ? 0 : "h"}]
        # the two legs in series: their top pads joined
        wire metal2 [expr {$x - 0.52}] [expr {$yrg + 35.555}] [expr {$x + 0.52}] [expr {$yrg + 35.845}]
        # inner leg's foot up to its gate bus, outer leg's foot up to VG
        set xi [expr {$x + 0.34 * $s}]
        set xo [expr {$x - 0.34 * $s}]
        lassign $trk($g) a b
        wire metal2 [expr {$xi - 0.18}] [expr {$yrg - 35.845}] [expr {$xi + 0.18}] [expr {$YR + $b}]
        quad_via2 $xi [expr {$YR + ($a + $b) / 2.0}] 0.36
        lassign $trk(VG) a b
        wire metal2 [expr {$xo - 0.18}] [expr {$yrg - 35.845}] [expr {$xo + 0.18}] [expr {$YR + $b}]
        quad_via2 $xo [expr {$YR + ($a + $b) / 2.0}] 0.36
    }

    # --- substrate ring on VSS ---
    # (0.5 um contacts, tap diffusion to the outline)
    tap_ring $W $H

    # --- ports, in the schematic's order (metal painted in this cell) ---
    set i 1
    foreach {n x y} [list DP [expr {$XC - 24.6}] $ycc DN [expr {$XC + 24.6}] $ycc] {
        wire metal6 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}]
        pin $n metal6 [expr {$x - 1}] [expr {$y - 1}] [expr {$x + 1}] [expr {$y + 1}] $i
        incr i
    }
    foreach n {SBP SBN} {
        lassign $trk($n) a b
        pin $n metal3 [expr {$XC - 37.3}] [expr {$YR + $a}] [expr {$XC - 35.3}] [expr {$YR + $b}] $i
        incr i
    }
    foreach {n x} [list LOP [expr {$XC - 18.5}] LON [expr {$XC + 18.5}]] {
        wire metal6 [expr {$x - 1}] [expr {$ycl - 1}] [expr {$x + 1}] [expr {$ycl + 1}]
        pin $n metal6 [expr {$x - 1}] [expr {$ycl - 1}] [expr {$x + 1}] [expr {$ycl + 1}] $i
        incr i
    }
    foreach n {VG IFP IFN PDB} {
        lassign $trk($n) a b
        pin $n metal3 [expr {$XC - 37.3}] [expr {$YR + $a}] [expr {$XC - 35.3}] [expr {$YR + $b}] $i
        incr i
    }
    pin VDD metal1 [expr {$XC - 37.0}] [expr {$ntap - 0.43}] [expr {$XC - 35.0}] [expr {$ntap + 0.43}] 11
    pin VSS metal1 [expr {$XC - 1.0}] 0.1 [expr {$XC + 1.0}] 0.6 12
}

# strip up to the top of the track stack
# A VDD strip also takes the n-well tap and every shield track.
proc quad_strip {x0 dx y0 yb netname} {
    upvar 1 trk trk ttop ttop ntap ntap
    set x [expr {$x0 + $dx}]
    wire metal2 [expr {$x - 0.1}] [expr {$y0 + $yb}] [expr {$x + 0.1}] $ttop
    if {$netname eq "VDD"} {
        wire via1 [expr {$x - 0.1}] [expr {$ntap - 0.2}] [expr {$x + 0.1}] [expr {$ntap + 0.2}]
        foreach sh {S1 S2 S3} {
            lassign $trk($sh) a b
            wire via2 [expr {$x - 0.1}] [expr {$y0 + $a + 0.1}] [expr {$x + 0.1}] [expr {$y0 + $b - 0.1}]
        }
    } else {
        lassign $trk($netname) a b
        quad_via2 $x [expr {$y0 + ($a + $b) / 2.0}] 0.2
    }
}

# MPS strip down to the bus pair
proc quad_fall {x0 dx y netname} {
    upvar 1 trk trk bbot bbot YR YR
    set x [expr {$x0 + $dx}]
    wire metal2 [expr {$x - 0.1}] $bbot [expr {$x + 0.1}] $y
    lassign $trk($netname) a b
    quad_via2 $x [expr {$YR + ($a + $b) / 2.0}] 0.2
}

# gate bar down to its bus
proc quad_gate {x y0 netname} {
    upvar 1 trk trk bbot bbot
    wire metal1 [expr {$x - 0.15}] [expr {$y0 - 3.4}] [expr {$x + 0.15}] [expr {$y0 - 1.92}]
    wire via1   [expr {$x - 0.15}] [expr {$y0 - 3.4}] [expr {$x + 0.15}] [expr {$y0 - 3.0}]
    wire metal2 [expr {$x - 0.15}] $bbot [expr {$x + 0.15}] [expr {$y0 - 3.0}]
    lassign $trk($netname) a b
    quad_via2 $x [expr {$y0 + ($a + $b) / 2.0}] 0.3
}

# two-cut via2 on a vertical line
proc quad_via2 {x yc w} {
    wire via2 [expr {$x - $w / 2.0}] [expr {$yc - 0.31}] [expr {$x + $w / 2.0}] [expr {$yc + 0.31}]
}

# bottom-plate tab down to its track
proc quad_tab {x ye y0 netname} {
    upvar 1 trk trk
    lassign $trk($netname) a b
    set y1 [expr {$y0 + $a}] ; set y2 [expr {$y0 + $b}]
    wire metal5 [expr {$x - 1.5}] [expr {min($y1, $ye)}] [expr {$x + 1.5}] [expr {max($y2, $ye)}]
    wire via3 [expr {$x - 1.3}] [expr {$y1 + 0.15}] [expr {$x + 1.3}] [expr {$y2 - 0.15}]
    wire via4 [expr {$x - 1.3}] [expr {$y1 + 0.15}] [expr {$x + 1.3}] [expr {$y2 - 0.15}]
}
