# lacmix core layout: Magic draws the three cells of the drawn core with the
# kit's own device generators, one cell a run:
#   cd build/layout && LACMIX_CELL=lacmix_quad magic -dnull -noconsole \
#     -rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc ../../layout/lacmix_core.tcl
# It writes build/layout/CELL.gds (never committed). Each cell's placement and
# wires are in layout/CELL.tcl, a proc draw_CELL; this file holds what the
# three share: the generator call, placement, straight wires and port labels.
# No router: every wire is a straight box between two drawn points.

set here [file dirname [file normalize [info script]]]
set cell $env(LACMIX_CELL)
snap internal
drc off
crashbackups stop

# One device from the kit's generator into its own cell (the generator's own
# procs, since magic::gencell under -dnull leaves the edit cell inside it).
# w is per finger: 4 um in 2 fingers is `w 2.0 nf 2`.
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

# Place CHILD into the edit cell PARENT with its lower left at (x, y) um;
# orient is one of 0 90 180 270 v h (Magic's orientations). Returns the instance name.
proc place {parent child x y {orient 0} {name ""}} {
    load $parent -silent
    box values ${x}um ${y}um ${x}um ${y}um
    getcell $child child ll $orient
    if {$name ne ""} { identify $name }
    return [lindex [what -list] 2 0]
}

# A straight wire: a rectangle of LAYER from (x1, y1) to (x2, y2) um.
proc wire {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# A port label on metal in the top cell, in the schematic's port order.
proc pin {name layer x1 y1 x2 y2 order} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
    select area label
    port make $order
    select clear
}

source [file join $here $cell.tcl]
draw_$cell
load $cell -silent
select top cell

gds write $cell.gds
quit -noprompt
