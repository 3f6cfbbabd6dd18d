# ---------------------------------------------------------------------------
# volterra.tcl  Tap HD3 of the sized cascade by describing functions
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] predict.tcl]

namespace eval volterra {
    # Fluid resistor's third-harmonic current over that of the sinh law.
    # Characterised, not derived: the cres bench reads the channel's HD3 at
    # 20 mV as 0.094% at f0/10 against about 0.5% for the sinh law, so the
    # drawn resistor is more linear than the law. The value puts the model
    # on the dr bench's reading at tt on the schematic of the C1 = 2 pF
    # sizing, 0.964% HD3 at 254 mV in (doc/dr.rst, run AK).
    variable characterised {
        resistor_third 0.1035
    }

    # Samples of a quarter period of each element's curve. The curves are
    # odd, so a quarter holds the whole cos(3 theta) coefficient.
    variable quarter 16
    variable angle_table {}

    # Level search, V peak at IN, in equal steps of log level
    variable level_low   0.001
    variable level_high  0.8
    variable level_steps 30

    # The dr bench's tap and HD3 levels: its target, and the middle in log
    # of the window that it counts
    variable dr_tap    8
    variable dr_target 0.01
    variable dr_aim    0.0085
}

# ---------------------------------------------------------------------------
# Model
# ---------------------------------------------------------------------------

# Value of KEY in the fit of KIND, a positive number
proc volterra::fit_value {fits kind key} {
    if {![dict exists $fits $kind]} {
        error "volterra: no $kind fit"
    }
    if {![dict exists $fits $kind $key]} {
        error "volterra: the $kind fit has no $key"
    }
    set value [dict get $fits $kind $key]
    if {![ngspice::number $value] || $value <= 0} {
        error "volterra: the $kind fit's $key '$value' is not a positive number"
    }
    return $value
}

# Linear ladder and nonlinear elements of the cascade of SIZES by FITS.
# Every stage carries its tail IB and the two devices RN and RP of its
# fluid resistor; the apex resistor is that of the last stage.
proc volterra::model {sizes fits} {
    foreach kind {nfet pfet} {
        foreach key {kappa ut} {
            set fit($kind,$key) [fit_value $fits $kind $key]
        }
    }
    if {[catch {
        set ladder [predict::ladder $sizes $fits]
        set ratio [predict::ota_ratio $sizes]
        set share [predict::share $sizes]
        foreach kind {n p} {
            set ohmic($kind) [predict::ohmic [dict get $fits ${kind}fet] \
                [sizing::units $sizes [list cres bias_$kind units]] \
                [sizing::units $sizes [list cres res_$kind units]]]
        }
        set tails [dict get [predict::tails $sizes [dict get $fits nfet]] tails]
    } message]} {
        error "volterra: [regsub {^(volterra|predict): } $message {}]"
    }

    set stages {}
    foreach amps $tails {
        set fluid [expr {$share * $amps}]
        lappend stages [dict create ib $amps rn [expr {$ohmic(n) / $fluid}] \
            rp [expr {$ohmic(p) / $fluid}]]
    }
    return [dict create ladder $ladder stages $stages ratio $ratio \
        slope [expr {$fit(nfet,ut) / $fit(nfet,kappa)}] \
        ut_n $fit(nfet,ut) ut_p $fit(pfet,ut)]
}

# Node numbers: A, B and E of stage K (from 0), and the apex node between
# R_t and C_t last
proc volterra::node {name k} {
    switch -- $name {
        A { return [expr {3 * $k}] }
        B { return [expr {3 * $k + 1}] }
        E { return [expr {3 * $k + 2}] }
        T { return [expr {3 * $k}] }
    }
}

