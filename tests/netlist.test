# ---------------------------------------------------------------------------
# netlist.test  Cell netlists against the sizing and a hand count
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel netlist.tcl]
source [file join $root lib wranel ngspice.tcl]
set sizes  [sizing::load [file join $root tests cases sizing baseline.tcl]]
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

# mimpair: C1 and C2 of 2 units each, 2 x 22.21^2 = 986.57 um2 a capacitor
test netlist-mimpair-count {mimpair holds 4 MiM units of 22.21 um} -body {
    tally mimpair
} -result {{sky130_fd_pr__cap_mim_m3_1 22.21 22.21} 4}

test netlist-mimpair-area {each capacitor has 986.57 um2 of MiM} -body {
    set area {c1 0 c2 0}
    foreach line [elements mimpair] {
        if {[regexp {^X(c[12])_\d+ \S+ \S+ \S+ W=(\S+) L=(\S+)$} $line - name w l]} {
            dict set area $name [expr {[dict get $area $name] + $w * $l}]
        }
    }
    list [format %.2f [dict get $area c1]] [format %.2f [dict get $area c2]]
} -result {986.57 986.57}

test netlist-section-count {section holds two ota and one mimpair} -body {
    lmap line [elements section] {
        if {![string match X* $line]} continue
        lindex $line end
    }
} -result {ota ota mimpair}

# Instances of a composite cell as {name subcircuit} pairs
proc instances {cell} {
    lmap line [elements $cell] {
        if {![string match X* $line]} continue
        set end [expr {[string match L=* [lindex $line end]] ? "end-2" : "end"}]
        list [lindex $line 0] [lindex $line $end]
    }
}

# Kit devices of CELL on the nets of their terminals, as {prefix nets}
# counts, the unit number dropped
proc wiring {cell} {
    set counts {}
    foreach line [elements $cell] {
        if {![regexp {^X([a-z_]+?)_\d+ (.*) sky130_fd_pr__} $line - prefix nets]} {
            continue
        }
        dict incr counts [list $prefix $nets]
    }
    return $counts
}

# cres: resistor 4 nfet and 4 pfet units in parallel, bias 12 and 13
# units, all four with their body on T, a copy of twice the tail of 4
# units, a pfet mirror of 30, 2 and 4 units and an nfet mirror of 8 and 4
# units: 4 + 12 + 4 + 8 + 4 = 32 nfet and 4 + 13 + 30 + 2 + 4 = 53 pfet
# units
test netlist-cres-count {cres holds 32 nfet and 53 pfet units of 4/4} -body {
    tally cres
} -result {{sky130_fd_pr__nfet_01v8 4.0 4.0} 32 {sky130_fd_pr__pfet_01v8 4.0 4.0} 53}

test netlist-cres-wiring {the devices of cres sit on their nets} -body {
    set counts [wiring cres]
    lmap key {
        {res_n {P GN N T}} {res_p {P GP N T}} {bias_n {GN GN T T}}
        {bias_p {GP GP T T}} {sink {MIRROR VB VSS VSS}}
        {mirror_d {MIRROR MIRROR VDD VDD}} {mirror_n {GN MIRROR VDD VDD}}
        {mirror_p {DOWN MIRROR VDD VDD}} {down_d {DOWN DOWN VSS VSS}}
        {down_o {GP DOWN VSS VSS}}
    } {
        expr {[dict exists $counts $key] ? [dict get $counts $key] : 0}
    }
} -result {4 4 12 13 4 30 2 4 8 4}

# biasseg: 8 units of 52.5/0.35 = 150 squares in series, 1200 squares
test netlist-biasseg-count {biasseg is 8 res_xhigh_po units of 150 squares in series} -body {
    set squares 0.0
    set chain {}
    foreach line [elements biasseg] {
        if {[regexp {^X\S+ (\S+) (\S+) VSS sky130_fd_pr__res_xhigh_po_0p35 W=(\S+) L=(\S+)$} \
                $line - from to w l]} {
            set squares [expr {$squares + $l / $w}]
            lappend chain $from $to
        }
    }
    list [dict get [tally biasseg] {sky130_fd_pr__res_xhigh_po_0p35 0.35 52.5}] \
        [format %.0f $squares] [lindex $chain 0] [lindex $chain end]
} -result {8 1200 T0 T1}

test netlist-stage-count {stage holds a section, a cres and two followers} -body {
    lmap line [elements stage] {
        if {![string match X* $line]} continue
        lrange $line 1 end
    }
} -result {{A B E VB VDD VSS section} {AP A T VB VDD VSS cres} {AP T T VB VDD VSS ota} {A T T VB VDD VSS ota}}

