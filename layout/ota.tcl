# ---------------------------------------------------------------------------
# ota.tcl  Layout of the bump-linearised transconductor
# ---------------------------------------------------------------------------

namespace eval ota {
    variable ring        0.5
    variable track       0.3
    variable pitch       0.8
    variable gap         0.5
    variable row_space   1.0
    variable well_margin 0.5
    variable well_ring   0.8
    variable line        0.23
    # Source and drain wires sit this far outside the device's own strips,
    # to clear the gate contact's met1 below the channel by met1.2
    variable strip_out   0.1
}

# Source, gate and drain nets of each device, as in the schematic
proc ota::nets {role} {
    return [dict get {
        input_p {TAIL INP MIRROR}
        input_n {TAIL INN OUT}
        bump_p  {TAIL INP BUMP}
        bump_n  {BUMP INN VDD}
        load_d  {VDD MIRROR MIRROR}
        load_o  {VDD MIRROR OUT}
        tail    {VSS VB TAIL}
    } $role]
}

# Row of ROLES (role units pairs) at pitch PITCH around X; the drain of
# each unit faces the row centre, or the row ends when OUTWARD is set
proc ota::row {roles centre pitch {outward 0}} {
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

proc ota::parameters {device} {
    return [list w [dict get $device w] l [dict get $device l] nf 1 m 1 \
        guard 0 topc 0 botc 1 polycov 50 full_metal 1 \
        viasrc 100 viadrn 100 viagate 100]
}

proc draw_ota {sizes} {
    upvar 0 ota::ring ring ota::track track ota::pitch pitch ota::gap gap \
        ota::row_space row_space ota::well_margin well_margin \
        ota::well_ring well_ring ota::line line ota::strip_out strip_out

    set ota [dict get $sizes ota]
    foreach role {input bump tail load} {
        set device($role) [dict get $ota $role]
        set model($role)  sky130_fd_pr__[dict get $device($role) model]
        set units($role)  [dict get $device($role) units]
    }
    if {$units(bump) % 2} {
        error "ota: bump units must split evenly between the two sides"
    }
    set half [expr {$units(bump) / 2}]

    cellname create ota
    load ota
    snap internal
    units microns

    # Device outlines
    foreach role {input bump tail load} {
        set outline($role) [layout::device probe $model($role) 0 0 \
            [ota::parameters $device($role)]]
        select cell probe
        delete
    }
    lassign $outline(input) nx1 ny1 nx2 ny2
    lassign $outline(load)  px1 py1 px2 py2
    set device_pitch [expr {$nx2 - $nx1 + $row_space}]

    # Rows, with the cell's lower left corner on the origin
    set roles [list bump_p $half bump_n $half input_p $units(input) \
        input_n $units(input) bump_n $half bump_p $half]
    set count  [expr {2 * $units(bump) + 2 * $units(input)}]
    set span   [expr {($count - 1) * $device_pitch}]
    set left   0.0
    set centre [layout::grid [expr {$span / 2.0 - $nx1 + $row_space + $ring}]]
    set right  [expr {2.0 * $centre}]
    set middle [ota::row $roles $centre $device_pitch]
    set bottom [ota::row [list tail $units(tail)] $centre $device_pitch 1]
    set top    [ota::row [list load_d $units(load) load_o $units(load)] $centre $device_pitch]

    # Heights, bottom up
    set y(VSS)    [expr {$ring / 2.0}]
    set y(VB)     [expr {$ring + $gap + $track / 2.0}]
    set tail_y    [expr {$y(VB) + $gap - $ny1}]
    set y(TAIL)   [expr {$tail_y + $ny2 + $gap}]
    set y(INN)    [expr {$y(TAIL) + $pitch}]
    set y(INP)    [expr {$y(INN) + $pitch}]
    set middle_y  [expr {$y(INP) + $gap - $ny1}]
    set y(BUMP)   [expr {$middle_y + $ny2 + $gap}]
    set y(VDD)    [expr {$y(BUMP) + $pitch}]
    set y(MIRROR) [expr {$y(VDD) + $pitch}]
    set y(OUT)    [expr {$y(MIRROR) + $pitch}]
    set well_bottom [expr {$y(OUT) + $gap + $track}]
    set load_y    [expr {$well_bottom + $ring + $well_margin - $py1}]
    set well_top  [expr {$load_y + $py2 + $well_margin + $ring}]
    set y(WELL)   [expr {$well_top - $ring / 2.0}]
    set height    [expr {$well_top + $well_ring + 2.0 * $ring}]

    # Devices and their wires
    foreach {rows role_y} [list $bottom $tail_y $middle $middle_y $top $load_y] {
        foreach unit $rows {
            lassign $unit name x drain
            set role [regsub {_[0-9]+$} $name {}]
            set size [lindex [split $role _] 0]
            set box [layout::device $name $model($size) $x $role_y \
                [ota::parameters $device($size)]]
            lassign [ota::nets $role] source gate drain_net
            lassign [layout::strips $x [dict get $device($size) l]] west east
            set west [expr {$west - $strip_out}]
            set east [expr {$east + $strip_out}]
            if {$drain eq "left"} {
                set ends [list $west $drain_net $east $source]
            } else {
                set ends [list $west $source $east $drain_net]
            }
            foreach {strip net} $ends {
                layout::vline m1 $strip $role_y $y($net) $line
                lappend taps($net) $strip
                if {$size eq "load" && $net eq "VDD"} {
                    layout::vline m1 $strip $role_y $y(WELL) $line
                }
            }
            set contact [expr {[lindex $box 1] + 0.15}]
            layout::vline m1 $x $contact $y($gate) $line
            lappend taps($gate) $x
        }
    }

    # Tracks
    set edge(INP) [list $left {}]
    set edge(INN) [list {} $right]
    set edge(OUT) [list {} $right]
    set edge(VB)  [list $left $right]
    set edge(VDD) [list $left $right]
    foreach net {VB TAIL INN INP BUMP VDD MIRROR OUT} {
        set xs [lsort -real $taps($net)]
        set from [lindex $xs 0]
        set to   [lindex $xs end]
        if {[info exists edge($net)]} {
            lassign $edge($net) west east
            if {$west ne ""} { set from $west }
            if {$east ne ""} { set to $east }
        }
        layout::hline m2 $y($net) $from $to $track
        foreach x $xs {
            layout::via1 $x $y($net)
        }
    }

    # Substrate ring on VSS and the load's well
    set well_left  [expr {[lindex $top 0 1] + $px1 - $well_margin - $ring}]
    set well_right [expr {[lindex $top end 1] + $px2 + $well_margin + $ring}]
    layout::rect nwell [expr {$well_left - 0.2}] [expr {$well_bottom - 0.2}] \
        [expr {$well_right + 0.2}] [expr {$well_top + 0.2}]
    layout::tap_ring n $well_left $well_bottom $well_right $well_top $ring {n}
    layout::tap_ring p $left 0 $right $height $ring {n s e w}

    # Ports
    set index [layout::edge_ports m2 $left $right $ring $track [array get y] {
        INP west input  signal
        INN east input  signal
        OUT east output signal
        VB  west input  signal
        VDD west inout  power
    }]
    layout::port VSS $index m1 $left 0 [expr {$left + $ring}] $ring inout ground
}
