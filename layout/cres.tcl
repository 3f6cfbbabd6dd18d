# ---------------------------------------------------------------------------
# cres.tcl  Layout of the fluid resistor and its bias
# ---------------------------------------------------------------------------
# Four blocks, bottom up, each of unit devices in pairs of rows that face a
# shared wiring channel:
#   well     res_p and bias_p in an n-well on T
#   sub      sink, down_d and down_o on the substrate
#   iso      res_n and bias_n in a p-well on T inside deep n-well
#   mirror   mirror_d, mirror_n and mirror_p in an n-well on VDD
# Every net leaves its channel on met2 to a met3 trunk at the cell's west or
# east side. The deep n-well and its n-well ring sit on T with the p-well,
# so the p-well's junction carries no signal; T then sees only the deep
# n-well's junction to the substrate.

namespace eval cres {
    variable ring        0.5
    variable track       0.3
    variable pitch       0.6
    variable gap         0.5
    variable row_space   0.6
    variable pair_space  1.7
    variable block_space 1.2
    variable well_margin 0.5
    variable well_over   0.2
    variable line        0.23
    variable strip_out   0.1
    variable row_most    10

    # Deep n-well: its n-well ring reaches 0.4 um outside and 1.03 um inside
    variable iso_ring    1.6
    variable iso_out     0.4
    variable iso_gap     0.6
    variable iso_space   4.2

    # Met3 trunks, west and east, in order from the cell edge
    variable trunk_width 0.3
    variable trunk_pitch 0.7
    variable trunks {
        west {P N T GN GP}
        east {VSS VDD VB MIRROR DOWN}
    }
}

# Source, gate and drain of each role, as in the schematic
proc cres::nets {role} {
    return [dict get {
        res_n    {N GN P}
        bias_n   {T GN GN}
        res_p    {N GP P}
        bias_p   {T GP GP}
        sink     {VSS VB MIRROR}
        mirror_d {VDD MIRROR MIRROR}
        mirror_n {VDD MIRROR GN}
        mirror_p {VDD MIRROR DOWN}
        down_d   {VSS DOWN DOWN}
        down_o   {VSS DOWN GP}
    } $role]
}

# Blocks, bottom up: name, roles (the majority first), tap kind and body
# net, and the well under the block. The nfet pair sits in deep n-well on T
# or on the substrate, as the sizing's body says.
proc cres::blocks {sizes} {
    set body [dict get $sizes cres body]
    if {[dict get $body pfet] ne "T"} {
        error "cres: the layout draws the pfet pair in a well on T, not on [dict get $body pfet]"
    }
    switch -- [dict get $body nfet] {
        T       { set pair {iso {bias_n res_n} p T iso} }
        VSS     { set pair {iso {bias_n res_n} p VSS {}} }
        default { error "cres: no layout for the nfet pair on [dict get $body nfet]" }
    }
    return [list \
        well   {bias_p res_p}               n T   nwell \
        sub    {down_d down_o sink}         p VSS {} \
        {*}$pair \
        mirror {mirror_d mirror_p mirror_n} n VDD nwell]
}

# ---------------------------------------------------------------------------
# Unit patterns
# ---------------------------------------------------------------------------

# Units of each role a row: an even share, with the remainder placed on
# pairs of rows mirrored about the block's middle, least filled first
proc cres::shares {roles counts rows} {
    set totals [lrepeat $rows 0]
    set shares {}
    foreach role $roles count $counts {
        set each [lrepeat $rows [expr {$count / $rows}]]
        set rest [expr {$count % $rows}]
        while {$rest > 0} {
            set best {}
            for {set low 0} {$low < ($rows + 1) / 2} {incr low} {
                set high [expr {$rows - 1 - $low}]
                if {$rest >= 2 && $low == $high && $rows > 1} { continue }
                if {$rest == 1 && $low != $high && $rows % 2} { continue }
                set fill [expr {[lindex $totals $low] + [lindex $each $low]}]
                if {$best eq "" || $fill <= [lindex $best 1]} {
                    set best [list $low $fill]
                }
            }
            set low [lindex $best 0]
            set high [expr {$rows - 1 - $low}]
            lset each $low [expr {[lindex $each $low] + 1}]
            incr rest -1
            if {$rest > 0 && $high != $low} {
                lset each $high [expr {[lindex $each $high] + 1}]
                incr rest -1
            }
        }
        for {set row 0} {$row < $rows} {incr row} {
            lset totals $row [expr {[lindex $totals $row] + [lindex $each $row]}]
        }
        lappend shares $each
    }
    return $shares
}