# cascade16: 16 stages, 15 segments, apex cres with two followers, C_t of
# one plate 23.91 um square, end diodes of 4 and 44 units. Each diode
# takes the least units that keep the line's 2.0099 nA at 5% of its
# current or less, at 10.116 nA and 0.91571 nA a unit:
# 2.0099/(0.05 x 10.116) = 3.97 and 2.0099/(0.05 x 0.91571) = 43.9.
test netlist-cascade-count {cascade16 holds its stages, line, apex and diodes} -body {
    set counts {}
    foreach pair [instances cascade16] {
        dict incr counts [lindex $pair 1]
    }
    set counts
} -result {stage 16 cres 1 ota 2 sky130_fd_pr__cap_mim_m3_1 1 biasseg 15 sky130_fd_pr__nfet_01v8 48}

test netlist-cascade-ladder {each stage hangs from the previous fluid node} -body {
    set wrong {}
    set previous IN
    set k 0
    foreach line [elements cascade16] {
        if {![string match Xstage_* $line]} continue
        incr k
        set vb [expr {$k == 1 ? "IREF_HI" : $k == 16 ? "IREF_LO" : "VB_$k"}]
        if {[lrange $line 1 4] ne [list $previous A_$k B_$k $vb]} {
            lappend wrong $line
        }
        set previous A_$k
    }
    list $k $wrong
} -result {16 {}}

# C_t = C1/sqrt(alpha) = 1.99988 pF/sqrt(2.9845) = 1.1576 pF fits one
# plate, sqrt(1.1576 pF/2 fF/um2) - 0.15 = 23.91 um, 23.91^2 = 571.69 um2
test netlist-cascade-apex {C_t is 571.69 um2 of MiM from AT to VSS} -body {
    set area 0.0
    foreach line [elements cascade16] {
        if {[regexp {^Xct_\d+ AT VSS sky130_fd_pr__cap_mim_m3_1 W=(\S+) L=(\S+)$} $line - w l]} {
            set area [expr {$area + $w * $l}]
        }
    }
    format %.2f $area
} -result 571.69

test netlist-cascade-diodes {the end diodes are 4 and 44 units on the reference pins} -body {
    set counts [wiring cascade16]
    list [dict get $counts {diode_hi {IREF_HI IREF_HI VSS VSS}}] \
        [dict get $counts {diode_lo {IREF_LO IREF_LO VSS VSS}}]
} -result {4 44}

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
    lmap cell {ota mimpair section cres biasseg stage} {
        lrange [lindex [elements $cell] 0] 1 end
    }
} -result {{ota INP INN OUT VB VDD VSS} {mimpair A B E VSS} {section A B E VB VDD VSS} {cres P N T VB VDD VSS} {biasseg T0 T1 VSS} {stage AP A B VB VDD VSS}}

test netlist-cascade-ports {cascade16 ports are IN, A_1 to A_16, B_1 to B_16 and the rest} -body {
    set ports [lrange [lindex [elements cascade16] 0] 2 end]
    list [llength $ports] [lindex $ports 0] [lindex $ports 1] [lindex $ports 16] \
        [lindex $ports 17] [lindex $ports 32] [lrange $ports 33 end]
} -result {37 IN A_1 A_16 B_1 B_16 {IREF_HI IREF_LO VDD VSS}}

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
    foreach cell [netlist::cells $sizes] {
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
        exec [info nameofexecutable] [file join $root bin wranel] netlist \
            --sizing [file join $root tests cases sizing width_ratio.tcl] --out $target
    } message]
    list $status [llength [split [string trim $message] \n]] [glob -nocomplain -dir $target *]
} -result {1 1 {}}

test netlist-unknown-cell {a cell that the netlister does not know fails} -body {
    netlist::cell_ports $sizes cascade64
} -returnCodes error -result {netlist: no cell 'cascade64'}

test netlist-missing-sizing {a missing sizing file writes no file and says one line} -body {
    set target [makeDirectory refused_missing]
    set status [catch {
        exec [info nameofexecutable] [file join $root bin wranel] netlist \
            --sizing [file join $root tests cases sizing absent.tcl] --out $target
    } message]
    list $status [string trim $message] [glob -nocomplain -dir $target *]
} -match glob -result {1 {wranel: sizing: cannot read */absent.tcl} {}}

