# ---------------------------------------------------------------------------
# netlist.tcl  SPICE schematics of the cells from the sizing
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] sizing.tcl]

namespace eval netlist {
    variable ports {
        ota     {INP INN OUT VB VDD VSS}
        mimpair {A B E VSS}
        section {A B E VB VDD VSS}
        cres    {P N T VB VDD VSS}
        biasseg {T0 T1 VSS}
        stage   {AP A B VB VDD VSS}
    }

    # DC level of IN
    variable common_mode 0.9

    # Units of the VB reference of the cres bench
    variable reference_units 16
}

# Name of the cascade cell of SIZES
proc netlist::cascade_name {sizes} {
    return cascade[sizing::units $sizes {targets stages}]
}

# Ports of CELL; the cascade's follow from its stage count
proc netlist::cell_ports {sizes cell} {
    variable ports
    if {[dict exists $ports $cell]} {
        return [dict get $ports $cell]
    }
    if {$cell ne [cascade_name $sizes]} {
        error "netlist: no cell '$cell'"
    }
    set stages [sizing::units $sizes {targets stages}]
    set a {}
    set b {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend a A_$k
        lappend b B_$k
    }
    return [concat IN $a $b IREF_HI IREF_LO VDD VSS]
}

# Every cell of SIZES, leaves first
proc netlist::cells {sizes} {
    return [list ota mimpair section cres biasseg stage [cascade_name $sizes]]
}

# ---------------------------------------------------------------------------
# Devices
# ---------------------------------------------------------------------------

proc netlist::size {device} {
    return "W=[dict get $device w] L=[dict get $device l]"
}

# Parallel units of a MOS, named NAME_1, NAME_2 and so on
proc netlist::mos {name drain gate source bulk device} {
    set model sky130_fd_pr__[dict get $device model]
    set lines {}
    for {set unit 1} {$unit <= [dict get $device units]} {incr unit} {
        lappend lines "X${name}_$unit $drain $gate $source $bulk $model [size $device]"
    }
    return [join $lines \n]
}

# Parallel units of a capacitor between PLUS and MINUS
proc netlist::units {name plus minus device} {
    set model sky130_fd_pr__[dict get $device model]
    set lines {}
    for {set unit 1} {$unit <= [dict get $device units]} {incr unit} {
        lappend lines "X${name}_$unit $plus $minus $model [size $device]"
    }
    return [join $lines \n]
}

# Series units of a two-terminal device from FIRST to LAST
proc netlist::string_of {name first last body device} {
    set model sky130_fd_pr__[dict get $device model]
    set count [dict get $device units]
    set lines {}
    set top $first
    for {set unit 1} {$unit <= $count} {incr unit} {
        set bottom [expr {$unit == $count ? $last : "${name}_$unit"}]
        lappend lines "X${name}_$unit $top $bottom $body $model [size $device]"
        set top $bottom
    }
    return [join $lines \n]
}

# Subcircuit CELL of the element LINES, with the file's first line
proc netlist::cell {sizes cell lines} {
    return [join [list "* $cell.spice written by wranel: bin/wranel netlist" "" \
        ".subckt $cell [cell_ports $sizes $cell]" {*}$lines ".ends $cell"] \n]
}

# ---------------------------------------------------------------------------
# Cells
# ---------------------------------------------------------------------------

# Bump-linearised pair, pfet mirror load, nfet tail
proc netlist::ota {sizes} {
    set ota [dict get $sizes ota]
    return [cell $sizes ota [list \
        "* input pair" \
        [mos input_p MIRROR INP TAIL VSS [dict get $ota input]] \
        [mos input_n OUT    INN TAIL VSS [dict get $ota input]] \
        "* middle branch" \
        [mos bump_p  BUMP INP TAIL VSS [dict get $ota bump]] \
        [mos bump_n  VDD  INN BUMP VSS [dict get $ota bump]] \
        "* load" \
        [mos load_d  MIRROR MIRROR VDD VDD [dict get $ota load]] \
        [mos load_o  OUT    MIRROR VDD VDD [dict get $ota load]] \
        "* tail" \
        [mos tail    TAIL VB VSS VSS [dict get $ota tail]]]]
}

# C2 top plate on A, C1 bottom plate on VSS
proc netlist::mimpair {sizes} {
    set pair [dict get $sizes mimpair]
    return [cell $sizes mimpair [list \
        [units c2 A B   [dict get $pair c2]] \
        [units c1 E VSS [dict get $pair c1]]]]
}