# One row: the minority roles spread evenly and mirrored about the row's
# middle, the majority role in every other place, a dummy at each end
proc cres::pattern {roles counts} {
    set length [tcl::mathop::+ {*}$counts]
    set slots [lrepeat $length [lindex $roles 0]]
    set taken [lrepeat $length 0]
    foreach role [lrange $roles 1 end] count [lrange $counts 1 end] {
        for {set k 0} {$k < ($count + 1) / 2} {incr k} {
            set want [expr {int(floor(($k + 0.5) * $length / double($count) - 0.5))}]
            if {$count % 2 && $k == $count / 2} {
                set places [cres::free $taken [expr {($length - 1) / 2}] 1]
            } else {
                set places [cres::free $taken $want 0]
            }
            foreach place $places {
                lset slots $place $role
                lset taken $place 1
            }
        }
    }
    return [list dummy {*}$slots dummy]
}

# Nearest free slot to PLACE and its mirror about the row's middle, or the
# nearest free slot alone when SINGLE is set
proc cres::free {taken place single} {
    set length [llength $taken]
    for {set step 0} {$step < $length} {incr step} {
        foreach candidate [list [expr {$place - $step}] [expr {$place + $step}]] {
            if {$candidate < 0 || $candidate >= $length || [lindex $taken $candidate]} {
                continue
            }
            if {$single} {
                return [list $candidate]
            }
            set mirror [expr {$length - 1 - $candidate}]
            if {$mirror != $candidate && ![lindex $taken $mirror]} {
                return [list $candidate $mirror]
            }
        }
    }
    error "cres: no free places left in a row of $length"
}

# Rows of a block, bottom up: an even count of rows of at most row_most units
proc cres::rows {sizes roles} {
    variable row_most
    set cres [dict get $sizes cres]
    set counts {}
    foreach role $roles {
        lappend counts [dict get $cres $role units]
    }
    set total [tcl::mathop::+ {*}$counts]
    set rows [expr {2 * int(ceil($total / (2.0 * $row_most)))}]
    set shares [cres::shares $roles $counts $rows]
    set result {}
    for {set row 0} {$row < $rows} {incr row} {
        set row_counts {}
        foreach share $shares {
            lappend row_counts [lindex $share $row]
        }
        set units [cres::pattern $roles $row_counts]

        # The upper half mirrors the lower through the block's centre
        if {$row >= $rows / 2} {
            set units [lreverse $units]
        }
        lappend result $units
    }
    return $result
}

# ---------------------------------------------------------------------------
# Geometry
# ---------------------------------------------------------------------------

# Kit generator parameters of a unit, its gate contact facing the channel
proc cres::parameters {device contact} {
    set top [expr {$contact eq "top"}]
    return [dict merge [layout::unit_parameters $device] \
        [list topc $top botc [expr {!$top}]]]
}

# Outline of a unit about its origin, for each contact side
proc cres::outline {model device} {
    set result {}
    foreach contact {top bottom} {
        dict set result $contact [layout::device probe $model 0 0 \
            [cres::parameters $device $contact]]
        select cell probe
        delete
    }
    return $result
}

# Space from a block's outer edge to its devices
proc cres::inset {well} {
    variable ring
    variable well_margin
    variable well_over
    variable iso_ring
    variable iso_gap
    set inset [expr {$ring + $well_margin}]
    switch -- $well {
        nwell   { set inset [expr {$inset + $well_over}] }
        iso     { set inset [expr {$inset + $iso_ring + $iso_gap}] }
    }
    return $inset
}

# Nets of a row that need a track, in trunk order
proc cres::row_nets {units body} {
    variable trunks
    set used {}
    foreach unit $units {
        if {$unit eq "dummy"} {
            lappend used $body
        } else {
            lappend used {*}[cres::nets $unit]
        }
    }
    set ordered {}
    foreach net [concat {*}[dict values $trunks]] {
        if {$net in $used} {
            lappend ordered $net
        }
    }
    return $ordered
}

# Height of a pair of rows with its channel
proc cres::pair_height {outlines lower upper body} {
    variable gap
    variable pitch
    set tracks [expr {[llength [cres::row_nets $lower $body]] \
        + [llength [cres::row_nets $upper $body]]}]
    lassign [dict get $outlines top] - low_y1 - low_y2
    lassign [dict get $outlines bottom] - up_y1 - up_y2
    return [expr {($low_y2 - $low_y1) + ($up_y2 - $up_y1) \
        + 2.0 * $gap + $tracks * $pitch}]
}

