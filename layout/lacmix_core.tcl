# ----------------------------------------------------------------------------
# lacmix_core.tcl   core layout: cells, assembly, pins, LEF
# ----------------------------------------------------------------------------
# Run from build/layout with LACMIX_CELL set to one cell or to lacmix_core:
#   LACMIX_CELL=lacmix_quad magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/lacmix_core.tcl
# Each cell is drawn by draw_CELL in layout/CELL.tcl. The core has no router,
# so every joining wire is a straight box between two drawn points.

set here [file dirname [file normalize [info script]]]
set cell $env(LACMIX_CELL)
snap internal
drc off
crashbackups stop

# ============================================================================
# Shared procs
# ============================================================================

# kit device in its own cell
# The generator's procs are called directly, because magic::gencell under
# -dnull leaves the edit cell inside the new cell. Note that w is per finger
# (4 um in 2 fingers is `w 2.0 nf 2`).
proc mkdev {dev cname args} {
    set p [dict merge [sg13g2::${dev}_defaults] $args]
    set p [sg13g2::${dev}_check $p]
    load $cname -silent
    box values 0 0 0 0
    sg13g2::${dev}_draw $p
    property library sg13g2
    property gencell $dev
    property parameters $p
}

# CHILD in PARENT, lower left at (x, y) um
proc place {parent child x y {orient 0} {name ""}} {
    load $parent -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child ll $orient
    if {$name ne ""} { identify $name }
    return [lindex [what -list] 2 0]
}

# straight wire box
proc wire {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# port label in schematic order
proc pin {name layer x1 y1 x2 y2 order} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $order
    select clear
}

# VSS tap ring inside a W x H outline
proc tap_ring {W H} {
    foreach {x1 y1 x2 y2} [list 0.1 0.1 [expr {$W - 0.1}] 0.6 \
            0.1 [expr {$H - 0.6}] [expr {$W - 0.1}] [expr {$H - 0.1}] \
            0.1 0.1 0.6 [expr {$H - 0.1}] \
            [expr {$W - 0.6}] 0.1 [expr {$W - 0.1}] [expr {$H - 0.1}]] {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        sg13g2::subconn_draw
    }
}

# ============================================================================
# Core assembly
# ============================================================================

# cell pins in cell coordinates, layer x1 y1 x2 y2 (um)
set cellpins [dict create \
    lacmix_gm [dict create \
        GP  {metal5 -78.6  8.85 -77.6 10.85}  GN  {metal5 77.6  8.85 78.6 10.85} \
        SP  {metal3 -27.0 -10.5 -25.2 -9.5}   SN  {metal3 25.2 -10.5 27.0 -9.5} \
        DP  {metal3 -24.4 -10.5 -23.2 -9.5}   DN  {metal3 23.2 -10.5 24.4 -9.5} \
        IGM {metal3  -1.2  45.0  -0.6 46.0}   PDX {metal2 0.75 45.0  1.2 46.0} \
        VSS {metal1  -5.0  -9.3   5.0 -9.0}] \
    lacmix_quad [dict create \
        PDB {metal3 14.7 46.7 89.3 47.5}      VG  {metal3 2.08 48.0 101.92 48.8} \
        S1  {metal3 14.7 49.3 89.3 49.9}      IFP {metal3 14.7 50.4 89.3 51.6} \
        IFN {metal3 14.7 52.1 89.3 53.3}      S2  {metal3 14.7 53.8 89.3 54.4} \
        SBP {metal5 4.3 54.9 50.5 105.9}      SBN {metal5 53.5 56.6 99.7 105.9} \
        S3  {metal3 14.7 58.3 89.3 58.9} \
        DP  {metal6 5.1 60.5 49.7 105.1}      DN  {metal6 54.3 60.5 98.9 105.1} \
        LOP {metal6 17.7 2.4 49.3 34.0}       LON {metal6 54.7 2.4 86.3 34.0}] \
    lacmix_ota [dict create \
        CMS  {metal3 37.5 -0.1 38.5 0.9}      VG   {metal3 96.5 -0.1 97.5 0.9} \
        PDB  {metal3 100.5 -0.1 101.5 0.9}    VSS  {metal1 46.6 -0.1 47.6 0.45} \
        VREF {metal3 129.4 15.85 130.4 16.85} IOTA {metal3 129.4 7.15 130.4 8.15} \
        VDD  {metal5 64.7 84.7 65.7 85.7}] \
    lacmix_ifload [dict create \
        IFP  {metal3 89.3 30.4 91.3 31.6}     IFN  {metal3 89.3 32.1 91.3 33.3} \
        IFPL {metal3 0.0 30.4 2.0 31.6}       IFNL {metal3 0.0 32.1 2.0 33.3} \
        CMS  {metal3 51.05 0.0 53.05 1.5}     VSS  {metal1 42.2 0.1 44.2 0.6}] \
    lacmix_bias [dict create \
        IVG  {metal3 0.0 12.0 1.0 12.3}       PDB  {metal3 0.0 12.6 1.0 12.9} \
        PDX  {metal3 17.19 50.2 17.49 51.2}   IGM  {metal3 59.85 50.2 60.15 51.2} \
        IOTA {metal3 5.05 0.0 5.35 1.0}       VREF {metal3 7.25 0.0 7.55 1.0} \
        PD   {metal3 103.85 0.0 104.15 1.0}   VDD  {metal3 109.85 0.0 110.15 1.0} \
        VSS  {metal1 115.0 0.0 117.0 0.6}] \
    ]