# Nodal admittance of the ladder at FREQUENCY as rows of {re im} pairs, IN
# held at ground
proc volterra::admittance {ladder frequency} {
    set w [expr {2.0 * $cascade::pi * $frequency}]
    set c1 [dict get $ladder c1]
    set c2 [dict get $ladder c2]
    set sections [dict get $ladder sections]
    set count [llength $sections]
    set size [expr {3 * $count + 1}]
    set rows [lrepeat $size [lrepeat [expr {2 * $size}] 0.0]]

    # Stamps: an admittance between two nodes or to ground, and a
    # transconductance into one node
    set stamp {{rows a b re im} {
        foreach {i j sign} [list $a $a 1 $b $b 1 $a $b -1 $b $a -1] {
            if {$i < 0 || $j < 0} {
                continue
            }
            set at [expr {2 * $j}]
            lset rows $i $at [expr {[lindex $rows $i $at] + $sign * $re}]
            lset rows $i $at+1 [expr {[lindex $rows $i $at+1] + $sign * $im}]
        }
        return $rows
    }}
    set drive {{rows out plus minus g} {
        foreach {j sign} [list $plus -1 $minus 1] {
            set at [expr {2 * $j}]
            lset rows $out $at [expr {[lindex $rows $out $at] + $sign * $g}]
        }
        return $rows
    }}

    # Sections
    set previous -1
    set k 0
    foreach section $sections {
        set a [node A $k]
        set b [node B $k]
        set e [node E $k]
        set rows [apply $stamp $rows $previous $a [expr {1.0 / [dict get $section r]}] 0.0]
        set rows [apply $stamp $rows $a $b 0.0 [expr {$w * $c2}]]
        set rows [apply $stamp $rows $e -1 0.0 [expr {$w * $c1}]]
        set rows [apply $drive $rows $e $a $b [dict get $section g1]]
        set rows [apply $drive $rows $b $e $b [dict get $section g2]]
        set previous $a
        incr k
    }

    # Apex
    set t [node T $count]
    set rows [apply $stamp $rows $previous $t [expr {1.0 / [dict get $ladder rt]}] 0.0]
    set rows [apply $stamp $rows $t -1 0.0 [expr {$w * [dict get $ladder ct]}]]
    return $rows
}

# Transpose of ROWS of {re im} pairs
proc volterra::transpose {rows} {
    set size [llength $rows]
    set columns {}
    for {set j 0} {$j < $size} {incr j} {
        set column {}
        foreach row $rows {
            lappend column {*}[lrange $row [expr {2 * $j}] [expr {2 * $j + 1}]]
        }
        lappend columns $column
    }
    return $columns
}

# Solution of ROWS x = RIGHT, both of {re im} pairs, by Gaussian
# elimination with partial pivoting. Zero entries under the pivot are
# skipped, so the banded ladder costs little.
proc volterra::solve {rows right} {
    set size [llength $rows]
    if {[llength $right] != 2 * $size} {
        error "volterra: a right-hand side of [expr {[llength $right] / 2}] values for $size rows"
    }
    set k 0
    foreach {re im} $right {
        lset rows $k [concat [lindex $rows $k] [list $re $im]]
        incr k
    }

    for {set column 0} {$column < $size} {incr column} {
        set at [expr {2 * $column}]
        set best -1.0
        for {set i $column} {$i < $size} {incr i} {
            set value [expr {hypot([lindex $rows $i $at], [lindex $rows $i $at+1])}]
            if {$value > $best} {
                set best $value
                set pick $i
            }
        }
        if {$best == 0} {
            error "volterra: the nodal matrix is singular at node $column"
        }
        if {$pick != $column} {
            set swap [lindex $rows $pick]
            lset rows $pick [lindex $rows $column]
            lset rows $column $swap
        }
        set pivot [lrange [lindex $rows $column] $at end]
        lassign $pivot pr pi
        set norm [expr {double($pr * $pr + $pi * $pi)}]
        for {set i [expr {$column + 1}]} {$i < $size} {incr i} {
            set row [lindex $rows $i]
            set ar [lindex $row $at]
            set ai [lindex $row $at+1]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            set rest {}
            foreach {br bi} $pivot {cr ci} [lrange $row $at end] {
                lappend rest [expr {$cr - $fr * $br + $fi * $bi}] [expr {$ci - $fr * $bi - $fi * $br}]
            }
            lset rows $i [concat [lrange $row 0 $at-1] $rest]
        }
    }

    # Back substitution
    set last [expr {2 * $size}]
    set solution [lrepeat $last 0.0]
    for {set i [expr {$size - 1}]} {$i >= 0} {incr i -1} {
        set row [lindex $rows $i]
        set sr [lindex $row $last]
        set si [lindex $row $last+1]
        for {set j [expr {$i + 1}]} {$j < $size} {incr j} {
            set ar [lindex $row [expr {2 * $j}]]
            set ai [lindex $row [expr {2 * $j + 1}]]
            if {$ar == 0 && $ai == 0} {
                continue
            }
            set xr [lindex $solution [expr {2 * $j}]]
            set xi [lindex $solution [expr {2 * $j + 1}]]
            set sr [expr {$sr - $ar * $xr + $ai * $xi}]
            set si [expr {$si - $ar * $xi - $ai * $xr}]
        }
        set at [expr {2 * $i}]
        set pr [lindex $row $at]
        set pi [lindex $row $at+1]
        set norm [expr {double($pr * $pr + $pi * $pi)}]
        lset solution $at [expr {($sr * $pr + $si * $pi) / $norm}]
        lset solution $at+1 [expr {($si * $pr - $sr * $pi) / $norm}]
    }
    return $solution
}

