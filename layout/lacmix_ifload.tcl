# ----------------------------------------------------------------------------
# lacmix_ifload.tcl   IF load layout
# ----------------------------------------------------------------------------
#
# Pins (um; origin at the ring's outer lower-left corner, outline 86.4 x 76.0):
#
#   name   edge     x              y              layer
#   IFP    right    84.40 - 86.40  30.40 - 31.60  metal3
#   IFN    right    84.40 - 86.40  32.10 - 33.30  metal3
#   CMS    bottom   51.05 - 53.05   0.00 -  1.50  metal3
#   VSS    bottom   42.20 - 44.20   0.10 -  0.60  metal1 (ring)
#
# The IFP and IFN tracks run the whole width, so the left edge carries them
# at the same heights. Their pitch is the quad's: placed 20.0 um above the
# quad's origin, they meet its IFP and IFN tracks (quad y 50.4 and 52.1).
#
# Floorplan; devices mirror-symmetric about x = XC = 43.2 um (left IFP,
# right IFN), the arrays' end wiring not:
#
#   upper   CLA (top plate IFP) | CLB (top plate IFN), each half of C_L
#   gap     IFP and IFN tracks on metal3; plate stacks land on them
#   lower   CCP | CS | CCN, bottom plates joined on VSS
#   under   the sense pair, 22 bars of 0.5 um under C_L:
#             X A B B A A B B A A B B A A B B A A B B A X  (A = RSP, B = RSN)
#           the R_a pair, 14 bars of 2 um under the lower row:
#             X A B B A A B B A A B B A X                  (A = RAP, B = RAN)
#           both centred on XC, bars joined in series at their ends
#   ring    substrate tap on VSS all round
#
# In each array a chain alternates ends: an A link that skips the two B bars
# between runs on metal2 over the B pair's metal1 link, and the other way
# round at the far end. Dummies X have both ends on VSS, so LVS drops them.

# A cell-local helper: place CHILD with its origin (the generator draws about
# its own origin) at (x, y) um.
proc ifload_at {child x y {orient 0}} {
    load lacmix_ifload -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child 0 0 $orient
}

# A stack of vias (each layer in the list) over one box.
proc ifload_stack {layers x1 y1 x2 y2} {
    foreach layer $layers { wire $layer $x1 $y1 $x2 $y2 }
}

# An array of N bars of CHILD at PITCH about x = XC, centred at height YC,
# half length HL, with metal1 pads of half width PW over both ends. Returns
# the bars' x positions.
proc ifload_bars {child n pitch xc yc hl pw} {
    set xs {}
    for {set k 0} {$k < $n} {incr k} {
        set x [expr {$xc + ($k - ($n - 1) / 2.0) * $pitch}]
        lappend xs $x
        ifload_at $child $x $yc
        foreach end {top bottom} {
            lassign [ifload_pad $yc $hl $end] y1 y2
            wire metal1 [expr {$x - $pw}] $y1 [expr {$x + $pw}] $y2
        }
    }
    return $xs
}

# The pad band at one end of a bar: from just inside the contact row to
# 0.6 um past the bar's end.
proc ifload_pad {yc hl end} {
    if {$end eq "top"} {
        return [list [expr {$yc + $hl + 0.07}] [expr {$yc + $hl + 0.6}]]
    }
    return [list [expr {$yc - $hl - 0.6}] [expr {$yc - $hl - 0.07}]]
}

# Series links at one END of an array: pairs of bar indices. Adjacent bars
# share a metal1 pad; bars further apart are joined on metal2 with a via1 on
# each pad.
proc ifload_links {xs yc hl pw mw end pairs} {
    lassign [ifload_pad $yc $hl $end] y1 y2
    set ym [expr {($y1 + $y2) / 2.0}]
    foreach {i j} $pairs {
        set xi [lindex $xs $i] ; set xj [lindex $xs $j]
        if {$j - $i == 1} {
            wire metal1 [expr {$xi - $pw}] $y1 [expr {$xj + $pw}] $y2
        } else {
            wire metal2 [expr {$xi - $mw}] $y1 [expr {$xj + $mw}] $y2
            foreach x [list $xi $xj] { ifload_via1 $x $ym }
        }
    }
}

