# ---------------------------------------------------------------------------
# cascade.tcl  Ideal ladder of the cochlea cascade, solved per frequency
# ---------------------------------------------------------------------------

namespace eval cascade {
    variable pi 3.14159265358979

    # Peak search: grid points a decade, then golden section in log f
    variable grid_decade 50
    variable golden_steps 40

    # End resonance search
    variable match     0.001
    variable most_runs 40
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Ladder of geometric f0 from FIRST to LAST over STAGES sections at Q and
# alpha. C1 and CT are in farads; CT of "" takes the matched apex
# 1/sqrt(R_N S_N). g1 = g2 at every stage.
proc cascade::ladder {first last stages q alpha c1 {ct ""}} {
    variable pi
    set c2 [expr {$q * $q * $c1}]
    set sections {}
    for {set k 0} {$k < $stages} {incr k} {
        set ratio [expr {$stages == 1 ? 0.0 : double($k) / ($stages - 1)}]
        set f0 [expr {$first * pow(double($last) / $first, $ratio)}]
        set g  [expr {2.0 * $pi * $f0 * sqrt($c1 * $c2)}]
        lappend sections [dict create f0 $f0 g1 $g g2 $g r [expr {$alpha / $g}]]
    }
    set last_section [lindex $sections end]
    set rt [dict get $last_section r]
    if {$ct eq ""} {
        set stiffness [expr {[dict get $last_section g1] / ($c1 * $c2)}]
        set ct [expr {1.0 / sqrt($rt * $stiffness)}]
    }
    return [dict create c1 $c1 c2 $c2 rt $rt ct $ct sections $sections]
}

# The same ladder with its end resonances last, as a search varies them
proc cascade::ladder_of {stages q alpha c1 ct first last} {
    return [ladder $first $last $stages $q $alpha $c1 $ct]
}

# Velocity V(A_k) - V(B_k) of every tap for 1 V at IN, as {re im} pairs.
# The admittance is built back from the apex, then the voltage forward
# from IN. A characterised cascade or section (ladder.tcl) is solved by its
# own model.
proc cascade::velocity {model frequency} {
    variable pi
    if {[dict exists $model kind]} {
        switch -- [dict get $model kind] {
            ladder  { return [ladder::velocity $model $frequency] }
            section {
                dict with model {}
                return [list [lindex [ladder::section $ota $c1 $c2 $parasitics $frequency] 1]]
            }
        }
    }
    set w  [expr {2.0 * $pi * $frequency}]
    set c1 [dict get $model c1]
    set c2 [dict get $model c2]
    set sections [dict get $model sections]

    # Apex R_t + 1/(s C_t), admittance
    set zr [dict get $model rt]
    set zi [expr {-1.0 / ($w * [dict get $model ct])}]
    set den [expr {$zr * $zr + $zi * $zi}]
    set yr [expr {$zr / $den}]
    set yi [expr {-$zi / $den}]

    # Section impedance 1/g2 + 1/(s C2) - g1/(w^2 C1 C2), real and imaginary
    set count [llength $sections]
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set section [lindex $sections $k]
        set sr [expr {1.0 / [dict get $section g2] - [dict get $section g1] / ($w * $w * $c1 * $c2)}]
        set si [expr {-1.0 / ($w * $c2)}]
        set zsec($k) [list $sr $si]
        set den [expr {$sr * $sr + $si * $si}]
        set yr [expr {$yr + $sr / $den}]
        set yi [expr {$yi - $si / $den}]
        set ynode($k) [list $yr $yi]
        if {$k > 0} {
            # Through R_k towards the previous node
            set den [expr {$yr * $yr + $yi * $yi}]
            set zr [expr {[dict get $section r] + $yr / $den}]
            set zi [expr {-$yi / $den}]
            set den [expr {$zr * $zr + $zi * $zi}]
            set yr [expr {$zr / $den}]
            set yi [expr {-$zi / $den}]
        }
    }