# Node voltages of the ladder for 1 V at IN, as a flat {re im} list
proc volterra::response {ladder frequency} {
    set rows [admittance $ladder $frequency]
    set right [lrepeat [expr {2 * [llength $rows]}] 0.0]
    lset right 0 [expr {1.0 / [dict get [lindex [dict get $ladder sections] 0] r]}]
    return [solve $rows $right]
}

# Phasor {re im} of node N of a flat solution, or the difference of two
proc volterra::phasor {solution n {m ""}} {
    set re [lindex $solution [expr {2 * $n}]]
    set im [lindex $solution [expr {2 * $n + 1}]]
    if {$m ne ""} {
        set re [expr {$re - [lindex $solution [expr {2 * $m}]]}]
        set im [expr {$im - [lindex $solution [expr {2 * $m + 1}]]}]
    }
    return [list $re $im]
}

# Velocity of every tap for 1 V at IN, as {re im} pairs, the nodal
# counterpart of cascade::velocity
proc volterra::velocity {ladder frequency} {
    set solution [response $ladder $frequency]
    set taps {}
    for {set k 0} {$k < [llength [dict get $ladder sections]]} {incr k} {
        lappend taps [phasor $solution [node A $k] [node B $k]]
    }
    return $taps
}

# ---------------------------------------------------------------------------
# Element harmonics
# ---------------------------------------------------------------------------

# Angles of the quarter period's samples and the cos(3 theta) weights,
# midpoints so no sample falls on an end
proc volterra::angles {} {
    variable quarter
    variable angle_table
    if {[dict exists $angle_table $quarter]} {
        return [dict get $angle_table $quarter]
    }
    set pairs {}
    for {set k 0} {$k < $quarter} {incr k} {
        set angle [expr {($k + 0.5) * $cascade::pi / (2.0 * $quarter)}]
        lappend pairs [expr {cos($angle)}] [expr {2.0 * cos(3.0 * $angle) / $quarter}]
    }
    dict set angle_table $quarter $pairs
    return $pairs
}

# cos(3 theta) coefficient of the fluid resistor's current for a drive of
# AMPLITUDE cos(theta): Rn and Rp in parallel, each (2 UT/R) sinh(v/(2 UT))
proc volterra::resistor_third {rn rp ut_n ut_p amplitude} {
    set sum 0.0
    foreach {cosine weight} [angles] {
        set v [expr {$amplitude * $cosine}]
        set sum [expr {$sum + $weight * (2.0 * $ut_n / $rn * sinh($v / (2.0 * $ut_n))
            + 2.0 * $ut_p / $rp * sinh($v / (2.0 * $ut_p)))}]
    }
    return $sum
}

# cos(3 theta) coefficient of the bump-linearised pair's current,
# Ib 2 sinh(x)/(2 + RATIO + 2 cosh(x)) with x = v/SLOPE, SLOPE = UT/kappa
proc volterra::pair_third {ib slope ratio amplitude} {
    set sum 0.0
    foreach {cosine weight} [angles] {
        set x [expr {$amplitude * $cosine / $slope}]
        set sum [expr {$sum + $weight * $ib * 2.0 * sinh($x) / (2.0 + $ratio + 2.0 * cosh($x))}]
    }
    return $sum
}

# Third-harmonic phasor of an element whose fundamental drive is the phasor
# DRIVE: the coefficient at |DRIVE| turned by three times its angle
proc volterra::turned {coefficient drive} {
    lassign $drive re im
    set angle [expr {3.0 * atan2($im, $re)}]
    return [list [expr {$coefficient * cos($angle)}] [expr {$coefficient * sin($angle)}]]
}

# ---------------------------------------------------------------------------
# Harmonic estimate
# ---------------------------------------------------------------------------

