# ----------------------------------------------------------------------------
# lacmix_ota.tcl   common-mode loop OTA layout
# ----------------------------------------------------------------------------
# floorplan, bottom to top, X0 on the centre line of the pair and mirrors
#   ring      substrate taps round the NMOS row, its bottom side the VSS rail
#   NMOS row  dummy | MN4 MN4 MN4 MN2 MN4 MN4 MN4 | MN3 MN3 MN3 MN1 MN3 MN3 MN3 | dummy
#             PM and VG on metal2 below
#   channel   VDD, PM/D1/IOTA, VG/TAIL and D2 buses on metal2
#   PMOS row  MPD2 MPD3 | MP5/MP6 | M1/M2 | MPT/MPB | MPD1, one n-well
#             pair  dummy A B B A A B B A dummy   (A M1 on CMS, B M2 on VREF)
#             MP5/MP6  dummy A B B A dummy,  MPT/MPB  dummy MPT MPB dummy
#   above     CMS, VREF and PDB gate buses on metal2, VDD rail and n-well tap
#   top       CC1 | CC2 over the whole, bottom plates on VDD, top plates on VG
# Each 6:1 mirror is interdigitated round its diode, and the pair's finger
# pairs sit in common centroid on X0. Metal3 verticals join the rows (VG at
# X0-13.5, PM X0-10.5, D2 X0-2.2, D1 X0+2.2).
# Every dummy has all three terminals on one net, so LVS drops it. One with
# only drain and source joined would be kept.

# device cell with its own origin at (x, y) um
proc ota_dev {child x y name} {
    load lacmix_ota -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child 0 0
    identify $name
}

# square vias centred at (x, y), half-side h um
proc ota_via {layers x y {h 0.15}} {
    foreach l $layers {
        wire $l [expr {$x-$h}] [expr {$y-$h}] [expr {$x+$h}] [expr {$y+$h}]
    }
}

# strip down to its metal2 bus
proc ota_drop {x yb yt} {
    wire metal1 [expr {$x-0.13}] [expr {$yt-0.15}] [expr {$x+0.13}] [expr {$yb+0.05}]
    ota_via via1 $x $yt
}

# 0.3 um horizontal bus
proc ota_bus {layer x1 x2 y} {
    wire $layer $x1 [expr {$y-0.15}] $x2 [expr {$y+0.15}]
}

# 1 um pin patch as port ORDER
proc ota_pin {name layer x y order} {
    set box [list [expr {$x-0.5}] [expr {$y-0.5}] [expr {$x+0.5}] [expr {$y+0.5}]]
    wire $layer {*}$box
    pin $name $layer {*}$box $order
}

