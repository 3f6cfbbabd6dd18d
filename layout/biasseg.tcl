# ---------------------------------------------------------------------------
# biasseg.tcl  Layout of one segment of the bias line
# ---------------------------------------------------------------------------

namespace eval biasseg {
    variable model    sky130_fd_pr__res_xhigh_po_0p35
    variable ring     0.5
    variable line     0.3

    # Ring to the resistor ends and to the outer units
    variable end_gap  0.8
    variable side_gap 0.8

    # Straps land this far in from each resistor end, on the end contact's
    # met1, which reaches about 2.1 um into the device
    variable reach    0.5

    # Set by draw_biasseg: the cell's outline
    variable outline {}
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# The resistor's units as one generator array; returns its cell
proc biasseg::generate {resistor} {
    variable model
    set parameters [dict merge [sky130::${model}_defaults] [list \
        w [dict get $resistor w] l [dict get $resistor l] \
        nx [dict get $resistor units] m 1 guard 0]]
    box values 0 0 0 0
    magic::gencell sky130::$model units {*}$parameters
    set definition [instance list celldef units]
    select cell units
    delete
    return $definition
}

# The array turned so that each unit runs along x, centred on X Y.
# Returns its outline.
proc biasseg::place {definition x y} {
    box values 0 0 0 0
    getcell $definition 90 child 0 0 parent [layout::grid $x]um [layout::grid $y]um
    identify units
    return [layout::bounds units]
}

# Centre heights of the units in the array OUTLINE, bottom up
proc biasseg::rows {outline width count} {
    lassign $outline - bottom - top
    set pitch 0.0
    if {$count > 1} {
        set pitch [expr {($top - $bottom - $width) / ($count - 1)}]
    }
    set rows {}
    for {set k 0} {$k < $count} {incr k} {
        lappend rows [expr {$bottom + $width / 2.0 + $k * $pitch}]
    }
    return $rows
}

# ---------------------------------------------------------------------------
# Wiring
# ---------------------------------------------------------------------------

# Units joined end to end in a serpentine from the west end of the lowest.
# Returns the side, west or east, where the last unit ends.
proc biasseg::serpentine {rows west east} {
    variable line
    set side east
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        set x [expr {$side eq "east" ? $east : $west}]
        layout::vline m1 $x $lower $upper $line
        set side [expr {$side eq "east" ? "west" : "east"}]
    }
    return $side
}

# T0 from the west edge to the lowest unit, and T1 from the last unit to
# the east edge, over a track above the array when the last unit ends
# west. Returns the heights of T0 and T1 at the edges.
proc biasseg::terminals {rows west east left right side track} {
    variable line
    set first [lindex $rows 0]
    set last  [lindex $rows end]
    layout::hline m1 $first $left $west $line
    if {$side eq "east"} {
        layout::hline m1 $last $east $right $line
        return [list $first $last]
    }
    set half [expr {$line / 2.0}]
    layout::vline m1 $west $last [expr {$track + $half}] $line
    layout::hline m1 $track [expr {$west - $half}] $right $line
    return [list $first $track]
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

proc draw_biasseg {sizes} {
    upvar 0 biasseg::ring ring biasseg::line line biasseg::end_gap end_gap \
        biasseg::side_gap side_gap biasseg::reach reach

    set resistor [dict get $sizes biasseg resistor]
    set width [dict get $resistor w]
    set count [dict get $resistor units]

    layout::cell biasseg

    # Array placed once to find its size, then again clear of the ring
    set definition [biasseg::generate $resistor]
    lassign [biasseg::place $definition 0 0] x1 y1
    select cell units
    delete
    set outline [biasseg::place $definition [expr {$ring + $end_gap - $x1}] \
        [expr {$ring + $side_gap - $y1}]]
    lassign $outline x1 y1 x2 y2
    set rows [biasseg::rows $outline $width $count]
    set pitch [expr {$count > 1 ? [lindex $rows 1] - [lindex $rows 0] : 1.0}]

    # Serpentine and terminals, with the return track one pitch above the
    # array
    set track [expr {[lindex $rows end] + $pitch}]
    set right [expr {$x2 + $end_gap + $ring}]
    set west  [expr {$x1 + $reach}]
    set east  [expr {$x2 - $reach}]
    set last  [biasseg::serpentine $rows $west $east]
    lassign [biasseg::terminals $rows $west $east 0 $right $last $track] t0 t1

    # T1 lies as far below the top as T0 above the bottom, so a segment
    # flipped upside down meets the next one at the same height
    set height [expr {max($t0 + $t1, $y2 + $side_gap + $ring, \
        $t1 + $line / 2.0 + $side_gap + $ring)}]

    # Substrate ring on VSS, with met1 only where no terminal crosses it
    layout::tap_ring p 0 0 $right $height $ring {n s}

    # Ports
    set half [expr {$line / 2.0}]
    layout::port T0 1 m1 0 [expr {$t0 - $half}] $ring [expr {$t0 + $half}]
    layout::port T1 2 m1 [expr {$right - $ring}] [expr {$t1 - $half}] $right [expr {$t1 + $half}]
    layout::port VSS 3 m1 0 0 $right $ring inout ground

    set biasseg::outline [list 0 0 $right $height]
}
