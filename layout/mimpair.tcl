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

proc draw_mimpair {sizes} {
    variable mimpair::plate_space
    variable mimpair::tap_drop
    variable mimpair::strap

    cellname create mimpair
    load mimpair
    set pair [dict get $sizes mimpair]

    # C2 on the left, C1 beside it at one plate gap
    set c2 [mimpair::column c2 [dict get $pair c2] 0 0]
    set width [expr {[lindex $c2 2] - [lindex $c2 0]}]
    set c1 [mimpair::column c1 [dict get $pair c1] [expr {$width + $plate_space}] 0]
    lassign $c2 left bottom - top
    set right [lindex $c1 2]

    # Plate straps of the generator, in cell coordinates
    set c2_top    [expr {([lindex $c2 0] + [lindex $c2 2]) / 2.0 - 0.73}]
    set c1_top    [expr {([lindex $c1 0] + [lindex $c1 2]) / 2.0 - 0.73}]
    set c2_bottom [expr {[lindex $c2 2] - $strap / 2.0}]
    set c1_bottom [expr {[lindex $c1 2] - $strap / 2.0}]

    # Substrate tap on the VSS strap
    set tap_y [expr {$bottom - $tap_drop}]
    layout::vline m4 $c1_bottom $bottom $tap_y $strap
    mimpair::tap $c1_bottom $tap_y

    # Ports on met4 at the top edge, painted in this cell to carry the labels
    set low [expr {$top - $strap}]
    set index 1
    foreach {name x} [list A $c2_top B $c2_bottom E $c1_top VSS $c1_bottom] {
        set half [expr {$strap / 2.0}]
        layout::rect m4 [expr {$x - $half}] $low [expr {$x + $half}] $top
        layout::port $name $index m4 [expr {$x - $half}] $low [expr {$x + $half}] $top
        incr index
    }
    port VSS use ground

    # Outline of the two columns and the tap height, for a parent cell
    set mimpair::outline [list $left $bottom $right $top]
    set mimpair::tap_y $tap_y
}
