# ---------------------------------------------------------------------------
# section.tcl  Layout of the basilar-membrane section
# ---------------------------------------------------------------------------
# Two ota and one mimpair, as in the schematic:
#   g1  INP=A INN=B OUT=E      g2  INP=E INN=B OUT=B      caps  A B E VSS
# The MiM pair lies over both ota. Its metal3 bottom plates cover the whole
# pair, so every wire under it is on met1 or met2: the nets leave the pair's
# straps on met4 below its lower edge, drop to met1 through a via stack, and
# run on met2 across and met1 up and down, with a via1 at each joint.

source [file join [file dirname [info script]] ota.tcl]
source [file join [file dirname [info script]] mimpair.tcl]

namespace eval section {
    # Pitch of the wires beside and below the ota
    variable pitch  1.0
    variable track  0.3
    variable line   0.23
    # Gap between the two ota
    variable gap    2.0
    # Bottom plates to the first wire below the pair, as in the pair's tap
    variable drop   1.6
}

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# The pair on its own origin and the two ota centred under it, g1 below g2;
# adds the ports of g1 and g2 and the top edge of g2
proc section::place {plan} {
    variable gap
    lassign [dict get $plan outline] left bottom right top
    layout::place mimpair caps 0 0

    set probe [layout::place ota probe 0 0]
    select cell probe
    delete
    lassign $probe ox1 oy1 ox2 oy2
    set ota_width  [expr {$ox2 - $ox1}]
    set ota_height [expr {$oy2 - $oy1}]
    set x_ota [layout::grid [expr {($left + $right - $ota_width) / 2.0 - $ox1}]]
    set y_g1  [layout::grid [expr {$bottom + $gap - $oy1}]]
    set y_g2  [layout::grid [expr {$y_g1 + $ota_height + $gap}]]
    layout::place ota g1 $x_ota $y_g1
    layout::place ota g2 $x_ota $y_g2

    set ota_ports [dict get $plan ota_ports]
    dict set plan g1 [layout::moved_ports $ota_ports $x_ota $y_g1]
    dict set plan g2 [layout::moved_ports $ota_ports $x_ota $y_g2]
    dict set plan ota_top [expr {$y_g2 + $oy2}]
    return $plan
}

# Wires beside the ota, the x of each vertical met1 wire. The ota's ports
# sit on its tap ring, so the ring's outer edge is the outer edge of the
# west ports and the east ports.
proc section::columns {plan} {
    variable pitch
    variable line
    set west [lindex [dict get $plan g1 INP] 1]
    set east [lindex [dict get $plan g1 INN] 3]

    set x(A)    [expr {$west - 1 * $pitch}]
    set x(E_w)  [expr {$west - 2 * $pitch}]
    set x(VB)   [expr {$west - 3 * $pitch}]
    set x(VDD)  [expr {$west - 4 * $pitch}]
    set x(B)    [expr {$east + 1 * $pitch}]
    set x(E_e)  [expr {$east + 2 * $pitch}]
    set x(VSS)  [expr {$east - $ota::ring / 2.0}]
    if {$x(VDD) - $line < [lindex [dict get $plan outline] 0]} {
        error "section: the ota is too wide for the wires beside it"
    }
    dict set plan x [array get x]
    return $plan
}

