# ---------------------------------------------------------------------------
# ladder.tcl  Cascade of characterised stages, solved per frequency
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] characterise.tcl]

namespace eval ladder {
    # Views of the cascade: the schematic's capacitors, or with the
    # section's extracted wiring added
    variable views {schematic extracted}

    # The section's resonance search
    variable section_band   {0.2 5.0}
}

# ---------------------------------------------------------------------------
# Characterised cells
# ---------------------------------------------------------------------------

# Place of tail current AMPS among the characterised currents: the lower
# neighbour and the fraction of the way to the next, in log Ib
proc ladder::place {data amps} {
    set points [dict get $data points]
    set first [dict get [lindex $points 0] ib]
    set last [dict get [lindex $points end] ib]
    if {![fit::positive $amps] || $amps < $first * (1 - 1e-9) || $amps > $last * (1 + 1e-9)} {
        error [format "ladder: tail current %s A is outside the characterised %.4g nA to %.4g nA" \
            $amps [expr {$first * 1e9}] [expr {$last * 1e9}]]
    }
    for {set index 0} {$index < [llength $points] - 2} {incr index} {
        if {$amps < [dict get [lindex $points $index+1] ib]} {
            break
        }
    }
    set low [dict get [lindex $points $index] ib]
    set high [dict get [lindex $points $index+1] ib]
    return [list $index [expr {log($amps / $low) / log($high / $low)}]]
}

# Value of KEY at AMPS, linear in log Ib
proc ladder::value {data key amps} {
    lassign [place $data $amps] index share
    set points [dict get $data points]
    set low [dict get [lindex $points $index] $key]
    set high [dict get [lindex $points $index+1] $key]
    return [expr {$low + $share * ($high - $low)}]
}

# Tail current whose diode voltage is VOLTS, the inverse of vb
proc ladder::amps_at {data volts} {
    set points [dict get $data points]
    set last [expr {[llength $points] - 1}]
    set low_v [dict get [lindex $points 0] vb]
    set high_v [dict get [lindex $points $last] vb]
    if {![ngspice::number $volts] || $volts < $low_v || $volts > $high_v} {
        error [format "ladder: bias voltage %s V is outside the characterised %.4g V to %.4g V" \
            $volts $low_v $high_v]
    }
    for {set index 0} {$index < $last - 1} {incr index} {
        if {$volts < [dict get [lindex $points $index+1] vb]} {
            break
        }
    }
    set v0 [dict get [lindex $points $index] vb]
    set v1 [dict get [lindex $points $index+1] vb]
    set i0 [dict get [lindex $points $index] ib]
    set i1 [dict get [lindex $points $index+1] ib]
    return [expr {$i0 * exp(log($i1 / $i0) * ($volts - $v0) / ($v1 - $v0))}]
}

# ota at AMPS: G and C by rows of INP, INN, OUT, with G scaled by SCALE
proc ladder::ota {data amps scale} {
    lassign [place $data $amps] index share
    set points [dict get $data points]
    set low [lindex $points $index]
    set high [lindex $points $index+1]
    set i0 [dict get $low ib]
    set i1 [dict get $high ib]
    set conductance {}
    set capacitance {}
    foreach g0 [dict get $low ota_g] g1 [dict get $high ota_g] \
            c0 [dict get $low ota_c] c1 [dict get $high ota_c] {
        set per_amp [expr {$g0 / $i0 + $share * ($g1 / $i1 - $g0 / $i0)}]
        lappend conductance [expr {$scale * $amps * $per_amp}]
        lappend capacitance [expr {$c0 + $share * ($c1 - $c0)}]
    }
    return [list $conductance $capacitance]
}