proc ifload_via1 {x y} {
    wire via1 [expr {$x - 0.14}] [expr {$y - 0.13}] [expr {$x + 0.14}] [expr {$y + 0.13}]
}

# A dummy bar's two ends joined on metal2 over its length.
proc ifload_dummy {x yc hl mw} {
    lassign [ifload_pad $yc $hl bottom] yb1 yb2
    lassign [ifload_pad $yc $hl top] yt1 yt2
    wire metal2 [expr {$x - $mw}] $yb1 [expr {$x + $mw}] $yt2
    ifload_via1 $x [expr {($yb1 + $yb2) / 2.0}]
    ifload_via1 $x [expr {($yt1 + $yt2) / 2.0}]
}

# A bar end's metal2 riser from its pad to a track (Y1..Y2), via2 on it.
proc ifload_riser {x yc hl end y1 y2 mw} {
    lassign [ifload_pad $yc $hl $end] p1 p2
    set pm [expr {($p1 + $p2) / 2.0}]
    ifload_via1 $x $pm
    wire metal2 [expr {$x - $mw}] [expr {min($p1, $y1)}] [expr {$x + $mw}] [expr {max($p2, $y2)}]
    wire via2 [expr {$x - $mw + 0.05}] [expr {$y1 + 0.2}] [expr {$x + $mw - 0.05}] [expr {$y2 - 0.2}]
}

