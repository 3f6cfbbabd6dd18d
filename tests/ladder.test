# ---------------------------------------------------------------------------
# ladder.test  Characterised cascade against hand cases and the ideal ladder
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ladder.tcl]

proc near {value expected tolerance} {
    expr {abs($value / $expected - 1) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Made-up characterisations
# ---------------------------------------------------------------------------

# Cells of ideal elements: an ota of g = G_PER_AMP Ib, a fluid resistor of
# 1/R = R_PER_AMP Ib, and vb = SLOPE ln(Ib/1 pA), at CURRENTS. CRES_C, a
# command prefix, may add a capacitance table of the fluid resistor.
proc ideal_data {currents g_per_amp r_per_amp slope {cres_c ""}} {
    set hertz {}
    for {set n 0} {$n < 44} {incr n} {
        lappend hertz [expr {10.0 * pow(10.0, $n / 10.0)}]
    }
    set points {}
    foreach amps $currents {
        set g [expr {$g_per_amp * $amps}]
        set y [expr {$r_per_amp * $amps}]
        set cres_g {}
        set cres_table {}
        foreach f $hertz {
            lappend cres_g [list $y [expr {-$y}] [expr {-$y}] $y]
            if {$cres_c eq ""} {
                lappend cres_table {0 0 0 0}
            } else {
                lappend cres_table [{*}$cres_c $f $amps]
            }
        }
        lappend points [dict create ib $amps vb [expr {$slope * log($amps / 1e-12)}] \
            g_per_amp $g_per_amp g_ratio 1 r_ib 1 r_ratio 1 \
            ota_g [list 0 0 0 0 0 0 [expr {-$g}] $g 0] ota_c {0 0 0 0 0 0 0 0 0} \
            cres_g $cres_g cres_c $cres_table]
    }
    return [dict create corner tt temp 27 kit sky130A cells {} fit {per_amp 1 r_ib 1} \
        sense 1000 ota_hertz 1000 hertz $hertz points $points]
}

set currents {1e-9 1.77828e-9 3.16228e-9 5.62341e-9 1e-8 1.77828e-8 3.16228e-8 5.62341e-8 1e-7}
set ideal [ideal_data $currents 9.0 0.07 0.036]

# ---------------------------------------------------------------------------
# Currents
# ---------------------------------------------------------------------------

test ladder-place-ends {both ends of the characterised range are inside} -body {
    list [ladder::place $ideal 1e-9] [ladder::place $ideal 1e-7]
} -result {{0 0.0} {7 1.0}}

test ladder-place-below {a tail 1% under the least current is refused} -body {
    ladder::place $ideal 0.99e-9
} -returnCodes error -result {ladder: tail current 0.99e-9 A is outside the characterised 1 nA to 100 nA}

test ladder-place-above {a tail 1% over the greatest current is refused} -body {
    ladder::place $ideal 1.01e-7
} -returnCodes error -result {ladder: tail current 1.01e-7 A is outside the characterised 1 nA to 100 nA}

test ladder-place-garbled {a tail that is no number is refused} -body {
    ladder::place $ideal 2nA
} -returnCodes error -result {ladder: tail current 2nA A is outside the characterised 1 nA to 100 nA}

test ladder-value-log {a value halfway in log Ib is the mean of its neighbours} -body {
    set amps [expr {sqrt(1e-8 * 1.77828e-8)}]
    near [ladder::value $ideal vb $amps] [expr {0.036 * log($amps / 1e-12)}] 1e-9
} -result 1

test ladder-amps-at {the tail at a diode voltage inverts vb} -body {
    set volts [expr {0.036 * log(4.2e-9 / 1e-12)}]
    near [ladder::amps_at $ideal $volts] 4.2e-9 1e-9
} -result 1

test ladder-amps-at-outside {a diode voltage past the characterised ones is refused} -body {
    ladder::amps_at $ideal 0.6
} -returnCodes error -result {ladder: bias voltage 0.6 V is outside the characterised 0.2487 V to 0.4145 V}

test ladder-view {a view other than schematic or extracted is refused} -body {
    ladder::wiring layout {ab 1 ae 1 be 1 a 1 b 1 e 1}
} -returnCodes error -result {ladder: no view 'layout', only schematic or extracted}

test ladder-view-schematic {the schematic view counts no wiring} -body {
    ladder::wiring schematic {ab 1 ae 1 be 1 a 1 b 1 e 1}
} -result {ab 0.0 ae 0.0 be 0.0 a 0.0 b 0.0 e 0.0}

# ---------------------------------------------------------------------------
# Section
# ---------------------------------------------------------------------------

# The ideal section is the band-pass s C1 g2/(s^2 C1 C2 + s C1 g2 + g1 g2),
# whose greatest velocity lies at sqrt(g1 g2/(C1 C2))
test ladder-section-f0 {the ideal section resonates at g/(2 pi C)} -body {
    set ota [ladder::ota $ideal 1e-8 1.0]
    set f0 [ladder::section_f0 $ota 2e-12 2e-12 [ladder::wiring schematic {}] 7000]
    near $f0 [expr {9e-8 / (2 * $cascade::pi * 2e-12)}] 1e-4
} -result 1

test ladder-section-wiring {wiring across C2 and on E adds to C2 and C1} -body {
    set ota [ladder::ota $ideal 1e-8 1.0]
    set wiring [dict create ab 0.2e-12 ae 0 be 0 a 0.3e-12 b 0 e 0.1e-12]
    set f0 [ladder::section_f0 $ota 2e-12 2e-12 $wiring 7000]
    near $f0 [expr {9e-8 / (2 * $cascade::pi * sqrt(2.2e-12 * 2.1e-12))}] 1e-4
} -result 1

test ladder-section-scale {the ota's scale moves g and with it f0} -body {
    set wiring [ladder::wiring schematic {}]
    set one [ladder::section_f0 [ladder::ota $ideal 1e-8 1.0] 2e-12 2e-12 $wiring 7000]
    set other [ladder::section_f0 [ladder::ota $ideal 1e-8 1.25] 2e-12 2e-12 $wiring 7000]
    near [expr {$other / $one}] 1.25 1e-4
} -result 1

# ---------------------------------------------------------------------------
# Cascade against the ideal ladder
# ---------------------------------------------------------------------------

# Ideal ladder of cascade.tcl with the same g and R at every stage
proc ideal_ladder {data tails c1 ct} {
    set sections {}
    foreach amps $tails {
        set g [expr {9.0 * $amps}]
        lappend sections [dict create f0 [expr {$g / (2 * $cascade::pi * $c1)}] g1 $g g2 $g \
            r [expr {1.0 / (0.07 * $amps)}]]
    }
    return [dict create c1 $c1 c2 $c1 rt [dict get [lindex $sections end] r] ct $ct \
        sections $sections]
}

test ladder-against-ideal {ideal cells give the taps of the ideal ladder at three frequencies} -body {
    set tails [dict get [ladder::line_tails $ideal 18e-9 1.6e-9 16] tails]
    set model [ladder::model $ideal $tails 2e-12 2e-12 1.2e-12 [ladder::wiring schematic {}] 1.0]
    set reference [ideal_ladder $ideal $tails 2e-12 1.2e-12]
    set worst 0.0
    foreach hertz {300.0 2000.0 9000.0} {
        foreach tap [ladder::velocity $model $hertz] other [cascade::velocity $reference $hertz] {
            set difference [hd3::magnitude [hd3::add $tap [hd3::mul {-1.0 0.0} $other]]]
            set worst [expr {max($worst, $difference / [hd3::magnitude $other])}]
        }
    }
    expr {$worst < 1e-9}
} -result 1

test ladder-line-geometric {an exponential diode gives geometric tails between the ends} -body {
    set tails [dict get [ladder::line_tails $ideal 18e-9 1.6e-9 16] tails]
    set step [expr {pow(1.6e-9 / 18e-9, 1.0 / 15)}]
    set worst 0.0
    for {set k 0} {$k < 16} {incr k} {
        set worst [expr {max($worst, abs([lindex $tails $k] / (18e-9 * pow($step, $k)) - 1))}]
    }
    expr {$worst < 1e-9}
} -result 1

# IREF_HI = 5 units at 9 nA plus the line, IREF_LO = 40 units at 0.8 nA
# less it; the line carries 0.036 ln(18/1.6)/46.4 MOhm = 1.8779 nA
test ladder-tails-split {the reference currents split between diodes and line as by hand} -body {
    set line [expr {0.036 * log(18.0 / 1.6) / 46.4e6}]
    set sizes [dict create targets {stages 16} ota {tail {units 2}} \
        bias [dict create diode_hi {units 5} diode_lo {units 40} line_ohms 46.4e6 \
            iref_hi [expr {5 * 9e-9 + $line}] iref_lo [expr {40 * 0.8e-9 - $line}]]]
    set found [ladder::tails $sizes $ideal]
    list [near [lindex [dict get $found tails] 0] 18e-9 1e-6] \
        [near [lindex [dict get $found tails] end] 1.6e-9 1e-6] \
        [near [dict get $found line] 1.8779e-9 1e-4]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Interpolation at the same f/Ib
# ---------------------------------------------------------------------------

# A capacitance with a pole at f = 2e11 Ib, as a node whose conductance
# grows with the bias: the table read at the same f/Ib gives it back
# between the characterised currents within the table's own step of
# 10 points a decade, and far closer than a reading at the same f
proc pole {hertz amps} {
    set c [expr {1e-13 / (1 + pow($hertz / (2e11 * $amps), 2))}]
    list $c [expr {-$c}] [expr {-$c}] $c
}

test ladder-scaled-interpolation {the fluid resistor's table is read at the same f/Ib} -body {
    set data [ideal_data $currents 9.0 0.07 0.036 pole]
    set amps [expr {sqrt(1e-8 * 1.77828e-8)}]
    set table [ladder::cres $data $amps]
    set worst 0.0
    set same 0.0
    foreach hertz {500.0 2000.0 3300.0 8000.0} {
        set omega [expr {2 * $cascade::pi * $hertz}]
        set got [expr {[lindex [ladder::cres_at $table $hertz] 1] / $omega}]
        set want [lindex [pole $hertz $amps] 0]
        set worst [expr {max($worst, abs($got / $want - 1))}]
        set mean [expr {([lindex [pole $hertz 1e-8] 0] + [lindex [pole $hertz 1.77828e-8] 0]) / 2}]
        set same [expr {max($same, abs($mean / $want - 1))}]
    }
    puts [format "ladder: same f/Ib read within %.3f%% of the pole, same f %.3f%%" \
        [expr {100 * $worst}] [expr {100 * $same}]]
    list [expr {$worst < 0.02}] [expr {$same > 3 * $worst}]
} -result {1 1}

test ladder-frequency-outside {a frequency past the fluid resistor's sweep is refused} -body {
    set table [ladder::cres $ideal 1e-8]
    ladder::cres_at $table 5e5
} -returnCodes error -result {ladder: 5e+05 Hz at 10 nA is outside the characterised frequencies}

cleanupTests
