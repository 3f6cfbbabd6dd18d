# ---------------------------------------------------------------------------
# hd3.tcl  Volterra estimate of the section's HD3 at resonance
# ---------------------------------------------------------------------------
# Each transconductor is taken as a static curve, described at the level
# that it sees by the ratio of its third harmonic to its first. With the
# section's input A cos(w0 t), g1 sees the velocity (amplitude A) and g2
# sees Q A, 90 degrees behind. Their third-harmonic currents are solved in
# the linear section at 3 w0, where the input is an AC ground:
#
#   x3 = -(N1 + s C1 N2/g2) / (g1 + s C1 + s^2 C1 C2/g2),  s = j 3 w0
#
# with N1 = g1 A h1 and N2 = j g2 Q A h2.

namespace eval hd3 {
    variable samples 720
}

# Third over first harmonic of a static curve I(V) driven by a cosine of
# AMPLITUDE about V = 0, signed. VOLTS rise and must span the cosine.
proc hd3::curve_ratio {volts amps amplitude} {
    variable samples
    set count [llength $volts]
    if {$count < 3 || $count != [llength $amps]} {
        error "hd3: the curve needs three or more points of V and I, one for one"
    }
    foreach value [concat $volts $amps [list $amplitude]] {
        if {![string is double -strict $value]} {
            error "hd3: '$value' is no number"
        }
    }
    for {set k 1} {$k < $count} {incr k} {
        if {[lindex $volts $k] <= [lindex $volts $k-1]} {
            error "hd3: the curve's voltages do not rise at point $k"
        }
    }
    if {$amplitude <= 0} {
        error "hd3: the amplitude $amplitude V is not positive"
    }
    if {[lindex $volts 0] > -$amplitude || [lindex $volts end] < $amplitude} {
        error "hd3: the curve does not span +-$amplitude V"
    }

    set first 0.0
    set third 0.0
    for {set k 0} {$k < $samples} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $samples}]
        set volt  [expr {$amplitude * cos($angle)}]

        # Linear interpolation on the curve
        set index 1
        while {[lindex $volts $index] < $volt} {
            incr index
        }
        set v0 [lindex $volts $index-1]
        set v1 [lindex $volts $index]
        set i0 [lindex $amps $index-1]
        set i1 [lindex $amps $index]
        set amp [expr {$i0 + ($i1 - $i0) * ($volt - $v0) / ($v1 - $v0)}]

        set first [expr {$first + $amp * cos($angle)}]
        set third [expr {$third + $amp * cos(3 * $angle)}]
    }
    if {$first == 0} {
        error "hd3: the curve has no first harmonic"
    }
    return [expr {$third / $first}]
}

# Complex arithmetic on {re im} pairs
proc hd3::mul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc hd3::add {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

proc hd3::over {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc hd3::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# HD3 of the velocity, as a fraction, from g1 and g2 (S), C1 and C2 (F) and
# the signed ratios RATIO1 of g1 at A and RATIO2 of g2 at Q A
proc hd3::section {g1 g2 c1 c2 ratio1 ratio2} {
    foreach value [list $g1 $g2 $c1 $c2] {
        if {![string is double -strict $value] || $value <= 0} {
            error "hd3: '$value' is not a positive g or C"
        }
    }
    set w0 [expr {sqrt($g1 * $g2 / ($c1 * $c2))}]
    set q  [expr {sqrt($g1 * $c2 / ($g2 * $c1))}]
    set s  [list 0.0 [expr {3 * $w0}]]

    set n1 [list [expr {$g1 * $ratio1}] 0.0]
    set n2 [list 0.0 [expr {$g2 * $q * $ratio2}]]
    set numerator [add $n1 [mul [list [expr {$c1 / $g2}] 0.0] [mul $s $n2]]]

    set s2 [mul $s $s]
    set denominator [add [list $g1 0.0] [add [mul [list $c1 0.0] $s] \
        [mul [list [expr {$c1 * $c2 / $g2}] 0.0] $s2]]]
    return [expr {[magnitude $numerator] / [magnitude $denominator]}]
}