# Width and height of a block, to its outer edge
proc cres::block_size {outlines rows body well} {
    variable row_space
    variable pair_space
    lassign [dict get $outlines top] x1 - x2 -
    set device_pitch [expr {$x2 - $x1 + $row_space}]
    set most 0
    foreach units $rows {
        set most [expr {max($most, [llength $units])}]
    }
    set inset [cres::inset $well]
    set width [expr {$most * $device_pitch - $row_space + 2.0 * $inset}]
    set height [expr {2.0 * $inset - $pair_space}]
    foreach {lower upper} $rows {
        set height [expr {$height + $pair_space \
            + [cres::pair_height $outlines $lower $upper $body]}]
    }
    return [list $width $height]
}

# ---------------------------------------------------------------------------
# Devices and wires
# ---------------------------------------------------------------------------

namespace eval cres {
    # Filled while drawing: vias on each track, keyed by net and height,
    # and the heights where each net joins its trunk
    variable taps   {}
    variable joints {}
    variable trunk_x {}
    variable numbers {}
}

proc cres::tap {net y x} {
    variable taps
    dict lappend taps [list $net [layout::grid $y]] $x
}

# Row of UNITS centred on X, device origins at Y. Strips and gates run to
# the tracks in TRACKS (net -> y) on met1, with a via1 on each.
proc cres::row {units model device contact x y pitch tracks body} {
    variable line
    variable strip_out
    variable numbers
    set count [llength $units]
    set l [dict get $device l]
    for {set k 0} {$k < $count} {incr k} {
        set role [lindex $units $k]
        set ux [expr {$x + ($k - ($count - 1) / 2.0) * $pitch}]
        dict incr numbers $role
        set name ${role}_[dict get $numbers $role]
        if {$role eq "dummy"} {
            lassign [list $body $body $body] source gate drain
        } else {
            lassign [cres::nets $role] source gate drain
        }
        set box [layout::device $name $model $ux $y [cres::parameters $device $contact]]

        # Source on the west strip and drain on the east one in every unit
        lassign [layout::strips $ux $l] west east
        foreach strip [list [expr {$west - $strip_out}] [expr {$east + $strip_out}]] \
                net [list $source $drain] {
            layout::vline m1 $strip $y [dict get $tracks $net] $line
            cres::tap $net [dict get $tracks $net] $strip
        }
        if {$contact eq "top"} {
            set reach [expr {[lindex $box 3] - 0.15}]
        } else {
            set reach [expr {[lindex $box 1] + 0.15}]
        }
        layout::vline m1 $ux $reach [dict get $tracks $gate] $line
        cres::tap $gate [dict get $tracks $gate] $ux
    }
}

# Pair of rows from Y up: the lower row with its gate contacts on top, the
# channel, the upper row. Returns the pair's top.
proc cres::pair {outlines lower upper model device x y body} {
    variable gap
    variable pitch
    variable row_space
    lassign [dict get $outlines top] x1 low_y1 x2 low_y2
    lassign [dict get $outlines bottom] - up_y1 - up_y2
    set device_pitch [expr {$x2 - $x1 + $row_space}]

    set low_y [expr {$y - $low_y1}]
    set track_y [expr {$low_y + $low_y2 + $gap + $pitch / 2.0}]
    foreach units [list $lower $upper] side {lower upper} {
        set tracks($side) {}
        foreach net [cres::row_nets $units $body] {
            dict set tracks($side) $net $track_y
            set track_y [expr {$track_y + $pitch}]
        }
    }
    set up_y [expr {$track_y - $pitch / 2.0 + $gap - $up_y1}]

    cres::row $lower $model $device top $x $low_y $device_pitch $tracks(lower) $body
    cres::row $upper $model $device bottom $x $up_y $device_pitch $tracks(upper) $body
    return [expr {$up_y + $up_y2}]
}

# Tracks on met2 from their vias to their trunks, with a via2 there
proc cres::tracks {} {
    variable taps
    variable joints
    variable trunk_x
    variable track
    dict for {key xs} $taps {
        lassign $key net y
        set trunk [dict get $trunk_x $net]
        set span [lsort -real [concat $xs $trunk]]
        layout::hline m2 $y [lindex $span 0] [lindex $span end] $track
        foreach x [lsort -unique -real $xs] {
            layout::via1 $x $y
        }
        cres::via2 $trunk $y
        dict lappend joints $net $y
    }
}

