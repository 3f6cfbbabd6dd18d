# ---------------------------------------------------------------------------
# netlist.test  Cell netlists against the sizing and a hand count
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel netlist.tcl]
set sizes  [sizing::load [file join $root design cochlea.tcl]]
set folder [makeDirectory netlist]
netlist::write $sizes $folder

# Element lines of one cell, continuation lines joined
proc elements {cell} {
    set channel [open [file join $::folder $cell.spice]]
    set lines {}
    foreach line [split [read $channel] \n] {
        if {[string match +* $line]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } elseif {$line ne "" && ![string match {\**} $line]} {
            lappend lines $line
        }
    }
    close $channel
    return $lines
}

# Tally of kit devices as {model W L} count
proc tally {cell} {
    set counts {}
    foreach line [elements $cell] {
        if {![regexp {^X\S+ .* (sky130_fd_pr__\S+) W=(\S+) L=(\S+)$} $line - model w l]} {
            continue
        }
        dict incr counts [list $model $w $l]
    }
    return $counts
}

# ---------------------------------------------------------------------------
# Hand count
# ---------------------------------------------------------------------------

test netlist-ota-count {ota holds 8 nfet and 2 pfet units of 4/4} -body {
    tally ota
} -result {{sky130_fd_pr__nfet_01v8 4.0 4.0} 8 {sky130_fd_pr__pfet_01v8 4.0 4.0} 2}

test netlist-mimpair-count {mimpair holds 8 MiM units of 22.21 um} -body {
    tally mimpair
} -result {{sky130_fd_pr__cap_mim_m3_1 22.21 22.21} 8}

test netlist-mimpair-area {each capacitor has 1973.14 um2 of MiM} -body {
    set area {c1 0 c2 0}
    foreach line [elements mimpair] {
        if {[regexp {^X(c[12])_\d+ \S+ \S+ \S+ W=(\S+) L=(\S+)$} $line - name w l]} {
            dict set area $name [expr {[dict get $area $name] + $w * $l}]
        }
    }
    list [format %.2f [dict get $area c1]] [format %.2f [dict get $area c2]]
} -result {1973.14 1973.14}

test netlist-section-count {section holds two ota and one mimpair} -body {
    lmap line [elements section] {
        if {![string match X* $line]} continue
        lindex $line end
    }
} -result {ota ota mimpair}

# ---------------------------------------------------------------------------
# Against the sizing
# ---------------------------------------------------------------------------

test netlist-ota-sizing {ota units follow the dictionary} -body {
    set expected 0
    foreach device {input bump} {
        incr expected [expr {2 * [dict get $sizes ota $device units]}]
    }
    incr expected [dict get $sizes ota tail units]
    set unit [dict get $sizes unit mos]
    list [dict get [tally ota] [list sky130_fd_pr__nfet_01v8 [dict get $unit w] [dict get $unit l]]] \
        $expected
} -result {8 8}

test netlist-ports {ports follow the cell table} -body {
    lmap cell {ota mimpair section} {
        lrange [lindex [elements $cell] 0] 1 end
    }
} -result {{ota INP INN OUT VB VDD VSS} {mimpair A B E VSS} {section A B E VB VDD VSS}}

test netlist-connections {ota units sit on the nets of the circuit} -body {
    lmap line [elements ota] {
        if {![string match X* $line]} continue
        lrange $line 1 4
    }
} -result [list \
    {MIRROR INP TAIL VSS} {OUT INN TAIL VSS} \
    {BUMP INP TAIL VSS} {BUMP INP TAIL VSS} {VDD INN BUMP VSS} {VDD INN BUMP VSS} \
    {MIRROR MIRROR VDD VDD} {OUT MIRROR VDD VDD} {TAIL VB VSS VSS} {TAIL VB VSS VSS}]

test netlist-no-ideal {no ideal element and no m= in any cell} -body {
    set found {}
    foreach cell {ota mimpair section} {
        foreach line [elements $cell] {
            if {[regexp -nocase {^[rclvibefgh]} $line] || [regexp -nocase {\sm=} $line]} {
                lappend found $line
            }
        }
    }
    set found
} -result {}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

test netlist-refusal {a bad sizing writes no file and says one line} -body {
    set target [makeDirectory refused]
    set status [catch {
        exec tclsh [file join $root lib wranel netlist.tcl] \
            [file join $root tests cases sizing width_ratio.tcl] $target
    } message]
    list $status [llength [split [string trim $message] \n]] [glob -nocomplain -dir $target *]
} -result {1 1 {}}

cleanupTests
