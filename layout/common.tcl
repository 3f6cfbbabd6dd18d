# ---------------------------------------------------------------------------
# common.tcl  Magic drawing helpers shared by the layout generators
# ---------------------------------------------------------------------------
# Every coordinate is in um and is snapped to the 5 nm grid.

namespace eval layout {
    # One-finger mos of the kit generator, measured from the gate edge
    variable strip_offset 0.145
    variable strip_width  0.23

    variable contact      0.17
    variable via1         0.26
    variable via1_grow    0.05
}

# ---------------------------------------------------------------------------
# Paint
# ---------------------------------------------------------------------------

# New cell NAME, edited in um on the internal grid
proc layout::cell {name} {
    cellname create $name
    load $name
    snap internal
    units microns
}

proc layout::grid {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]
}

proc layout::rect {layer x1 y1 x2 y2} {
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    paint $layer
}

# Rectangle of WIDTH centred on the vertical line at X
proc layout::vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] \
        [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Rectangle of WIDTH centred on the horizontal line at Y
proc layout::hline {layer y x1 x2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] \
        [expr {max($x1, $x2)}] [expr {$y + $half}]
}

# Via1 centred on X Y with its met1 pad wide and its met2 pad tall
proc layout::via1 {x y} {
    variable via1
    variable via1_grow
    set half [expr {$via1 / 2.0}]
    set wide [expr {$half + $via1_grow}]
    rect m1 [expr {$x - $wide}] [expr {$y - $half}] [expr {$x + $wide}] [expr {$y + $half}]
    rect m2 [expr {$x - $half}] [expr {$y - $wide}] [expr {$x + $half}] [expr {$y + $wide}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# Square of SIZE centred on X Y
proc layout::square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Met1 to met4 stacked on X Y, each metal a square of SIZE. Magic draws each
# via as its cut with the metal surround, so its smallest drawn size is wider
# than the cut itself.
proc layout::stack {x y size} {
    foreach {layer side} [list m1 $size via1 0.26 m2 $size via2 0.28 \
            m3 $size via3 0.32 m4 $size] {
        square $layer $x $y $side
    }
}

# ---------------------------------------------------------------------------
# Tap ring
# ---------------------------------------------------------------------------

# Closed tap ring of WIDTH inside the outline, with li1 all round and met1
# on the SIDES listed (n s e w). KIND is p (substrate) or n (well).
proc layout::tap_ring {kind x1 y1 x2 y2 width sides} {
    variable contact
    switch -- $kind {
        p { set diffusion psd; set cut psc }
        n { set diffusion nsd; set cut nsc }
        default { error "tap_ring: kind '$kind' is not p or n" }
    }
    set middle [expr {$width / 2.0}]
    set inner(w) [expr {$x1 + $width}]
    set inner(e) [expr {$x2 - $width}]
    set inner(s) [expr {$y1 + $width}]
    set inner(n) [expr {$y2 - $width}]
    set side(s) [list $x1 $y1 $x2 $inner(s)]
    set side(n) [list $x1 $inner(n) $x2 $y2]
    set side(w) [list $x1 $y1 $inner(w) $y2]
    set side(e) [list $inner(e) $y1 $x2 $y2]

    foreach name {n s e w} {
        rect $diffusion {*}$side($name)
        rect li {*}$side($name)
    }

    # Cuts stop short of the corners to keep the cut spacing across them
    set end [expr {$width + 2.0 * $contact}]
    set line(s) [list h [expr {$y1 + $middle}] [expr {$x1 + $end}] [expr {$x2 - $end}]]
    set line(n) [list h [expr {$y2 - $middle}] [expr {$x1 + $end}] [expr {$x2 - $end}]]
    set line(w) [list v [expr {$x1 + $middle}] [expr {$y1 + $end}] [expr {$y2 - $end}]]
    set line(e) [list v [expr {$x2 - $middle}] [expr {$y1 + $end}] [expr {$y2 - $end}]]
    foreach name {n s e w} {
        lassign $line($name) direction at from to
        set layers [list $cut]
        if {$name in $sides} {
            rect m1 {*}$side($name)
            lappend layers mcon
        }
        foreach layer $layers {
            if {$direction eq "h"} {
                hline $layer $at $from $to $contact
            } else {
                vline $layer $at $from $to $contact
            }
        }
    }
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

# Place the kit's generated device NAME with its origin on X Y and return
# its bounding box
proc layout::device {name model x y parameters} {
    box values 0 0 0 0
    magic::gencell sky130::$model $name {*}$parameters
    set definition [instance list celldef $name]
    select cell $name
    delete
    return [place $definition $name $x $y]
}

# Place the cell CELL as instance NAME with its origin on X Y and return the
# instance's bounding box
proc layout::place {cell name x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [grid $x]um [grid $y]um
    identify $name
    return [bounds $name]
}

proc layout::bounds {instance} {
    select cell $instance
    set saved [units]
    units microns
    set values [box values]
    units {*}$saved
    select clear
    return $values
}

# Centres of the source/drain strips of a one-finger device of length L
proc layout::strips {x l} {
    variable strip_offset
    set reach [expr {$l / 2.0 + $strip_offset}]
    return [list [expr {$x - $reach}] [expr {$x + $reach}]]
}

# ---------------------------------------------------------------------------
# Ports
# ---------------------------------------------------------------------------

# Each port drawn is kept in ports, by name, as {layer x1 y1 x2 y2}, so that
# a parent cell can reach the ports of the cell drawn last
namespace eval layout {
    variable ports {}
}

proc layout::port {name index layer x1 y1 x2 y2 {class inout} {use signal}} {
    variable ports
    dict set ports $name [list $layer $x1 $y1 $x2 $y2]
    box values [grid $x1]um [grid $y1]um [grid $x2]um [grid $y2]um
    label $name c $layer
    magic::port make $index
    magic::port $name class $class
    magic::port $name use $use
}

# Ports of TABLE, {net side class use} each, numbered from INDEX: a LENGTH by
# WIDTH rectangle on LAYER at the west edge LEFT or the east edge RIGHT,
# centred on the net's height in the dict HEIGHTS. Returns the next index.
proc layout::edge_ports {layer left right length width heights table {index 1}} {
    set half [expr {$width / 2.0}]
    foreach {net side class use} $table {
        switch -- $side {
            west    { set x $left }
            east    { set x [expr {$right - $length}] }
            default { error "edge_ports: side '$side' is not west or east" }
        }
        set y [dict get $heights $net]
        port $net $index $layer $x [expr {$y - $half}] \
            [expr {$x + $length}] [expr {$y + $half}] $class $use
        incr index
    }
    return $index
}

# ---------------------------------------------------------------------------
# Unit rows and child ports
# ---------------------------------------------------------------------------

# Kit generator parameters of a one-finger unit of DEVICE, a dict with w and l
proc layout::unit_parameters {device} {
    return [list w [dict get $device w] l [dict get $device l] nf 1 m 1 \
        guard 0 topc 0 botc 1 polycov 50 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]
}

# Units of a row of ROLES (role count pairs) at PITCH around CENTRE, each
# as {name x drain} and named role_1, role_2 and so on. The drain of each
# unit faces the row centre, or the row ends when OUTWARD is set.
proc layout::row {roles centre pitch {outward 0}} {
    set units {}
    set numbers {}
    foreach {role count} $roles {
        for {set index 1} {$index <= $count} {incr index} {
            dict incr numbers $role
            lappend units ${role}_[dict get $numbers $role]
        }
    }
    set count [llength $units]
    set placed {}
    for {set k 0} {$k < $count} {incr k} {
        set offset [expr {$k - ($count - 1) / 2.0}]
        set x [expr {$centre + $offset * $pitch}]
        set left [expr {$offset < 0}]
        if {$outward} {
            set drain [expr {$left ? "left" : "right"}]
        } else {
            set drain [expr {$left ? "right" : "left"}]
        }
        lappend placed [list [lindex $units $k] $x $drain]
    }
    return $placed
}

# PORTS of a child cell placed at X Y, as the parent sees them
proc layout::moved_ports {ports x y} {
    set moved {}
    dict for {name port} $ports {
        lassign $port layer x1 y1 x2 y2
        dict set moved $name [list $layer [expr {$x1 + $x}] [expr {$y1 + $y}] \
            [expr {$x2 + $x}] [expr {$y2 + $y}]]
    }
    return $moved
}

# Centre of a port {layer x1 y1 x2 y2}
proc layout::port_x {port} {
    return [expr {([lindex $port 1] + [lindex $port 3]) / 2.0}]
}

proc layout::port_y {port} {
    return [expr {([lindex $port 2] + [lindex $port 4]) / 2.0}]
}
