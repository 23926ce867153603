# ----------------------------------------------------------------------------
# lacmix_ifload.tcl   IF load layout
# ----------------------------------------------------------------------------
# floorplan, capacitors mirrored about x = XC, bars across the width
#   upper   CLA (top plate IFP) | CLB (top plate IFN)
#   gap     IFP and IFN tracks on metal3, at the quad's track pitch
#   lower   CCP | CS | CCN, bottom plates on VSS
#   under   sense pair, 10 bars   X A B B A A B B A X   (A RSP, B RSN)
#           R_a pair, 6 bars      X A B B A X           (A RAP, B RAN)
#   ring    substrate taps on VSS
# Both chains of a pair run the same way over the same x span. An A link that
# skips two B bars runs on metal2 over the B link. The dummies X have both
# ends on VSS, so LVS drops them.
# The cell is 4.9 um wider than the C_L halves need, for the 88.12 um sense
# bars, all on the right. Keep metal3 off x 88.2 to 91.3 below the tracks,
# because the core runs VG there.

# CHILD with its own origin at (x, y) um
proc ifload_at {child x y {orient 0}} {
    load lacmix_ifload -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child 0 0 $orient
}

# via stack over one box
proc ifload_stack {layers x1 y1 x2 y2} {
    foreach layer $layers { wire $layer $x1 $y1 $x2 $y2 }
}

proc ifload_via1 {x y} {
    wire via1 [expr {$x - 0.14}] [expr {$y - 0.13}] [expr {$x + 0.14}] [expr {$y + 0.13}]
}

# horizontal bar with metal1 pads over both heads
proc ifload_bar {child x1 x2 y pw el er} {
    ifload_at $child [expr {($x1 + $x2) / 2.0}] $y 90
    wire metal1 [expr {$x1 - $el}] [expr {$y - $pw}] [expr {$x1 - 0.07}] [expr {$y + $pw}]
    wire metal1 [expr {$x2 + 0.07}] [expr {$y - $pw}] [expr {$x2 + $er}] [expr {$y + $pw}]
}

# series links at one end of a row array
# Adjacent rows share a metal1 pad, rows further apart join on metal2.
proc ifload_links {ys xp hx pw mw pairs} {
    foreach {i j} $pairs {
        set yi [lindex $ys $i] ; set yj [lindex $ys $j]
        if {$j - $i == 1} {
            wire metal1 [expr {$xp - $hx}] [expr {$yi - $pw}] [expr {$xp + $hx}] [expr {$yj + $pw}]
        } else {
            wire metal2 [expr {$xp - $mw}] [expr {$yi - 0.2}] [expr {$xp + $mw}] [expr {$yj + 0.2}]
            foreach y [list $yi $yj] { ifload_via1 $xp $y }
        }
    }
}