# instance origins and orientations
set places [dict create]

# CHILD's origin at (x, y), orientation 0 or v (mirrored top to bottom)
proc core_put {child x y {orient 0}} {
    global places
    load lacmix_core -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child 0 0 $orient
    identify x[string range $child 7 end]
    dict set places $child [list $x $y $orient]
}

# CHILD point in core coordinates
proc at {child px py} {
    global places
    lassign [dict get $places $child] x y orient
    if {$orient eq "v"} { return [list [expr {$x + $px}] [expr {$y - $py}]] }
    return [list [expr {$x + $px}] [expr {$y + $py}]]
}

# CHILD pin box in core coordinates
proc pinbox {child name} {
    global cellpins
    lassign [dict get $cellpins $child $name] layer x1 y1 x2 y2
    lassign [at $child $x1 $y1] a b
    lassign [at $child $x2 $y2] c d
    return [list $layer [expr {min($a, $c)}] [expr {min($b, $d)}] [expr {max($a, $c)}] [expr {max($b, $d)}]]
}

# via stack over one rectangle
proc stack {from to x1 y1 x2 y2} {
    set vias {1 via1 2 via2 3 via3 4 via4 5 via5}
    for {set m $from} {$m <= $to} {incr m} { wire metal$m $x1 $y1 $x2 $y2 }
    for {set m $from} {$m < $to} {incr m} {
        set v [dict get $vias $m]
        if {$m == 5} {
            # TopVia1 needs a wider metal surround than the lower vias
            wire $v [expr {$x1 + 0.5}] [expr {$y1 + 0.5}] [expr {$x2 - 0.5}] [expr {$y2 - 0.5}]
        } else {
            wire $v [expr {$x1 + 0.1}] [expr {$y1 + 0.1}] [expr {$x2 - 0.1}] [expr {$y2 - 0.1}]
        }
    }
}

# core pin with LEF class and use
proc core_pin {name layer x1 y1 x2 y2 order class {use signal}} {
    wire $layer $x1 $y1 $x2 $y2
    pin $name $layer $x1 $y1 $x2 $y2 $order
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    select area label
    port class $class
    port use $use
    select clear
}

