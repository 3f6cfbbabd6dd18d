# ---------------------------------------------------------------------------
# netlist.tcl  Writes the SPICE schematics of the cells
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] sizing.tcl]

namespace eval netlist {
    variable ports {
        ota     {INP INN OUT VB VDD VSS}
        mimpair {A B E VSS}
        section {A B E VB VDD VSS}
    }
}

# One line per unit, named NAME_1, NAME_2 and so on
proc netlist::units {name nodes device} {
    set model sky130_fd_pr__[dict get $device model]
    set size "W=[dict get $device w] L=[dict get $device l]"
    set lines {}
    for {set unit 1} {$unit <= [dict get $device units]} {incr unit} {
        lappend lines "X${name}_$unit $nodes $model $size"
    }
    return [join $lines \n]
}

proc netlist::header {cell} {
    variable ports
    return "* $cell.spice written by lib/wranel/netlist.tcl from the sizing dictionary\n\n.subckt $cell [dict get $ports $cell]"
}

# Bump-linearised pair, pfet mirror load, nfet tail
proc netlist::ota {sizes} {
    set ota [dict get $sizes ota]
    return [join [list \
        [header ota] \
        "* input pair" \
        [units input_p "MIRROR INP TAIL VSS" [dict get $ota input]] \
        [units input_n "OUT INN TAIL VSS"    [dict get $ota input]] \
        "* middle branch" \
        [units bump_p  "BUMP INP TAIL VSS"   [dict get $ota bump]] \
        [units bump_n  "VDD INN BUMP VSS"    [dict get $ota bump]] \
        "* load" \
        [units load_d  "MIRROR MIRROR VDD VDD" [dict get $ota load]] \
        [units load_o  "OUT MIRROR VDD VDD"    [dict get $ota load]] \
        "* tail" \
        [units tail    "TAIL VB VSS VSS"     [dict get $ota tail]] \
        ".ends ota"] \n]
}

# C2 top plate on A, C1 bottom plate on VSS
proc netlist::mimpair {sizes} {
    set pair [dict get $sizes mimpair]
    return [join [list \
        [header mimpair] \
        [units c2 "A B"   [dict get $pair c2]] \
        [units c1 "E VSS" [dict get $pair c1]] \
        ".ends mimpair"] \n]
}

# g1 senses A - B into C1 on E, g2 follows E onto B
proc netlist::section {sizes} {
    return [join [list \
        [header section] \
        "Xg1 A B E VB VDD VSS ota" \
        "Xg2 E B B VB VDD VSS ota" \
        "Xcaps A B E VSS mimpair" \
        ".ends section"] \n]
}

proc netlist::write {sizes folder} {
    variable ports
    file mkdir $folder
    foreach cell [dict keys $ports] {
        set text "[$cell $sizes]\n"
        set path [file join $folder $cell.spice]
        set partial $path.partial
        set channel [open $partial w]
        puts -nonewline $channel $text
        close $channel
        file rename -force $partial $path
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh netlist.tcl SIZING FOLDER"
        exit 2
    }
    if {[catch {
        netlist::write [sizing::load [lindex $argv 0]] [lindex $argv 1]
    } message]} {
        puts stderr $message
        exit 1
    }
}
