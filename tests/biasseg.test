# ---------------------------------------------------------------------------
# biasseg.test  Extracted bias segment resistance against its schematic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel sizing.tcl]
set runs [makeDirectory biasseg]

# Drive across T0-T1, centred where the line sits in the cascade, so the
# body bias from VSS is as there
set biasseg_volts  0.01
set biasseg_common 0.35
set biasseg_limit  5.0

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

# Deck that drives the biasseg of NETLIST at tt, 27 C
proc biasseg_deck {netlist} {
    if {![file readable $netlist]} {
        error "biasseg: no netlist $netlist"
    }
    set half [expr {$::biasseg_volts / 2.0}]
    join [list "* biasseg resistance at $::biasseg_volts V" [ngspice::header tt 27] \
        ".include [file normalize $netlist]" \
        "X1 T0 T1 0 biasseg" \
        "VT0 T0 0 [expr {$::biasseg_common + $half}]" \
        "VT1 T1 0 [expr {$::biasseg_common - $half}]" \
        ".control" "op" "let current = -i(vt0)" "print current" ".endc" ".end"] \n
}

# Resistance in ohms from what a run of the deck printed. No current, a
# garbled one or one that does not flow from T0 to T1 fails.
proc biasseg_ohms {text} {
    set figures [ngspice::figures $text]
    if {![dict exists $figures current]} {
        error "biasseg: the run printed no current"
    }
    set current [dict get $figures current]
    if {$current <= 0} {
        error "biasseg: current $current A does not flow from T0 to T1"
    }
    expr {$::biasseg_volts / $current}
}

# Resistance of the biasseg of NETLIST, run in the folder NAME
proc biasseg_run {name netlist} {
    set folder [file join $::runs $name]
    set deck [ngspice::deck $folder [biasseg_deck $netlist]]
    biasseg_ohms [ngspice::run $folder $deck]
}

# Signed distance of VALUE from REFERENCE in percent
proc biasseg_margin {value reference} {
    foreach number [list $value $reference] {
        if {![ngspice::number $number] || $number <= 0} {
            error "biasseg: '$number' is not a positive resistance"
        }
    }
    expr {100.0 * ($value - $reference) / $reference}
}

# 1 when EXTRACTED lies within LIMIT percent of SCHEMATIC
proc biasseg_holds {extracted schematic limit} {
    expr {abs([biasseg_margin $extracted $schematic]) <= $limit}
}

# ---------------------------------------------------------------------------
# Measurement cases
# ---------------------------------------------------------------------------

test biasseg-ohms-known {3.2 nA at 10 mV reads 3.125 MOhm} -body {
    format %.6g [biasseg_ohms "Circuit: biasseg\ncurrent = 3.2e-09\n"]
} -result 3.125e+06

test biasseg-ohms-missing {a run that printed nothing fails} -body {
    biasseg_ohms ""
} -returnCodes error -result {ngspice: the run printed no figure}

test biasseg-ohms-garbled {a current that is no number fails} -body {
    biasseg_ohms "current = 3.2e-0x9\n"
} -returnCodes error -result {ngspice: current = '3.2e-0x9' is no number}

test biasseg-ohms-other {a run that printed another figure only fails} -body {
    biasseg_ohms "voltage = 0.35\n"
} -returnCodes error -result {biasseg: the run printed no current}

test biasseg-ohms-reversed {a current from T1 to T0, or none, fails} -body {
    list [catch {biasseg_ohms "current = -3.2e-09\n"} reversed] $reversed \
        [catch {biasseg_ohms "current = 0\n"} none] $none
} -result {1 {biasseg: current -3.2e-09 A does not flow from T0 to T1} 1 {biasseg: current 0 A does not flow from T0 to T1}}

test biasseg-netlist-missing {a missing extracted netlist fails} -body {
    biasseg_run missing [file join $runs absent biasseg.spice]
} -returnCodes error -match glob -result {biasseg: no netlist */absent/biasseg.spice}

test biasseg-limit-above {just inside 5% above passes and just past fails} -body {
    list [biasseg_holds 3.1495e6 3.0e6 5] [biasseg_holds 3.1505e6 3.0e6 5]
} -result {1 0}

test biasseg-limit-below {just inside 5% below passes and just past fails} -body {
    list [biasseg_holds 2.8505e6 3.0e6 5] [biasseg_holds 2.8495e6 3.0e6 5]
} -result {1 0}

test biasseg-limit-garbled {a resistance that is no number, or none, fails} -body {
    list [catch {biasseg_holds 3.1e6 abc 5} garbled] $garbled \
        [catch {biasseg_holds 0 3.0e6 5} none] $none
} -result {1 {biasseg: 'abc' is not a positive resistance} 1 {biasseg: '0' is not a positive resistance}}

# ---------------------------------------------------------------------------
# Extracted segment
# ---------------------------------------------------------------------------

test biasseg-extracted {the extracted segment holds the schematic within 5%} -body {
    set sizes [sizing::load [file join $root build sizing cochlea.tcl]]
    set sizing [sizing::number $sizes {biasseg ohms}]
    set extracted [biasseg_run extracted [file join $root build extracted biasseg.spice]]
    set schematic [biasseg_run schematic [file join $root build spice biasseg.spice]]
    puts [format "biasseg extracted_mohm = %.4f schematic_mohm = %.4f sizing_mohm = %.4f margin_pct = %.3f" \
        [expr {$extracted / 1e6}] [expr {$schematic / 1e6}] [expr {$sizing / 1e6}] \
        [biasseg_margin $extracted $sizing]]
    biasseg_holds $extracted $schematic $biasseg_limit
} -result 1

cleanupTests