test netlist-cres-bench-values {the cres bench reference is 16 units at the first and last tail current per unit} -body {
    set channel [open [file join $folder cres_bias.spice]]
    set bias_text [read $channel]
    close $channel
    regexp {\.param ref_first=(\S+) ref_last=(\S+) f0_first=(\S+) f0_last=(\S+)} $bias_text - \
        first last f0_first f0_last
    set stages [dict get $sizes stages]
    set units [dict get $sizes ota tail units]
    list [string match "* cres_bias.spice written by wranel*" $bias_text] \
        [expr {abs($first / (16 * [dict get [lindex $stages 0] ib] / $units) - 1) < 1e-5}] \
        [expr {abs($last / (16 * [dict get [lindex $stages end] ib] / $units) - 1) < 1e-5}] \
        [expr {$f0_first == [dict get [lindex $stages 0] f0]}] \
        [expr {$f0_last == [dict get [lindex $stages end] f0]}] \
        [llength [regexp -all -inline -line {^Xreference_\d+ VB VB 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=4.0$} $bias_text]] \
        [llength [regexp -all -inline -line {^\.csparam } $bias_text]]
} -result {1 1 1 1 1 16 4}

test netlist-written {wranel netlist writes every cell and the three testbench includes} -body {
    lsort [lmap path [glob -dir $folder *] {file tail $path}]
} -result {biasseg.spice cascade16.spice cascade16_bias.spice cres.spice cres_bias.spice mimpair.spice ota.spice section.spice section_bias.spice stage.spice}

# Tails of the hd3 bench's include, from the .param line and as the numbers
# its .csparam lines carry
proc section_tails {text} {
    if {![regexp -line {^\.param tail_first=(\S+) tail_last=(\S+)$} $text - first last]} {
        error "no tail_first and tail_last in the section include"
    }
    list $first $last
}

test netlist-section-bench-values {the hd3 bench's tails are the sizing's first and last ib} -body {
    set channel [open [file join $folder section_bias.spice]]
    set bias_text [read $channel]
    close $channel
    lassign [section_tails $bias_text] first last
    set stages [dict get $sizes stages]
    list [string match "* section_bias.spice written by wranel*" $bias_text] \
        [expr {abs($first / [dict get [lindex $stages 0] ib] - 1) < 1e-5}] \
        [expr {abs($last / [dict get [lindex $stages end] ib] - 1) < 1e-5}] \
        [regexp -all -line {^\.csparam tail_(first|last)=\{tail_\1\}$} $bias_text]
} -result {1 1 1 2}

# The stages in the other order: the first and the last stage are taken by
# place, not as the greatest and least current
test netlist-section-order {the tails follow the stage order, in both orders} -body {
    set stages [dict get $sizes stages]
    set reversed [dict replace $sizes stages [lreverse $stages]]
    list [section_tails [netlist::section_values $sizes]] \
        [section_tails [netlist::section_values $reversed]] \
        [format "%.6g %.6g" [dict get [lindex $stages 0] ib] [dict get [lindex $stages end] ib]]
} -result {{2.02314e-08 1.83141e-09} {1.83141e-09 2.02314e-08} {2.02314e-08 1.83141e-09}}

test netlist-section-no-stages {a sizing with no stages gives no tails} -body {
    lmap bad [list [dict remove $sizes stages] [dict replace $sizes stages {}]] {
        catch {netlist::section_values $bad} message
        set message
    }
} -result {{netlist: the sizing has no stages} {netlist: the sizing has no stages}}

test netlist-section-garbled {a last stage whose ib is no number writes no file} -body {
    set stages [dict get $sizes stages]
    set garbled [dict replace $sizes stages \
        [lreplace $stages end end [dict replace [lindex $stages end] ib 3.1x-9]]]
    set target [makeDirectory garbled_tail]
    set status [catch {netlist::write $garbled $target} message]
    list $status $message [glob -nocomplain -dir $target *]
} -result {1 {netlist: stage 16: ib '3.1x-9' is not a positive number} {}}

# ---------------------------------------------------------------------------
# Second simulations
# ---------------------------------------------------------------------------

# Deck of the netlists of FOLDER at tt with the lines of BODY, run in its
# own folder; the figures it prints
proc simulate {name body} {
    set run [makeDirectory $name]
    set includes [lmap cell [netlist::cells $::sizes] {
        set cell ".include [file join $::folder $cell.spice]"
    }]
    set deck [join [list "$name for netlist.test" [ngspice::header tt] {*}$includes \
        {*}$body ".end"] \n]
    return [ngspice::measure $run [ngspice::deck $run $deck]]
}