# g1 senses A - B into C1 on E, g2 follows E onto B
proc netlist::section {sizes} {
    return [cell $sizes section [list \
        "Xg1 A B E VB VDD VSS ota" \
        "Xg2 E B B VB VDD VSS ota" \
        "Xcaps A B E VSS mimpair"]]
}

# nfet and pfet in subthreshold ohmic operation between P and N, each with
# a diode-connected bias device whose source is the tracking node T. Both
# pairs take their body from the sizing: the pfets sit in an n-well on T,
# the nfets in a p-well on T inside deep n-well. The bias current is the
# tail's copy on VB divided down by a pfet mirror of whole units, one output
# into GN and one turned round by an nfet mirror to draw from GP.
proc netlist::cres {sizes} {
    set cres [dict get $sizes cres]
    set nbody [dict get $cres body nfet]
    set pbody [dict get $cres body pfet]
    return [cell $sizes cres [list \
        "* resistor" \
        [mos res_n P GN N $nbody [dict get $cres res_n]] \
        [mos res_p P GP N $pbody [dict get $cres res_p]] \
        "* bias devices" \
        [mos bias_n GN GN T $nbody [dict get $cres bias_n]] \
        [mos bias_p GP GP T $pbody [dict get $cres bias_p]] \
        "* copy of the tail" \
        [mos sink MIRROR VB VSS VSS [dict get $cres sink]] \
        "* pfet mirror" \
        [mos mirror_d MIRROR MIRROR VDD VDD [dict get $cres mirror_d]] \
        [mos mirror_n GN     MIRROR VDD VDD [dict get $cres mirror_n]] \
        [mos mirror_p DOWN   MIRROR VDD VDD [dict get $cres mirror_p]] \
        "* nfet mirror from GP" \
        [mos down_d DOWN DOWN VSS VSS [dict get $cres down_d]] \
        [mos down_o GP   DOWN VSS VSS [dict get $cres down_o]]]]
}

# One segment of the bias line
proc netlist::biasseg {sizes} {
    return [cell $sizes biasseg [list \
        [string_of r T0 T1 VSS [dict get $sizes biasseg resistor]]]]
}

# Section on A, fluid resistor from the previous node AP, and the two
# followers that hold T at the middle of the resistor
proc netlist::stage {sizes} {
    return [cell $sizes stage [list \
        "Xsection A B E VB VDD VSS section" \
        "Xres AP A T VB VDD VSS cres" \
        "Xfollow_p AP T T VB VDD VSS ota" \
        "Xfollow_n A  T T VB VDD VSS ota"]]
}

# Stages on the fluid ladder from IN, the R-C apex, the bias line between
# the end diodes. VB of the first stage is the IREF_HI net and of the last
# the IREF_LO net.
proc netlist::cascade {sizes} {
    set stages [sizing::units $sizes {targets stages}]
    set name [cascade_name $sizes]
    for {set k 1} {$k <= $stages} {incr k} {
        set vb($k) VB_$k
    }
    set vb(1) IREF_HI
    set vb($stages) IREF_LO

    set lines [list "* stages"]
    set previous IN
    for {set k 1} {$k <= $stages} {incr k} {
        lappend lines "Xstage_$k $previous A_$k B_$k $vb($k) VDD VSS stage"
        set previous A_$k
    }

    lappend lines "* apex" \
        "Xapex_res A_$stages AT TT $vb($stages) VDD VSS cres" \
        "Xapex_follow_p A_$stages TT TT $vb($stages) VDD VSS ota" \
        "Xapex_follow_n AT TT TT $vb($stages) VDD VSS ota" \
        [units ct AT VSS [dict get $sizes apex ct]]

    lappend lines "* bias line"
    for {set k 1} {$k < $stages} {incr k} {
        lappend lines "Xline_$k $vb($k) $vb([expr {$k + 1}]) VSS biasseg"
    }

    lappend lines "* end diodes" \
        [mos diode_hi IREF_HI IREF_HI VSS VSS [dict get $sizes bias diode_hi]] \
        [mos diode_lo IREF_LO IREF_LO VSS VSS [dict get $sizes bias diode_lo]]
    return [cell $sizes $name $lines]
}

