# ---------------------------------------------------------------------------
# ideal.test  Ideal cascade figures against known answers and ngspice
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ideal.tcl]
set program     [file join $root bin wranel]
set ideal_runs  [makeDirectory ideal]
set base_sizing [file join $root tests cases sizing baseline.tcl]
set base_sizes  [sizing::load $base_sizing]
set sweep       [ideal::grid 20 40000 100]

# Width of the rounded top of a shaped tap, octaves
set round_top 0.1

# {re im} of a level in dB and a lag in degrees
proc polar {level lag} {
    set magnitude [expr {pow(10.0, $level / 20.0)}]
    set angle [expr {-$lag * $cascade::pi / 180.0}]
    list [expr {$magnitude * cos($angle)}] [expr {$magnitude * sin($angle)}]
}

# Tap over FREQUENCIES that peaks at 0 dB at PEAK Hz, falls at HIGH dB an
# octave above it and at LOW below it, and lags as a delay of DELAY seconds.
# The top is a parabola in log f, so the falls are straight from 10 dB down.
proc shaped {frequencies peak high {low 20.0} {delay 0.0}} {
    set responses {}
    foreach frequency $frequencies {
        set x [expr {log($frequency / $peak) / log(2.0)}]
        set slope [expr {$x > 0 ? $high : $low}]
        if {abs($x) < $::round_top} {
            set level [expr {-$slope * $x * $x / (2.0 * $::round_top)}]
        } else {
            set level [expr {-$slope * (abs($x) - $::round_top / 2.0)}]
        }
        lappend responses [polar $level [expr {360.0 * $frequency * $delay}]]
    }
    return $responses
}

# Second-order low-pass 1/(1 - u^2 + j u/Q) at F0 over FREQUENCIES
proc resonance {frequencies f0 q} {
    lmap frequency $frequencies {
        set u [expr {double($frequency) / $f0}]
        set re [expr {1.0 - $u * $u}]
        set im [expr {$u / $q}]
        set den [expr {$re * $re + $im * $im}]
        list [expr {$re / $den}] [expr {-$im / $den}]
    }
}

# Octave frequencies from 100 Hz, one to each level of LEVELS
proc octaves {levels} {
    set frequencies {}
    for {set n 0} {$n < [llength $levels]} {incr n} {
        lappend frequencies [expr {100.0 * 2 ** $n}]
    }
    return $frequencies
}

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

# Value lines of ideal::report as a dict
proc report_values {lines} {
    set values {}
    foreach line $lines {
        if {![regexp {^([a-z_0-9]+) = (\S+)} $line - name value]} {
            error "line '$line' is not a value line"
        }
        dict set values $name $value
    }
    return $values
}

# Report lines of the baseline sizing, each stage count run once
proc base_report {stages} {
    if {![info exists ::reports($stages)]} {
        set ::reports($stages) [ideal::report $::base_sizes $stages 100]
    }
    return $::reports($stages)
}

customMatch oneline {apply {{pattern message} {
    expr {[string first \n $message] < 0 && [string match $pattern $message]}
}}}

# ---------------------------------------------------------------------------
# ngspice decks
# ---------------------------------------------------------------------------

# Control lines that sweep as the ac bench and write VECTORS to FILE
proc control {sweep file vectors} {
    list .control "set wr_singlescale" "set wr_vecnames" "ac $sweep" \
        "wrdata $file [join $vectors]" .endc .end
}

# Deck of the ideal subcircuit of STAGES at the baseline, which writes every
# tap to taps.txt. The operating point is skipped, because E_k and B_k have
# no DC path in a deck without the options of ngspice::header.
proc cascade_deck {stages} {
    set sizes $::base_sizes
    dict set sizes targets stages $stages
    set name [netlist::cascade_name $sizes]
    set ports [netlist::cell_ports $sizes $name]
    set taps {}
    for {set k 1} {$k <= $stages} {incr k} {
        lappend taps "v(a_$k)-v(b_$k)"
    }
    set lines [list "ideal cascade of $stages stages" ".option noopac" \
        [ideal::subcircuit $::base_sizes $stages] \
        "Vdd VDD 0 1.8" "V1 IN 0 dc 0 ac 1" "Xcascade [lreplace $ports end end 0] $name"]
    lappend lines {*}[control "dec 100 20 40k" taps.txt $taps]
    return [join $lines \n]
}