test netlist-biasseg-ohms {one biasseg in ngspice is the sizing's resistance within 1%} -body {
    set figures [simulate biasseg_ohms {
        "Vt T0 0 0.41" "Vb T1 0 0.40" "Xseg T0 T1 0 biasseg"
        ".control" "op" "let ohms = 0.01/i(vb)" "print ohms" ".endc"}]
    set ohms [dict get $figures ohms]
    puts [format "biasseg: ngspice %.5g Ohm, sizing %.5g Ohm" $ohms [dict get $sizes biasseg ohms]]
    expr {abs($ohms / [dict get $sizes biasseg ohms] - 1) < 0.01}
} -result 1

# The fluid resistor of stage K with its two followers, VB from one unit
# diode at the tail's current per unit, 1 mV across it about 0.9 V
proc fluid_ohms {k} {
    set stage [lindex [dict get $::sizes stages] [expr {$k - 1}]]
    set unit_amps [expr {[dict get $stage ib] / [dict get $::sizes ota tail units]}]
    set figures [simulate cres_$k [list \
        "Vdd VDD 0 1.8" "Vp P 0 0.9005" "Vn N 0 0.8995" \
        "Iref VDD VB $unit_amps" \
        "Xref VB VB 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=4.0" \
        "Xres P N T VB VDD 0 cres" \
        "Xfollow_p P T T VB VDD 0 ota" "Xfollow_n N T T VB VDD 0 ota" \
        ".control" "op" "let ohms = 0.001/i(vn)" "print ohms" ".endc"]]
    return [list [dict get $figures ohms] [dict get $stage r]]
}

test netlist-cres-ohms {cres at stage 1 and stage 16 bias is the sizing's R within 25%} -body {
    lmap k {1 16} {
        lassign [fluid_ohms $k] simulated sized
        puts [format "cres at stage %d: ngspice %.4g Ohm, sizing %.4g Ohm, %+.1f%%" \
            $k $simulated $sized [expr {100 * ($simulated / $sized - 1)}]]
        expr {abs($simulated / $sized - 1) < 0.25}
    }
} -result {1 1}

# ---------------------------------------------------------------------------
# Operating point
# ---------------------------------------------------------------------------

test netlist-cascade-bias {the bias include holds the references and a guess at every port} -body {
    set channel [open [file join $folder cascade16_bias.spice]]
    set bias_text [read $channel]
    close $channel
    regexp {\.param iref_hi=(\S+) iref_lo=(\S+)} $bias_text - bias_hi bias_lo
    set bias_guessed [lsort [regexp -all -inline {v\([A-Z_0-9]+\)} $bias_text]]
    set bias_ports [lsort [lmap port [lrange [lindex [elements cascade16] 0] 2 end-2] {
        set port "v($port)"
    }]]
    list [string match "* cascade16_bias.spice written by wranel*" $bias_text] \
        [expr {$bias_hi == [dict get $sizes bias iref_hi]}] \
        [expr {$bias_lo == [dict get $sizes bias iref_lo]}] \
        [expr {$bias_guessed eq $bias_ports}] [llength $bias_ports]
} -result {1 1 1 1 35}

# The cascade at tt with IN at 0.9 V and the reference currents of the
# sizing, from the bias include. The fluid ladder holds A_16 at IN, and the
# line tilts down from IREF_HI.
test netlist-cascade-op {cascade16 runs in ngspice: A_16 at IN, the tilt near its design} -body {
    set ports [lrange [lindex [elements cascade16] 0] 2 end]
    set figures [simulate cascade_op [list \
        ".include [file join $folder cascade16_bias.spice]" \
        "Vdd VDD 0 1.8" "Vin IN 0 0.9" \
        "Ihi 0 IREF_HI {iref_hi}" "Ilo 0 IREF_LO {iref_lo}" \
        "Xcascade [lreplace $ports end end 0] cascade16" \
        ".control" "op" "let offset = v(a_16) - v(in)" \
        "let tilt = v(iref_hi) - v(iref_lo)" "print offset tilt" ".endc"]]
    set offset [dict get $figures offset]
    set tilt [dict get $figures tilt]
    set design [dict get $sizes bias line_volts]
    puts [format "cascade16 at tt: A_16 - IN %.3g mV, tilt %.4g mV against %.4g mV" \
        [expr {$offset * 1e3}] [expr {$tilt * 1e3}] [expr {$design * 1e3}]]
    list [expr {abs($offset) < 5e-3}] [expr {abs($tilt / $design - 1) < 0.2}]
} -result {1 1}

cleanupTests