# Via2 centred on X Y with pads for its enclosures
proc cres::via2 {x y} {
    layout::square m2 $x $y 0.4
    layout::square m3 $x $y 0.4
    layout::square via2 $x $y 0.28
}

# ---------------------------------------------------------------------------
# Blocks
# ---------------------------------------------------------------------------

# Block with its lower left corner on X Y and the size SIZE: its rows, then
# its taps and wells
proc cres::block {sizes roles rows kind body well x y size} {
    variable pair_space
    set device [dict get $sizes cres [lindex $roles 0]]
    set model sky130_fd_pr__[dict get $device model]
    set outlines [cres::outline $model $device]
    lassign $size width height
    set inset [cres::inset $well]
    set centre [expr {$x + $width / 2.0}]
    set row_y [expr {$y + $inset}]
    set bars {}
    foreach {lower upper} $rows {
        set top [cres::pair $outlines $lower $upper $model $device $centre $row_y $body]
        set row_y [expr {$top + $pair_space}]
        lappend bars [expr {$top + $pair_space / 2.0}]
    }
    cres::taps $kind $body $well $x $y [expr {$x + $width}] [expr {$y + $height}]
    cres::bars $kind $well $x [expr {$x + $width}] [lrange $bars 0 end-1]
}

# Tap bars between pairs of rows, joined to the ring at both ends, so that
# no device lies more than the latch-up distance from a tap
proc cres::bars {kind well x1 x2 heights} {
    variable ring
    set inner [cres::inset $well]
    set inner [expr {$inner - $cres::well_margin - $ring}]
    set from [expr {$x1 + $inner + $ring}]
    set to   [expr {$x2 - $inner - $ring}]
    set diffusion [expr {$kind eq "p" ? "psd" : "nsd"}]
    set cut [expr {$kind eq "p" ? "psc" : "nsc"}]
    foreach y $heights {
        layout::hline $diffusion $y [expr {$from - $ring}] [expr {$to + $ring}] $ring
        layout::hline li $y [expr {$from - $ring}] [expr {$to + $ring}] $ring
        layout::hline $cut $y [expr {$from + 0.34}] [expr {$to - 0.34}] $layout::contact
    }
}

# Tap ring of the block on its body net, and its well
proc cres::taps {kind body well x1 y1 x2 y2} {
    variable ring
    variable well_over
    variable iso_ring
    variable iso_gap
    variable iso_out
    variable trunks
    set side [expr {$body in [dict get $trunks west] ? "w" : "e"}]
    set inner [expr {$well eq "nwell" ? $well_over : 0.0}]
    if {$well eq "iso"} {
        set inner [expr {$iso_ring + $iso_gap}]
    }
    set box [list [expr {$x1 + $inner}] [expr {$y1 + $inner}] \
        [expr {$x2 - $inner}] [expr {$y2 - $inner}]]
    layout::tap_ring $kind {*}$box $ring $side
    cres::ring_taps $body $box $side

    switch -- $well {
        nwell { layout::rect nwell $x1 $y1 $x2 $y2 }
        iso   { cres::isolation $x1 $y1 $x2 $y2 }
    }
}

# Via1 where each track of the ring's own net crosses the ring's met1 side
proc cres::ring_taps {net box side} {
    variable taps
    variable ring
    lassign $box x1 y1 x2 y2
    set x [expr {$side eq "w" ? $x1 + $ring / 2.0 : $x2 - $ring / 2.0}]
    dict for {key xs} $taps {
        lassign $key tap_net y
        if {$tap_net eq $net && $y > $y1 && $y < $y2} {
            cres::tap $net $y $x
        }
    }
}

# Deep n-well under the block, and its n-well ring over the edge with
# n-taps on T, joined where the T tracks cross the ring's west side
proc cres::isolation {x1 y1 x2 y2} {
    variable iso_ring
    variable iso_out
    variable ring
    layout::rect dnwell [expr {$x1 + $iso_out}] [expr {$y1 + $iso_out}] \
        [expr {$x2 - $iso_out}] [expr {$y2 - $iso_out}]
    set in_x1 [expr {$x1 + $iso_ring}]
    set in_x2 [expr {$x2 - $iso_ring}]
    set in_y1 [expr {$y1 + $iso_ring}]
    set in_y2 [expr {$y2 - $iso_ring}]
    layout::rect nwell $x1 $y1 $x2 $in_y1
    layout::rect nwell $x1 $in_y2 $x2 $y2
    layout::rect nwell $x1 $y1 $in_x1 $y2
    layout::rect nwell $in_x2 $y1 $x2 $y2

    set margin [expr {($iso_ring - $ring) / 2.0}]
    set box [list [expr {$x1 + $margin}] [expr {$y1 + $margin}] \
        [expr {$x2 - $margin}] [expr {$y2 - $margin}]]
    layout::tap_ring n {*}$box $ring w
    cres::ring_taps T $box w
}