# Wires below the pair, the y of each horizontal met2 wire
proc section::rows {plan} {
    variable pitch
    variable drop
    set y0 [expr {$mimpair::tap_y - $drop}]
    set index 0
    foreach net {A B E VB VDD VSS} {
        dict set plan y $net [expr {$y0 - $index * $pitch}]
        incr index
    }
    return $plan
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Straps of the pair down to met1 below its lower edge; adds the x of each
# strap
proc section::straps {plan} {
    set bottom [lindex [dict get $plan outline] 1]
    set pair   [dict get $plan pair]
    foreach net {A B E} {
        set strap_x [layout::port_x [dict get $pair $net]]
        dict set plan strap $net $strap_x
        layout::vline m4 $strap_x $bottom $mimpair::tap_y $mimpair::strap
        layout::stack $strap_x $mimpair::tap_y $mimpair::tap_size
    }
    dict set plan strap VSS [layout::port_x [dict get $pair VSS]]
    return $plan
}

# Ota ports out to the wires beside them on met2, and those wires down on
# met1 to their wire below the pair
proc section::ota_wires {plan} {
    variable track
    variable line
    array set x [dict get $plan x]
    array set y [dict get $plan y]

    foreach {ota port net} {
        g1 INP A    g1 VB VB    g1 VDD VDD
        g2 INP E_w  g2 VB VB    g2 VDD VDD
        g1 INN B    g1 OUT E_e  g2 INN B    g2 OUT B
    } {
        set box [dict get $plan $ota $port]
        set port_y [layout::port_y $box]
        if {[string match *_e $net] || $net eq "B"} {
            set from [lindex $box 3]
        } else {
            set from [lindex $box 1]
        }
        layout::hline m2 $port_y $from $x($net) $track
        layout::via1 $x($net) $port_y
        lappend reach($net) $port_y
    }

    foreach {net row} {A A  E_w E  VB VB  VDD VDD  B B  E_e E} {
        set high [tcl::mathfunc::max {*}$reach($net)]
        layout::vline m1 $x($net) $high $y($row) $line
        layout::via1 $x($net) $y($row)
    }

    # VSS along the ota's east ring, from g2's ring down to its wire
    set ring $ota::ring
    set ring_top [expr {[dict get $plan ota_top] - $ring}]
    layout::vline m1 $x(VSS) $ring_top $y(VSS) $ring
    layout::via1 $x(VSS) $y(VSS)
}

# Pair straps down to their wires
proc section::pair_wires {plan} {
    variable line
    set stack_y $mimpair::tap_y
    foreach net {A B E VSS} {
        set strap_x [dict get $plan strap $net]
        set row_y   [dict get $plan y $net]
        layout::vline m1 $strap_x $stack_y $row_y $line
        layout::via1 $strap_x $row_y
    }
}

# Wires below the pair, each out to an edge of the cell for its port;
# returns the cell's west and east edges
proc section::buses {plan} {
    variable track
    array set x [dict get $plan x]
    array set strap [dict get $plan strap]
    lassign [dict get $plan outline] left - right
    set cell_left  $left
    set cell_right [expr {max($right, [lindex [layout::bounds caps] 2])}]

    set span(A)   [list $cell_left $strap(A)]
    set span(VB)  [list $cell_left $x(VB)]
    set span(VDD) [list $cell_left $x(VDD)]
    set span(B)   [list $strap(B) $cell_right]
    set span(E)   [list $x(E_w) $cell_right]
    set span(VSS) [list $x(VSS) $cell_right]
    foreach net {A B E VB VDD VSS} {
        lassign $span($net) from to
        layout::hline m2 [dict get $plan y $net] $from $to $track
    }
    return [list $cell_left $cell_right]
}

# Ports on met2 at the cell's edges
proc section::ports {plan edges} {
    variable track
    lassign $edges cell_left cell_right
    layout::edge_ports m2 $cell_left $cell_right [expr {2 * $track}] $track \
        [dict get $plan y] {
            A   west inout signal
            B   east inout signal
            E   east inout signal
            VB  west input  signal
            VDD west inout  power
            VSS east inout  ground
        }
}

proc draw_section {sizes} {
    # Leaf cells first, each noting its own ports
    set layout::ports {}
    draw_ota $sizes
    dict set plan ota_ports $layout::ports
    set layout::ports {}
    draw_mimpair $sizes
    dict set plan pair    $layout::ports
    dict set plan outline $mimpair::outline

    layout::cell section

    set plan [section::place $plan]
    set plan [section::columns $plan]
    set plan [section::rows $plan]
    set plan [section::straps $plan]
    section::ota_wires $plan
    section::pair_wires $plan
    section::ports $plan [section::buses $plan]
}