    # V_k = V_(k-1) / (1 + R_k Y_k), tap = V_k / (s C2 Z_k)
    set vr 1.0
    set vi 0.0
    set taps {}
    for {set k 0} {$k < $count} {incr k} {
        lassign $ynode($k) yr yi
        set r [dict get [lindex $sections $k] r]
        set dr [expr {1.0 + $r * $yr}]
        set di [expr {$r * $yi}]
        set den [expr {$dr * $dr + $di * $di}]
        set nr [expr {($vr * $dr + $vi * $di) / $den}]
        set vi [expr {($vi * $dr - $vr * $di) / $den}]
        set vr $nr
        lassign $zsec($k) sr si
        # s C2 Z = j w C2 (sr + j si) = -w C2 si + j w C2 sr
        set dr [expr {-$w * $c2 * $si}]
        set di [expr {$w * $c2 * $sr}]
        set den [expr {$dr * $dr + $di * $di}]
        lappend taps [list [expr {($vr * $dr + $vi * $di) / $den}] \
            [expr {($vi * $dr - $vr * $di) / $den}]]
    }
    return $taps
}

# |velocity| of tap INDEX (from 0) at FREQUENCY
proc cascade::magnitude {model index frequency} {
    lassign [lindex [velocity $model $frequency] $index] re im
    return [expr {hypot($re, $im)}]
}

# ---------------------------------------------------------------------------
# Peaks
# ---------------------------------------------------------------------------

# Frequency of the global maximum of each tap listed in INDICES over LOW to
# HIGH Hz, refined by golden section between the grid neighbours. A peak on
# the edge of the band is an error.
proc cascade::peaks {model indices low high} {
    variable grid_decade
    set points [expr {int(ceil(log10(double($high) / $low) * $grid_decade)) + 1}]
    set step [expr {log(double($high) / $low) / ($points - 1)}]
    foreach index $indices {
        set best($index) -1.0
    }
    for {set n 0} {$n < $points} {incr n} {
        set frequency [expr {$low * exp($n * $step)}]
        set taps [velocity $model $frequency]
        foreach index $indices {
            lassign [lindex $taps $index] re im
            set value [expr {hypot($re, $im)}]
            if {$value > $best($index)} {
                set best($index) $value
                set at($index) $n
            }
        }
    }
    set result {}
    foreach index $indices {
        if {$at($index) == 0 || $at($index) == $points - 1} {
            error "cascade: the peak of tap [expr {$index + 1}] lies at the edge\
                of $low Hz to $high Hz"
        }
        set lower [expr {log($low) + ($at($index) - 1) * $step}]
        set upper [expr {log($low) + ($at($index) + 1) * $step}]
        lappend result [golden $model $index $lower $upper]
    }
    return $result
}

# Golden-section maximum of |velocity| of tap INDEX between two log f
proc cascade::golden {model index lower upper} {
    variable golden_steps
    set ratio [expr {(sqrt(5.0) - 1.0) / 2.0}]
    set a $lower
    set b $upper
    set x1 [expr {$b - $ratio * ($b - $a)}]
    set x2 [expr {$a + $ratio * ($b - $a)}]
    set m1 [magnitude $model $index [expr {exp($x1)}]]
    set m2 [magnitude $model $index [expr {exp($x2)}]]
    for {set n 0} {$n < $golden_steps} {incr n} {
        if {$m1 > $m2} {
            set b $x2
            set x2 $x1
            set m2 $m1
            set x1 [expr {$b - $ratio * ($b - $a)}]
            set m1 [magnitude $model $index [expr {exp($x1)}]]
        } else {
            set a $x1
            set x1 $x2
            set m1 $m2
            set x2 [expr {$a + $ratio * ($b - $a)}]
            set m2 [magnitude $model $index [expr {exp($x2)}]]
        }
    }
    return [expr {exp(($a + $b) / 2.0)}]
}

# Band of the peak search around the tap 1 and last-tap target PEAKS
proc cascade::band {peaks} {
    lassign $peaks first last
    return [list [expr {$last / 10.0}] [expr {$first * 10.0}]]
}

# Every tap's peak, in Hz
proc cascade::all_peaks {model low high} {
    set indices {}
    for {set k 0} {$k < [llength [velocity $model $low]]} {incr k} {
        lappend indices $k
    }
    return [peaks $model $indices $low $high]
}