# Fluid resistor with its followers at AMPS: the two neighbouring tables
# with the frequency scale of each. Every time constant of the cells goes
# as 1/Ib, so a table is read at the same f/Ib and its G taken over Ib.
proc ladder::cres {data amps} {
    lassign [place $data $amps] index share
    set points [dict get $data points]
    set frequencies [dict get $data hertz]
    set first [lindex $frequencies 0]
    set step [expr {log([lindex $frequencies 1] / $first)}]
    set result [dict create first $first step $step count [llength $frequencies] amps $amps]
    foreach side {low high} offset {0 1} weight [list [expr {1 - $share}] $share] {
        set point [lindex $points $index+$offset]
        set ib [dict get $point ib]
        dict set result $side [dict create weight $weight scale [expr {$ib / $amps}] \
            per_amp [lmap row [dict get $point cres_g] {lmap value $row {expr {$value / $ib}}}] \
            c [dict get $point cres_c]]
    }
    return $result
}

# 2 by 2 admittance of a fluid resistor from ladder::cres at HERTZ, as
# {re im} pairs by rows of P and N
proc ladder::cres_at {table hertz} {
    dict with table {}
    set omega [expr {2 * $cascade::pi * $hertz}]
    set sum {0.0 0.0 0.0 0.0 0.0 0.0 0.0 0.0}
    foreach side {low high} {
        set entry [dict get $table $side]
        set position [expr {log($hertz * [dict get $entry scale] / $first) / $step}]
        set index [expr {int(floor($position))}]
        if {$index < 0 || $index >= $count - 1} {
            if {$index == $count - 1 && $position - $index < 1e-9} {
                set index [expr {$count - 2}]
            } else {
                error [format "ladder: %.4g Hz at %.4g nA is outside the characterised\
                    frequencies" $hertz [expr {$amps * 1e9}]]
            }
        }
        set fraction [expr {$position - $index}]
        set weight [dict get $entry weight]
        set g0 [lindex [dict get $entry per_amp] $index]
        set g1 [lindex [dict get $entry per_amp] $index+1]
        set c0 [lindex [dict get $entry c] $index]
        set c1 [lindex [dict get $entry c] $index+1]
        set updated {}
        foreach {re im} $sum a $g0 b $g1 c $c0 d $c1 {
            lappend updated [expr {$re + $weight * $amps * ($a + $fraction * ($b - $a))}] \
                [expr {$im + $weight * $omega * ($c + $fraction * ($d - $c))}]
        }
        set sum $updated
    }
    return $sum
}

# ---------------------------------------------------------------------------
# Section
# ---------------------------------------------------------------------------

# Admittance into A and the velocity (V(A) - V(B))/V(A) of a section with
# the ota matrices OTA at HERTZ, C1 and C2 and the wiring PARASITICS
# (ab ae be a b e). Nodal analysis of B and E with A at 1 V.
proc ladder::section {ota c1 c2 parasitics hertz} {
    set omega [expr {2 * $cascade::pi * $hertz}]
    lassign $ota conductance capacitance

    # Node matrix of A, B, E as real and imaginary parts
    foreach row {0 1 2} {
        foreach column {0 1 2} {
            set re($row,$column) 0.0
            set im($row,$column) 0.0
        }
    }
    foreach nodes {{0 1 2} {2 1 1}} {
        foreach pin {0 1 2} row $nodes {
            foreach drive {0 1 2} column $nodes {
                set index [expr {3 * $pin + $drive}]
                set re($row,$column) [expr {$re($row,$column) + [lindex $conductance $index]}]
                set im($row,$column) [expr {$im($row,$column) + $omega * [lindex $capacitance $index]}]
            }
        }
    }
    dict with parasitics {}
    foreach {one other farads} [list 0 1 [expr {$c2 + $ab}] 0 2 $ae 1 2 $be \
            0 "" $a 1 "" $b 2 "" [expr {$c1 + $e}]] {
        set admittance [expr {$omega * $farads}]
        set im($one,$one) [expr {$im($one,$one) + $admittance}]
        if {$other ne ""} {
            set im($other,$other) [expr {$im($other,$other) + $admittance}]
            set im($one,$other) [expr {$im($one,$other) - $admittance}]
            set im($other,$one) [expr {$im($other,$one) - $admittance}]
        }
    }

    # [B E] x = -[column A], by Cramer's rule in complex numbers
    set m11 [list $re(1,1) $im(1,1)]
    set m12 [list $re(1,2) $im(1,2)]
    set m21 [list $re(2,1) $im(2,1)]
    set m22 [list $re(2,2) $im(2,2)]
    set r1 [list [expr {-$re(1,0)}] [expr {-$im(1,0)}]]
    set r2 [list [expr {-$re(2,0)}] [expr {-$im(2,0)}]]
    set det [hd3::add [hd3::mul $m11 $m22] [hd3::mul {-1.0 0.0} [hd3::mul $m12 $m21]]]
    set vb [hd3::over [hd3::add [hd3::mul $r1 $m22] [hd3::mul {-1.0 0.0} [hd3::mul $m12 $r2]]] $det]
    set ve [hd3::over [hd3::add [hd3::mul $m11 $r2] [hd3::mul {-1.0 0.0} [hd3::mul $r1 $m21]]] $det]

    set input [hd3::add [list $re(0,0) $im(0,0)] [hd3::add [hd3::mul [list $re(0,1) $im(0,1)] $vb] \
        [hd3::mul [list $re(0,2) $im(0,2)] $ve]]]
    return [list $input [hd3::add {1.0 0.0} [hd3::mul {-1.0 0.0} $vb]]]
}

