# ----------------------------------------------------------------------------
# lacmix_bias.tcl   bias cell layout
# ----------------------------------------------------------------------------
# floorplan, bottom to top, in a substrate-tap ring on VSS
#   A  RS, five straight 114 um rsil bars in series on metal1
#   B  NMOS row on a VSS tap, L = 1 um, logic and switches then the mirror
#        dummy | MNB | MNVG MNOTA | MN2 MN1 MN2 | MNREF MDET | MNB | dummy
#   C  MQ in its own n-well on VQ, MF, the PMOS switches, inverters, MSF, MRF,
#      then the RM1/RM2 array, CT (MIM) over the PMOS group
#   D  PMOS mirror on VPB, one diffusion of 86 fingers of 5 um / 1 um, MPT beside
#        G G G G G 2 1 G G G Q G G G G 2 1 G G G G | mirror image
#        (G MPGM, 2 MP2, 1 MP1, Q MPQ), every centroid on the row's centre
# Metal1 carries strips and gate bars, metal2 the tracks, one a net in each
# channel, and metal3 the risers, one column a net.
# RM1 and RM2 share a 33.75 um unit bar, 17 bars 0.68 um apart from the bottom
#   dummy B B B A A B B B* B B A A B B B dummy   (A RM1, B RM2)
# RM1 = 4 x 33.75 = 135 um, RM2 = 10 x 33.75 + 29.0 (bar 8, *) = 366.5 um,
# both centroids on bar 8. The jumps over the other resistor's bars run on
# metal2 (RM1 5-11 right, RM2 10-13 left) and metal3 (RM2 3-6 right).

# grid-exact coordinates for Magic
proc bias_snap {value} {
    format %.3f [expr {round($value * 200.0) / 200.0}]
}

proc bias_rect {layer x1 y1 x2 y2} {
    wire $layer [bias_snap $x1] [bias_snap $y1] [bias_snap $x2] [bias_snap $y2]
}

