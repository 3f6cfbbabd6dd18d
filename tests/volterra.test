# ---------------------------------------------------------------------------
# volterra.test  Tap HD3 estimate against closed forms and ngspice
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel volterra.tcl]
source [file join $root lib wranel channel.tcl]
set program  [file join $root bin wranel]
set baseline [file join $root tests cases sizing baseline.tcl]
set sizes    [sizing::load $baseline]
set fits     [predict::fits [file join $root tests cases fit] tt $sizes]
set ladder   [predict::ladder $sizes $fits]
set state    [volterra::prepare $sizes $fits 8]
set runs     [makeDirectory volterra]

proc within {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Modified Bessel function I3(z) by its series
proc bessel_i3 {z} {
    set term [expr {($z / 2.0) ** 3 / 6.0}]
    set sum $term
    for {set m 1} {$m < 60} {incr m} {
        set term [expr {$term * ($z / 2.0) ** 2 / ($m * ($m + 3.0))}]
        set sum [expr {$sum + $term}]
    }
    return $sum
}

# Value of the line NAME = value in TEXT
proc value {text name} {
    if {![regexp -line "^$name = (\\S+)$" $text - found]} {
        error "no line '$name = ...' in: $text"
    }
    return $found
}

# ---------------------------------------------------------------------------
# Linear ladder
# ---------------------------------------------------------------------------

test volterra-linear {the nodal solve gives cascade::velocity at every tap within 1e-6} -body {
    set worst 0.0
    foreach frequency {500.0 1775.5 5000.0} {
        foreach mine [volterra::velocity $ladder $frequency] \
                theirs [cascade::velocity $ladder $frequency] {
            lassign $mine ar ai
            lassign $theirs br bi
            set worst [expr {max($worst, hypot($ar - $br, $ai - $bi) / hypot($br, $bi))}]
        }
    }
    puts [format "volterra: nodal against ladder velocity, worst relative error %.2g" $worst]
    expr {$worst < 1e-6}
} -result 1

test volterra-adjoint {the transposed solve gives the tap's response to one injected current} -body {
    set rows [volterra::admittance $ladder [expr {3 * [dict get $state frequency]}]]
    set right [lrepeat [expr {2 * [llength $rows]}] 0.0]
    set node [volterra::node E 4]
    lset right [expr {2 * $node}] 1.0
    set solution [volterra::solve $rows $right]
    lassign [volterra::phasor $solution [volterra::node A 7] [volterra::node B 7]] re im
    lassign [volterra::phasor [dict get $state weights] $node] wr wi
    list [within $wr $re 1e-9] [within $wi $im 1e-9]
} -result {1 1}

test volterra-solve-pivot {a zero first pivot is swapped, with the rows in both orders} -body {
    list [volterra::solve {{0 0 1 0} {1 0 0 0}} {2 0 3 0}] \
        [volterra::solve {{1 0 0 0} {0 0 1 0}} {3 0 2 0}]
} -result {{3.0 0.0 2.0 0.0} {3.0 0.0 2.0 0.0}}

# 1e-20 x + y = 1, x + y = 2 has x = y = 1 to double precision. Taken on
# the small pivot, y = 1 would leave x = 0.
test volterra-solve-largest {the largest pivot is taken, with the rows in both orders} -body {
    list [volterra::solve {{1e-20 0 1 0} {1 0 1 0}} {1 0 2 0}] \
        [volterra::solve {{1 0 1 0} {1e-20 0 1 0}} {2 0 1 0}]
} -result {{1.0 0.0 1.0 0.0} {1.0 0.0 1.0 0.0}}

# (1 + j) x + 2 y = 3 + j, 3 x + (4 - j) y = 7 - j has x = 1, y = 1
test volterra-solve-complex {a complex system gives its known answer} -body {
    set found [volterra::solve {{1 1 2 0} {3 0 4 -1}} {3 1 7 -1}]
    lmap value $found expected {1 0 1 0} {expr {abs($value - $expected) < 1e-12}}
} -result {1 1 1 1}

test volterra-solve-singular {a singular matrix is refused} -body {
    volterra::solve {{1 0 2 0} {2 0 4 0}} {1 0 1 0}
} -returnCodes error -result {volterra: the nodal matrix is singular at node 1}

# ---------------------------------------------------------------------------
# Element harmonics
# ---------------------------------------------------------------------------

# i = (2 UT/R) sinh(v/(2 UT)) driven by a cos(theta) holds
# (2 UT/R) 2 I3(a/(2 UT)) cos(3 theta), for each device of the pair
test volterra-resistor-bessel {the resistor's third harmonic is the Bessel form within 1e-9} -body {
    set stage [lindex [dict get $state stages] 7]
    set rn [dict get $stage rn]
    set rp [dict get $stage rp]
    set ut_n [dict get $state ut_n]
    set ut_p [dict get $state ut_p]
    lmap amplitude {0.02 0.3} {
        set expected [expr {2 * $ut_n / $rn * 2 * [bessel_i3 [expr {$amplitude / (2 * $ut_n)}]]
            + 2 * $ut_p / $rp * 2 * [bessel_i3 [expr {$amplitude / (2 * $ut_p)}]]}]
        within [volterra::resistor_third $rn $rp $ut_n $ut_p $amplitude] $expected 1e-9
    }
} -result {1 1}

# At RATIO = 2 the pair is sinh(x)/(2 + cosh(x)) = (x - x^5/180)/3 + O(x^7),
# its cubic term cancelled, and cos(theta)^5 holds 5/16 cos(3 theta)
test volterra-pair-fifth {the pair's third harmonic at 1 mV is its fifth-order term within 0.1%} -body {
    set slope [dict get $state slope]
    set x [expr {0.001 / $slope}]
    list [dict get $state ratio] \
        [within [volterra::pair_third 1e-8 $slope 2.0 0.001] [expr {-1e-8 * $x ** 5 / 1728}] 0.001]
} -result {2.0 1}

# ---------------------------------------------------------------------------
# Estimate
# ---------------------------------------------------------------------------

test volterra-square-law {resistor-only HD3 grows as L^2 from 1 mV to 4 mV within 0.1%} -body {
    set first [lindex [volterra::estimate $state 0.001 resistor] 0]
    lmap level {0.002 0.004} {
        within [lindex [volterra::estimate $state $level resistor] 0] \
            [expr {$first * ($level / 0.001) ** 2}] 0.001
    }
} -result {1 1}

test volterra-level {HD3 at the searched level is the target within 1e-6} -body {
    set level [volterra::level $sizes $fits 0.01]
    set found [volterra::tap_hd3 $sizes $fits $level]
    puts [format "volterra: 1%% at %.2f mV in, tap 8 fundamental %.2f mV at %.1f Hz" \
        [expr {1e3 * $level}] [expr {1e3 * [dict get $found tap_volts]}] \
        [dict get $found frequency]]
    within [dict get $found hd3] 0.01 1e-6
} -result 1

test volterra-constant {HD3 at the resistor constant found for 216 mV is 1% within 1e-9} -body {
    set constant [volterra::resistor_constant $sizes $fits 0.216 0.01]
    puts [format "volterra: resistor constant %.4f puts 1%% at 216 mV" $constant]
    within [lindex [volterra::estimate $state 0.216 {resistor g1 g2} $constant] 0] 0.01 1e-9
} -result 1

test volterra-constant-unreached {a target under what any resistor constant gives is refused} -body {
    volterra::resistor_constant $sizes $fits 0.216 1e-6
} -returnCodes error -result {volterra: no resistor constant gives 0.0001% at 0.216 V}

test volterra-peak {the tap's peak is predict's tap 8 peak within 0.01%} -body {
    within [dict get $state frequency] [lindex [predict::peaks $sizes $fits] 7] 1e-4
} -result 1

test volterra-command {wranel predict dr prints the four figures of the model} -body {
    set text [exec [info nameofexecutable] $program predict dr --sizing $baseline]
    set level [volterra::search $state 0.01]
    list [within [value $text fpk8_hz] [dict get $state frequency] 1e-5] \
        [within [value $text level8_1pct_mv] [expr {1e3 * $level}] 1e-3] \
        [within [value $text tap8_1pct_mv] [expr {1e3 * [lindex [volterra::estimate $state $level] 1]}] 1e-3] \
        [within [value $text level8_aim_mv] [expr {1e3 * [volterra::search $state 0.0085]}] 1e-3]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

test volterra-over-range {a target just over HD3 at 0.8 V is refused, one just under is not} -body {
    set top [lindex [volterra::estimate $state 0.8] 0]
    set refused [catch {volterra::search $state [expr {1.0001 * $top}]} message]
    set level [volterra::search $state [expr {0.9999 * $top}]]
    list $refused [string match "volterra: tap 8's HD3 stays under * up to 0.8 V, at *" $message] \
        [expr {$level > 0.799 && $level < 0.8}]
} -result {1 1 1}

test volterra-under-range {a target just under HD3 at 1 mV is refused, one just over is not} -body {
    set bottom [lindex [volterra::estimate $state 0.001] 0]
    set refused [catch {volterra::search $state [expr {0.9999 * $bottom}]} message]
    set level [volterra::search $state [expr {1.0001 * $bottom}]]
    list $refused [string match "volterra: tap 8's HD3 is over * from 0.001 V, at *" $message] \
        [expr {$level > 0.001 && $level < 0.00101}]
} -result {1 1 1}

test volterra-target-garbled {a target that is no number is refused} -body {
    volterra::level $sizes $fits 1%
} -returnCodes error -result {volterra: HD3 target '1%' is not a positive number}

test volterra-level-garbled {a level that is no number is refused} -body {
    volterra::tap_hd3 $sizes $fits 80mV
} -returnCodes error -result {volterra: level '80mV' is not a positive number}

test volterra-tap-range {a tap past the last is refused} -body {
    volterra::tap_hd3 $sizes $fits 0.1 17
} -returnCodes error -result {volterra: tap '17' is not a whole number from 1 to 16}

test volterra-no-fit {a missing pfet fit is refused} -body {
    volterra::tap_hd3 $sizes [dict remove $fits pfet] 0.1
} -returnCodes error -result {volterra: no pfet fit}

test volterra-fit-key {an nfet fit without kappa is refused} -body {
    set broken $fits
    dict unset broken nfet kappa
    volterra::tap_hd3 $sizes $broken 0.1
} -returnCodes error -result {volterra: the nfet fit has no kappa}

test volterra-fit-garbled {a garbled UT in a fit is refused} -body {
    set broken $fits
    dict set broken pfet ut 0.02x
    volterra::tap_hd3 $sizes $broken 0.1
} -returnCodes error -result {volterra: the pfet fit's ut '0.02x' is not a positive number}

test volterra-sizing-key {a sizing without C1 is refused} -body {
    set broken $sizes
    dict unset broken mimpair c1 farads
    volterra::tap_hd3 $broken $fits 0.1
} -returnCodes error -result {volterra: sizing: mimpair.c1.farads: missing}

test volterra-sizing-peaks {a sizing without its target peaks is refused} -body {
    set broken $sizes
    dict unset broken targets peaks
    volterra::tap_hd3 $broken $fits 0.1
} -returnCodes error -result {volterra: sizing: targets.peaks: missing}

test volterra-command-current {wranel predict dr with a bias current is refused} -body {
    list [catch {exec [info nameofexecutable] $program predict dr --ib 1e-9} text] \
        [string match "wranel: usage: wranel predict gm|req|peaks|dr *" $text]
} -result {1 1}

# ---------------------------------------------------------------------------
# Transient of the behavioural cascade
# ---------------------------------------------------------------------------

# Number for a card
proc card_number {value} {
    format %.10g $value
}

# B source of the sinh-law fluid resistor of STAGE from P to N
proc sinh_card {name p n stage} {
    set terms {}
    foreach kind {n p} {
        set ut [dict get $::state ut_$kind]
        lappend terms "[card_number [expr {2 * $ut / [dict get $stage r$kind]}]]*sinh(V($p,$n)/[card_number [expr {2 * $ut}]])"
    }
    return "$name $p $n I=[join $terms +]"
}

# B source of the bump pair's current into OUT, driven by V(P) - V(N)
proc pair_card {name out p n amps} {
    set x "(V($p,$n)/[card_number [dict get $::state slope]])"
    return "$name 0 $out I=[card_number [expr {2 * $amps}]]*sinh($x)/([card_number \
        [expr {2 + [dict get $::state ratio]}]]+2*cosh($x))"
}

# Deck of the ideal-element cascade with behavioural resistors and
# transconductors, driven at LEVEL V peak at the tap's peak for PERIODS,
# its tap velocity written at POINTS a period
proc behavioural_deck {level periods points} {
    set ladder [dict get $::state ladder]
    set frequency [dict get $::state frequency]
    set tap [dict get $::state tap]
    set step [expr {1.0 / ($frequency * $points)}]
    set lines [list "* behavioural cascade at [card_number $level] V peak" \
        ".option $ngspice::options reltol=1e-6 abstol=1e-16 vntol=1e-10" \
        "Vin IN 0 SIN(0 [card_number $level] [card_number $frequency])"]
    set previous IN
    set k 0
    foreach stage [dict get $::state stages] {
        incr k
        lappend lines [sinh_card BR$k $previous A_$k $stage] \
            "C2_$k A_$k B_$k [card_number [dict get $ladder c2]]" \
            "C1_$k E_$k 0 [card_number [dict get $ladder c1]]" \
            [pair_card BG1_$k E_$k A_$k B_$k [dict get $stage ib]] \
            [pair_card BG2_$k B_$k E_$k B_$k [dict get $stage ib]]
        set previous A_$k
    }
    lappend lines [sinh_card BRt $previous T [lindex [dict get $::state stages] end]] \
        "Ct T 0 [card_number [dict get $ladder ct]]" \
        ".control" \
        "tran [card_number $step] [card_number [expr {$periods * $points * $step}]] 0 [card_number $step]" \
        "linearize" \
        "let tap = v(A_$tap) - v(B_$tap)" \
        "wrdata tap.txt tap" \
        "quit" \
        ".endc" \
        ".end"
    return [join $lines \n]
}

# About the model's 1% level with the resistors on the sinh law, as in the
# deck; the characterised constant is not used
set sinh_level 0.08
set sinh_model [volterra::estimate $state $sinh_level {resistor g1 g2} 1.0]

# The cascade settles within 20 periods; the last 10 of 30 are read
test volterra-transient {ngspice's tap 8 HD3 of the behavioural cascade is the model's within 15%} -body {
    set folder [file join $runs transient]
    set points 200
    ngspice::run $folder [ngspice::deck $folder [behavioural_deck $sinh_level 30 $points]]
    lassign [channel::window [channel::read_trace [file join $folder tap.txt]] \
        [expr {10 * $points}]] times values
    set frequency [dict get $state frequency]
    set first [channel::magnitude [channel::harmonic $times $values $frequency 1]]
    set third [channel::magnitude [channel::harmonic $times $values $frequency 3]]
    lassign $sinh_model hd3 volts
    puts [format "volterra: at %.0f mV in, ngspice HD3 %.4f%% with %.3f mV at tap 8;\
        model %.4f%% with %.3f mV" [expr {1e3 * $sinh_level}] [expr {100 * $third / $first}] \
        [expr {1e3 * $first}] [expr {100 * $hd3}] [expr {1e3 * $volts}]]
    list [expr {$hd3 >= 0.005 && $hd3 <= 0.02}] [within [expr {$third / $first}] $hd3 0.15] \
        [within $first $volts 0.01]
} -result {1 1 1}

cleanupTests
