# ---------------------------------------------------------------------------
# mimpair.tcl  Layout of the C1 and C2 MiM pair
# ---------------------------------------------------------------------------

namespace eval mimpair {
    # Gap between the bottom plates of neighbouring units, the kit
    # generator's own value
    variable plate_space 1.2

    # Tap below C1, clear of unrelated metal3 by more than capm.11
    variable tap_drop    3.0
    variable tap_size    1.0
    variable strap       0.52

    # Set by draw_mimpair: the columns' outline and the tap's height
    variable outline {}
    variable tap_y   {}
}

# One column of UNITS MiM devices; returns its outline
proc mimpair::column {name device x y} {
    variable plate_space
    set parameters [dict merge [sky130::sky130_fd_pr__cap_mim_m3_1_defaults] [list \
        w [dict get $device w] l [dict get $device l] \
        nx 1 ny [dict get $device units] cap_spacing $plate_space]]
    return [layout::device $name sky130_fd_pr__cap_mim_m3_1 $x $y $parameters]
}

# Substrate tap on X Y, stacked from p-tap up to met4
proc mimpair::tap {x y} {
    variable tap_size
    foreach {layer size} [list psd $tap_size li $tap_size psc 0.17 mcon 0.17] {
        layout::square $layer $x $y $size
    }
    layout::stack $x $y $tap_size
}

# C2 on the left, C1 beside it at one plate gap; returns both outlines
proc mimpair::place {pair} {
    variable plate_space
    set c2 [column c2 [dict get $pair c2] 0 0]
    set width [expr {[lindex $c2 2] - [lindex $c2 0]}]
    set c1 [column c1 [dict get $pair c1] [expr {$width + $plate_space}] 0]
    return [list $c2 $c1]
}

# Plate straps of the generator in cell coordinates, by the net each
# carries: the top and bottom plates of C2, then those of C1
proc mimpair::straps {c2 c1} {
    variable strap
    return [list \
        A   [expr {([lindex $c2 0] + [lindex $c2 2]) / 2.0 - 0.73}] \
        B   [expr {[lindex $c2 2] - $strap / 2.0}] \
        E   [expr {([lindex $c1 0] + [lindex $c1 2]) / 2.0 - 0.73}] \
        VSS [expr {[lindex $c1 2] - $strap / 2.0}]]
}

# Substrate tap on the VSS strap at X, below the columns' lower edge
# BOTTOM; returns the tap's height
proc mimpair::route {x bottom} {
    variable tap_drop
    variable strap
    set tap_y [expr {$bottom - $tap_drop}]
    layout::vline m4 $x $bottom $tap_y $strap
    tap $x $tap_y
    return $tap_y
}

# Ports on met4 at the top edge, painted in this cell to carry the labels
proc mimpair::ports {straps top} {
    variable strap
    set low [expr {$top - $strap}]
    set index 1
    dict for {name x} $straps {
        set half [expr {$strap / 2.0}]
        layout::rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $top
        layout::port $name $index m4 [expr {$x - $half}] $low [expr {$x + $half}] $top
        incr index
    }
    port VSS use ground
}

proc draw_mimpair {sizes} {
    cellname create mimpair
    load mimpair

    lassign [mimpair::place [dict get $sizes mimpair]] c2 c1
    lassign $c2 left bottom - top
    set right  [lindex $c1 2]
    set straps [mimpair::straps $c2 $c1]
    set tap_y  [mimpair::route [dict get $straps VSS] $bottom]
    mimpair::ports $straps $top

    # Outline of the two columns and the tap height, for a parent cell
    set mimpair::outline [list $left $bottom $right $top]
    set mimpair::tap_y $tap_y
}