proc draw_lacmix_ifload {} {
    set W 91.3 ; set H 76.0            ;# cell outline (ring's outer edge)
    set XC 43.2                        ;# capacitors' centre line
    set YG 29.5                        ;# top of the lower row's MIMs

    # --- devices from the kit's generators ---
    # R_a bar, two in series read as one 170 um bar (593.6 ohm at tt)
    mkdev rsil lacmix_ifload_ra w 2.0 l 84.35 bar 0 guard 0 vias 0
    # sense bar, four in series read as one 356.5 um bar (4.82 kohm at tt)
    mkdev rsil lacmix_ifload_rs w 0.5 l 88.12 bar 0 guard 0 vias 0
    # the lowest sense dummy starts 1.6 um later, clear of the IF columns
    mkdev rsil lacmix_ifload_rd w 0.5 l 86.52 bar 0 guard 0 vias 0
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

    # --- IF columns at the left: {x1 x2} ---
    set cp {1.0 1.5}
    set cn {1.8 2.4}
    lassign $cp p1 p2 ; lassign $cn n1 n2
    set xpm [expr {($p1 + $p2) / 2.0}] ; set xnm [expr {($n1 + $n2) / 2.0}]

    # --- R_a pair: 6 rows at 2.6 um, bodies x 3.0 to 87.35 ---
    set ax1 3.0 ; set ax2 87.35
    set ya {}
    for {set k 0} {$k < 6} {incr k} { lappend ya [expr {15.0 + 2.6 * $k}] }
    foreach y $ya { ifload_bar lacmix_ifload_ra $ax1 $ax2 $y 1.0 0.6 0.6 }
    # RAP: row 4 (IFP) to row 1 (VSS); RAN: row 3 (IFN) to row 2 (VSS)
    set xar [expr {$ax2 + 0.335}]
    ifload_links $ya $xar 0.265 1.0 0.25 {1 4  2 3}
    # rows 0 to 2 at the left, row 5 at both ends, row 0 at the right, to the ring
    wire metal1 0.1 [expr {[lindex $ya 0] - 1.0}] [expr {$ax1 - 0.07}] [expr {[lindex $ya 2] + 1.0}]
    foreach {k x1 x2} [list 5 0.1 [expr {$ax1 - 0.07}] 5 [expr {$ax2 + 0.07}] [expr {$W - 0.1}] \
            0 [expr {$ax2 + 0.07}] [expr {$W - 0.1}]] {
        set y [lindex $ya $k]
        wire metal1 $x1 [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    }
    # RAP up to IFP on the IFP column, RAN up to IFN on the IFN column
    set ra4 [lindex $ya 4] ; set ra3 [lindex $ya 3]
    lassign $trk(IFP) a b
    wire metal1 $p1 [expr {$ra4 - 1.0}] [expr {$ax1 - 0.07}] [expr {$ra4 + 1.0}]
    ifload_via1 $xpm $ra4
    wire metal2 $p1 [expr {$ra4 - 0.2}] $p2 $b
    wire via2 [expr {$p1 + 0.05}] [expr {$a + 0.2}] [expr {$p2 - 0.05}] [expr {$b - 0.2}]
    wire metal1 $n1 [expr {$ra3 - 1.0}] [expr {$ax1 - 0.07}] [expr {$ra3 + 1.0}]
    ifload_via1 $xnm $ra3

    # --- sense pair: 10 rows at 1.0 um, bodies x 1.59 to 89.71 ---
    set sx1 1.59 ; set sx2 89.71 ; set dx1 3.19
    set ys {}
    for {set k 0} {$k < 10} {incr k} { lappend ys [expr {35.5 + $k}] }
    ifload_bar lacmix_ifload_rd $dx1 $sx2 [lindex $ys 0] 0.3 0.6 0.45
    for {set k 1} {$k < 10} {incr k} {
        ifload_bar lacmix_ifload_rs $sx1 $sx2 [lindex $ys $k] 0.3 0.6 0.45
    }
    # RSP: rows 1 4 5 8; RSN: rows 2 3 6 7; both end on CMS at the left
    set xsl [expr {$sx1 - 0.335}] ; set xsr [expr {$sx2 + 0.26}]
    ifload_links $ys $xsr 0.19 0.3 0.2 {1 4  5 8  2 3  6 7}
    ifload_links $ys $xsl 0.265 0.3 0.2 {4 5  3 6  7 8}
    # dummies to the ring, row 9 at both ends, row 0 at its right end
    set y [lindex $ys 9]
    wire metal1 0.1 [expr {$y - 0.3}] [expr {$sx1 - 0.07}] [expr {$y + 0.3}]
    wire metal1 [expr {$sx2 + 0.07}] [expr {$y - 0.3}] [expr {$W - 0.1}] [expr {$y + 0.3}]
    set y [lindex $ys 0]
    set xdl [expr {$dx1 - 0.335}]
    ifload_via1 $xdl $y
    ifload_via1 $xsr $y
    wire metal2 [expr {$xdl - 0.2}] [expr {$y - 0.13}] [expr {$xsr + 0.2}] [expr {$y + 0.13}]
    wire metal1 [expr {$sx2 + 0.07}] [expr {$y - 0.3}] [expr {$W - 0.1}] [expr {$y + 0.3}]
    # RSP down to IFP on metal1, RSN down to IFN on metal2
    set y1 [lindex $ys 1] ; set y2 [lindex $ys 2]
    lassign $trk(IFP) a b
    wire metal1 $p1 $a $p2 [expr {$y1 + 0.3}]
    wire metal1 $p1 [expr {$y1 - 0.3}] [expr {$sx1 - 0.07}] [expr {$y1 + 0.3}]
    wire via1 [expr {$p1 + 0.05}] [expr {$a + 0.2}] [expr {$p2 - 0.05}] [expr {$b - 0.2}]
    ifload_via1 $xsl $y2
    wire metal2 [expr {$xsl - 0.2}] [expr {$y2 - 0.13}] $n2 [expr {$y2 + 0.13}]
    lassign $trk(IFN) a b
    wire metal2 $n1 [expr {$ra3 - 0.2}] $n2 [expr {$y2 + 0.13}]
    wire via2 [expr {$n1 + 0.05}] [expr {$a + 0.2}] [expr {$n2 - 0.05}] [expr {$b - 0.2}]

    # --- CMS: from rows 7 and 8 over the array, down on metal3 and metal4 ---
    set xm [expr {$XC + 8.85}]
    set ycm [expr {[lindex $ys 9] + 1.2}]
    set y8 [lindex $ys 8]
    ifload_via1 $xsl $y8
    wire metal2 [expr {$xsl - 0.14}] [expr {$y8 - 0.2}] [expr {$xsl + 0.14}] [expr {$ycm + 0.5}]
    wire metal2 [expr {$xsl - 0.14}] $ycm [expr {$xm + 0.5}] [expr {$ycm + 0.5}]
    wire metal3 [expr {$xm - 0.5}] [expr {$YG + 4.1}] [expr {$xm + 0.5}] [expr {$ycm + 0.5}]
    wire via2 [expr {$xm - 0.4}] [expr {$ycm + 0.05}] [expr {$xm + 0.4}] [expr {$ycm + 0.45}]
    wire via3 [expr {$xm - 0.4}] [expr {$YG + 4.2}] [expr {$xm + 0.4}] [expr {$YG + 4.9}]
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
    # lower bottom plates joined and down to the ring at both sides
    # (the right stack keeps clear of the core's VG)
    wire metal5 [expr {$XC - 10.8}] [expr {$YG - 18.6}] [expr {$XC - 9.4}] [expr {$YG + 0.6}]
    wire metal5 [expr {$XC + 9.4}] [expr {$YG - 18.6}] [expr {$XC + 10.8}] [expr {$YG + 0.6}]
    foreach {x1 x2 xv} [list 0.3 [expr {$XC - 37.6}] 0.3 [expr {$XC + 37.6}] 87.6 86.2] {
        wire metal5 $x1 11.0 $x2 13.0
        wire metal1 [expr {$xv - 0.2}] 11.0 [expr {$xv + 1.4}] 13.0
        foreach layer {metal2 metal3 metal4} { wire $layer $xv 11.1 [expr {$xv + 1.2}] 12.9 }
        ifload_stack {via1 via2 via3 via4} [expr {$xv + 0.1}] 11.3 [expr {$xv + 1.1}] 12.7
    }
    wire metal1 86.0 11.0 [expr {$W - 0.1}] 13.0

    # --- plate stacks onto the tracks, mirrored ---
    # top plates, CLA and CCP to IFP at the left, CLB and CCN to IFN at the right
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
    # CS top plate onto the CMS line
    # The tab keeps to the plate's edge, because a jog there narrows TopMetal1
    # under its 1.64 um minimum.
    set xt [expr {$XC + 8.8}]
    wire metal6 [expr {$xt - 1.7}] [expr {$YG - 0.2}] $xt [expr {$YG + 3.1}]
    wire metal5 [expr {$xt - 1.5}] [expr {$YG + 0.9}] [expr {$xm + 0.5}] [expr {$YG + 2.9}]
    wire via5 [expr {$xt - 1.25}] [expr {$YG + 1.3}] [expr {$xt - 0.45}] [expr {$YG + 2.5}]
    wire via4 [expr {$xm - 0.4}] [expr {$YG + 1.3}] [expr {$xm + 0.4}] [expr {$YG + 2.5}]

    # --- substrate ring on VSS ---
    tap_ring $W $H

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