# Testbench values of the cascade: the reference currents and the dr
# bench's first level as parameters, and aids to its operating point. Where
# Newton's method from the starting guesses at the ports does not converge,
# source stepping with the KLU solver took 12 s at ss against 45 s for gmin
# stepping down to gmin = 1e-15 (doc/cascade_ac.rst, run T). At ss and
# -40 C the aids end on a false operating point (doc/dr.rst, section 6).
proc netlist::bench_values {sizes} {
    variable common_mode
    set cascade [cascade_name $sizes]
    set lines [list "* ${cascade}_bias.spice written by wranel: bin/wranel netlist" \
        "* Reference currents and operating-point aids of the testbench" "" \
        ".option klu gminsteps=0" \
        [format ".param iref_hi=%s iref_lo=%s" \
            [sizing::number $sizes {bias iref_hi}] [sizing::number $sizes {bias iref_lo}]] \
        [format ".nodeset v(IREF_HI)=%s v(IREF_LO)=%s" \
            [sizing::number $sizes {bias vb_first}] [sizing::number $sizes {bias vb_last}]] \
        ".nodeset v(IN)=$common_mode" \
        "* First input level of the dr bench, V peak" \
        ".param dr_level=[sizing::number $sizes {figures dr_aim_v}]" \
        ".csparam dr_level=\{dr_level\}"]
    for {set k 1} {$k <= [sizing::units $sizes {targets stages}]} {incr k} {
        lappend lines ".nodeset v(A_$k)=$common_mode v(B_$k)=$common_mode"
    }
    return [join $lines \n]
}

# Tail currents of the first and the last stage of SIZES
proc netlist::end_tails {sizes} {
    if {![dict exists $sizes stages] || [llength [dict get $sizes stages]] == 0} {
        error "netlist: the sizing has no stages"
    }
    set stages [dict get $sizes stages]
    set tails {}
    foreach index [list 0 [expr {[llength $stages] - 1}]] {
        set stage [lindex $stages $index]
        set amps [expr {[dict exists $stage ib] ? [dict get $stage ib] : ""}]
        if {![ngspice::number $amps] || $amps <= 0} {
            error "netlist: stage [expr {$index + 1}]: ib '$amps' is not a positive number"
        }
        lappend tails $amps
    }
    return $tails
}

# Testbench values of the cres bench: the reference of VB and its current
# at the first and last stage, and their f0, as parameters and as vectors
# of the control block. The reference holds many units of the tail's
# device at the tail's current per unit, so its own mismatch moves R little.
proc netlist::cres_values {sizes} {
    variable reference_units
    lassign [end_tails $sizes] first last
    set stages [dict get $sizes stages]
    set per_unit [expr {double($reference_units) / [sizing::units $sizes {ota tail units}]}]
    set values [list \
        ref_first [expr {$first * $per_unit}] \
        ref_last  [expr {$last * $per_unit}] \
        f0_first  [dict get [lindex $stages 0] f0] \
        f0_last   [dict get [lindex $stages end] f0]]
    set lines [list "* cres_bias.spice written by wranel: bin/wranel netlist" \
        "* Reference of VB and the first and last stage values of the cres bench" ""]
    lappend lines ".param [join [lmap {name value} $values {format %s=%.6g $name $value}]]"
    foreach {name value} $values {
        lappend lines ".csparam $name=\{$name\}"
    }
    set tail [dict replace [dict get $sizes ota tail] units $reference_units]
    lappend lines "Iref VDD VB \{ref_first\}" [mos reference VB VB 0 0 $tail]
    return [join $lines \n]
}

# Testbench values of the hd3 bench: the tail current of the first and the
# last stage, as parameters and as vectors of the control block
proc netlist::section_values {sizes} {
    lassign [end_tails $sizes] first last
    set values [list tail_first $first tail_last $last]
    set lines [list "* section_bias.spice written by wranel: bin/wranel netlist" \
        "* Tail currents of the first and last stage for the hd3 bench" ""]
    lappend lines ".param [join [lmap {name value} $values {format %s=%.6g $name $value}]]"
    foreach {name value} $values {
        lappend lines ".csparam $name=\{$name\}"
    }
    return [join $lines \n]
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

# Every cell's file in FOLDER, and the testbench values of the cascade, of
# the cres bench and of the hd3 bench, each written aside and renamed
proc netlist::write {sizes folder} {
    set cascade [cascade_name $sizes]
    set files {}
    foreach name [cells $sizes] {
        dict set files $name.spice [expr {$name eq $cascade ? [cascade $sizes] : [$name $sizes]}]
    }
    dict set files ${cascade}_bias.spice [bench_values $sizes]
    dict set files cres_bias.spice [cres_values $sizes]
    dict set files section_bias.spice [section_values $sizes]

    # Every text is made before the first file is written
    file mkdir $folder
    set written {}
    dict for {name text} $files {
        lappend written [sizing::replace [file join $folder $name] "$text\n"]
    }
    return $written
}
