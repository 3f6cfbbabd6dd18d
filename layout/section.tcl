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

# PORTS of a cell, moved by X Y: name -> {layer x1 y1 x2 y2}
proc section::ports {ports x y} {
    set moved {}
    dict for {name port} $ports {
        lassign $port layer x1 y1 x2 y2
        dict set moved $name [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] \
            [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $moved
}

proc section::centre_y {port} {
    return [expr {([lindex $port 2] + [lindex $port 4]) / 2.0}]
}

proc section::centre_x {port} {
    return [expr {([lindex $port 1] + [lindex $port 3]) / 2.0}]
}

proc draw_section {sizes} {
    upvar 0 section::pitch pitch section::track track section::line line \
        section::gap gap section::drop drop

    # Leaf cells first, each noting its own ports
    set layout::ports {}
    draw_ota $sizes
    set ota_ports $layout::ports
    set layout::ports {}
    draw_mimpair $sizes
    set pair $layout::ports
    lassign $mimpair::outline left bottom right top

    cellname create section
    load section
    snap internal
    units microns

    # The pair on its own origin
    layout::place mimpair caps 0 0

    # The two ota centred under the pair, g1 below g2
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
    set g1 [section::ports $ota_ports $x_ota $y_g1]
    set g2 [section::ports $ota_ports $x_ota $y_g2]

    # Ota edges: the ports sit on the tap ring, so the ring's outer edge is
    # the outer edge of the west ports and the east ports
    set west [lindex [dict get $g1 INP] 1]
    set east [lindex [dict get $g1 INN] 3]

    # Wires beside the ota: x of each vertical met1 wire
    set x(A)    [expr {$west - 1 * $pitch}]
    set x(E_w)  [expr {$west - 2 * $pitch}]
    set x(VB)   [expr {$west - 3 * $pitch}]
    set x(VDD)  [expr {$west - 4 * $pitch}]
    set x(B)    [expr {$east + 1 * $pitch}]
    set x(E_e)  [expr {$east + 2 * $pitch}]
    set ring    $ota::ring
    set x(VSS)  [expr {$east - $ring / 2.0}]
    if {$x(VDD) - $line < $left} {
        error "section: the ota is too wide for the wires beside it"
    }

    # Wires below the pair: y of each horizontal met2 wire
    set stack_y $mimpair::tap_y
    set y0 [expr {$stack_y - $drop}]
    set index 0
    foreach net {A B E VB VDD VSS} {
        set y($net) [expr {$y0 - $index * $pitch}]
        incr index
    }
    set cell_bottom [expr {$y(VSS) - $pitch}]

    # Straps of the pair down to met1 below its lower edge
    set strap $mimpair::strap
    foreach net {A B E} {
        set sx [section::centre_x [dict get $pair $net]]
        set sx_($net) $sx
        layout::vline m4 $sx $bottom $stack_y $strap
        layout::stack $sx $stack_y $mimpair::tap_size
    }
    set sx_(VSS) [section::centre_x [dict get $pair VSS]]

    # Ota ports out to the wires beside them, on met2
    foreach {ota port net} {
        g1 INP A    g1 VB VB    g1 VDD VDD
        g2 INP E_w  g2 VB VB    g2 VDD VDD
        g1 INN B    g1 OUT E_e  g2 INN B    g2 OUT B
    } {
        set box [dict get [set $ota] $port]
        set py [section::centre_y $box]
        if {[string match *_e $net] || $net eq "B"} {
            set from [lindex $box 3]
        } else {
            set from [lindex $box 1]
        }
        layout::hline m2 $py $from $x($net) $track
        layout::via1 $x($net) $py
        lappend reach($net) $py
    }

    # Vertical met1 wires beside the ota, down to their wire below the pair
    foreach {net row} {A A  E_w E  VB VB  VDD VDD  B B  E_e E} {
        set high [tcl::mathfunc::max {*}$reach($net)]
        layout::vline m1 $x($net) $high $y($row) $line
        layout::via1 $x($net) $y($row)
    }

    # VSS along the ota's east ring, from g2's ring down to its wire
    set ring_top [expr {$y_g2 + $oy2 - $ring}]
    layout::vline m1 $x(VSS) $ring_top $y(VSS) $ring
    layout::via1 $x(VSS) $y(VSS)

    # Pair straps down to their wires
    foreach net {A B E VSS} {
        layout::vline m1 $sx_($net) $stack_y $y($net) $line
        layout::via1 $sx_($net) $y($net)
    }

    # Wires below the pair, each out to an edge of the cell for its port
    set cell_left  $left
    set cell_right [expr {max($right, [lindex [layout::bounds caps] 2])}]
    set span(A)   [list $cell_left $sx_(A)]
    set span(VB)  [list $cell_left $x(VB)]
    set span(VDD) [list $cell_left $x(VDD)]
    set span(B)   [list $sx_(B) $cell_right]
    set span(E)   [list $x(E_w) $cell_right]
    set span(VSS) [list $x(VSS) $cell_right]
    foreach net {A B E VB VDD VSS} {
        lassign $span($net) from to
        layout::hline m2 $y($net) $from $to $track
    }

    # Ports on met2 at the cell's edges
    layout::edge_ports m2 $cell_left $cell_right [expr {2 * $track}] $track \
        [array get y] {
            A   west inout signal
            B   east inout signal
            E   east inout signal
            VB  west input  signal
            VDD west inout  power
            VSS east inout  ground
        }
}