# Resonance of one section driven at A: the frequency of its greatest
# velocity, as the hd3 bench takes f0, searched around GUESS
proc ladder::section_f0 {ota c1 c2 parasitics guess} {
    variable section_band
    lassign $section_band low high
    set model [dict create kind section ota $ota c1 $c1 c2 $c2 parasitics $parasitics]
    return [lindex [cascade::peaks $model 0 [expr {$guess * $low}] [expr {$guess * $high}]] 0]
}

# ---------------------------------------------------------------------------
# Bias line
# ---------------------------------------------------------------------------

# Tail current of every stage from the end tails FIRST and LAST: the taps
# lie on a straight line between the end diodes' voltages
proc ladder::line_tails {data first last stages} {
    set high [value $data vb $first]
    set low [value $data vb $last]
    set tails {}
    for {set k 0} {$k < $stages} {incr k} {
        set share [expr {$stages == 1 ? 0.0 : double($k) / ($stages - 1)}]
        lappend tails [amps_at $data [expr {$high + $share * ($low - $high)}]]
    }
    return [dict create tails $tails tilt [expr {$high - $low}]]
}

# Tail current of every stage and the line's tilt from the reference
# currents of SIZES, the taps on a straight line between the end diodes
proc ladder::tails {sizes data} {
    return [predict::line_split $sizes [list ladder::line_tails $data]]
}

# ---------------------------------------------------------------------------
# Cascade
# ---------------------------------------------------------------------------

# Wiring of a section in VIEW from the parasitics PARASITICS
proc ladder::wiring {view parasitics} {
    variable views
    if {$view ni $views} {
        error "ladder: no view '$view', only [join $views { or }]"
    }
    set wiring [dict create ab 0.0 ae 0.0 be 0.0 a 0.0 b 0.0 e 0.0]
    if {$view eq "extracted"} {
        foreach key [dict keys $wiring] {
            dict set wiring $key [dict get $parasitics $key]
        }
    }
    return $wiring
}

# Characterised model of the cascade whose stages run at TAILS, with C1,
# C2 and C_t as drawn and the ota's G scaled by SCALE
proc ladder::model {data tails c1 c2 ct wiring scale} {
    set stages {}
    foreach amps $tails {
        lappend stages [dict create ib $amps ota [ota $data $amps $scale] cres [cres $data $amps]]
    }
    return [dict create kind ladder c1 $c1 c2 $c2 ct $ct parasitics $wiring stages $stages \
        apex [cres $data [lindex $tails end]]]
}

# The characterised cascade whose end tails FIRST and LAST set its stages
# along the bias line, as a search varies them
proc ladder::model_of {data stages c1 c2 ct wiring scale first last} {
    set tails [dict get [line_tails $data $first $last $stages] tails]
    return [model $data $tails $c1 $c2 $ct $wiring $scale]
}