# Tap number TAP (from 1) of MODEL, checked
proc volterra::tap_index {model tap} {
    set count [llength [dict get $model ladder sections]]
    if {![string is integer -strict $tap] || $tap < 1 || $tap > $count} {
        error "volterra: tap '$tap' is not a whole number from 1 to $count"
    }
    return [expr {$tap - 1}]
}

# What the estimate at any level needs: the tap's peak, every node's
# fundamental for 1 V at IN there, and the tap's response at three times
# the peak to a unit current into each node, from one solve of the
# transposed system
proc volterra::prepare {sizes fits tap} {
    set model [model $sizes $fits]
    set index [tap_index $model $tap]
    if {![dict exists $sizes targets peaks] || [llength [dict get $sizes targets peaks]] != 2} {
        error "volterra: sizing: targets.peaks: missing"
    }
    set ladder [dict get $model ladder]
    set frequency [lindex [cascade::peaks $ladder [list $index] \
        {*}[cascade::band [dict get $sizes targets peaks]]] 0]

    set rows [admittance $ladder [expr {3.0 * $frequency}]]
    set probe [lrepeat [expr {2 * [llength $rows]}] 0.0]
    lset probe [expr {2 * [node A $index]}] 1.0
    lset probe [expr {2 * [node B $index]}] -1.0
    return [dict merge $model [dict create tap $tap index $index frequency $frequency \
        fundamental [response $ladder $frequency] \
        weights [solve [transpose $rows] $probe]]]
}

# HD3 of the tap of STATE at LEVEL V peak at IN, and the tap's fundamental,
# as {hd3 volts}. PARTS names the elements whose harmonics are injected:
# resistor, g1 and g2. SCALE is the resistor constant, the characterised
# one unless given.
proc volterra::estimate {state level {parts {resistor g1 g2}} {scale ""}} {
    variable characterised
    if {$scale eq ""} {
        set scale [dict get $characterised resistor_third]
    }
    if {![ngspice::number $level] || $level <= 0} {
        error "volterra: level '$level' is not a positive number"
    }
    dict with state {}
    set nodes [lmap value $fundamental {expr {$level * $value}}]
    set sections [dict get $ladder sections]
    set count [llength $sections]

    # Sum over the elements of each injected current times the tap's
    # response to it
    set sum {0.0 0.0}
    set add {{sum current node sign weights} {
        lassign [volterra::phasor $weights $node] wr wi
        lassign $current cr ci
        list [expr {[lindex $sum 0] + $sign * ($wr * $cr - $wi * $ci)}] \
            [expr {[lindex $sum 1] + $sign * ($wr * $ci + $wi * $cr)}]
    }}
    set previous ""
    for {set k 0} {$k <= $count} {incr k} {
        set stage [lindex $stages [expr {min($k, $count - 1)}]]
        set a [node [expr {$k < $count ? "A" : "T"}] $k]

        # Fluid resistor from the node before, R_t at the apex
        if {"resistor" in $parts} {
            if {$previous eq ""} {
                lassign [phasor $nodes $a] re im
                set drop [list [expr {$level - $re}] [expr {-$im}]]
            } else {
                set drop [phasor $nodes $previous $a]
            }
            set coefficient [expr {$scale * [resistor_third [dict get $stage rn] \
                [dict get $stage rp] $ut_n $ut_p [hd3::magnitude $drop]]}]
            set current [turned $coefficient $drop]
            set sum [apply $add $sum $current $a 1 $weights]
            if {$previous ne ""} {
                set sum [apply $add $sum $current $previous -1 $weights]
            }
        }
        if {$k == $count} {
            break
        }

        # g1 into E from A - B, g2 into B from E - B
        set b [node B $k]
        set e [node E $k]
        foreach {name out plus minus} [list g1 $e $a $b g2 $b $e $b] {
            if {$name ni $parts} {
                continue
            }
            set input [phasor $nodes $plus $minus]
            set coefficient [pair_third [dict get $stage ib] $slope $ratio [hd3::magnitude $input]]
            set sum [apply $add $sum [turned $coefficient $input] $out 1 $weights]
        }
        set previous $a
    }

    set volts [hd3::magnitude [phasor $nodes [node A $index] [node B $index]]]
    return [list [expr {[hd3::magnitude $sum] / $volts}] $volts]
}