# square vias centred at (x, y)
proc bias_via {layers x y {half 0.15}} {
    foreach layer $layers {
        bias_rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# riser landing on metal1
proc bias_stack {x y} {
    bias_via via1 $x $y
    bias_rect metal2 [expr {$x - 0.3}] [expr {$y - 0.15}] [expr {$x + 0.3}] [expr {$y + 0.15}]
    bias_via via2 $x $y
}

# CHILD with its own origin at (x, y) um
proc bias_put {child x y {orient 0} {name ""}} {
    load lacmix_bias -silent
    box values [bias_snap $x]um [bias_snap $y]um [bias_snap $x]um [bias_snap $y]um
    getcell $child child 0 0 $orient
    if {$name ne ""} { identify $name }
}

# one cell per MOS size
proc bias_cell {dev w l nf} {
    set name [string map {. p} "bias_${dev}_w${w}_l${l}_n${nf}"]
    if {[lsearch -exact $::bias_made $name] < 0} {
        mkdev $dev $name w $w l $l nf $nf topc 1 botc 0 guard 0 \
            viasrc 0 viadrn 0 viagate 0 doports 0
        lappend ::bias_made $name
    }
    return $name
}

# track and channel bookkeeping
proc bias_y {band channel net} {
    dict get $::bias_track($band,$channel) $net
}

proc bias_point {band channel net x} {
    lappend ::bias_points($band,$channel,$net) $x
}

# riser via onto its track
proc bias_join {band channel net x} {
    set y [bias_y $band $channel $net]
    bias_via via2 $x $y
    bias_point $band $channel $net $x
    return $y
}

# metal3 riser
proc bias_column {net x y1 y2} {
    bias_rect metal3 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
    lappend ::bias_columns [list $net $x $y1 $y2]
}

# gate stub to its track
proc bias_stub {band net x} {
    set y [bias_y $band gate $net]
    set top $::bias_top($band)
    bias_rect metal1 [expr {$x - 0.15}] [expr {$top + 0.2}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    bias_via via1 $x $y
    bias_point $band gate $net $x
}

# one MOS island from its left diffusion edge
# nets names the strips left to right, tie joins one to the gate bar
proc bias_mos {band inst dev w l nf xl nets gate {tie -1}} {
    set top $::bias_top($band)
    set xs {}
    if {$w < 0.3} {
        # the generator's narrow device: dogbone contacts outside the gate
        set dx [expr {$l / 2.0 + 0.22}]
        set half [expr {$dx + 0.15}]
        set xs [list [expr {-$dx}] $dx]
        set strip_lo [expr {$top - 0.255}]
        set strip_hi [expr {$top - 0.095}]
    } else {
        set pitch [expr {$l + 0.38}]
        set half [expr {$nf * $pitch / 2.0 + 0.15}]
        for {set k 0} {$k <= $nf} {incr k} {
            lappend xs [expr {($k - $nf / 2.0) * $pitch}]
        }
        set strip_lo [expr {$top - $w - 0.025}]
        set strip_hi [expr {$top - 0.165}]
    }
    set x0 [expr {$xl + $half}]
    bias_put [bias_cell $dev $w $l $nf] $x0 [expr {$top - $w / 2.0}] 0 $inst
    set ::bias_x0($inst) $x0

    foreach dx $xs net $nets {
        lappend ::bias_strips($band) [list $net [expr {$x0 + $dx}] $strip_lo $strip_hi]
    }
    if {$w < 0.3} {
        set bar [list $gate [expr {$x0 - $l / 2.0 + 0.02}] [expr {$top + 0.05}] \
                     [expr {$x0 + $l / 2.0 - 0.02}] [expr {$top + 0.35}]]
    } else {
        set bar [list $gate [expr {$x0 + [lindex $xs 0] - 0.13}] [expr {$top + 0.045}] \
                     [expr {$x0 + [lindex $xs end] + 0.13}] [expr {$top + 0.345}]]
    }
    lappend ::bias_bars($band) $bar
    if {$tie >= 0} {
        set x [expr {$x0 + [lindex $xs $tie]}]
        bias_rect metal1 [expr {$x - 0.13}] [expr {$strip_hi - 0.05}] [expr {$x + 0.13}] [expr {$top + 0.15}]
    }
    return [expr {$x0 + $half}]
}

# band strips and gate bars to their tracks
proc bias_wire_band {band supply tap_top} {
    foreach strip $::bias_strips($band) {
        lassign $strip net x lo hi
        if {$net eq $supply} {
            bias_rect metal1 [expr {$x - 0.13}] [expr {$tap_top - 0.1}] [expr {$x + 0.13}] [expr {$lo + 0.05}]
        } else {
            set y [bias_y $band sd $net]
            bias_rect metal1 [expr {$x - 0.13}] [expr {min($y - 0.15, $lo)}] \
                [expr {$x + 0.13}] [expr {max($y + 0.15, $lo + 0.05)}]
            bias_via via1 $x $y
            bias_point $band sd $net $x
        }
    }
    set run {}
    foreach bar [lsort -real -index 1 $::bias_bars($band)] {
        if {$run ne "" && [lindex $run 0] eq [lindex $bar 0] && [lindex $bar 1] - [lindex $run 3] < 1.5} {
            lset run 3 [lindex $bar 3]
            continue
        }
        if {$run ne ""} { bias_rect metal1 {*}[lrange $run 1 end] }
        set run $bar
    }
    bias_rect metal1 {*}[lrange $run 1 end]
}

proc bias_draw_tracks {} {
    foreach key [array names ::bias_points] {
        lassign [split $key ,] band channel net
        set y [bias_y $band $channel $net]
        set xs [lsort -real $::bias_points($key)]
        bias_rect metal2 [expr {[lindex $xs 0] - 0.25}] [expr {$y - 0.15}] \
            [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.15}]
    }
}

# risers overlapping in height stand apart
proc bias_check_columns {} {
    set columns $::bias_columns
    for {set i 0} {$i < [llength $columns]} {incr i} {
        lassign [lindex $columns $i] n1 x1 a1 b1
        for {set j [expr {$i + 1}]} {$j < [llength $columns]} {incr j} {
            lassign [lindex $columns $j] n2 x2 a2 b2
            if {abs($x1 - $x2) < 0.55 && min($b1, $b2) + 0.4 > max($a1, $a2)} {
                puts stderr "bias: risers $n1 and $n2 overlap at x $x1 / $x2"
            }
        }
    }
}

proc bias_ptap {x1 y1 x2 y2} {
    box values [bias_snap $x1]um [bias_snap $y1]um [bias_snap $x2]um [bias_snap $y2]um
    sg13g2::subconn_draw
}

proc bias_ntap {x1 y1 x2 y2} {
    bias_rect nsd $x1 $y1 $x2 $y2
    bias_rect nsc [expr {$x1 + 0.07}] [expr {$y1 + 0.07}] [expr {$x2 - 0.07}] [expr {$y2 - 0.07}]
    bias_rect metal1 $x1 $y1 $x2 $y2
}

proc draw_lacmix_bias {} {
    set ::bias_made {}
    set ::bias_columns {}
    array unset ::bias_points
    array unset ::bias_strips
    array unset ::bias_bars
    set width 127.0
    set height 51.2

    # --- bands: gate-pad line, channel tracks (net -> y) ---
    set ::bias_top(B) 18.6
    set ::bias_top(C) 38.2
    set ::bias_top(D) 49.2
    set names {NS ND2 NBS NVG NOTA IOTA IVG PDB PD VREF VPB VNB X VQ NT NE PDX}
    set ::bias_track(B,sd) {}
    foreach net $names k [lsearch -all $names *] {
        dict set ::bias_track(B,sd) $net [expr {8.55 + 0.6 * $k}]
    }
    set names {VDD VQ SF VX S VREF VPB PDX PDB NE X Y}
    set ::bias_track(C,sd) {}
    foreach net $names k [lsearch -all $names *] {
        dict set ::bias_track(C,sd) $net [expr {20.25 + 0.6 * $k}]
    }
    set names {VQ PDX VNB PDB PD NT}
    set ::bias_track(C,gate) {}
    foreach net $names k [lsearch -all $names *] {
        dict set ::bias_track(C,gate) $net [expr {39.1 + 0.6 * $k}]
    }
    set names {IGM VPB VNB VQ NT}
    set ::bias_track(D,sd) {}
    foreach net $names k [lsearch -all $names *] {
        dict set ::bias_track(D,sd) $net [expr {44.3 + 0.6 * $k}]
    }

    set N sg13_lv_nmos
    set P sg13_lv_pmos
    load lacmix_bias -silent

    # --- substrate-tap ring and the bands' VSS taps ---
    # 0.1 um in from the outline: pSD grows 0.1 round a tap's active
    set a 0.1
    set b [expr {$width - 0.1}]
    bias_ptap $a $a $b 0.6
    bias_ptap $a [expr {$height - 0.6}] $b [expr {$height - 0.1}]
    bias_ptap $a $a 0.6 [expr {$height - 0.1}]
    bias_ptap [expr {$width - 0.6}] $a $b [expr {$height - 0.1}]
    bias_ptap $a 7.65 $b 7.95
    bias_ptap $a 19.35 $b 19.65

    # --- band A: RS ---
    # taps at least 1.09 um off a bar's axis (EXTBlock 0.68, EXTB.c 0.31, pSD 0.1)
    mkdev rsil bias_rs w 1 l 114 guard 0 bar 0 vias 0 doports 0
    set xr 63.5
    set rs_y {}
    for {set i 0} {$i < 5} {incr i} {
        set y [expr {1.8 + 1.18 * $i}]
        lappend rs_y $y
        bias_put bias_rs $xr $y 90 RS$i
        foreach side {-1 1} {
            set a [expr {$xr + $side * 57.095}]
            set b [expr {$xr + $side * 57.5}]
            bias_rect metal1 [expr {min($a, $b)}] [expr {$y - 0.48}] [expr {max($a, $b)}] [expr {$y + 0.48}]
        }
    }
    foreach {side i} {-1 0 1 1 -1 2 1 3} {
        set a [expr {$xr + $side * 57.095}]
        set b [expr {$xr + $side * 57.5}]
        bias_rect metal1 [expr {min($a, $b)}] [expr {[lindex $rs_y $i] - 0.48}] \
            [expr {max($a, $b)}] [expr {[lindex $rs_y [expr {$i + 1}]] + 0.48}]
    }
    set y [lindex $rs_y 0]
    bias_rect metal1 [expr {$xr + 57.095}] [expr {$y - 0.3}] [expr {$width - 0.5}] [expr {$y + 0.3}]
    set x_ns [expr {$xr - 57.3}]
    set y_ns [lindex $rs_y 4]
    bias_stack $x_ns $y_ns

    # --- band B: logic and switches, then the NMOS mirror ---
    set x 2.0
    foreach {inst dev w l nf nets gate tie} [list \
        MBS   $N 4    0.13 1 {NBS IVG}      NE  -1 \
        MSVG  $N 4    0.13 1 {IVG NVG}      PDB -1 \
        MSOTA $N 4    0.13 1 {NOTA IOTA}    PDB -1 \
        MSN2  $N 4    0.13 2 {ND2 VPB ND2}  PDB -1 \
        MI2N  $N 0.5  0.5  1 {VSS PDX}      PDB -1 \
        MI1N  $N 0.5  0.5  1 {PDB VSS}      PD  -1 \
        MST2  $N 2    0.5  1 {VSS VPB}      X   -1 \
        MST   $N 0.5  0.5  1 {VPB VNB}      X   -1 \
        MSWN  $N 1    0.3  1 {VNB VSS}      PDX -1 \
        MXPD  $N 0.5  0.3  1 {VSS X}        PDX -1 \
        MSWQ  $N 0.5  0.3  1 {VQ VSS}       PDX -1 \
        MTR   $N 0.5  0.3  1 {VSS NT}       PDX -1 \
        MNEP  $N 0.5  0.3  1 {NE VSS}       PDX -1 \
        MIBN  $N 0.5  0.5  1 {VSS NE}       NT  -1] {
        set x [expr {[bias_mos B $inst $dev $w $l $nf $x $nets $gate $tie] + 0.6}]
    }
    set x [expr {$x + 0.6}]
    foreach {inst dev w l nf nets gate tie} [list \
        DN0   $N 4    1 2 {VSS VSS VSS}          VSS 0 \
        MNB0  $N 5    1 2 {VSS NBS VSS}          VNB -1 \
        MNVG  $N 2    1 1 {VSS NVG}              VNB -1 \
        MNOTA $N 1.55 1 1 {VSS NOTA}             VNB -1 \
        MN2A  $N 4    1 4 {NS ND2 NS ND2 NS}     VNB -1 \
        MN1   $N 4    1 2 {VSS VNB VSS}          VNB 1 \
        MN2B  $N 4    1 4 {NS ND2 NS ND2 NS}     VNB -1 \
        MNREF $N 1    1 1 {VREF VSS}             VNB -1 \
        MDET  $N 1    1 1 {X VSS}                VNB -1 \
        MNB1  $N 5    1 2 {VSS NBS VSS}          VNB -1 \
        DN1   $N 4    1 2 {VSS VSS VSS}          VSS 0] {
        set x [expr {[bias_mos B $inst $dev $w $l $nf $x $nets $gate $tie] + 0.6}]
    }
    bias_wire_band B VSS 7.95

    # --- band C: MQ, MF, the PMOS group ---
    # MQ: body on VQ, its own n-well and tap, bridged to its outer source
    set x [bias_mos C MQ $P 15 2 4 3.8 {VQ VSS VQ VSS VQ} VSS 1]
    bias_rect nwell 1.35 22.75 14.0 38.5
    bias_ntap 1.75 23.2 2.75 37.8
    bias_rect metal1 2.75 29.85 [expr {$::bias_x0(MQ) - 4.63}] 30.15
    bias_mos C MF $N 14 1.5 2 14.5 {VX SF VX} VQ
    set x 19.6
    foreach {inst dev w l nf nets gate tie} [list \
        MSF   $P 12   0.13 2 {S SF S}       PDX  -1 \
        MPUS  $P 0.5  0.3  1 {VDD Y}        PDX  -1 \
        MPU   $P 0.15 10   1 {Y X}          VNB  -1 \
        MRF   $P 1.6  0.5  2 {S VREF S}     VREF 1 \
        MSWR  $P 0.5  0.3  1 {VDD VREF}     PDB  -1 \
        MSWP  $P 1    0.3  1 {VDD VPB}      PDB  -1 \
        MI2P  $P 1    0.5  1 {PDX VDD}      PDB  -1 \
        MI1P  $P 1    0.5  1 {VDD PDB}      PD   -1 \
        MIBP  $P 0.5  0.5  1 {PDB NE}       NT   -1] {
        set x [expr {[bias_mos C $inst $dev $w $l $nf $x $nets $gate $tie] + 0.6}]
    }
    bias_rect nwell 19.1 25.6 [expr {$x - 0.1}] 42.4
    bias_wire_band C VSS 19.65
    bias_stub C VQ $::bias_x0(MF)
    bias_stub C PDX $::bias_x0(MPUS)
    bias_stub C VNB $::bias_x0(MPU)
    bias_stub C PDB $::bias_x0(MSWP)
    bias_stub C PD $::bias_x0(MI1P)
    bias_stub C NT $::bias_x0(MIBP)

    # --- band C: RM1 / RM2 array ---
    mkdev rsil bias_rm w 0.5 l 33.75 guard 0 bar 0 vias 0 doports 0
    set trim 29.0                       ;# bar 8: RM2's trim
    mkdev rsil bias_rm_trim w 0.5 l $trim guard 0 bar 0 vias 0 doports 0
    set xc 65.4
    set ry {}
    set right_inner {}
    for {set i 0} {$i <= 16} {incr i} {
        set y [expr {26.8 + 0.68 * $i}]
        lappend ry $y
        if {$i == 8} {
            # the trim bar, its left end in line with the others
            bias_put bias_rm_trim [expr {$xc - (33.75 - $trim) / 2.0}] $y 90 RM$i
            set inner [expr {$xc + 16.995 - (33.75 - $trim)}]
        } else {
            bias_put bias_rm $xc $y 90 RM$i
            set inner [expr {$xc + 16.995}]
        }
        lappend right_inner $inner
        bias_rect metal1 [expr {$xc - 17.405}] [expr {$y - 0.23}] [expr {$xc - 16.995}] [expr {$y + 0.23}]
        bias_rect metal1 $inner [expr {$y - 0.23}] [expr {$xc + 17.405}] [expr {$y + 0.23}]
    }
    foreach {i j} {2 3 4 5 6 7 8 9 11 12 14 15} {
        bias_rect metal1 [expr {$xc - 17.405}] [expr {[lindex $ry $i] - 0.23}] \
            [expr {$xc - 16.995}] [expr {[lindex $ry $j] + 0.23}]
    }
    foreach {i j} {1 2 7 8 9 10 13 14} {
        bias_rect metal1 [expr {min([lindex $right_inner $i], [lindex $right_inner $j])}] \
            [expr {[lindex $ry $i] - 0.23}] [expr {$xc + 17.405}] [expr {[lindex $ry $j] + 0.23}]
    }
    set xl [expr {$xc - 17.205}]
    set xr [expr {$xc + 17.205}]
    set x_hop [expr {$xc + 17.905}]
    set x_vss [expr {$xc + 18.6}]
    set x_vx [expr {$xc + 19.4}]
    set x_s [expr {$xc + 20.2}]
    set x_vdd [expr {$xc - 19.0}]
    set x_vss_left [expr {$xc - 18.05}]
    # left end: RM2 10-13 on Metal2, RM2's VDD end (bar 1)
    foreach i {1 10 13} { bias_via via1 $xl [lindex $ry $i] }
    bias_rect metal2 [expr {$xl - 0.15}] [expr {[lindex $ry 10] - 0.15}] [expr {$xl + 0.15}] [expr {[lindex $ry 13] + 0.15}]
    set y [lindex $ry 1]
    bias_rect metal2 [expr {$x_vdd - 0.15}] [expr {$y - 0.15}] [expr {$xl + 0.15}] [expr {$y + 0.15}]
    bias_via via2 $x_vdd $y
    bias_column VDD $x_vdd [bias_join C sd VDD $x_vdd] $y
    # right end: RM2 3-6 on Metal3, RM1 5-11 on Metal2 beside the heads
    foreach i {3 6} {
        bias_stack $xr [lindex $ry $i]
    }
    bias_rect metal3 [expr {$xr - 0.15}] [expr {[lindex $ry 3] - 0.15}] [expr {$xr + 0.15}] [expr {[lindex $ry 6] + 0.15}]
    foreach i {5 11} {
        set y [lindex $ry $i]
        bias_via via1 $xr $y
        bias_rect metal2 [expr {$xr - 0.15}] [expr {$y - 0.15}] [expr {$x_hop + 0.15}] [expr {$y + 0.15}]
    }
    bias_rect metal2 [expr {$x_hop - 0.15}] [expr {[lindex $ry 5] - 0.15}] [expr {$x_hop + 0.15}] [expr {[lindex $ry 11] + 0.15}]
    # ends: VX (bar 4), S (bar 15) down to their tracks; VSS (bar 12)
    foreach {i x net} [list 4 $x_vx VX 15 $x_s S 12 $x_vss VSS] {
        set y [lindex $ry $i]
        bias_via via1 $xr $y
        bias_rect metal2 [expr {$xr - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
        if {$net eq "VSS"} {
            bias_via via1 $x $y
        } else {
            bias_via via2 $x $y
            bias_column $net $x [bias_join C sd $net $x] $y
        }
    }
    # VSS spines at both ends, dummy bars 0 and 16 on them
    set y16 [lindex $ry 16]
    bias_rect metal1 [expr {$x_vss - 0.15}] 19.5 [expr {$x_vss + 0.15}] [expr {$y16 + 0.15}]
    bias_rect metal1 [expr {$x_vss_left - 0.15}] 19.5 [expr {$x_vss_left + 0.15}] [expr {$y16 + 0.15}]
    foreach i {0 16} {
        set y [lindex $ry $i]
        bias_rect metal1 [expr {$xc + 17.3}] [expr {$y - 0.15}] [expr {$x_vss + 0.15}] [expr {$y + 0.15}]
        bias_rect metal1 [expr {$x_vss_left - 0.15}] [expr {$y - 0.15}] [expr {$xc - 17.3}] [expr {$y + 0.15}]
    }

    # --- band D: the PMOS mirror ---
    set pitch 1.38
    set s0 2.75
    set top $::bias_top(D)
    mkdev $P bias_mirror w 5 l 1 nf 86 topc 1 botc 0 guard 0 viasrc 0 viadrn 0 viagate 0 doports 0
    bias_put bias_mirror [expr {$s0 + 43 * $pitch}] [expr {$top - 2.5}] 0 MPMIR
    set half {G G G G G 2 1 G G G Q G G G G 2 1 G G G G}
    set units [concat $half [lreverse $half]]
    for {set s 0} {$s <= 86} {incr s} {
        if {$s % 2 == 1 || $s == 0 || $s == 86} {
            set net VDD
        } else {
            set net [string map {G IGM 2 VPB 1 VNB Q VQ} [lindex $units [expr {($s - 2) / 2}]]]
        }
        lappend ::bias_strips(D) [list $net [expr {$s0 + $pitch * $s}] [expr {$top - 5.025}] [expr {$top - 0.165}]]
    }
    set xe [expr {$s0 + 86 * $pitch}]
    set y1 [expr {$top + 0.045}]
    set y2 [expr {$top + 0.345}]
    lappend ::bias_bars(D) [list VPB [expr {$s0 + $pitch + 0.21}] $y1 [expr {$xe - $pitch - 0.21}] $y2]
    # dummy fingers: gate on the outer VDD strip
    lappend ::bias_bars(D) [list VDD [expr {$s0 - 0.13}] $y1 [expr {$s0 + $pitch - 0.21}] $y2]
    lappend ::bias_bars(D) [list VDD [expr {$xe - $pitch + 0.21}] $y1 [expr {$xe + 0.13}] $y2]
    foreach xs [list $s0 $xe] {
        bias_rect metal1 [expr {$xs - 0.13}] [expr {$top - 0.215}] [expr {$xs + 0.13}] [expr {$top + 0.15}]
    }
    bias_mos D MPT $P 2.5 1 1 [expr {$xe + 0.75}] {VDD NT} VPB
    bias_ntap 2.0 42.7 125.0 43.7
    bias_rect nwell 1.5 42.3 125.5 49.9
    bias_wire_band D VDD 43.7
    # MPT's gate across the dummy finger on Metal2
    set yb [expr {$top + 0.195}]
    set xa [expr {$xe - $pitch - 0.41}]
    bias_via via1 $xa $yb
    bias_via via1 $::bias_x0(MPT) $yb
    bias_rect metal2 [expr {$xa - 0.15}] [expr {$yb - 0.15}] [expr {$::bias_x0(MPT) + 0.15}] [expr {$yb + 0.15}]

    # --- CT: MIM over the PMOS group; top plate (first terminal) on NT ---
    mkdev cap_cmim bias_ct w 11 l 11 wmax 30 lmax 30 doports 0
    bias_put bias_ct 35.1 25.1 0 CT
    bias_via {via1 via2 via3 via4} 30.0 19.5
    foreach layer {metal2 metal3 metal4} {
        bias_rect $layer 29.7 19.35 30.3 19.65
    }

    # --- risers ---
    set yb [expr {$::bias_top(B) + 0.195}]
    set x_ne $::bias_x0(MBS)
    set x_pdb $::bias_x0(MSVG)
    set x_pd $::bias_x0(MI1N)
    set x_x $::bias_x0(MST)
    set x_pdx $::bias_x0(MXPD)
    set x_nt $::bias_x0(MIBN)
    set x_vnb $::bias_x0(MN1)
    set x_iota 5.2
    set x_vref 7.4
    set x_vpb 26.4
    set x_vq 27.8
    set x_igm 60.0
    set x_pd2 104.0
    set x_vdd2 110.0
    foreach x [list $x_ne $x_pdb $x_pd $x_x $x_pdx $x_nt $x_vnb] {
        bias_stack $x $yb
    }

    bias_column NE $x_ne [bias_join B sd NE $x_ne] [bias_join C sd NE $x_ne]

    bias_join B sd PDB $x_pdb
    bias_join C sd PDB $x_pdb
    bias_column PDB $x_pdb [bias_y B sd PDB] [bias_join C gate PDB $x_pdb]

    bias_column IOTA $x_iota 0.15 [bias_join B sd IOTA $x_iota]
    bias_column NS $x_ns $y_ns [bias_join B sd NS $x_ns]
    bias_join B sd VREF $x_vref
    bias_column VREF $x_vref 0.15 [bias_join C sd VREF $x_vref]

    bias_column PD $x_pd [bias_join B sd PD $x_pd] [bias_join C gate PD $x_pd]
    bias_column PD $x_pd2 0.15 [bias_join B sd PD $x_pd2]

    bias_column X $x_x [bias_join B sd X $x_x] [bias_join C sd X $x_x]

    bias_join B sd PDX $x_pdx
    bias_join C sd PDX $x_pdx
    bias_join C gate PDX $x_pdx
    bias_column PDX $x_pdx [bias_y B sd PDX] [expr {$height - 0.15}]

    bias_join B sd NT $x_nt
    bias_join C gate NT $x_nt
    bias_column NT $x_nt [bias_y B sd NT] [bias_join D sd NT $x_nt]
    # CT's top plate: stack to TopMetal1 on the NT riser
    bias_via {via3 via4} $x_nt 25.0
    bias_rect metal4 [expr {$x_nt - 0.3}] 24.7 [expr {$x_nt + 0.3}] 25.3
    bias_via via5 $x_nt 25.0 0.5
    bias_rect metal6 [expr {$x_nt - 0.85}] 24.15 31.0 25.85

    bias_join C sd VPB $x_vpb
    bias_join D sd VPB $x_vpb
    bias_stack $x_vpb [expr {$::bias_top(D) + 0.195}]
    bias_column VPB $x_vpb [bias_join B sd VPB $x_vpb] [expr {$::bias_top(D) + 0.195}]

    bias_join C sd VQ $x_vq
    bias_join C gate VQ $x_vq
    bias_column VQ $x_vq [bias_join B sd VQ $x_vq] [bias_join D sd VQ $x_vq]

    bias_join C gate VNB $x_vnb
    bias_column VNB $x_vnb [bias_join B sd VNB $x_vnb] [bias_join D sd VNB $x_vnb]

    bias_column IGM $x_igm [bias_join D sd IGM $x_igm] [expr {$height - 0.15}]

    bias_join C sd VDD $x_vdd2
    bias_stack $x_vdd2 43.2
    bias_column VDD $x_vdd2 0.15 43.2

    # left pins on their tracks
    set y_ivg [bias_join B sd IVG 0.5]
    set y_pdb [bias_join B sd PDB 0.5]
    foreach y [list $y_ivg $y_pdb] {
        bias_rect metal3 0.0 [expr {$y - 0.15}] 1.0 [expr {$y + 0.15}]
    }

    bias_draw_tracks
    bias_check_columns

    # --- probe label, then the ports in the schematic's order ---
    set order 0
    set y [bias_y B sd X]
    box values [bias_snap [expr {$x_x + 1.0}]]um [bias_snap $y]um [bias_snap [expr {$x_x + 1.0}]]um [bias_snap $y]um
    label X c metal2

    bias_rect metal1 115.0 0.0 117.0 0.6
    foreach {net layer x1 y1 x2 y2} [list \
        PD   metal3 [expr {$x_pd2 - 0.15}]  0.0                      [expr {$x_pd2 + 0.15}]  1.0 \
        IGM  metal3 [expr {$x_igm - 0.15}]  [expr {$height - 1.0}]   [expr {$x_igm + 0.15}]  $height \
        IOTA metal3 [expr {$x_iota - 0.15}] 0.0                      [expr {$x_iota + 0.15}] 1.0 \
        IVG  metal3 0.0                     [expr {$y_ivg - 0.15}]   1.0                     [expr {$y_ivg + 0.15}] \
        VREF metal3 [expr {$x_vref - 0.15}] 0.0                      [expr {$x_vref + 0.15}] 1.0 \
        PDX  metal3 [expr {$x_pdx - 0.15}]  [expr {$height - 1.0}]   [expr {$x_pdx + 0.15}]  $height \
        PDB  metal3 0.0                     [expr {$y_pdb - 0.15}]   1.0                     [expr {$y_pdb + 0.15}] \
        VDD  metal3 [expr {$x_vdd2 - 0.15}] 0.0                      [expr {$x_vdd2 + 0.15}] 1.0 \
        VSS  metal1 115.0                   0.0                      117.0                   0.6] {
        incr order
        pin $net $layer [bias_snap $x1] [bias_snap $y1] [bias_snap $x2] [bias_snap $y2] $order
    }

}
