# ---------------------------------------------------------------------------
# landing.test  Section resonances and tap peaks of ngspice against wranel
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ladder.tcl]
source [file join $root lib wranel parasitics.tcl]
source [file join $root lib wranel netlist.tcl]
set runs       [makeDirectory landing]
set sizing     [file join $root build sizing cochlea.tcl]
set spice      [file join $root build spice]
set extracted  [file join $root build extracted section.spice]
set parasitics [file join $root tests cases parasitics section.tcl]

# Bounds: a section's resonance against the hd3 bench, and every tap peak
# of the cascade against the sizing's map
set f0_limit   2.0
set peak_limit 3.0

# Signed distance of VALUE from REFERENCE in percent
proc landing_pct {name value reference} {
    foreach number [list $value $reference] {
        if {![ngspice::number $number] || $number <= 0} {
            error "landing: $name: '$number' is not a positive figure"
        }
    }
    expr {100.0 * ($value / $reference - 1.0)}
}

# 1 when every pair {name value reference} lies within LIMIT percent,
# printing each; the worst distance is printed last
proc landing_holds {what pairs limit} {
    if {[llength $pairs] == 0} {
        error "landing: $what: nothing to hold"
    }
    set held 1
    set worst 0.0
    foreach pair $pairs {
        lassign $pair name value reference
        set off [landing_pct $name $value $reference]
        puts [format "%s %s ngspice = %.6g wranel = %.6g off_pct = %+.3f" $what $name \
            $value $reference $off]
        set worst [expr {max($worst, abs($off))}]
        if {abs($off) > $limit} {
            set held 0
        }
    }
    puts [format "%s worst_pct = %.3f" $what $worst]
    return $held
}

# Figures of BENCH at tt on the cells CELLS, run in the folder NAME
proc landing_run {name bench cells} {
    foreach cell $cells {
        if {![file readable $cell]} {
            error "landing: no netlist $cell"
        }
    }
    set folder [file join $::runs $name]
    set text [ngspice::bench [file join $::root benches $bench.sp] tt $cells $::root]
    ngspice::measure $folder [ngspice::deck $folder $text]
}

# ---------------------------------------------------------------------------
# Bounds
# ---------------------------------------------------------------------------

test landing-holds-inside {1.99% above and below pass in either order} -body {
    list [landing_holds f0 {{one 1.0199 1.0} {two 0.9801 1.0}} 2.0] \
        [landing_holds f0 {{two 0.9801 1.0} {one 1.0199 1.0}} 2.0]
} -result {1 1}

test landing-holds-past {2.1% above or below fails in either order} -body {
    list [landing_holds f0 {{one 1.021 1.0} {two 1.0 1.0}} 2.0] \
        [landing_holds f0 {{two 1.0 1.0} {one 0.979 1.0}} 2.0]
} -result {0 0}

test landing-holds-garbled {a figure that is no number fails} -body {
    landing_holds f0 {{one nan 1.0}} 2.0
} -returnCodes error -result {landing: one: 'nan' is not a positive figure}

test landing-holds-empty {no figure at all fails} -body {
    landing_holds f0 {} 2.0
} -returnCodes error -result {landing: f0: nothing to hold}

test landing-run-missing {a missing netlist fails} -body {
    landing_run missing hd3 [list [file join $runs none.spice]]
} -returnCodes error -match glob -result {landing: no netlist *none.spice}

# ---------------------------------------------------------------------------
# Section against the hd3 bench
# ---------------------------------------------------------------------------

# The hd3 bench's f0 at the first and last stage's tail, on the section of
# CELL, against wranel's section in VIEW
proc landing_section {name cell view} {
    set sizes [sizing::load $::sizing]
    set data [characterise::of [file join $::root tests cases characterise] tt $sizes]
    set fits [predict::fits [file join $::root tests cases fit] tt $sizes]
    set wiring [ladder::wiring $view [parasitics::load $::parasitics]]
    set c1 [sizing::number $sizes {mimpair c1 farads}]
    set c2 [sizing::number $sizes {mimpair c2 farads}]
    set cells [list [file join $::spice ota.spice] [file join $::spice mimpair.spice] $cell]
    set figures [landing_run $name hd3 $cells]
    set pairs {}
    foreach index {0 end} stage {stage1 stage16} {
        set row [lindex [dict get $sizes stages] $index]
        set amps [dict get $row ib]
        set ota [ladder::ota $data $amps [ladder::scale $sizes $fits $data]]
        set predicted [ladder::section_f0 $ota $c1 $c2 $wiring [dict get $row f0]]
        if {![dict exists $figures f0_${stage}_hz]} {
            error "landing: the hd3 bench printed no f0_${stage}_hz"
        }
        lappend pairs [list $stage [dict get $figures f0_${stage}_hz] $predicted]
    }
    return $pairs
}

test landing-section-extracted {the extracted section resonates within 2% of wranel's at both biases} -body {
    landing_holds "section extracted f0" [landing_section extracted $extracted extracted] $f0_limit
} -result 1

test landing-section-schematic {the schematic section resonates within 2% of wranel's at both biases} -body {
    landing_holds "section schematic f0" \
        [landing_section schematic [file join $spice section.spice] schematic] $f0_limit
} -result 1

# ---------------------------------------------------------------------------
# Cascade against the map
# ---------------------------------------------------------------------------

# The sizing aims at the extracted cascade, whose section carries its
# wiring; the schematic has none of it
test landing-schematic-map {every tap peak of the cascade16 schematic at tt lies within 3% of the sizing's map} -body {
    set sizes [sizing::load $sizing]
    set cells {}
    foreach cell [netlist::cells $sizes] {
        lappend cells [file join $spice $cell.spice]
    }
    set figures [landing_run map ac $cells]
    set pairs {}
    set k 0
    foreach row [dict get $sizes stages] {
        incr k
        if {![dict exists $figures fpk$k]} {
            error "landing: the ac bench printed no fpk$k"
        }
        lappend pairs [list tap$k [dict get $figures fpk$k] [dict get $row peak]]
    }
    landing_holds "map" $pairs $peak_limit
} -result 1

cleanupTests