# Velocity V(A_k) - V(B_k) of every tap for 1 V at IN, as {re im} pairs.
# The admittance is built back from the apex through each fluid resistor's
# 2-port, then the voltage forward from IN.
proc ladder::velocity {model hertz} {
    dict with model {}
    set omega [expr {2 * $cascade::pi * $hertz}]
    set count [llength $stages]

    # Apex: its fluid resistor into C_t
    set load [list 0.0 [expr {$omega * $ct}]]
    lassign [through [cres_at $apex $hertz] $load] node -
    for {set k [expr {$count - 1}]} {$k >= 0} {incr k -1} {
        set stage [lindex $stages $k]
        lassign [section [dict get $stage ota] $c1 $c2 $parasitics $hertz] input velocity($k)
        set node [hd3::add $node $input]
        lassign [through [cres_at [dict get $stage cres] $hertz] $node] node gain($k)
    }

    set volts {1.0 0.0}
    set taps {}
    for {set k 0} {$k < $count} {incr k} {
        set volts [hd3::mul $volts $gain($k)]
        lappend taps [hd3::mul $volts $velocity($k)]
    }
    return $taps
}

# Admittance into P of a 2-port Y whose N is loaded by LOAD, and the gain
# V(N)/V(P)
proc ladder::through {matrix load} {
    lassign $matrix pr pi qr qi rr ri sr si
    set denominator [hd3::add [list $sr $si] $load]
    set gain [hd3::mul {-1.0 0.0} [hd3::over [list $rr $ri] $denominator]]
    return [list [hd3::add [list $pr $pi] [hd3::mul [list $qr $qi] $gain]] $gain]
}

# ---------------------------------------------------------------------------
# Predictions
# ---------------------------------------------------------------------------

# Scale of the ota's G: the gm formula of FITS over the one that the
# characterisation recorded, 1 unless the formula or the fit moved
proc ladder::scale {sizes fits data} {
    set per_amp [predict::gm_per_amp [dict get $fits nfet] [predict::ota_ratio $sizes]]
    return [expr {$per_amp / [dict get $data fit per_amp]}]
}

# gm of the ota at a tail of AMPS: the formula times the characterised
# ratio to it
proc ladder::gm {sizes fits data amps} {
    return [expr {[scale $sizes $fits $data] * $amps * [value $data g_per_amp $amps]}]
}

# Resistance of the cres for AMPS in each bias device: the formula times
# the characterised ratio to it, at the tail that gives AMPS
proc ladder::req {sizes fits data amps} {
    if {![fit::positive $amps]} {
        error "ladder: fluid-resistor bias '$amps' is not a positive number"
    }
    set tail [expr {$amps / [predict::share $sizes]}]
    if {[catch {value $data r_ib $tail} found]} {
        error "ladder: fluid-resistor bias $amps A needs a tail of [format %.4g $tail] A,\
            [lindex [regexp -inline {outside.*} $found] 0]"
    }
    set ratio [expr {$found / [dict get $data fit r_ib]}]
    return [expr {[predict::req $sizes $fits $amps] * $ratio}]
}

# Characterised cascade of SIZES from its reference currents, with the
# section wiring WIRING
proc ladder::of_sizing {sizes fits data wiring} {
    set c1 [sizing::number $sizes {mimpair c1 farads}]
    set c2 [sizing::number $sizes {mimpair c2 farads}]
    set ct [sizing::number $sizes {apex ct farads}]
    set tails [dict get [tails $sizes $data] tails]
    return [model $data $tails $c1 $c2 $ct $wiring [scale $sizes $fits $data]]
}

# Velocity peak of every tap, in Hz
proc ladder::peaks {sizes fits data wiring} {
    return [cascade::all_peaks [of_sizing $sizes $fits $data $wiring] \
        {*}[cascade::band [dict get $sizes targets peaks]]]
}