# ---------------------------------------------------------------------------
# Cell
# ---------------------------------------------------------------------------

# Trunk x of every net, and the width of each trunk zone
proc cres::trunk_places {width} {
    variable ring
    variable trunk_pitch
    variable gap
    variable trunks
    variable trunk_x {}
    set zone [expr {2.0 * $gap + [llength [dict get $trunks west]] * $trunk_pitch}]
    set k 0
    foreach net [dict get $trunks west] {
        dict set trunk_x $net [expr {$ring + $gap + ($k + 0.5) * $trunk_pitch}]
        incr k
    }
    set k 0
    foreach net [dict get $trunks east] {
        dict set trunk_x $net [expr {$width - $ring - $gap - ($k + 0.5) * $trunk_pitch}]
        incr k
    }
    return $zone
}

# Met3 trunks from the cell's bottom edge, or their lowest joint, to their
# highest joint
proc cres::trunk_lines {ports} {
    variable joints
    variable trunk_x
    variable trunk_width
    dict for {net heights} $joints {
        set low [tcl::mathfunc::min {*}$heights]
        if {$net in $ports} {
            set low 0.0
        }
        set high [tcl::mathfunc::max {*}$heights]
        layout::vline m3 [dict get $trunk_x $net] $low $high $trunk_width
    }
}

proc draw_cres {sizes} {
    upvar 0 cres::ring ring cres::block_space block_space
    set cres::taps {}
    set cres::joints {}
    set cres::numbers {}

    layout::cell cres

    # Block sizes, then the cell's width from the widest
    set widest 0.0
    foreach {name roles kind body well} [cres::blocks $sizes] {
        set device [dict get $sizes cres [lindex $roles 0]]
        set model sky130_fd_pr__[dict get $device model]
        set rows($name) [cres::rows $sizes $roles]
        set size($name) [cres::block_size [cres::outline $model $device] \
            $rows($name) $body $well]
        set widest [expr {max($widest, [lindex $size($name) 0])}]
    }
    set zone [cres::trunk_places 0.0]
    set width [layout::grid [expr {$widest + 2.0 * ($ring + $zone)}]]
    cres::trunk_places $width

    # Blocks bottom up, an n-well kept from the deep n-well by 4.5 um
    set y [expr {$ring + $block_space}]
    set below {}
    foreach {name roles kind body well} [cres::blocks $sizes] {
        if {$below eq "iso" && $well eq "nwell"} {
            set y [expr {$y - $block_space + $cres::iso_space}]
        }
        set below $well
        lassign $size($name) block_width block_height
        set x [layout::grid [expr {($width - $block_width) / 2.0}]]
        set y [layout::grid $y]
        cres::block $sizes $roles $rows($name) $kind $body $well $x $y $size($name)
        set y [expr {$y + $block_height + $block_space}]
    }
    set height [layout::grid [expr {$y + $ring}]]

    # Wires, the substrate ring and the ports
    cres::tracks
    layout::tap_ring p 0 0 $width $height $ring {n s e w}
    set vss [dict get $cres::trunk_x VSS]
    layout::via1 $vss [expr {$ring / 2.0}]
    cres::via2 $vss [expr {$ring / 2.0}]
    dict lappend cres::joints VSS [expr {$ring / 2.0}]
    set ports {P N T VB VDD VSS}
    cres::trunk_lines $ports
    cres::ports $ports
}

# Ports on met3 at the bottom of their trunks
proc cres::ports {names} {
    variable trunk_x
    variable trunk_width
    variable ring
    set half [expr {$trunk_width / 2.0}]
    set index 1
    foreach net $names {
        set x [dict get $trunk_x $net]
        switch -- $net {
            VB      { set class input;  set use signal }
            VDD     { set class inout;  set use power }
            VSS     { set class inout;  set use ground }
            default { set class inout;  set use signal }
        }
        layout::port $net $index m3 [expr {$x - $half}] 0 [expr {$x + $half}] $ring \
            $class $use
        incr index
    }
}