proc draw_lacmix_core {} {
    # --- floorplan (um) ---
    # quad in the middle, transconductor above (drains over Cc), IF load and
    # mirrored OTA left, bias right
    # RF pins top, LO bottom, IF left, PD and VDDB right
    set Qx 110.0 ; set Qy 96.0             ;# quad origin
    set Gx [expr {$Qx + 52.0}]             ;# centre line; transconductor origin x
    set Gy [expr {$Qy + 127.5}]            ;# transconductor origin y (its bottom 10.5 under it)
    set W 357.0  ; set H [expr {$Gy + 53.0}]
    set Ox 4.0   ; set Oy 89.7             ;# OTA origin, mirrored: spans y 4.0 to 89.8
    set Lx 12.0  ; set Ly [expr {$Qy + 20.0}]   ;# IF load: its IF tracks on the quad's
    set Bx [expr {$Qx + 116.0}] ; set By 90.0   ;# bias

    load lacmix_core -silent
    core_put lacmix_quad   $Qx $Qy
    core_put lacmix_gm     $Gx $Gy
    core_put lacmix_ota    $Ox $Oy v
    core_put lacmix_ifload $Lx $Ly
    core_put lacmix_bias   $Bx $By
    load lacmix_core -silent

    # --- substrate ring on VSS at the outline ---
    tap_ring $W $H

    # --- RF: drains onto Cc, then out to the top edge, P side left ---
    # Each net leaves on its own layer, and the lowest horizontal takes the
    # outermost vertical, so no two routes of a side cross.
    # verticals' x, P side, mirrored about Gx for N
    set Xgp [expr {$Qx - 40.0}] ; set Xsp [expr {$Qx - 44.0}]
    set Xdp [expr {$Qx - 49.0}] ; set Xsbp [expr {$Qx - 54.0}]
    set ysp [expr {$Qy + 113.4}]           ;# SP/SN track, metal3
    set ydp [expr {$Qy + 109.5}]           ;# DP/DN track, TopMetal1
    set ysb [expr {$Qy + 97.0}]            ;# SBP/SBN track, metal5
    foreach side {P N} {
        set m [expr {$side eq "P" ? 1 : -1}]
        # mirror: x on the P side to x on this side
        set X [list apply {{m c a b} {
            set a [expr {$m > 0 ? $a : 2 * $c - $a}]; set b [expr {$m > 0 ? $b : 2 * $c - $b}]
            return [list [expr {min($a, $b)}] [expr {max($a, $b)}]]}} $m $Gx]
        # GP: the transconductor's side pin out on metal5
        lassign [pinbox lacmix_gm G$side] l gx1 gy1 gx2 gy2
        lassign [{*}$X [expr {$Xgp - 1.0}] [expr {$Gx - 78.6 + 1.0}]] a b
        wire metal5 $a $gy1 $b $gy2
        lassign [{*}$X [expr {$Xgp - 1.0}] [expr {$Xgp + 1.0}]] a b
        wire metal5 $a $gy1 $b $H
        # SP: down from the pin, then metal3 out and up
        lassign [pinbox lacmix_gm S$side] l sx1 sy1 sx2 sy2
        wire metal3 $sx1 $ysp $sx2 $sy2
        lassign [{*}$X [expr {$Xsp - 0.6}] [expr {$Gx - 27.0 + 1.8}]] a b
        wire metal3 $a $ysp $b [expr {$ysp + 1.2}]
        lassign [{*}$X [expr {$Xsp - 0.6}] [expr {$Xsp + 0.6}]] a b
        wire metal3 $a $ysp $b $H
        # DP: down from the pin to a stack, TopMetal1 onto Cc's top plate and out
        lassign [pinbox lacmix_gm D$side] l dx1 dy1 dx2 dy2
        set dxc [expr {($dx1 + $dx2) / 2.0}]
        wire metal3 $dx1 [expr {$ydp + 1.0}] $dx2 $dy2
        stack 3 6 [expr {$dxc - 1.0}] $ydp [expr {$dxc + 1.0}] [expr {$ydp + 2.0}]
        wire metal6 [expr {$dxc - 1.0}] [expr {$Qy + 104.0}] [expr {$dxc + 1.0}] [expr {$ydp + 2.0}]
        lassign [{*}$X [expr {$Xdp - 1.0}] [expr {$Gx - 23.8 + 1.0}]] a b
        wire metal6 $a $ydp $b [expr {$ydp + 2.0}]
        lassign [{*}$X [expr {$Xdp - 1.0}] [expr {$Xdp + 1.0}]] a b
        wire metal6 $a $ydp $b $H
        # SBP: Cc's bottom plate out on metal5 and up
        lassign [{*}$X [expr {$Xsbp - 1.0}] [expr {$Qx + 5.3}]] a b
        wire metal5 $a $ysb $b [expr {$ysb + 2.0}]
        lassign [{*}$X [expr {$Xsbp - 1.0}] [expr {$Xsbp + 1.0}]] a b
        wire metal5 $a $ysb $b $H
    }

    # --- LO: bottom edge straight up to Clo's top plates ---
    foreach n {LOP LON} {
        lassign [pinbox lacmix_quad $n] l x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        wire metal6 [expr {$xc - 1.0}] 0 [expr {$xc + 1.0}] [expr {$y1 + 1.0}]
    }

    # --- IF: load's tracks onto the quad's, and out to the left edge ---
    foreach n {IFP IFN} {
        lassign [pinbox lacmix_ifload $n] l x1 y1 x2 y2
        lassign [pinbox lacmix_quad $n] l qx1 qy1 qx2 qy2
        wire metal3 $x1 [expr {max($y1, $qy1)}] [expr {$qx1 + 0.5}] [expr {min($y2, $qy2)}]
        lassign [pinbox lacmix_ifload ${n}L] l x1 y1 x2 y2
        wire metal3 0 $y1 $x2 $y2
    }

    # --- common-mode loop: CMS down to the OTA, VG and PDB up to the quad ---
    lassign [pinbox lacmix_ifload CMS] l cx1 cy1 cx2 cy2
    lassign [pinbox lacmix_ota CMS] l ox1 oy1 ox2 oy2
    set ycm [expr {$oy2 + 10.0}]
    set cxc [expr {($cx1 + $cx2) / 2.0}]
    wire metal3 [expr {$cxc - 0.5}] $ycm [expr {$cxc + 0.5}] $cy2
    wire metal3 $ox1 $ycm [expr {$cxc + 0.5}] [expr {$ycm + 1.0}]
    wire metal3 $ox1 $oy1 $ox2 [expr {$ycm + 1.0}]
    lassign [pinbox lacmix_ota VG] l vx1 vy1 vx2 vy2
    lassign [pinbox lacmix_quad VG] l qx1 qy1 qx2 qy2
    wire metal3 $vx1 $vy1 $vx2 $qy2
    wire metal3 $vx1 $qy1 [expr {$qx1 + 0.5}] $qy2
    lassign [pinbox lacmix_ota PDB] l px1 py1 px2 py2
    lassign [pinbox lacmix_quad PDB] l qx1 qy1 qx2 qy2
    wire metal3 $px1 $py1 $px2 $qy2
    wire metal3 $px1 $qy1 [expr {$qx1 + 0.5}] $qy2

    # --- bias: VG and PDB from the quad's tracks' right ends ---
    lassign [pinbox lacmix_quad PDB] l qx1 qy1 qx2 qy2
    lassign [pinbox lacmix_bias PDB] l bx1 by1 bx2 by2
    set xpdb [expr {$Qx + 109.0}]
    wire metal3 [expr {$qx2 - 0.5}] $qy1 [expr {$xpdb + 0.6}] $qy2
    wire metal3 $xpdb $by1 [expr {$xpdb + 0.6}] $qy2
    wire metal3 $xpdb $by1 [expr {$bx1 + 0.5}] $by2
    lassign [pinbox lacmix_quad VG] l qx1 qy1 qx2 qy2
    lassign [pinbox lacmix_bias IVG] l bx1 by1 bx2 by2
    set xvg [expr {$Qx + 112.0}]
    wire metal3 [expr {$qx2 - 0.5}] $qy1 [expr {$xvg + 0.6}] $qy2
    stack 3 4 $xvg $qy1 [expr {$xvg + 0.6}] [expr {$qy1 + 0.6}]
    wire metal4 $xvg [expr {$by1 - 1.8}] [expr {$xvg + 0.6}] [expr {$qy1 + 0.6}]
    stack 3 4 $xvg [expr {$by1 - 1.8}] [expr {$xvg + 0.6}] [expr {$by1 - 1.2}]
    wire metal3 $xvg [expr {$by1 - 1.8}] [expr {$xvg + 0.6}] $by2
    wire metal3 $xvg $by1 [expr {$bx1 + 0.5}] $by2

    # --- bias: IOTA and VREF down and under the quad to the OTA ---
    foreach n {IOTA VREF} {
        lassign [pinbox lacmix_bias $n] l bx1 by1 bx2 by2
        lassign [pinbox lacmix_ota $n] l ox1 oy1 ox2 oy2
        wire metal3 $bx1 $oy1 $bx2 $by2
        wire metal3 [expr {$ox2 - 0.5}] $oy1 $bx2 $oy2
    }

    # --- bias: IGM and PDX up the right of the transconductor to its top ---
    lassign [pinbox lacmix_bias PDX] l bx1 by1 bx2 by2
    lassign [pinbox lacmix_gm PDX] l gx1 gy1 gx2 gy2
    set ypdx [expr {$Gy + 50.0}]
    wire metal3 $bx1 $by1 $bx2 [expr {$by2 + 1.0}]
    stack 2 3 [expr {$bx1 - 0.15}] [expr {$by2 + 0.4}] [expr {$bx2 + 0.15}] [expr {$by2 + 1.0}]
    wire metal2 [expr {$bx1 - 0.15}] [expr {$by2 + 0.4}] [expr {$bx2 + 0.15}] [expr {$ypdx + 0.6}]
    wire metal2 $gx1 $ypdx [expr {$bx2 + 0.15}] [expr {$ypdx + 0.6}]
    wire metal2 $gx1 $gy1 $gx2 [expr {$ypdx + 0.6}]
    lassign [pinbox lacmix_bias IGM] l bx1 by1 bx2 by2
    lassign [pinbox lacmix_gm IGM] l gx1 gy1 gx2 gy2
    set xigm [expr {$Qx + 136.0}]
    set yigm [expr {$Gy + 48.0}]
    wire metal3 $bx1 $by1 $bx2 [expr {$by2 + 2.0}]
    wire metal3 $xigm [expr {$by2 + 1.4}] $bx2 [expr {$by2 + 2.0}]
    stack 2 3 $xigm [expr {$by2 + 1.4}] [expr {$xigm + 0.6}] [expr {$by2 + 2.0}]
    wire metal2 $xigm [expr {$by2 + 1.4}] [expr {$xigm + 0.6}] [expr {$yigm + 0.6}]
    stack 2 3 $xigm $yigm [expr {$xigm + 0.6}] [expr {$yigm + 0.6}]
    wire metal3 $gx1 $yigm [expr {$xigm + 0.6}] [expr {$yigm + 0.6}]
    wire metal3 $gx1 $gy1 $gx2 [expr {$yigm + 0.6}]

    # --- VDD: quad's shield tracks and OTA's plates to one rail ---
    set xvdd [expr {$Qx + 104.5}]
    foreach n {S1 S2 S3} {
        lassign [pinbox lacmix_quad $n] l qx1 qy1 qx2 qy2
        wire metal3 [expr {$qx2 - 0.5}] $qy1 [expr {$xvdd + 2.0}] $qy2
        stack 3 4 $xvdd $qy1 [expr {$xvdd + 2.0}] $qy2
    }
    wire metal4 $xvdd 1.0 [expr {$xvdd + 2.0}] $qy2
    stack 4 5 $xvdd 1.0 [expr {$xvdd + 2.0}] 3.0
    lassign [pinbox lacmix_ota VDD] l ox1 oy1 ox2 oy2
    wire metal5 $ox1 1.0 [expr {$xvdd + 2.0}] 3.0
    wire metal5 $ox1 1.0 $ox2 $oy2

    # --- VSS: every cell's ring to the core's ---
    lassign [pinbox lacmix_gm VSS] l gx1 gy1 gx2 gy2
    wire metal1 [expr {$Gx - 3.0}] [expr {$Qy + 107.4}] [expr {$Gx + 3.0}] $gy2
    wire metal1 [expr {$Gx - 1.0}] 0.1 [expr {$Gx + 1.0}] [expr {$Qy + 0.6}]
    lassign [pinbox lacmix_ifload VSS] l lx1 ly1 lx2 ly2
    lassign [pinbox lacmix_ota VSS] l ox1 oy1 ox2 oy2
    set yss [expr {$oy2 + 4.0}]
    wire metal1 $lx1 $yss $lx2 $ly2
    wire metal1 $ox1 $yss $lx2 [expr {$yss + 1.0}]
    wire metal1 $ox1 $oy1 $ox2 [expr {$yss + 1.0}]
    wire metal1 0.1 $yss $ox2 [expr {$yss + 1.0}]
    lassign [pinbox lacmix_bias VSS] l bx1 by1 bx2 by2
    wire metal1 $bx1 [expr {$by1 - 1.0}] [expr {$W - 0.1}] $by2

    # --- bias: PD and VDDB out to the right edge ---
    lassign [pinbox lacmix_bias PD] l bx1 by1 bx2 by2
    set ypd [expr {$By - 6.0}]
    wire metal3 $bx1 $ypd $bx2 $by2
    wire metal3 $bx1 $ypd $W [expr {$ypd + 0.5}]
    lassign [pinbox lacmix_bias VDD] l bx1 by1 bx2 by2
    set yvb [expr {$By - 3.0}]
    wire metal3 $bx1 $yvb $bx2 $by2
    wire metal3 $bx1 $yvb $W [expr {$yvb + 1.0}]

    # --- ports, in spice/lacmix_core.spice's order ---
    core_pin VDD  metal5 [expr {$xvdd - 4.0}] 0 $xvdd 3.0 1 inout power
    core_pin VDDB metal3 [expr {$W - 2.0}] $yvb $W [expr {$yvb + 1.0}] 2 inout power
    core_pin VSS  metal1 [expr {$Gx - 1.0}] 0.1 [expr {$Gx + 1.0}] 0.6 3 inout ground
    core_pin PD   metal3 [expr {$W - 2.0}] $ypd $W [expr {$ypd + 0.5}] 4 input
    set order 5
    foreach {n layer x w} [list GP metal5 $Xgp 1.0 SP metal3 $Xsp 0.6 DP metal6 $Xdp 1.0 SBP metal5 $Xsbp 1.0] {
        set p [string range $n 0 end-1]
        set xn [expr {2 * $Gx - $x}]
        core_pin ${p}P $layer [expr {$x - $w}] [expr {$H - 2.0}] [expr {$x + $w}] $H $order inout
        core_pin ${p}N $layer [expr {$xn - $w}] [expr {$H - 2.0}] [expr {$xn + $w}] $H [expr {$order + 1}] inout
        incr order 2
    }
    foreach n {LOP LON} {
        lassign [pinbox lacmix_quad $n] l x1 y1 x2 y2
        set xc [expr {($x1 + $x2) / 2.0}]
        core_pin $n metal6 [expr {$xc - 1.0}] 0 [expr {$xc + 1.0}] 2.0 $order input
        incr order
    }
    foreach n {IFP IFN} {
        lassign [pinbox lacmix_ifload ${n}L] l x1 y1 x2 y2
        core_pin $n metal3 0 $y1 2.0 $y2 $order output
        incr order
    }

    # --- inner nets named for probes ---
    lassign [pinbox lacmix_quad VG] l qx1 qy1 qx2 qy2
    box values [expr {$qx1 - 1.0}]um ${qy1}um [expr {$qx1 - 0.5}]um ${qy2}um
    label VG c metal3
}

# ============================================================================
# Run
# ============================================================================

set parts {lacmix_gm lacmix_quad lacmix_ifload lacmix_ota lacmix_bias}
if {$cell eq "lacmix_core"} {
    foreach part $parts {
        source [file join $here $part.tcl]
        draw_$part
    }
    draw_lacmix_core
} else {
    source [file join $here $cell.tcl]
    draw_$cell
}
load $cell -silent
select top cell

gds write $cell.gds
if {$cell eq "lacmix_core"} {
    lef write $cell.lef -hide
    # generator line first
    set f [open $cell.lef r] ; set body [read $f] ; close $f
    set f [open $cell.lef w]
    puts -nonewline $f "# Generated by layout/lacmix_core.tcl (Magic, lef write -hide) from the drawn core; `make lef` copies it here.\n$body"
    close $f
}
quit -noprompt
