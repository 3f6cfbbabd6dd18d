# ---------------------------------------------------------------------------
# ideal.tcl  Ideal-element cascade, its tap figures and SPICE cell
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] cascade.tcl]
source [file join [file dirname [info script]] sizing.tcl]
source [file join [file dirname [info script]] netlist.tcl]

namespace eval ideal {
    # Sweep of the ac bench, Hz
    variable low  20.0
    variable high 40e3

    # Roll-off between these levels under the peak, dB
    variable upper_drop 10.0
    variable lower_drop 40.0

    # ngspice's default reltol, which lets a sweep end a little past its stop
    variable reltol 1e-3

    # Largest phase change between neighbouring points that is unwrapped.
    # A larger one means the grid is too coarse to tell a lag from a lead.
    variable phase_step_most 90.0

    # Roll-off tap on the 16-stage map
    variable map_stages  16
    variable map_rolloff 12
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Ladder of ideal elements at the map of SIZES, with STAGES sections between
# its first and last f0
proc ideal::model {sizes stages} {
    if {![string is integer -strict $stages] || $stages < 2} {
        error "ideal: stages '$stages' is not a whole number of 2 or more"
    }
    foreach {name key} {
        first {figures f0_first}  last  {figures f0_last}
        q     {targets q}         alpha {figures alpha_real}
        c1    {mimpair c1 farads} ct    {apex ct farads}
    } {
        if {[catch {sizing::number $sizes $key} value]} {
            error "ideal: $value"
        }
        set $name $value
    }
    return [cascade::ladder $first $last $stages $q $alpha $c1 $ct]
}

# ---------------------------------------------------------------------------
# Sweep
# ---------------------------------------------------------------------------

# Frequencies of ngspice's "ac dec PER_DECADE LOW HIGH". A span of a decade
# or more is cut into whole equal steps that end on HIGH, a shorter one is
# stepped at the decade's rate from LOW.
proc ideal::grid {low high per_decade} {
    variable reltol
    foreach value [list $low $high] {
        if {![ngspice::number $value] || $value <= 0} {
            error "ideal: sweep frequency '$value' is not a positive number"
        }
    }
    if {$high < $low} {
        error "ideal: sweep stop $high Hz is under its start $low Hz"
    }
    if {![string is integer -strict $per_decade] || $per_decade < 1} {
        error "ideal: points a decade '$per_decade' is not a whole number of 1 or more"
    }

    if {$high / 10.0 < $low} {
        set step [expr {exp(log(10.0) / $per_decade)}]
    } else {
        set steps [expr {floor(abs(log10(double($high) / $low)) * $per_decade)}]
        set step [expr {exp(log(double($high) / $low) / $steps)}]
    }
    set frequencies {}
    set frequency [expr {double($low)}]
    while {$frequency <= $high + $step * $high * $reltol} {
        lappend frequencies $frequency
        set frequency [expr {$frequency * $step}]
    }
    return $frequencies
}

# ---------------------------------------------------------------------------
# Tap figures
# ---------------------------------------------------------------------------

# Level in dB of each {re im} of RESPONSES. FREQUENCIES must be positive
# and rising, one to a response.
proc ideal::levels {frequencies responses} {
    if {[catch {llength $frequencies} count] || [catch {llength $responses} other]} {
        error "ideal: the sweep is not a list"
    }
    if {$count != $other} {
        error "ideal: $count frequencies against $other responses"
    }
    if {$count < 3} {
        error "ideal: a sweep of $count points holds no peak"
    }
    set previous 0.0
    foreach frequency $frequencies {
        if {![ngspice::number $frequency] || $frequency <= $previous} {
            error "ideal: frequency '$frequency' is not a number above the one before"
        }
        set previous $frequency
    }
    set levels {}
    foreach response $responses {
        if {[catch {llength $response} size] || $size != 2
                || ![ngspice::number [lindex $response 0]]
                || ![ngspice::number [lindex $response 1]]} {
            error "ideal: response '$response' is not a pair of numbers"
        }
        lassign $response re im
        if {$re == 0 && $im == 0} {
            error "ideal: a response of zero has no level"
        }
        lappend levels [expr {20.0 * log10(hypot($re, $im))}]
    }
    return $levels
}

# Peak as {frequency level index}: the greatest of LEVELS, refined by a
# parabola in (log10 f, dB) through it and its two neighbours
proc ideal::summit {frequencies levels} {
    set best 0
    for {set n 1} {$n < [llength $levels]} {incr n} {
        if {[lindex $levels $n] > [lindex $levels $best]} {
            set best $n
        }
    }
    if {$best == 0 || $best == [llength $levels] - 1} {
        error "ideal: the peak lies at the edge of the sweep,\
            [format %.6g [lindex $frequencies $best]] Hz"
    }
    lassign [lmap f [lrange $frequencies $best-1 $best+1] {expr {log10($f)}}] x0 x1 x2
    lassign [lrange $levels $best-1 $best+1] y0 y1 y2
    set slope [expr {($y1 - $y0) / ($x1 - $x0)}]
    set bend [expr {(($y2 - $y1) / ($x2 - $x1) - $slope) / ($x2 - $x0)}]
    set x [expr {($x0 + $x1) / 2.0 - $slope / (2.0 * $bend)}]
    set level [expr {$y0 + $slope * ($x - $x0) + $bend * ($x - $x0) * ($x - $x1)}]
    return [list [expr {pow(10.0, $x)}] $level $best]
}

# First fall of LEVELS to DROP dB under the peak level TOP, above index
# FROM, as {frequency index fraction}, the fraction of the interval's log f
# at which it lies
proc ideal::crossing {frequencies levels from top drop} {
    set level [expr {$top - $drop}]
    if {[lindex $levels $from] <= $level} {
        error [format "ideal: the highest point lies more than %.0f dB under the\
            peak's parabola, too sharp a peak for the grid" $drop]
    }
    for {set n $from} {$n < [llength $levels] - 1} {incr n} {
        set here [lindex $levels $n]
        set next [lindex $levels $n+1]
        if {$next > $level} {
            continue
        }
        set fraction [expr {($here - $level) / ($here - $next)}]
        set lower [lindex $frequencies $n]
        set upper [lindex $frequencies $n+1]
        set frequency [expr {$lower * pow(double($upper) / $lower, $fraction)}]
        return [list $frequency $n $fraction]
    }
    error [format "ideal: no point %.0f dB under the peak inside the sweep,\
        which ends at %.6g Hz" $drop [lindex $frequencies end]]
}

# Peak of one tap as {frequency level}
proc ideal::peak {frequencies responses} {
    lrange [summit $frequencies [levels $frequencies $responses]] 0 1
}

# Roll-off above the peak in dB an octave, from 10 dB to 40 dB under it
proc ideal::rolloff {frequencies responses} {
    variable upper_drop
    variable lower_drop
    set levels [levels $frequencies $responses]
    lassign [summit $frequencies $levels] - top index
    set upper [lindex [crossing $frequencies $levels $index $top $upper_drop] 0]
    set lower [lindex [crossing $frequencies $levels $index $top $lower_drop] 0]
    return [expr {($lower_drop - $upper_drop) / (log($lower / $upper) / log(2.0))}]
}

# Phase lag in degrees from the first point of the sweep to the point 40 dB
# under the peak, unwrapped along the sweep
proc ideal::phase {frequencies responses} {
    variable lower_drop
    set levels [levels $frequencies $responses]
    lassign [summit $frequencies $levels] - top index
    lassign [crossing $frequencies $levels $index $top $lower_drop] - n fraction
    set angles [unwrap [lrange $frequencies 0 $n+1] [lrange $responses 0 $n+1]]
    set here [lindex $angles $n]
    set at [expr {$here + $fraction * ([lindex $angles $n+1] - $here)}]
    return [expr {[lindex $angles 0] - $at}]
}

# Angle in degrees of each {re im}, each step between neighbours taken as
# the one of least size
proc ideal::unwrap {frequencies responses} {
    variable phase_step_most
    set angles {}
    foreach response $responses frequency $frequencies {
        lassign $response re im
        set angle [expr {atan2($im, $re) * 180.0 / $cascade::pi}]
        if {[llength $angles] == 0} {
            lappend angles $angle
        } else {
            set step [expr {$angle - $previous}]
            set step [expr {$step - 360.0 * round($step / 360.0)}]
            if {abs($step) > $phase_step_most} {
                error [format "ideal: the phase moves %.1f deg in the step to %.6g Hz,\
                    over the %.0f deg that can be unwrapped" $step $frequency \
                    $phase_step_most]
            }
            lappend angles [expr {[lindex $angles end] + $step}]
        }
        set previous $angle
    }
    return $angles
}

# Least step 100 (f_k/f_(k+1) - 1) over PEAKS in tap order, in percent
proc ideal::least_step {peaks} {
    if {[catch {llength $peaks} count] || $count < 2} {
        error "ideal: '$peaks' is not two or more peaks"
    }
    foreach peak $peaks {
        if {![ngspice::number $peak] || $peak <= 0} {
            error "ideal: peak '$peak' is not a positive number"
        }
    }
    set least ""
    for {set k 0} {$k < $count - 1} {incr k} {
        set step [expr {100.0 * ([lindex $peaks $k] / double([lindex $peaks $k+1]) - 1.0)}]
        if {$least eq "" || $step < $least} {
            set least $step
        }
    }
    return $least
}

# ---------------------------------------------------------------------------
# SPICE
# ---------------------------------------------------------------------------

# Card of one element, its nodes and value in columns
proc ideal::card {name nodes value} {
    set line [format %-9s $name]
    foreach node $nodes {
        append line [format %-9s $node]
    }
    return "$line[format %.10g $value]"
}

# Cards of section K between A_k, B_k, E_k and VSS. A G card drives its
# current out of its second node, so VSS comes first and the current
# g (V(c+) - V(c-)) flows into E or B.
proc ideal::section_cards {k c1 c2 g1 g2} {
    list [card C2_$k [list A_$k B_$k]          $c2] \
        [card C1_$k  [list E_$k VSS]           $c1] \
        [card G1_$k  [list VSS E_$k A_$k B_$k] $g1] \
        [card G2_$k  [list VSS B_$k E_$k B_$k] $g2]
}

# Subcircuit of the ideal cascade of STAGES at the map of SIZES, with the
# name and ports of the transistor cascade of as many stages, so a bench of
# that cell runs on it unchanged
proc ideal::subcircuit {sizes stages} {
    set model [model $sizes $stages]
    dict set sizes targets stages $stages
    set name [netlist::cascade_name $sizes]
    set c1 [dict get $model c1]
    set c2 [dict get $model c2]

    # E has no DC path of its own and is held by the rshunt of every deck's
    # options.
    set lines [list ".subckt $name [netlist::cell_ports $sizes $name]"]
    set previous IN
    set k 0
    foreach section [dict get $model sections] {
        incr k
        lappend lines "* section $k" \
            [card R$k [list $previous A_$k] [dict get $section r]] \
            {*}[section_cards $k $c1 $c2 [dict get $section g1] [dict get $section g2]]
        set previous A_$k
    }

    lappend lines "* apex" \
        [card Rt [list A_$stages T] [dict get $model rt]] \
        [card Ct [list T VSS]       [dict get $model ct]]

    # Each load holds its reference port at the sizing's end of the bias
    # line, where the testbench's nodeset puts it.
    set load_hi [expr {[sizing::number $sizes {bias vb_first}]
        / [sizing::number $sizes {bias iref_hi}]}]
    set load_lo [expr {[sizing::number $sizes {bias vb_last}]
        / [sizing::number $sizes {bias iref_lo}]}]
    lappend lines "* reference loads" \
        [card Rref_hi [list IREF_HI VSS] $load_hi] \
        [card Rref_lo [list IREF_LO VSS] $load_lo] \
        ".ends $name"
    return [join $lines \n]
}

# Write the subcircuit of STAGES at SIZES to PATH, its first line naming
# COMMAND, and return PATH
proc ideal::write_spice {sizes stages path command} {
    set text [subcircuit $sizes $stages]
    sizing::replace $path "* [file tail $path] written by wranel: $command\n\n$text\n"
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Roll-off tap of a cascade of STAGES. It sits where tap 12 sits on the
# 16-stage map, at about the same f0, so rolloff12 names one place on the
# map at every stage count.
proc ideal::rolloff_tap {stages} {
    variable map_stages
    variable map_rolloff
    expr {round(1 + ($map_rolloff - 1) * ($stages - 1) / double($map_stages - 1))}
}

# Velocity of every tap of MODEL over FREQUENCIES, one list of {re im} a tap
proc ideal::sweep {model frequencies} {
    set columns [lrepeat [llength [dict get $model sections]] {}]
    foreach frequency $frequencies {
        set k 0
        foreach value [cascade::velocity $model $frequency] {
            lset columns $k end+1 $value
            incr k
        }
    }
    return $columns
}

# Figures of the taps COLUMNS, one list of {re im} a tap over FREQUENCIES,
# as a dict of peak_step_min_pct, rolloff_tap, rolloff and phase
proc ideal::figures {frequencies columns} {
    set stages [llength $columns]
    set peaks {}
    set k 0
    foreach column $columns {
        incr k
        lappend peaks [tap_figure peak $k $frequencies $column]
    }
    set tap [rolloff_tap $stages]
    return [dict create \
        peak_step_min_pct [least_step [lmap peak $peaks {lindex $peak 0}]] \
        rolloff_tap $tap \
        rolloff [tap_figure rolloff $tap $frequencies [lindex $columns $tap-1]] \
        phase [tap_figure phase $stages $frequencies [lindex $columns end]]]
}

# FIGURE of tap K, with the tap named in any error
proc ideal::tap_figure {figure k frequencies column} {
    if {[catch {$figure $frequencies $column} value]} {
        regsub {^ideal: } $value "ideal: tap $k: " value
        error $value
    }
    return $value
}

# Lines of the ideal cascade of STAGES at the map of SIZES, swept at POINTS
# a decade. The paper figures are those of a 64-stage one-dimensional
# cascade in "A two-dimensional passive silicon cochlea", section 3.
proc ideal::report {sizes stages points} {
    variable low
    variable high
    set model [model $sizes $stages]
    set frequencies [grid $low $high $points]
    set figures [figures $frequencies [sweep $model $frequencies]]

    dict with figures {}
    return [list \
        "stages = $stages" \
        [format "peak_step_min_pct = %.2f" $peak_step_min_pct] \
        [format "rolloff12_db_oct = %.1f (tap %d of %d; the passive-cochlea paper:\
            over 100 dB/oct at 64 stages)" $rolloff $rolloff_tap $stages] \
        [format "phase_last_deg = %.1f (tap %d; the paper: over 1080 deg at 64 stages)" \
            $phase $stages]]
}