proc draw_lacmix_ota {} {
    set X0 65.2

    # --- device cells (w per finger) ---
    mkdev sg13_lv_pmos ota_pair w 5 l 0.5 nf 18 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    mkdev sg13_lv_pmos ota_mp56 w 6 l 0.5 nf 6 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    mkdev sg13_lv_pmos ota_mpbt w 4 l 1 nf 4 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    mkdev sg13_lv_pmos ota_pds w 0.5 l 0.13 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    mkdev sg13_lv_pmos ota_pdl w 4 l 0.13 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    mkdev sg13_lv_nmos ota_nu w 2 l 1 nf 1 botc 0 viasrc 0 viadrn 0 viagate 0 doports 0
    mkdev cap_cmim ota_cc w 63 l 63 wmax 63 lmax 63 doports 0
    load lacmix_ota -silent

    # --- NMOS row: unit i at X0-16.5+2.2i, origin y 3.3 ---
    # strips at +-0.69 (y 2.275..4.135), gate pad y 4.345..4.505
    set yn 3.3; set sb 2.275; set st 4.135; set yvss 0.25; set npm 1.75; set nvg 1.15
    for {set i 0} {$i < 16} {incr i} {
        set c [expr {$X0-16.5+2.2*$i}]
        ota_dev ota_nu $c $yn N$i
        if {$i == 0 || $i == 15} {
            set d {}; set s [list [expr {$c-0.69}] [expr {$c+0.69}]]
        } elseif {$i < 8} {
            set d [expr {$c-0.69}]; set s [list [expr {$c+0.69}]]
        } else {
            set d [expr {$c+0.69}]; set s [list [expr {$c-0.69}]]
        }
        foreach x $s { wire metal1 [expr {$x-0.13}] $yvss [expr {$x+0.13}] [expr {$sb+0.05}] }
        if {$i == 4 || $i == 11} {
            # MN2 / MN1: diode, drain strip up into the gate bar
            wire metal1 [expr {$d-0.13}] [expr {$st-0.05}] [expr {$d+0.13}] 4.645
        } elseif {$i > 0 && $i < 8} {
            ota_drop $d $sb $npm
        } elseif {$i >= 8 && $i < 15} {
            ota_drop $d $sb $nvg
        }
    }
    # gate bars: D2 over MN4/MN2, D1 over MN3/MN1; the dummies' on VSS
    wire metal1 [expr {$X0-14.78}] 4.345 [expr {$X0-0.62}] 4.645
    wire metal1 [expr {$X0+0.62}] 4.345 [expr {$X0+14.78}] 4.645
    wire metal1 [expr {$X0-16.98}] 4.345 [expr {$X0-15.68}] 4.645
    wire metal1 [expr {$X0-16.5+0.56}] [expr {$st-0.05}] [expr {$X0-16.5+0.82}] 4.645
    wire metal1 [expr {$X0+15.68}] 4.345 [expr {$X0+16.98}] 4.645
    wire metal1 [expr {$X0+16.5-0.82}] [expr {$st-0.05}] [expr {$X0+16.5-0.56}] 4.645
    # buses below: PM from MN4, VG from MN3 (run left to the VG riser)
    ota_bus metal2 [expr {$X0-15.14}] [expr {$X0-1.64}] $npm
    ota_bus metal2 [expr {$X0-13.65}] [expr {$X0+15.14}] $nvg

    # substrate-tap ring on VSS
    foreach {x1 y1 x2 y2} [list [expr {$X0-18.6}] 0.0 [expr {$X0+18.6}] 0.5 \
                               [expr {$X0-18.6}] 5.2 [expr {$X0+18.6}] 5.7 \
                               [expr {$X0-18.6}] 0.0 [expr {$X0-18.1}] 5.7 \
                               [expr {$X0+18.1}] 0.0 [expr {$X0+18.6}] 5.7] {
        box values ${x1}um ${y1}um ${x2}um ${y2}um
        sg13g2::subconn_draw
    }

    # --- PMOS row: gate pads aligned at y 14.8; channel tracks below ---
    set t4 6.45; set t3 7.05; set t2 7.65; set t1 8.25
    set yg 14.8
    set gA 15.75; set gB 16.35; set gP 16.95

    # input pair, origin (X0, 12.255); strip k at X0-7.92+0.88k, pad k at X0-7.48+0.88k
    ota_dev ota_pair $X0 12.255 MP12
    set nets {T T D1 T D2 T D2 T D1 T D1 T D2 T D2 T D1 T T}
    for {set k 0} {$k < 19} {incr k} {
        set x [expr {$X0-7.92+0.88*$k}]
        switch [lindex $nets $k] {
            T  { ota_drop $x 9.73 $t3 }
            D1 { ota_drop $x 9.73 $t2 }
            D2 { ota_drop $x 9.73 $t4 }
        }
    }
    # gate bars of the finger pairs: A 1-2, B 3-6, A 7-10, B 11-14, A 15-16
    foreach {a b} {1 2 3 6 7 10 11 14 15 16} {
        wire metal1 [expr {$X0-7.71+0.88*$a}] $yg [expr {$X0-7.25+0.88*$b}] [expr {$yg+0.3}]
    }
    foreach xa [list [expr {$X0-6.16}] $X0 [expr {$X0+6.16}]] {
        wire metal1 [expr {$xa-0.15}] $yg [expr {$xa+0.15}] [expr {$gA+0.15}]
        ota_via via1 $xa $gA
    }
    foreach xb [list [expr {$X0-3.52}] [expr {$X0+3.52}]] {
        wire metal1 [expr {$xb-0.15}] $yg [expr {$xb+0.15}] [expr {$gB+0.15}]
        ota_via via1 $xb $gB
    }
    # the pair's end dummies: gate joined to the outer strip (TAIL)
    wire metal1 [expr {$X0-8.05}] 14.54 [expr {$X0-7.79}] [expr {$yg+0.1}]
    wire metal1 [expr {$X0-8.05}] $yg [expr {$X0-7.25}] [expr {$yg+0.3}]
    wire metal1 [expr {$X0+7.79}] 14.54 [expr {$X0+8.05}] [expr {$yg+0.1}]
    wire metal1 [expr {$X0+7.25}] $yg [expr {$X0+8.05}] [expr {$yg+0.3}]
    # gate buses: A fingers (M1) and B fingers (M2)
    ota_bus metal2 [expr {$X0-6.5}] [expr {$X0+6.5}] $gA
    ota_bus metal2 [expr {$X0-6.5}] [expr {$X0+6.5}] $gB

    # MP5/MP6, origin (X0-12.08, 11.755): strips PM PM VDD VG VDD PM PM
    set xm [expr {$X0-12.08}]
    ota_dev ota_mp56 $xm 11.755 MP56
    foreach k {0 1 2 3 4 5 6} n {PM PM VDD VG VDD PM PM} {
        set x [expr {$xm-2.64+0.88*$k}]
        switch $n { PM { ota_drop $x 8.73 $t2 } VDD { ota_drop $x 8.73 $t1 } VG { ota_drop $x 8.73 $t3 } }
    }
    wire metal1 [expr {$xm-2.43}] $yg [expr {$xm+2.43}] [expr {$yg+0.3}]
    wire metal1 [expr {$xm-1.89}] 14.54 [expr {$xm-1.63}] [expr {$yg+0.1}]

    # MPT/MPB, origin (X0+12.2, 12.755): strips TAIL TAIL VDD IOTA IOTA
    set xb [expr {$X0+12.2}]
    ota_dev ota_mpbt $xb 12.755 MPBT
    foreach k {0 1 2 3 4} n {T T VDD IOTA IOTA} {
        set x [expr {$xb-2.76+1.38*$k}]
        switch $n { T { ota_drop $x 10.73 $t3 } VDD { ota_drop $x 10.73 $t1 } IOTA { ota_drop $x 10.73 $t2 } }
    }
    wire metal1 [expr {$xb-1.17}] $yg [expr {$xb+2.55}] [expr {$yg+0.3}]
    wire metal1 [expr {$xb-2.89}] 14.54 [expr {$xb-2.63}] [expr {$yg+0.1}]
    wire metal1 [expr {$xb-2.89}] $yg [expr {$xb-1.59}] [expr {$yg+0.3}]
    wire metal1 [expr {$xb+1.25}] 14.54 [expr {$xb+1.51}] [expr {$yg+0.1}]

    # MPD1 (IOTA) and MPD3 (PM): strips at +-0.255, gate pad to PDB
    set x1 [expr {$X0+16.735}]
    ota_dev ota_pds $x1 14.505 MPD1
    ota_drop [expr {$x1-0.255}] 14.23 $t2
    ota_drop [expr {$x1+0.255}] 14.23 $t1
    wire metal1 [expr {$x1-0.15}] $yg [expr {$x1+0.15}] [expr {$gP+0.15}]
    ota_via via1 $x1 $gP
    set x3 [expr {$X0-16.495}]
    ota_dev ota_pds $x3 14.505 MPD3
    ota_drop [expr {$x3-0.255}] 14.23 $t2
    ota_drop [expr {$x3+0.255}] 14.23 $t1
    wire metal1 [expr {$x3-0.15}] $yg [expr {$x3+0.15}] [expr {$gP+0.15}]
    ota_via via1 $x3 $gP

    # MPD2: PDB low pulls VG to VDD (source left, drain right on the VG bus);
    # nothing else is joined through its metal
    set x2 [expr {$X0-18.525}]
    ota_dev ota_pdl $x2 12.755 MPD2
    ota_drop [expr {$x2-0.255}] 10.73 $t1
    ota_drop [expr {$x2+0.255}] 10.73 $t3
    wire metal1 [expr {$x2-0.15}] $yg [expr {$x2+0.15}] [expr {$gP+0.15}]
    ota_via via1 $x2 $gP

    # channel buses
    ota_bus metal2 [expr {$X0-20.15}] [expr {$X0+18.35}] $t1
    ota_bus metal2 [expr {$X0-16.9}] [expr {$X0-9.29}] $t2
    ota_bus metal2 [expr {$X0-6.31}] [expr {$X0+6.31}] $t2
    ota_bus metal2 [expr {$X0+13.43}] [expr {$X0+19.0}] $t2
    ota_bus metal2 [expr {$X0-18.42}] [expr {$X0-11.93}] $t3
    ota_bus metal2 [expr {$X0-8.07}] [expr {$X0+10.97}] $t3
    ota_bus metal2 [expr {$X0-4.55}] [expr {$X0+4.55}] $t4
    ota_bus metal2 [expr {$x2-0.15}] [expr {$x1+0.15}] $gP

    # VDD rail with the n-well tap, joined to the channel's VDD bus at both ends
    wire metal1 [expr {$X0-20.6}] 17.6 [expr {$X0+18.8}] 18.6
    wire nsd [expr {$X0-20.37}] 17.6 [expr {$X0+18.57}] 18.6
    wire nsc [expr {$X0-20.3}] 17.67 [expr {$X0+18.5}] 18.53
    wire nwell [expr {$X0-20.9}] 8.0 [expr {$X0+19.1}] 19.0
    foreach xv [list [expr {$X0-20.0}] [expr {$X0+18.2}]] {
        wire metal1 [expr {$xv-0.15}] [expr {$t1-0.15}] [expr {$xv+0.15}] 17.8
        ota_via via1 $xv $t1
    }

    # --- metal3 risers between the rows ---
    # D2: NMOS left bar to the pair's D2 bus; D1: right bar to the D1 bus
    set xd2 [expr {$X0-2.2}]; set xd1 [expr {$X0+2.2}]
    ota_via {via1 via2} $xd2 4.495
    wire metal2 [expr {$xd2-0.15}] 4.345 [expr {$xd2+0.15}] 4.845
    wire metal3 [expr {$xd2-0.15}] 4.345 [expr {$xd2+0.15}] [expr {$t4+0.15}]
    ota_via via2 $xd2 $t4
    ota_via {via1 via2} $xd1 4.495
    wire metal2 [expr {$xd1-0.15}] 4.345 [expr {$xd1+0.15}] 4.845
    wire metal3 [expr {$xd1-0.15}] 4.345 [expr {$xd1+0.15}] [expr {$t2+0.15}]
    ota_via via2 $xd1 $t2
    # PM: MN4 drains to MP5/MP6
    set xp [expr {$X0-10.5}]
    ota_via via2 $xp $npm
    wire metal3 [expr {$xp-0.15}] [expr {$npm-0.15}] [expr {$xp+0.15}] [expr {$t2+0.15}]
    ota_via via2 $xp $t2
    # VG: MN3 drains, MP6 and MPD2 drains, up to the capacitors' top plates
    set xg [expr {$X0-13.5}]
    ota_via via2 $xg $nvg
    ota_via via2 $xg $t3
    wire metal3 [expr {$xg-0.15}] [expr {$nvg-0.15}] [expr {$xg+0.15}] 20.1
    ota_via {via3 via4} $xg 19.8 0.3
    ota_via via5 $xg 19.8 0.5
    wire metal6 [expr {$xg-0.85}] 18.95 [expr {$xg+0.85}] 23.5

    # --- CC1, CC2: 63 um x 63 um, plates from y 21.5 ---
    ota_dev ota_cc 32.1 53.6 CC1
    ota_dev ota_cc 98.3 53.6 CC2
    wire metal5 64.0 21.5 66.4 85.7
    wire metal6 62.8 50.0 67.6 57.0
    # bottom plates to the VDD rail
    foreach xv [list [expr {$X0-5.0}] [expr {$X0+10.0}]] {
        ota_via {via1 via2 via3 via4} $xv 18.1 0.3
        wire metal5 [expr {$xv-0.5}] 17.8 [expr {$xv+0.5}] 21.8
    }

    # --- routes to the outline ---
    # outline from the capacitor plates and the tap ring's implant
    set W 130.4; set yb -0.1; set yt 85.7
    set xcms 38.0; set xvg 97.0; set xpdb 101.0
    # input taps: CMS on the A bus (M1's gates), VREF on the B bus (M2's gates)
    set ycms $gA; set yvref $gB

    # CMS: its bus on metal2 left past the PMOS row, down on metal3
    ota_bus metal2 [expr {$xcms-0.15}] [expr {$X0-6.5}] $ycms
    ota_via via2 $xcms $ycms
    wire metal3 [expr {$xcms-0.15}] $yb [expr {$xcms+0.15}] [expr {$ycms+0.15}]

    # VREF: metal3 from its bus's right end
    ota_via via2 [expr {$X0+6.3}] $yvref
    ota_bus metal3 [expr {$X0+6.15}] $W $yvref

    # VG: its bus on metal2 right past the ring, down on metal3
    ota_bus metal2 [expr {$X0+15.14}] [expr {$xvg+0.15}] $nvg
    ota_via via2 $xvg $nvg
    wire metal3 [expr {$xvg-0.15}] $yb [expr {$xvg+0.15}] [expr {$nvg+0.15}]

    # IOTA: metal3 from its bus's right end
    ota_via via2 [expr {$X0+18.75}] $t2
    ota_bus metal3 [expr {$X0+18.6}] $W $t2

    # PDB: its bus on metal2 right, then down under IOTA and VREF
    ota_bus metal2 [expr {$x1+0.15}] [expr {$xpdb+0.15}] $gP
    wire metal2 [expr {$xpdb-0.15}] [expr {$yb+0.35}] [expr {$xpdb+0.15}] [expr {$gP+0.15}]
    ota_via via2 $xpdb [expr {$yb+0.5}]

    # VSS: the ring's metal1 down to the outline
    wire metal1 [expr {$X0-18.65}] $yb [expr {$X0+18.65}] 0.45

    # --- ports, in the schematic's order ---
    ota_pin CMS  metal3 $xcms             [expr {$yb+0.5}] 1
    ota_pin VREF metal3 [expr {$W-0.5}]   $yvref           2
    ota_pin VG   metal3 $xvg              [expr {$yb+0.5}] 3
    ota_pin IOTA metal3 [expr {$W-0.5}]   $t2              4
    ota_pin PDB  metal3 $xpdb             [expr {$yb+0.5}] 5
    ota_pin VDD  metal5 $X0               [expr {$yt-0.5}] 6
    pin VSS metal1 [expr {$X0-18.6}] $yb [expr {$X0-17.6}] 0.45 7
}
