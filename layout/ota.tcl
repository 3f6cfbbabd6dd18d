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

# ---------------------------------------------------------------------------
# Plan
# ---------------------------------------------------------------------------

# Device, kit model and unit count of each role in the sizing
proc ota::devices {sizes} {
    set ota [dict get $sizes ota]
    set plan {}
    foreach role {input bump tail load} {
        set device [dict get $ota $role]
        dict set plan device $role $device
        dict set plan model  $role sky130_fd_pr__[dict get $device model]
        dict set plan units  $role [dict get $device units]
    }
    if {[dict get $plan units bump] % 2} {
        error "ota: bump units must split evenly between the two sides"
    }
    return $plan
}

# Outline of each role's unit, from a probe placed and deleted again
proc ota::outlines {plan} {
    variable row_space
    foreach role {input bump tail load} {
        dict set plan outline $role [layout::device probe \
            [dict get $plan model $role] 0 0 \
            [layout::unit_parameters [dict get $plan device $role]]]
        select cell probe
        delete
    }
    lassign [dict get $plan outline input] nx1 - nx2
    dict set plan device_pitch [expr {$nx2 - $nx1 + $row_space}]
    return $plan
}

# Rows, with the cell's lower left corner on the origin
proc ota::rows {plan} {
    variable row_space
    variable ring
    array set units [dict get $plan units]
    set device_pitch [dict get $plan device_pitch]
    set nx1 [lindex [dict get $plan outline input] 0]

    set half   [expr {$units(bump) / 2}]
    set roles  [list bump_p $half bump_n $half input_p $units(input) \
        input_n $units(input) bump_n $half bump_p $half]
    set count  [expr {2 * $units(bump) + 2 * $units(input)}]
    set span   [expr {($count - 1) * $device_pitch}]
    set centre [layout::grid [expr {$span / 2.0 - $nx1 + $row_space + $ring}]]
    dict set plan left   0.0
    dict set plan right  [expr {2.0 * $centre}]
    dict set plan middle [layout::row $roles $centre $device_pitch]
    dict set plan bottom [layout::row [list tail $units(tail)] $centre $device_pitch 1]
    dict set plan top    [layout::row [list load_d $units(load) load_o $units(load)] \
        $centre $device_pitch]
    return $plan
}

# Heights, bottom up: the tracks of the nets in y, then the rows and wells
proc ota::heights {plan} {
    variable ring
    variable track
    variable pitch
    variable gap
    variable well_margin
    variable well_ring
    lassign [dict get $plan outline input] - ny1 - ny2
    lassign [dict get $plan outline load]  - py1 - py2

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

    dict set plan y [array get y]
    foreach name {tail_y middle_y load_y well_bottom well_top height} {
        dict set plan $name [set $name]
    }
    return $plan
}

# ---------------------------------------------------------------------------
# Drawing
# ---------------------------------------------------------------------------

# Every unit of the three rows with its wires; returns the x of each wire
# by net
proc ota::place {plan} {
    set taps {}
    foreach {row row_y} {bottom tail_y middle middle_y top load_y} {
        foreach unit [dict get $plan $row] {
            set taps [ota::unit $plan $unit [dict get $plan $row_y] $taps]
        }
    }
    return $taps
}

# One unit on ROW_Y with met1 wires from its source, drain and gate up or
# down to the tracks; returns TAPS with the x of each wire added
proc ota::unit {plan unit row_y taps} {
    variable line
    variable strip_out
    array set y [dict get $plan y]
    lassign $unit name x drain
    set role [regsub {_[0-9]+$} $name {}]
    set size [lindex [split $role _] 0]
    set device [dict get $plan device $size]

    set box [layout::device $name [dict get $plan model $size] $x $row_y \
        [layout::unit_parameters $device]]
    lassign [ota::nets $role] source gate drain_net
    lassign [layout::strips $x [dict get $device l]] west east
    set west [expr {$west - $strip_out}]
    set east [expr {$east + $strip_out}]
    if {$drain eq "left"} {
        set ends [list $west $drain_net $east $source]
    } else {
        set ends [list $west $source $east $drain_net]
    }
    foreach {strip net} $ends {
        layout::vline m1 $strip $row_y $y($net) $line
        dict lappend taps $net $strip
        if {$size eq "load" && $net eq "VDD"} {
            layout::vline m1 $strip $row_y $y(WELL) $line
        }
    }
    set contact [expr {[lindex $box 1] + 0.15}]
    layout::vline m1 $x $contact $y($gate) $line
    dict lappend taps $gate $x
    return $taps
}

# Met2 tracks with a via1 on each wire; the nets with a port run on to the
# cell edge
proc ota::route {plan taps} {
    variable track
    array set y [dict get $plan y]
    set left  [dict get $plan left]
    set right [dict get $plan right]

    set edge(INP) [list $left {}]
    set edge(INN) [list {} $right]
    set edge(OUT) [list {} $right]
    set edge(VB)  [list $left $right]
    set edge(VDD) [list $left $right]
    foreach net {VB TAIL INN INP BUMP VDD MIRROR OUT} {
        set xs [lsort -real [dict get $taps $net]]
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
}

# Substrate ring on VSS and the load's well
proc ota::rings {plan} {
    variable ring
    variable well_margin
    lassign [dict get $plan outline load] px1 - px2
    set top         [dict get $plan top]
    set well_bottom [dict get $plan well_bottom]
    set well_top    [dict get $plan well_top]

    set well_left  [expr {[lindex $top 0 1] + $px1 - $well_margin - $ring}]
    set well_right [expr {[lindex $top end 1] + $px2 + $well_margin + $ring}]
    layout::rect nwell [expr {$well_left - 0.2}] [expr {$well_bottom - 0.2}] \
        [expr {$well_right + 0.2}] [expr {$well_top + 0.2}]
    layout::tap_ring n $well_left $well_bottom $well_right $well_top $ring {n}
    layout::tap_ring p [dict get $plan left] 0 [dict get $plan right] \
        [dict get $plan height] $ring {n s e w}
}

proc ota::ports {plan} {
    variable ring
    variable track
    set left  [dict get $plan left]
    set right [dict get $plan right]
    set index [layout::edge_ports m2 $left $right $ring $track [dict get $plan y] {
        INP west input  signal
        INN east input  signal
        OUT east output signal
        VB  west input  signal
        VDD west inout  power
    }]
    layout::port VSS $index m1 $left 0 [expr {$left + $ring}] $ring inout ground
}

proc draw_ota {sizes} {
    set plan [ota::devices $sizes]

    layout::cell ota

    set plan [ota::outlines $plan]
    set plan [ota::rows $plan]
    set plan [ota::heights $plan]
    set taps [ota::place $plan]
    ota::route $plan $taps
    ota::rings $plan
    ota::ports $plan
}