# Frequencies and complex columns of a wrdata file of COUNT vectors
proc read_wrdata {path count} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {[lindex $lines 0 0] ne "frequency"} {
        error "$path: no frequency column"
    }
    set frequencies {}
    set columns [lrepeat $count {}]
    foreach line [lrange $lines 1 end] {
        if {[llength $line] != 2 * $count + 1} {
            error "$path: '$line' is not $count complex values"
        }
        lappend frequencies [lindex $line 0]
        for {set k 0} {$k < $count} {incr k} {
            lset columns $k end+1 [lrange $line [expr {2 * $k + 1}] [expr {2 * $k + 2}]]
        }
    }
    return [list $frequencies $columns]
}

# Frequencies and tap columns of the ngspice run of STAGES, run once
proc ngspice_taps {stages} {
    if {![info exists ::ngspice_runs($stages)]} {
        set folder [file join $::ideal_runs cascade$stages]
        ngspice::run $folder [ngspice::deck $folder [cascade_deck $stages]]
        set ::ngspice_runs($stages) [read_wrdata [file join $folder taps.txt] $stages]
    }
    return $::ngspice_runs($stages)
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# The map runs from the sizing's f0_first to its f0_last at its realised
# alpha. C1 = C2 = 2 units of 22.21 um, 1.99988 pF, and C_t is one plate of
# 23.91 um, 2 fF/um2 x 24.06^2 = 1.15777 pF.
test ideal-model-64 {64 stages span the same map with the same elements} -body {
    set short [ideal::model $base_sizes 16]
    set long  [ideal::model $base_sizes 64]
    set sections [dict get $long sections]
    set first [dict get $base_sizes figures f0_first]
    set ratio [expr {pow([dict get $base_sizes figures f0_last] / $first, 1.0 / 63)}]
    set alpha_real [dict get $base_sizes figures alpha_real]
    set worst 0.0
    set k 0
    foreach section $sections {
        set f0 [expr {$first * $ratio ** $k}]
        set worst [expr {max($worst, abs([dict get $section f0] / $f0 - 1))}]
        set alpha [expr {[dict get $section r] * [dict get $section g1]}]
        set worst [expr {max($worst, abs($alpha / $alpha_real - 1))}]
        incr k
    }
    list [llength $sections] [expr {$worst < 1e-9}] \
        [dict get $long c1] [dict get $long c2] [dict get $long ct] \
        [expr {[dict get $long rt] == [dict get $short rt]}]
} -result {64 1 1.99988e-12 1.99988e-12 1.15777e-12 1}

test ideal-model-one-stage {a single stage is refused} -body {
    ideal::model $base_sizes 1
} -returnCodes error -match oneline -result {ideal: stages '1' is not a whole number of 2 or more}

test ideal-model-fraction {a fractional stage count is refused} -body {
    ideal::model $base_sizes 16.5
} -returnCodes error -match oneline -result {ideal: stages '16.5' is not a whole number of 2 or more}

test ideal-model-no-alpha {a sizing without its measured alpha is refused} -body {
    set sizes $base_sizes
    dict unset sizes figures alpha_real
    ideal::model $sizes 16
} -returnCodes error -match oneline -result {ideal: sizing: figures.alpha_real: missing}

test ideal-model-garbled-f0 {a garbled first f0 is refused} -body {
    set sizes $base_sizes
    dict set sizes figures f0_first 12.9k
    ideal::model $sizes 16
} -returnCodes error -match oneline -result {ideal: sizing: figures.f0_first: '12.9k' is not a positive number}

test ideal-rolloff-tap {the roll-off tap keeps its place on the map} -body {
    lmap stages {16 64 2} {ideal::rolloff_tap $stages}
} -result {12 47 2}

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

test ideal-grid-ac {20 Hz to 40 kHz at 100 a decade ends on 40 kHz} -body {
    list [llength $sweep] [format %.6g [lindex $sweep 1]] [format %.6g [lindex $sweep end]]
} -result {331 20.466 40000}

test ideal-grid-ngspice {every point of four sweeps is ngspice's own} -body {
    set result {}
    foreach spec {{100 20 40k} {7 20 40k} {10 1 1000} {10 1 5}} {
        lassign $spec per_decade low high
        set folder [file join $ideal_runs grid_[join $spec _]]
        set text [join [list "sweep grid" "V1 in 0 dc 0 ac 1" "R1 in out 1k" "C1 out 0 1n" \
            {*}[control "dec $spec" grid.txt {v(out)}]] \n]
        ngspice::run $folder [ngspice::deck $folder $text]
        set printed [lindex [read_wrdata [file join $folder grid.txt] 1] 0]
        set ours [ideal::grid $low [string map {k e3} $high] $per_decade]
        set worst 0.0
        foreach a $printed b $ours {
            set worst [expr {max($worst, abs($a / $b - 1))}]
        }
        lappend result [llength $printed] [expr {[llength $ours] == [llength $printed]}] \
            [expr {$worst < 1e-8}]
    }
    return $result
} -result {331 1 1 24 1 1 31 1 1 7 1 1}

test ideal-grid-no-points {no points a decade is refused} -body {
    ideal::grid 20 40000 0
} -returnCodes error -match oneline -result {ideal: points a decade '0' is not a whole number of 1 or more}

test ideal-grid-reversed {a stop under the start is refused} -body {
    ideal::grid 40000 20 100
} -returnCodes error -match oneline -result {ideal: sweep stop 20 Hz is under its start 40000 Hz}

test ideal-grid-garbled {a garbled start is refused} -body {
    ideal::grid 20Hz 40000 100
} -returnCodes error -match oneline -result {ideal: sweep frequency '20Hz' is not a positive number}

# ---------------------------------------------------------------------------
# Peak
# ---------------------------------------------------------------------------

# The low-pass of Q = 4 peaks at f0 sqrt(1 - 1/(2 Q^2)), 984.251 Hz, between
# the grid's 977.237 Hz and 1000.000 Hz, at 20 log10(Q/sqrt(1 - 1/(4 Q^2))),
# 12.1096 dB.
test ideal-peak-between {the parabola finds a peak between grid points} -body {
    lassign [ideal::peak $sweep [resonance $sweep 1000.0 4.0]] frequency level
    list [within $frequency 984.251 0.001] [expr {abs($level - 12.1096) < 0.01}]
} -result {1 1}

test ideal-peak-first-larger {the greater of two peaks is found when it comes first} -body {
    set levels {-20 0 -20 -10 -20}
    lmap value [ideal::peak [octaves $levels] [lmap level $levels {polar $level 0}]] {
        format %.6g $value
    }
} -result {200 0}

test ideal-peak-second-larger {the greater of two peaks is found when it comes last} -body {
    set levels {-20 -10 -20 0 -20}
    lmap value [ideal::peak [octaves $levels] [lmap level $levels {polar $level 0}]] {
        format %.6g $value
    }
} -result {800 0}

test ideal-peak-first-point {a peak on the first point is an error} -body {
    ideal::peak $sweep [shaped $sweep 10.0 30.0]
} -returnCodes error -match oneline -result {ideal: the peak lies at the edge of the sweep, 20 Hz}

test ideal-peak-last-point {a peak on the last point is an error} -body {
    ideal::peak $sweep [shaped $sweep 80000.0 30.0]
} -returnCodes error -match oneline -result {ideal: the peak lies at the edge of the sweep, 40000 Hz}

# On an even grid the parabola rises (y1 - y0)^2/(8 (y1 - y0)) = (y1 - y0)/8
# over two equal top points, 10.125 dB with y0 81 dB down and 9.875 dB with
# 79 dB down.
test ideal-peak-too-sharp {a parabola over 10 dB above the grid's top is an error} -body {
    set levels {-81 0 0 -50 -90}
    ideal::rolloff [octaves $levels] [lmap level $levels {polar $level 0}]
} -returnCodes error -match oneline -result {ideal: the highest point lies more than 10 dB under the peak's parabola, too sharp a peak for the grid}

test ideal-peak-sharp-inside {a parabola under 10 dB above the grid's top is read} -body {
    set levels {-79 0 0 -50 -90}
    string is double [ideal::rolloff [octaves $levels] [lmap level $levels {polar $level 0}]]
} -result 1

# ---------------------------------------------------------------------------
# Peak step
# ---------------------------------------------------------------------------

test ideal-step-equal {equal neighbouring peaks give a step of 0} -body {
    format %.2f [ideal::least_step {1100 1000 1000 900}]
} -result 0.00

test ideal-step-reversed {a peak above the one before gives a negative step} -body {
    format %.2f [ideal::least_step {1100 1000 1100 900}]
} -result -9.09

test ideal-step-least-first {the least step is found when it comes first} -body {
    format %.2f [ideal::least_step {1155 1100 1000}]
} -result 5.00

test ideal-step-least-last {the least step is found when it comes last} -body {
    format %.2f [ideal::least_step {1210 1100 1045}]
} -result 5.26

test ideal-step-garbled {a peak that is no number is refused} -body {
    ideal::least_step {1100 none 900}
} -returnCodes error -match oneline -result {ideal: peak 'none' is not a positive number}

test ideal-step-one-peak {a single peak has no step} -body {
    ideal::least_step 1100
} -returnCodes error -match oneline -result {ideal: '1100' is not two or more peaks}

# ---------------------------------------------------------------------------
# Roll-off
# ---------------------------------------------------------------------------

test ideal-rolloff-known {a fall of 60 dB an octave reads 60 within 0.5%} -body {
    within [ideal::rolloff $sweep [shaped $sweep 1000.0 60.0]] 60.0 0.005
} -result 1

test ideal-rolloff-past-40 {a fall just over 40 dB an octave reads over 40} -body {
    set value [ideal::rolloff $sweep [shaped $sweep 1000.0 40.1]]
    list [format %.2f $value] [expr {$value > 40.0}]
} -result {40.10 1}

test ideal-rolloff-under-40 {a fall just under 40 dB an octave reads under 40} -body {
    set value [ideal::rolloff $sweep [shaped $sweep 1000.0 39.9]]
    list [format %.2f $value] [expr {$value > 40.0}]
} -result {39.90 0}

# At 30 dB an octave the -40 dB point lies 40/30 + 0.05 octaves over the
# peak, 2.609 times its frequency.
test ideal-rolloff-beyond {a -40 dB point just past 40 kHz is an error} -body {
    set peak [expr {1.01 * 40000 / 2 ** (40 / 30.0 + 0.05)}]
    ideal::rolloff $sweep [shaped $sweep $peak 30.0]
} -returnCodes error -match oneline -result {ideal: no point 40 dB under the peak inside the sweep, which ends at 40000 Hz}

test ideal-rolloff-inside {a -40 dB point just under 40 kHz is read} -body {
    set peak [expr {0.99 * 40000 / 2 ** (40 / 30.0 + 0.05)}]
    format %.2f [ideal::rolloff $sweep [shaped $sweep $peak 30.0]]
} -result 30.00

test ideal-rolloff-high-side {a steeper low side is not read} -body {
    format %.2f [ideal::rolloff $sweep [shaped $sweep 1000.0 30.0 90.0]]
} -result 30.00

test ideal-rolloff-low-side-only {a -40 dB point on the low side only is an error} -body {
    ideal::rolloff $sweep [shaped $sweep 20000.0 12.0 90.0]
} -returnCodes error -match oneline -result {ideal: no point 40 dB under the peak inside the sweep, which ends at 40000 Hz}

# Above the peak at 200 Hz the level falls to -12 dB, rises to -8 dB and
# falls again, so the -10 dB point is the first one, 5/7 of the octave over
# 400 Hz, and the -40 dB point 0.8 of the octave over 3200 Hz:
# 30/(5.8 - 2 5/7) = 9.7222 dB an octave.
test ideal-rolloff-first-crossing {the first crossing is taken, linear in log f} -body {
    set levels {-5 0 -5 -12 -8 -20 -45}
    format %.4f [ideal::rolloff [octaves $levels] [lmap level $levels {polar $level 0}]]
} -result 9.7222

# ---------------------------------------------------------------------------
# Phase
# ---------------------------------------------------------------------------

# A delay of 1.2 ms lags 360 f tau. At 50 dB an octave both sides the top
# is read exactly, so the -40 dB point lies 0.85 octaves over the peak, at
# 1802.5 Hz for a peak of 1000 Hz, and the lag from 20 Hz is
# 360 x 1.2e-3 x (1802.5 - 20) = 770.1 deg.
test ideal-phase-delay {a pure delay reads its lag, unwrapped past 180 deg} -body {
    set value [ideal::phase $sweep [shaped $sweep 1000.0 50.0 50.0 1.2e-3]]
    set expected [expr {360 * 1.2e-3 * (1000.0 * 2 ** 0.85 - 20)}]
    list [expr {abs($value - $expected) < 0.1}] [expr {$value > 360}]
} -result {1 1}

test ideal-phase-lead {a negative delay reads a negative lag} -body {
    set value [ideal::phase $sweep [shaped $sweep 1000.0 50.0 50.0 -0.2e-3]]
    expr {abs($value + 360 * 0.2e-3 * (1000.0 * 2 ** 0.85 - 20)) < 0.1}
} -result 1

# The -40 dB point lies halfway between 800 Hz and 1600 Hz, so the lag
# there is halfway between 248 and 337 deg, less the 10 deg at 100 Hz.
test ideal-phase-step-inside {steps of 89 deg are unwrapped} -body {
    set levels {-5 0 -5 -30 -50}
    format %.2f [ideal::phase [octaves $levels] [lmap level $levels lag {10 70 159 248 337} {
        polar $level $lag
    }]]
} -result 282.50

test ideal-phase-step-past {a step of 91 deg is an error} -body {
    set levels {-5 0 -5 -30 -50}
    ideal::phase [octaves $levels] [lmap level $levels lag {10 70 161 248 337} {
        polar $level $lag
    }]
} -returnCodes error -match oneline -result {ideal: the phase moves -91.0 deg in the step to 400 Hz, over the 90 deg that can be unwrapped}

test ideal-phase-beyond {a phase without a -40 dB point is an error} -body {
    ideal::phase $sweep [shaped $sweep 20000.0 12.0 90.0 1e-3]
} -returnCodes error -match oneline -result {ideal: no point 40 dB under the peak inside the sweep, which ends at 40000 Hz}

# ---------------------------------------------------------------------------
# Garbled input
# ---------------------------------------------------------------------------

test ideal-garbled-value {a value that is no number is refused} -body {
    ideal::rolloff {100 200 400} {{1 0} {2 x} {1 0}}
} -returnCodes error -match oneline -result {ideal: response '2 x' is not a pair of numbers}

test ideal-garbled-nan {a NaN value is refused} -body {
    ideal::phase {100 200 400} {{1 0} {NaN 0} {1 0}}
} -returnCodes error -match oneline -result {ideal: response 'NaN 0' is not a pair of numbers}

test ideal-garbled-triple {a response of three numbers is refused} -body {
    ideal::peak {100 200 400} {{1 0} {2 0 0} {1 0}}
} -returnCodes error -match oneline -result {ideal: response '2 0 0' is not a pair of numbers}

test ideal-garbled-lengths {lists of unequal length are refused} -body {
    ideal::rolloff {100 200 400 800} {{1 0} {2 0} {1 0}}
} -returnCodes error -match oneline -result {ideal: 4 frequencies against 3 responses}

test ideal-garbled-order {frequencies out of order are refused} -body {
    ideal::peak {100 400 200} {{1 0} {2 0} {1 0}}
} -returnCodes error -match oneline -result {ideal: frequency '200' is not a number above the one before}

test ideal-garbled-list {a response list that is no list is refused} -body {
    set channel [open [file join $root tests cases ideal unclosed.txt]]
    set responses [read $channel]
    close $channel
    ideal::peak {100 200 400} $responses
} -returnCodes error -match oneline -result {ideal: the sweep is not a list}

test ideal-garbled-zero {a response of zero has no level} -body {
    ideal::peak {100 200 400} {{1 0} {0 0} {1 0}}
} -returnCodes error -match oneline -result {ideal: a response of zero has no level}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

test ideal-report-16 {four value lines at 16 stages} -body {
    set lines [base_report 16]
    puts "ideal::report, 16 stages:\n[join $lines \n]"
    list [llength $lines] [dict keys [report_values $lines]]
} -result {4 {stages peak_step_min_pct rolloff12_db_oct phase_last_deg}}

test ideal-report-64 {four value lines at 64 stages, the roll-off at tap 47} -body {
    set lines [base_report 64]
    puts "ideal::report, 64 stages:\n[join $lines \n]"
    list [llength $lines] [dict get [report_values $lines] stages] \
        [regexp {\(tap 47 of 64;} [lindex $lines 2]]
} -result {4 64 1}

test ideal-report-missing {a tap whose peak lies outside the sweep is an error} -body {
    set sizes $base_sizes
    dict set sizes figures f0_first 200000
    ideal::report $sizes 16 100
} -returnCodes error -match oneline -result {ideal: tap 1: the peak lies at the edge of the sweep, 40000 Hz}

# ---------------------------------------------------------------------------
# ngspice
# ---------------------------------------------------------------------------

# One section of the ideal subcircuit with g1 = 2 g2 driven from A_1, so a
# swap of g1 and g2 shows. Its impedance is -1/I(V1).
test ideal-ngspice-section {the deck's section is 1/g2 + 1/(s C2) + g1/(s^2 C1 C2)} -body {
    set c1 4e-12
    set c2 9e-12
    set g1 2e-7
    set g2 1e-7
    set folder [file join $ideal_runs section]
    set text [join [list "ideal section" ".option noopac" "V1 A_1 0 dc 0 ac 1" "Vss VSS 0 0" \
        {*}[ideal::section_cards 1 $c1 $c2 $g1 $g2] \
        {*}[control "dec 10 20 40k" section.txt {i(v1)}]] \n]
    ngspice::run $folder [ngspice::deck $folder $text]
    lassign [read_wrdata [file join $folder section.txt] 1] frequencies columns
    set worst 0.0
    foreach frequency $frequencies current [lindex $columns 0] {
        lassign $current ir ii
        set den [expr {$ir * $ir + $ii * $ii}]
        set zr [expr {-$ir / $den}]
        set zi [expr {$ii / $den}]
        set w [expr {2.0 * $cascade::pi * $frequency}]
        set sr [expr {1.0 / $g2 - $g1 / ($w * $w * $c1 * $c2)}]
        set si [expr {-1.0 / ($w * $c2)}]
        set worst [expr {max($worst, hypot($zr - $sr, $zi - $si) / hypot($sr, $si))}]
    }
    list [llength $frequencies] [expr {$worst < 1e-6}]
} -result {34 1}

test ideal-ngspice-taps {ngspice's taps are cascade::velocity's at every point} -body {
    lassign [ngspice_taps 16] frequencies columns
    set model [ideal::model $base_sizes 16]
    set worst 0.0
    foreach printed $columns own [ideal::sweep $model $frequencies] {
        foreach a $printed b $own {
            lassign $a ar ai
            lassign $b br bi
            set worst [expr {max($worst, hypot($ar - $br, $ai - $bi) / hypot($br, $bi))}]
        }
    }
    expr {$worst < 1e-5}
} -result 1

# Figures of ngspice against ideal::report, printed with their differences
proc against_ngspice {stages} {
    lassign [ngspice_taps $stages] frequencies columns
    set printed [ideal::figures $frequencies $columns]
    set values [report_values [base_report $stages]]
    set result {}
    foreach {name key} {peak_step_min_pct peak_step_min_pct rolloff12_db_oct rolloff
            phase_last_deg phase} {
        set own [dict get $values $name]
        set other [dict get $printed $key]
        puts [format "%d stages %-17s ideal %8.2f  ngspice %8.2f  difference %+.3f" \
            $stages $name $own $other [expr {$other - $own}]]
        lappend result [expr {$other - $own}]
    }
    lassign $result step slope phase
    list [expr {abs($step) <= 0.1}] \
        [expr {abs($slope) <= 0.02 * [dict get $values rolloff12_db_oct]}] \
        [expr {abs($phase) <= 5.0}]
}

test ideal-ngspice-16 {ngspice's 16-stage figures agree with ideal::report} -body {
    against_ngspice 16
} -result {1 1 1}

test ideal-ngspice-64 {ngspice's 64-stage figures agree with ideal::report} -body {
    against_ngspice 64
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Ideal subcircuit in the ac bench
# ---------------------------------------------------------------------------

set ideal_spice_folder [file join $ideal_runs ac]
set ideal_spice_cell   [file join $ideal_spice_folder cascade16.spice]

# Element lines between .subckt and .ends of PATH, continuations joined,
# and the .subckt line itself
proc ideal_spice_elements {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    set head ""
    set inside 0
    set elements {}
    foreach line [split $text \n] {
        if {[string match +* $line]} {
            lset elements end "[lindex $elements end] [string range $line 1 end]"
            continue
        }
        if {$line eq "" || [string match {\**} $line]} {
            continue
        }
        if {[string match -nocase .subckt* $line]} {
            set head $line
            set inside 1
        } elseif {[string match -nocase .ends* $line]} {
            set inside 0
        } elseif {$inside} {
            lappend elements $line
        } else {
            error "$path: '$line' lies outside the subcircuit"
        }
    }
    return [list $head $elements]
}

# Figures of benches/ac.sp on the ideal subcircuit of the baseline, run once.
# The run folder stands for the project's root, so the bench's bias include
# is the one of the baseline.
proc ideal_spice_bench {} {
    if {[info exists ::ideal_spice_printout]} {
        return $::ideal_spice_printout
    }
    set folder $::ideal_spice_folder
    ideal::write_spice $::base_sizes 16 $::ideal_spice_cell "tests/ideal.test"
    file mkdir [file join $folder build spice]
    sizing::replace [file join $folder build spice cascade16_bias.spice] \
        "[netlist::bench_values $::base_sizes]\n"
    set text [ngspice::bench [file join $::root benches ac.sp] tt [list $::ideal_spice_cell] $folder]
    set start [clock milliseconds]
    set ::ideal_spice_printout [ngspice::measure $folder [ngspice::deck $folder $text]]
    puts [format "ac bench on the ideal cascade16: %.1f s" \
        [expr {([clock milliseconds] - $start) / 1000.0}]]
    return $::ideal_spice_printout
}

test ideal-spice-elements {the ideal subcircuit holds only R, C and G cards on the cascade's ports} -body {
    ideal::write_spice $base_sizes 16 $ideal_spice_cell "tests/ideal.test"
    lassign [ideal_spice_elements $ideal_spice_cell] ideal_spice_head ideal_spice_lines
    set ideal_spice_kinds {}
    foreach ideal_spice_line $ideal_spice_lines {
        dict incr ideal_spice_kinds [string toupper [string index $ideal_spice_line 0]]
    }
    set ideal_spice_channel [open $ideal_spice_cell]
    set ideal_spice_first [gets $ideal_spice_channel]
    close $ideal_spice_channel
    list $ideal_spice_first [lindex $ideal_spice_head 1] \
        [expr {[lrange $ideal_spice_head 2 end] eq [netlist::cell_ports $base_sizes cascade16]}] \
        [lsort -stride 2 $ideal_spice_kinds]
} -result {{* cascade16.spice written by wranel: tests/ideal.test} cascade16 1 {C 33 G 32 R 19}}

# The ngspice grid is ideal::grid's, so only rounding in the printout and
# the solver's tolerance part the two.
test ideal-spice-bench {benches/ac.sp on the ideal subcircuit agrees with ideal::figures within 2%} -body {
    set ideal_spice_printed [ideal_spice_bench]
    set ideal_spice_columns [ideal::sweep [ideal::model $base_sizes 16] $sweep]
    set ideal_spice_wranel [ideal::figures $sweep $ideal_spice_columns]
    set ideal_spice_rows {}
    set ideal_spice_tap 0
    foreach ideal_spice_column $ideal_spice_columns {
        incr ideal_spice_tap
        lappend ideal_spice_rows fpk$ideal_spice_tap \
            [lindex [ideal::peak $sweep $ideal_spice_column] 0]
    }
    lappend ideal_spice_rows \
        peak_step_min_pct [dict get $ideal_spice_wranel peak_step_min_pct] \
        rolloff12_db_oct  [dict get $ideal_spice_wranel rolloff] \
        phase16_deg       [dict get $ideal_spice_wranel phase]

    set ideal_spice_lines [list [format "%-18s %12s %12s %10s" figure wranel ngspice relative]]
    set ideal_spice_outside {}
    foreach {ideal_spice_name ideal_spice_own} $ideal_spice_rows {
        set ideal_spice_other [dict get $ideal_spice_printed $ideal_spice_name]
        set ideal_spice_change [expr {$ideal_spice_other / $ideal_spice_own - 1.0}]
        lappend ideal_spice_lines [format "%-18s %12.6g %12.6g %+10.1e" \
            $ideal_spice_name $ideal_spice_own $ideal_spice_other $ideal_spice_change]
        if {![within $ideal_spice_other $ideal_spice_own 0.02]} {
            lappend ideal_spice_outside $ideal_spice_name
        }
    }
    foreach ideal_spice_name {tilt_mv a16_offset_mv} {
        lappend ideal_spice_lines [format "%-18s %12s %12.6g" $ideal_spice_name - \
            [dict get $ideal_spice_printed $ideal_spice_name]]
    }
    puts [join $ideal_spice_lines \n]
    set ideal_spice_outside
} -result {}

# The loads hold the reference ports at the ends of the bias line, and only
# the leakage of rshunt flows down the ladder.
test ideal-spice-op {the bench's operating point runs on the ideal subcircuit} -body {
    set ideal_spice_printed [ideal_spice_bench]
    set ideal_spice_tilt [expr {1000.0 * ([dict get $base_sizes bias vb_first]
        - [dict get $base_sizes bias vb_last])}]
    list [within [dict get $ideal_spice_printed tilt_mv] $ideal_spice_tilt 1e-3] \
        [expr {abs([dict get $ideal_spice_printed a16_offset_mv]) < 0.01}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Study printout
# ---------------------------------------------------------------------------

# The study sweeps 800 points from 20 Hz to 40 kHz, h = log2(2000)/799 =
# 0.01372 octaves apart, and takes each crossing at the first point past
# it. Each of its points then lies up to h late, so its span from -10 dB to
# -40 dB errs by under h, and its slope S = 30/span by under S^2 h/30 (1.03
# dB an octave, 2.2%, at 47.5). Its -40 dB point of tap 16 lags by under
# the lag over h there (3.0 deg). The printout rounds to 0.05 dB an octave
# and 0.5 deg, and the step is taken within 0.3 points.
test ideal-study {16-stage figures against the study printout} -body {
    set channel [open [file join $root tests fixtures ideal_ladder_baseline.txt]]
    set text [read $channel]
    close $channel
    if {![regexp -line {step\s+(\S+) %\s+slope12\s+(\S+) dB/oct\s+phase16\s+(\S+) deg} \
            $text - step slope phase]} {
        error "the study printout has no step, slope12 and phase16"
    }
    set values [report_values [base_report 16]]
    set h [expr {log(2000.0) / log(2.0) / 799}]

    # Lag of tap 16 over one study step at its -40 dB point
    set model [ideal::model $base_sizes 16]
    set levels [ideal::levels $sweep [lindex [ideal::sweep $model $sweep] end]]
    lassign [ideal::summit $sweep $levels] - top index
    set point [lindex [ideal::crossing $sweep $levels $index $top 40.0] 0]
    set angles [ideal::unwrap {1 2} [lmap frequency [list $point [expr {$point * 2 ** $h}]] {
        lindex [cascade::velocity $model $frequency] end
    }]]
    set phase_tolerance [expr {[lindex $angles 0] - [lindex $angles 1] + 0.5}]
    set slope_tolerance [expr {$slope * $slope * $h / 30.0 + 0.05}]

    set differences [list [expr {[dict get $values peak_step_min_pct] - $step}] \
        [expr {[dict get $values rolloff12_db_oct] - $slope}] \
        [expr {[dict get $values phase_last_deg] - $phase}]]
    lassign $differences step_off slope_off phase_off
    puts [format "study: step %s %%, slope12 %s dB/oct, phase16 %s deg;\
        ideal::report differs by %+.2f, %+.2f (within %.2f), %+.1f (within %.1f)" \
        $step $slope $phase $step_off $slope_off $slope_tolerance $phase_off $phase_tolerance]
    list [expr {abs($step_off) <= 0.3}] [expr {abs($slope_off) <= $slope_tolerance}] \
        [expr {abs($phase_off) <= $phase_tolerance}]
} -result {1 1 1}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

# Exit code, output and error lines of bin/wranel ideal ARGS
proc ideal_command {args} {
    set output [file join $::ideal_runs wranel.out]
    set errors [file join $::ideal_runs wranel.err]
    set code [catch {exec [info nameofexecutable] $::program ideal {*}$args \
        > $output 2> $errors}]
    set text {}
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend text [string trimright [read $channel] \n]
        close $channel
    }
    return [list $code {*}$text]
}

test ideal-command {the command prints the four lines of ideal::report} -body {
    lassign [ideal_command --stages 16 --sizing $base_sizing] code output errors
    list $code [expr {[split $output \n] eq [base_report 16]}] $errors
} -result {0 1 {}}

test ideal-command-one-stage {one stage is refused on the command line} -body {
    lassign [ideal_command --stages 1 --sizing $base_sizing] code output errors
    list $code [llength [split $errors \n]] $errors
} -result {1 1 {wranel: ideal: stages '1' is not a whole number of 2 or more}}

test ideal-command-garbled-stages {a stage count that is no number is refused} -body {
    lassign [ideal_command --stages x --sizing $base_sizing] code output errors
    list $code [llength [split $errors \n]] $errors
} -result {1 1 {wranel: ideal: stages 'x' is not a whole number of 2 or more}}

test ideal-command-no-sizing {a missing sizing file is refused} -body {
    lassign [ideal_command --sizing [file join $ideal_runs none.tcl]] code output errors
    list $code [llength [split $errors \n]] \
        [string match "wranel: sizing: cannot read *none.tcl" $errors]
} -result {1 1 1}

test ideal-command-no-points {no points a decade is refused} -body {
    lassign [ideal_command --points 0 --sizing $base_sizing] code output errors
    list $code [llength [split $errors \n]] $errors
} -result {1 1 {wranel: ideal: points a decade '0' is not a whole number of 1 or more}}

test ideal-command-spice {--spice writes the subcircuit after the four lines} -body {
    set ideal_spice_written [file join $ideal_runs command cascade16.spice]
    lassign [ideal_command --sizing $base_sizing --spice $ideal_spice_written] \
        ideal_spice_code ideal_spice_output ideal_spice_errors
    set ideal_spice_channel [open $ideal_spice_written]
    set ideal_spice_first [gets $ideal_spice_channel]
    close $ideal_spice_channel
    set ideal_spice_lines [split $ideal_spice_output \n]
    list $ideal_spice_code [expr {[lrange $ideal_spice_lines 0 end-1] eq [base_report 16]}] \
        [lindex $ideal_spice_lines end] $ideal_spice_errors \
        [expr {$ideal_spice_first eq "* cascade16.spice written by wranel: bin/wranel ideal\
            --sizing $base_sizing --spice $ideal_spice_written"}] \
        [expr {[lindex [ideal_spice_elements $ideal_spice_written] 0]
            eq [lindex [split [ideal::subcircuit $base_sizes 16] \n] 0]}]
} -result [list 0 1 "wrote [file join $ideal_runs command cascade16.spice]" {} 1 1]

cleanupTests