# HD3 of tap TAP at LEVEL V peak at IN, as a dict of hd3 (a fraction),
# tap_volts (the fundamental at the tap, V peak) and frequency (the tap's
# peak, Hz, where the input is applied)
proc volterra::tap_hd3 {sizes fits level {tap 8}} {
    set state [prepare $sizes $fits $tap]
    lassign [estimate $state $level] hd3 volts
    return [dict create hd3 $hd3 tap_volts $volts frequency [dict get $state frequency]]
}

# Input level of STATE at which HD3 is TARGET, by bisection in log level
proc volterra::search {state target} {
    variable level_low
    variable level_high
    variable level_steps
    if {![ngspice::number $target] || $target <= 0} {
        error "volterra: HD3 target '$target' is not a positive number"
    }
    set tap [dict get $state tap]
    set low [lindex [estimate $state $level_low] 0]
    set high [lindex [estimate $state $level_high] 0]
    if {$high < $target} {
        error [format "volterra: tap %d's HD3 stays under %.4g%% up to %.4g V, at %.4g%%" \
            $tap [expr {100 * $target}] $level_high [expr {100 * $high}]]
    }
    if {$low > $target} {
        error [format "volterra: tap %d's HD3 is over %.4g%% from %.4g V, at %.4g%%" \
            $tap [expr {100 * $target}] $level_low [expr {100 * $low}]]
    }
    set lower [expr {log($level_low)}]
    set upper [expr {log($level_high)}]
    for {set step 0} {$step < $level_steps} {incr step} {
        set middle [expr {($lower + $upper) / 2.0}]
        if {[lindex [estimate $state [expr {exp($middle)}]] 0] < $target} {
            set lower $middle
        } else {
            set upper $middle
        }
    }
    return [expr {exp(($lower + $upper) / 2.0)}]
}

# Input level, V peak at IN, at which tap TAP's HD3 is TARGET (a fraction)
proc volterra::level {sizes fits target {tap 8}} {
    return [search [prepare $sizes $fits $tap] $target]
}

# Resistor constant at which the HD3 of tap TAP at LEVEL is TARGET. The
# tap's third harmonic is a + c b in the constant c, with a from the
# transconductors and b from the resistors, so c is the larger root of
# |a + c b| = TARGET |tap|.
proc volterra::resistor_constant {sizes fits level target {tap 8}} {
    set state [prepare $sizes $fits $tap]
    set a [lindex [estimate $state $level {g1 g2}] 0]
    set b [lindex [estimate $state $level resistor 1.0] 0]
    set both [lindex [estimate $state $level {resistor g1 g2} 1.0] 0]

    # |a + b|^2 = |a|^2 + |b|^2 + 2 Re(a b*) gives the cross term
    set cross [expr {($both * $both - $a * $a - $b * $b) / 2.0}]
    set root [expr {$cross * $cross - $b * $b * ($a * $a - $target * $target)}]
    if {$b == 0 || $root < 0} {
        error [format "volterra: no resistor constant gives %.4g%% at %.4g V" \
            [expr {100 * $target}] $level]
    }
    set constant [expr {(-$cross + sqrt($root)) / ($b * $b)}]
    if {$constant < 0} {
        error [format "volterra: the transconductors alone give over %.4g%% at %.4g V" \
            [expr {100 * $target}] $level]
    }
    return $constant
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Lines of `wranel predict dr`: the tap's peak, the input level and tap
# fundamental at the dr target, and the level at the middle of the window
proc volterra::report {sizes fits} {
    variable characterised
    variable dr_tap
    variable dr_target
    variable dr_aim
    set state [prepare $sizes $fits $dr_tap]
    set level [search $state $dr_target]
    set volts [lindex [estimate $state $level] 1]
    set aim [search $state $dr_aim]
    set tap $dr_tap
    return [list \
        [format "fpk%d_hz = %.6g" $tap [dict get $state frequency]] \
        [format "level%d_1pct_mv = %.4g" $tap [expr {1e3 * $level}]] \
        [format "tap%d_1pct_mv = %.4g" $tap [expr {1e3 * $volts}]] \
        [format "level%d_aim_mv = %.4g" $tap [expr {1e3 * $aim}]] \
        [format "# HD3 at %.4g%% and %.4g%% by describing functions of the ideal ladder;\
            fluid resistor third harmonic %.4g times the sinh law's, a characterised constant" \
            [expr {100 * $dr_target}] [expr {100 * $dr_aim}] \
            [dict get $characterised resistor_third]]]
}
