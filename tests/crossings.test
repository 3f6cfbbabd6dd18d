# ---------------------------------------------------------------------------
# crossings.test  Bias gates of cascade16 at two corner crossings
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ngspice.tcl]
set spice [file join $root build spice]
set runs  [makeDirectory crossings]

# ---------------------------------------------------------------------------
# Crossings and nodes
# ---------------------------------------------------------------------------

set crossings {
    slow_cold {label "slow and cold"              process ss passives high vdd 1.8  temp -40}
    fast_hot  {label "fast and hot at low supply" process ff passives low  vdd 1.62 temp 85}
}

# Least distance of a bias gate to its rail, V
set limit 0.1

# Largest offset of A_16 from IN at the fast and hot crossing, V
set apex_limit 5e-3

set cells  {ota mimpair section cres biasseg stage cascade16}
set stages 16

# Fluid resistor nodes of stage 1 and 16 with the rail each stays clear of,
# then the bias line's ends
set nodes {}
foreach stage [list 1 $stages] {
    foreach {node rail} {GN VDD MIRROR VDD GP VSS DOWN VSS} {
        lappend nodes [list $node $stage $rail \
            xdut.xstage_$stage.xres.[string tolower $node]]
    }
}
lappend nodes [list VB 1 VSS iref_hi] [list VB $stages VSS iref_lo]

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Operating point of the cascade at the crossing NAME, fed as the ac bench
# feeds it. Source stepping, which the testbench values select, fails at
# the slow and cold crossing, and ngspice then falls back on a transient op
# that stops after 10 us, far from DC. Dynamic gmin stepping solves both
# crossings, so it is set after the include.
proc crossing_deck {name} {
    global crossings cells spice stages nodes
    dict with crossings $name {}
    set includes {}
    foreach cell [concat $cells cascade16_bias] {
        set path [file join $spice $cell.spice]
        if {![file readable $path]} {
            error "no netlist $path; make writes it"
        }
        lappend includes ".include $path"
    }
    set ports IN
    foreach group {A B} {
        for {set k 1} {$k <= $stages} {incr k} {
            lappend ports ${group}_$k
        }
    }
    lappend ports IREF_HI IREF_LO VDD 0

    set saved {v(vdd) v(in) v(a_16)}
    set prints {}
    foreach entry $nodes {
        lassign $entry node stage rail path
        set figure [string tolower ${node}_$stage]_v
        lappend saved v($path)
        lappend prints "let value = v($path)" "echo $figure = \$&value"
    }
    return [join [list "Operating point of cascade16 at the $label crossing" \
        [ngspice::crossing $process $passives $passives $vdd $temp] \
        {*}$includes \
        ".option gminsteps=1" \
        "Vdd VDD 0 {vdd}" \
        "Vin IN 0 dc 0.9" \
        "Ihi 0 IREF_HI {iref_hi}" \
        "Ilo 0 IREF_LO {iref_lo}" \
        "Xdut $ports cascade16" \
        .control \
        "save $saved" \
        op \
        "let value = v(vdd)" "echo vdd_v = \$&value" \
        {*}$prints \
        "let value = v(a_16) - v(in)" "echo apex_offset_v = \$&value" \
        .endc .end] \n]
}

# ---------------------------------------------------------------------------
# Both runs at once
# ---------------------------------------------------------------------------

# Each crossing runs through ngspice::run in a tclsh of its own, so the two
# solve together on two cores. A run that cannot start or fails keeps its
# one-line error for every case of its crossing.
set child [file join $runs run.tcl]
set channel [open $child w]
puts $channel {
    lassign $argv library folder deck
    source $library
    if {[catch {ngspice::run $folder $deck} text]} {
        puts stderr [lindex [split $text \n] 0]
        exit 1
    }
    puts -nonewline $text
}
close $channel
set pipes {}
foreach name [dict keys $crossings] {
    set folder [file join $runs $name]
    if {[catch {
        set deck [ngspice::deck $folder [crossing_deck $name]]
        dict set pipes $name [open |[list [info nameofexecutable] $child \
            [file join $root lib wranel ngspice.tcl] $folder $deck] r]
    } message]} {
        set outcome($name) [list error $message]
    }
}
dict for {name pipe} $pipes {
    set text [read $pipe]
    if {[catch {close $pipe} message]} {
        set outcome($name) [list error [lindex [split $message \n] 0]]
    } elseif {[regexp -line {^Note: Transient op started} $text]} {
        set outcome($name) [list error "ngspice fell back on its transient op"]
    } elseif {[catch {ngspice::figures $text} figures]} {
        set outcome($name) [list error $figures]
    } else {
        set outcome($name) [list ok $figures]
    }
}

# Figure FIGURE of the crossing NAME, or its run's error
proc figure {name figure} {
    set label [dict get $::crossings $name label]
    lassign $::outcome($name) status found
    if {$status ne "ok"} {
        error "no operating point at the $label crossing: $found"
    }
    if {![dict exists $found $figure]} {
        error "the $label run printed no $figure"
    }
    return [dict get $found $figure]
}

# Voltage of a bias gate at the crossing NAME and its margin to the limit.
# The line is printed, and returned in place of the verdict when the gate
# sits too close to its rail.
proc gate {name node stage rail} {
    set volts [figure $name [string tolower ${node}_$stage]_v]
    if {$rail eq "VDD"} {
        set distance [expr {[figure $name vdd_v] - $volts}]
        set side under
    } else {
        set distance $volts
        set side over
    }
    set margin [expr {$distance - $::limit}]
    set line [format "%s of stage %d at %s: %.4f V, %.1f mV %s %s, margin %+.1f mV" \
        $node $stage [dict get $::crossings $name label] $volts [expr {1e3 * $distance}] \
        $side $rail [expr {1e3 * $margin}]]
    puts $line
    expr {$margin >= 0 ? "clear of $rail" : $line}
}

# ---------------------------------------------------------------------------
# Cases
# ---------------------------------------------------------------------------

foreach name [dict keys $crossings] {
    set prefix crossings-[string map {_ -} $name]
    foreach entry $nodes {
        lassign $entry node stage rail
        test $prefix-[string tolower $node]-stage$stage \
            "$node of stage $stage stays 0.1 V or more from $rail at the\
            [dict get $crossings $name label] crossing" \
            -body [list gate $name $node $stage $rail] -result "clear of $rail"
    }
}

test crossings-fast-hot-apex {A_16 sits within 5 mV of IN at the fast and hot crossing} -body {
    set offset [figure fast_hot apex_offset_v]
    set line [format "A_16 - IN at fast and hot at low supply: %+.3f mV" [expr {1e3 * $offset}]]
    puts $line
    expr {abs($offset) <= $apex_limit ? "within 5 mV" : $line}
} -result {within 5 mV}

# The testbench values' aids alone solved a false point here, A_16 at
# 0.06 V, so the gates above count only with the apex at IN
test crossings-slow-cold-apex {A_16 sits within 5 mV of IN at the slow and cold crossing} -body {
    set offset [figure slow_cold apex_offset_v]
    set line [format "A_16 - IN at slow and cold: %+.3f mV" [expr {1e3 * $offset}]]
    puts $line
    expr {abs($offset) <= $apex_limit ? "within 5 mV" : $line}
} -result {within 5 mV}

cleanupTests