proc draw_lacmix_ifload {} {
    set W 86.4 ; set H 76.0            ;# cell outline (ring's outer edge)
    set XC 43.2                        ;# centre line
    set YG 29.5                        ;# top of the lower row's MIMs

    # --- devices from the kit's generators ---
    # R_a bar: 2 um x 27.25 um; six in series read 593.6 ohm at tt, as one
    # 170 um bar, the five added heads taken off the length
    mkdev rsil lacmix_ifload_ra w 2.0 l 27.25 bar 0 guard 0 vias 0
    # sense bar: 0.5 um x 34.45 um; ten in series read 4.82 kohm at tt, as
    # one 356.5 um bar
    mkdev rsil lacmix_ifload_rs w 0.5 l 34.45 bar 0 guard 0 vias 0
    # lmax and wmax lift the generator's 30 um cut
    mkdev cap_cmim lacmix_ifload_cl w 39.87 l 39.87 wmax 45 lmax 45
    mkdev cap_cmim lacmix_ifload_cc w 26 l 26
    mkdev cap_cmim lacmix_ifload_cs w 18 l 18

    load lacmix_ifload -silent

    # --- tracks across the cell: {y1 y2} ---
    array set trk [list \
        IFP [list [expr {$YG + 0.9}] [expr {$YG + 2.1}]] \
        IFN [list [expr {$YG + 2.6}] [expr {$YG + 3.8}]]]
    foreach n {IFP IFN} {
        lassign $trk($n) a b
        wire metal3 0 $a $W $b
    }

    # --- R_a pair: 14 bars at 2.6 um, terminals at the top ---
    set yra 15.6 ; set hra 13.625
    set xa [ifload_bars lacmix_ifload_ra 14 2.6 $XC $yra $hra 1.0]
    ifload_links $xa $yra $hra 1.0 0.5 top    {4 5  8 9  3 6  7 10}
    ifload_links $xa $yra $hra 1.0 0.5 bottom {1 4  5 8  9 12  2 3  6 7  10 11}
    # RAP from bar 1 to IFP, RAN from bar 2 to IFN
    ifload_riser [lindex $xa 1] $yra $hra top {*}$trk(IFP) 0.3
    ifload_riser [lindex $xa 2] $yra $hra top {*}$trk(IFN) 0.3
    # bars 11 and 12 (VSS ends) and dummy 13 on one pad, out to the right side of the ring
    lassign [ifload_pad $yra $hra top] y1 y2
    wire metal1 [expr {[lindex $xa 11] - 1.0}] $y1 [expr {$W - 0.1}] $y2
    ifload_dummy [lindex $xa 0] $yra $hra 0.25
    foreach k {0 13} {
        set x [lindex $xa $k]
        wire metal1 [expr {$x - 0.5}] 0.1 [expr {$x + 0.5}] [expr {$yra - $hra}]
    }

    # --- sense pair: 22 bars at 1.0 um, terminals at the bottom ---
    set yrs [expr {$YG + 24.585}] ; set hrs 17.225
    set xs [ifload_bars lacmix_ifload_rs 22 1.0 $XC $yrs $hrs 0.3]
    ifload_links $xs $yrs $hrs 0.3 0.25 top    {2 3  6 7  10 11  14 15  18 19  1 4  5 8  9 12  13 16  17 20}
    ifload_links $xs $yrs $hrs 0.3 0.25 bottom {4 5  8 9  12 13  16 17  3 6  7 10  11 14  15 18  19 20}
    # RSP from bar 1 to IFP, RSN from bar 2 to IFN; bars 19 and 20 are CMS
    ifload_riser [lindex $xs 1] $yrs $hrs bottom {*}$trk(IFP) 0.25
    ifload_riser [lindex $xs 2] $yrs $hrs bottom {*}$trk(IFN) 0.25
    foreach k {0 21} {
        set x [lindex $xs $k]
        ifload_dummy $x $yrs $hrs 0.25
        wire metal1 [expr {$x - 0.3}] [expr {$yrs + $hrs}] [expr {$x + 0.3}] [expr {$H - 0.1}]
    }

    # --- CMS: down from bars 19 and 20 on metal4 to the bottom edge ---
    set xm [expr {$XC + 8.85}]
    lassign [ifload_pad $yrs $hrs bottom] p1 p2
    ifload_via1 $xm [expr {($p1 + $p2) / 2.0}]
    wire metal2 [expr {$xm - 0.5}] [expr {$YG + 4.1}] [expr {$xm + 0.5}] $p2
    wire metal3 [expr {$xm - 0.5}] [expr {$YG + 4.1}] [expr {$xm + 0.5}] [expr {$YG + 5.0}]
    ifload_stack {via2 via3} [expr {$xm - 0.4}] [expr {$YG + 4.2}] [expr {$xm + 0.4}] [expr {$YG + 4.9}]
    wire metal4 [expr {$xm - 0.5}] 0.3 [expr {$xm + 0.5}] [expr {$YG + 5.0}]
    wire metal3 [expr {$xm - 1.0}] 0 [expr {$xm + 1.0}] 1.5
    wire via3 [expr {$xm - 0.4}] 0.4 [expr {$xm + 0.4}] 1.2

    # --- capacitors: C_L halves above the gap, CCP CS CCN below ---
    set ycl [expr {$YG + 4.65 + 19.935}]
    ifload_at lacmix_ifload_cl [expr {$XC - 21.035}] $ycl
    ifload_at lacmix_ifload_cl [expr {$XC + 21.035}] $ycl h
    ifload_at lacmix_ifload_cc [expr {$XC - 24.2}] [expr {$YG - 13.0}]
    ifload_at lacmix_ifload_cs $XC [expr {$YG - 9.0}]
    ifload_at lacmix_ifload_cc [expr {$XC + 24.2}] [expr {$YG - 13.0}] h
    # lower row's bottom plates joined, and down to the ring at both sides
    wire metal5 [expr {$XC - 10.8}] [expr {$YG - 18.6}] [expr {$XC - 9.4}] [expr {$YG + 0.6}]
    wire metal5 [expr {$XC + 9.4}] [expr {$YG - 18.6}] [expr {$XC + 10.8}] [expr {$YG + 0.6}]
    foreach {x1 x2} [list 0.3 [expr {$XC - 37.6}] [expr {$XC + 37.6}] [expr {$W - 0.3}]] {
        wire metal5 $x1 14.5 $x2 16.5
        set xv [expr {$x1 < $XC ? 0.3 : $W - 1.5}]
        wire metal1 [expr {$xv - 0.2}] 14.5 [expr {$xv + 1.4}] 16.5
        foreach layer {metal2 metal3 metal4} { wire $layer $xv 14.6 [expr {$xv + 1.2}] 16.4 }
        ifload_stack {via1 via2 via3 via4} [expr {$xv + 0.1}] 14.8 [expr {$xv + 1.1}] 16.2
    }

    # --- plate stacks onto the tracks, mirrored ---
    # top plates of CLA and CCP bridged on TopMetal1, down to IFP at the left;
    # CLB and CCN to IFN at the right
    foreach {x n} [list [expr {$XC - 34.5}] IFP [expr {$XC + 34.5}] IFN] {
        lassign $trk($n) a b
        wire metal6 [expr {$x - 1.0}] [expr {$YG - 0.5}] [expr {$x + 1.0}] [expr {$YG + 5.1}]
        wire metal5 [expr {$x - 0.7}] $a [expr {$x + 0.7}] $b
        ifload_stack {via3 via4 via5} [expr {$x - 0.5}] [expr {$a + 0.1}] [expr {$x + 0.5}] [expr {$b - 0.1}]
    }
    # bottom plates: CLA's (IFN) and CLB's (IFP) tabs down to their tracks
    foreach {x n} [list [expr {$XC - 25.0}] IFN [expr {$XC + 25.0}] IFP] {
        lassign $trk($n) a b
        wire metal5 [expr {$x - 1.0}] $a [expr {$x + 1.0}] [expr {$YG + 4.1}]
        ifload_stack {via3 via4} [expr {$x - 0.5}] [expr {$a + 0.1}] [expr {$x + 0.5}] [expr {$b - 0.1}]
    }
    # CS top plate up into the gap, onto the CMS line; the tab keeps to the
    # plate's edge, since a jog there narrows TopMetal1 under its 1.64 um
    set xt [expr {$XC + 8.8}]
    wire metal6 [expr {$xt - 1.7}] [expr {$YG - 0.2}] $xt [expr {$YG + 3.1}]
    wire metal5 [expr {$xt - 1.5}] [expr {$YG + 0.9}] [expr {$xm + 0.5}] [expr {$YG + 2.9}]
    wire via5 [expr {$xt - 1.25}] [expr {$YG + 1.3}] [expr {$xt - 0.45}] [expr {$YG + 2.5}]
    wire via4 [expr {$xm - 0.4}] [expr {$YG + 1.3}] [expr {$xm + 0.4}] [expr {$YG + 2.5}]

    # --- substrate ring on VSS ---
    foreach {x1 y1 x2 y2} [list 0.1 0.1 [expr {$W - 0.1}] 0.6 \
            0.1 [expr {$H - 0.6}] [expr {$W - 0.1}] [expr {$H - 0.1}] \
            0.1 0.1 0.6 [expr {$H - 0.1}] \
            [expr {$W - 0.6}] 0.1 [expr {$W - 0.1}] [expr {$H - 0.1}]] {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        sg13g2::subconn_draw
    }

    # --- ports, in the schematic's order ---
    set i 1
    foreach n {IFP IFN} {
        lassign $trk($n) a b
        pin $n metal3 [expr {$W - 2.0}] $a $W $b $i
        incr i
    }
    pin CMS metal3 [expr {$xm - 1.0}] 0 [expr {$xm + 1.0}] 1.5 3
    pin VSS metal1 [expr {$XC - 1.0}] 0.1 [expr {$XC + 1.0}] 0.6 4
}
