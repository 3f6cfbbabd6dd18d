# ---------------------------------------------------------------------------
# size.test  Cascade sizing, its limits and its hand calculations
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel size.tcl]
set program     [file join $root bin wranel]
set fit_folder  [file join $root tests cases fit]
set size_cases  [file join $root tests cases size]
set size_runs   [makeDirectory size]
set base_targets [size::targets [file join $root design cochlea.tcl]]
set base_sizes   [size::run $base_targets $fit_folder]
set base_draft   [size::draft $base_targets $fit_folder]

# Exit code, output and error lines of bin/wranel size ARGS
proc size_command {args} {
    set output [file join $::size_runs wranel.out]
    set errors [file join $::size_runs wranel.err]
    set code [catch {exec [info nameofexecutable] $::program size {*}$args \
        > $output 2> $errors}]
    set text {}
    foreach path [list $output $errors] {
        set channel [open $path]
        lappend text [string trimright [read $channel] \n]
        close $channel
    }
    return [list $code {*}$text]
}

# A refusal on the command line: exit 1, one error line, no file written
proc size_refused {args} {
    set out [file join $::size_runs refused.tcl]
    file delete $out $out.partial
    lassign [size_command {*}$args --out $out] code output errors
    list $code [llength [split $errors \n]] [file exists $out] \
        [file exists $out.partial] $errors
}

# Sizing of the baseline targets with KEY set to VALUE, or the refusal
proc size_with {key value {folder ""}} {
    set targets $::base_targets
    if {$value eq "-unset"} {
        dict unset targets {*}$key
    } else {
        dict set targets {*}$key $value
    }
    if {$folder eq ""} {
        set folder $::fit_folder
    }
    if {[catch {size::run $targets $folder} message]} {
        return $message
    }
    return accepted
}

# Stage list of one key, VALUES in stage order, other keys at safe values
proc stage_list {key values} {
    set stages {}
    set k 0
    foreach value $values {
        incr k
        set stage [dict create stage $k ib 10e-9 fluid 1e-9 density_n 0.1e-9 density_p 0.1e-9]
        dict set stage $key $value
        lappend stages $stage
    }
    return $stages
}

proc stage_check {key values} {
    if {[catch {size::check_stages [stage_list $key $values]} message]} {
        return $message
    }
    return accepted
}

proc within {value reference fraction} {
    expr {abs($value - $reference) <= $fraction * abs($reference)}
}

proc stage_value {sizes stage key} {
    dict get [lindex [dict get $sizes stages] [expr {$stage - 1}]] $key
}

customMatch oneline {apply {{pattern message} {
    expr {[string first \n $message] < 0 && [string match $pattern $message]}
}}}

# ---------------------------------------------------------------------------
# Baseline
# ---------------------------------------------------------------------------

test size-baseline-file {the committed baseline sizing is what wranel writes now} -body {
    set committed [file join $root tests cases sizing baseline.tcl]
    set fresh [file join $size_runs baseline.tcl]
    size::write $fresh $base_sizes "bin/wranel size --out tests/cases/sizing/baseline.tcl"
    set text {}
    foreach path [list $committed $fresh] {
        set channel [open $path]
        lappend text [lrange [split [read $channel] \n] 1 end]
        close $channel
    }
    expr {[lindex $text 0] eq [lindex $text 1]}
} -result 1

test size-stage-lines {one line a stage in the readable form} -body {
    set lines [size::stage_lines $base_sizes]
    set good 0
    foreach line $lines {
        incr good [regexp {^stage \d+ f0_hz \S+ peak_hz \S+ g_ns \S+ ib_na \S+ r_mohm \S+ swing_pct \S+$} $line]
    }
    list [llength $lines] $good
} -result {16 16}

test size-peaks-on-target {tap 1 and tap 16 peaks within 1% of 7.9 kHz and 470 Hz} -body {
    list [within [stage_value $base_sizes 1 peak] 7900 0.01] \
        [within [stage_value $base_sizes 16 peak] 470 0.01]
} -result {1 1}

# The formulas' guesses are geometric in f0; the characterised stages take
# the tails that the straight bias line gives
test size-f0-geometric {the guesses' f0 falls by one ratio from stage to stage} -body {
    set stages [dict get $base_draft guesses]
    set ratio [expr {[dict get [lindex $stages 1] f0] / [dict get [lindex $stages 0] f0]}]
    set worst 0.0
    for {set k 1} {$k < 16} {incr k} {
        set step [expr {[dict get [lindex $stages $k] f0] / [dict get [lindex $stages $k-1] f0]}]
        set worst [expr {max($worst, abs($step / $ratio - 1))}]
    }
    expr {$worst < 1e-4}
} -result 1

test size-tails-on-line {the diode voltage of every stage's tail steps evenly along the line} -body {
    set data [characterise::load [file join $root tests cases characterise tt.tcl]]
    set volts [lmap stage [dict get $base_sizes stages] {ladder::value $data vb [dict get $stage ib]}]
    set step [expr {([lindex $volts end] - [lindex $volts 0]) / 15}]
    set worst 0.0
    for {set k 1} {$k < 16} {incr k} {
        set worst [expr {max($worst, abs(([lindex $volts $k] - [lindex $volts $k-1]) / $step - 1))}]
    }
    expr {$worst < 1e-3}
} -result 1

# ---------------------------------------------------------------------------
# Hand calculation of stage 1 and stage 16
# ---------------------------------------------------------------------------
# The formulas set the unit counts and the guesses of the characterised
# search, which are checked here. Fit at tt: kappa 0.79463, UT 28.974 mV (nfet), UT 26.829 mV (pfet), so
# UT/kappa = 36.462 mV.
# C1 = 2 units x 2 fF/um2 x (22.21 + 0.15 um)^2 = 1.99988 pF.
# Fluid-resistor bias: the sink copies the tail, and the pfet mirror's
# diode of 15 units against outputs of 2 passes Ib x 2/15 (15 is the most
# units that keep stage 16 at 0.2 nA: 2 x 1.5709/0.2 = 15.7).
# Sb/Sr = Rn Ib,n/UT with Rn = 2R: 6 alpha (2/15)/kappa = 3.0203 for the
# nfet, 3.0203 x 28.974/26.829 = 3.2617 for the pfet. Stage 1 of the first
# pass puts 2.3804 nA in each bias device, so both take at least
# 2.3804/0.25 = 9.52, 10 units, and the least whole ratios from there are
# 12/4 = 3.0 and 13/4 = 3.25.
# Realised alpha = (Rn || Rp) g, with Rn Ib,n = 3.0 x 28.974 mV =
# 86.922 mV, Rp Ib,n = 3.25 x 26.829 mV = 87.194 mV, Ib,n = (2/15) Ib and
# g = Ib kappa/(3 UT): 43.529 mV x (15/2)/(3 x 0.036462) = 2.9845.
# Stage 1 at f0 = 12988.8 Hz:
#   g  = 2 pi 12988.8 x 1.99988e-12           = 163.21 nS
#   Ib = 3 g UT/kappa = 3 x 163.21n x 0.036462 = 17.853 nA
#   R  = alpha/g = 2.9845/163.21n              = 18.286 MOhm
#   fluid = 17.853n x 2/15                     = 2.3804 nA
# Stage 16 at f0 = 1142.9 Hz:
#   g  = 2 pi 1142.9 x 1.99988e-12            = 14.361 nS
#   Ib = 3 x 14.361n x 0.036462                = 1.5709 nA
#   R  = 2.9845/14.361n                        = 207.82 MOhm
#   fluid = 1.5709n x 2/15                     = 0.20946 nA
# Bias line: one res_xhigh_po unit, W/L = 0.35/52.5, has an effective width
# of 0.35 - 0.056 - 0.0672 x (0.69 - 0.35) = 0.27115 um, a body of
# 2000 x (52.5 - 0.0592)/0.27115 = 386.80 kOhm and two heads of
# 188.2/(0.27115 + 1.41) = 111.95 Ohm, 387.02 kOhm in all. A segment of at
# least 45/15 = 3 MOhm takes 8 units, 3.0962 MOhm and 1200 squares, and the
# line is 46.443 MOhm. Across it (UT/kappa) ln(17.853/1.5709) =
# 0.036462 x 2.4305 = 88.622 mV, so the line carries 1.9082 nA.

test size-hand-stage1 {stage 1 guess of Ib and R against the hand calculation within 1%} -body {
    set stage [lindex [dict get $base_draft guesses] 0]
    list [within [dict get $stage ib] 17.853e-9 0.01] [within [dict get $stage r] 18.286e6 0.01] \
        [within [expr {[dict get $stage ib] * [dict get $base_draft share]}] 2.3804e-9 0.01]
} -result {1 1 1}

test size-hand-stage16 {stage 16 guess of Ib and R against the hand calculation within 1%} -body {
    set stage [lindex [dict get $base_draft guesses] end]
    list [within [dict get $stage ib] 1.5709e-9 0.01] [within [dict get $stage r] 207.82e6 0.01] \
        [within [expr {[dict get $stage ib] * [dict get $base_draft share]}] 0.20946e-9 0.01]
} -result {1 1 1}

# The stage's g and R are the curves at its tail: g = g/Ib Ib, and R =
# R Ib,n/(Ib 2/15)
test size-stage-curves {stage 1 and 16 take g and R from the characterisation} -body {
    set data [characterise::load [file join $root tests cases characterise tt.tcl]]
    lmap k {1 16} {
        set amps [stage_value $base_sizes $k ib]
        list [within [stage_value $base_sizes $k g] [expr {$amps * [ladder::value $data g_per_amp $amps]}] 1e-5] \
            [within [stage_value $base_sizes $k r] [expr {[ladder::value $data r_ib $amps] / ($amps * 2 / 15)}] 1e-5]
    }
} -result {{1 1} {1 1}}

# The mirror diode's least count is floor(2 x 1.5709 nA/0.2 nA) = 15 units,
# held twice over with the copy of twice the tail (4 units)
test size-hand-ratio {whole-unit Sb/Sr against the hand calculation within 1%} -body {
    set cres [dict get $base_sizes cres]
    list [within [expr {double([dict get $cres bias_n units]) / [dict get $cres res_n units]}] 3.0203 0.01] \
        [within [expr {double([dict get $cres bias_p units]) / [dict get $cres res_p units]}] 3.2617 0.01] \
        [dict get $cres mirror_d units] [dict get $cres sink units]
} -result {1 1 30 4}

# The line's tilt is the difference of the characterised diode voltages
# at the end tails, 0.0933 V against the 88.6 mV that the fit's UT/kappa
# ln(I1/I16) gives, and its current the tilt over 46.443 MOhm
test size-hand-line {bias-line resistance, tilt and current against the characterisation within 1%} -body {
    set bias [dict get $base_sizes bias]
    set data [characterise::load [file join $root tests cases characterise tt.tcl]]
    set first [dict get [lindex [dict get $base_sizes stages] 0] ib]
    set last [dict get [lindex [dict get $base_sizes stages] end] ib]
    set tilt [expr {[ladder::value $data vb $first] - [ladder::value $data vb $last]}]
    puts [format "size: line tilt %.2f mV, by the fit %.2f mV" [expr {1e3 * $tilt}] \
        [expr {1e3 * 0.028974 / 0.79463 * log($first / $last)}]]
    list [within [size::resistor_ohms 0.35 52.5] 387.02e3 0.001] \
        [within [dict get $bias line_ohms] 46.443e6 0.01] \
        [within [dict get $bias line_volts] $tilt 0.01] \
        [within [dict get $bias line_amps] [expr {$tilt / 46.443e6}] 0.01] \
        [dict get $base_sizes biasseg squares] \
        [dict get $base_sizes biasseg resistor units]
} -result {1 1 1 1 1200 8}

test size-hand-references {IREF_HI gains and IREF_LO loses the line current} -body {
    set bias [dict get $base_sizes bias]
    set line [dict get $bias line_amps]
    list [within [dict get $bias iref_hi] [expr {[dict get $bias diode_hi_amps] + $line}] 0.001] \
        [within [dict get $bias iref_lo] [expr {[dict get $bias diode_lo_amps] - $line}] 0.001] \
        [expr {$line <= 0.05 * [dict get $bias diode_hi_amps]}] \
        [expr {$line <= 0.05 * [dict get $bias diode_lo_amps]}]
} -result {1 1 1 1}

# ---------------------------------------------------------------------------
# Cascade model against the study
# ---------------------------------------------------------------------------

test size-model-fixture {model peaks of taps 1, 8 and 16 within 2% of ideal_ladder.py} -body {
    set channel [open [file join $root tests fixtures ideal_ladder_baseline.txt]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^# Printout of: .* --first (\S+) --last (\S+)$} $text - first last]
            || ![regexp -line {^peak Hz\s+(.*)$} $text - study]} {
        error "fixture without its command or its peaks"
    }
    set model [cascade::ladder $first $last 16 1.0 3.0 2e-12]
    set peaks [cascade::peaks $model {0 7 15} 20 40000]
    foreach index {0 7 15} peak $peaks {
        puts [format "model tap %d: %.2f Hz, ideal_ladder.py %s Hz" \
            [expr {$index + 1}] $peak [lindex $study $index]]
    }
    lmap index {0 7 15} peak $peaks {
        within $peak [lindex $study $index] 0.02
    }
} -result {1 1 1}

# Least of 100 (f_k/f_(k+1) - 1) over the model's peaks
proc least_step {model} {
    set peaks [cascade::all_peaks $model 20 40000]
    set least Inf
    for {set k 0} {$k < [llength $peaks] - 1} {incr k} {
        set least [expr {min($least, 100 * ([lindex $peaks $k] / [lindex $peaks $k+1] - 1))}]
    }
    return [format %.1f $least]
}

# C_t = C1/sqrt(3) is 1.155 pF against a whole MiM unit of 1 pF
test size-apex-whole-units {C_t of one whole unit would cut the least peak step} -body {
    list [least_step [cascade::ladder 12988.8 1142.9 16 1.0 3.0 2e-12]] \
        [least_step [cascade::ladder 12988.8 1142.9 16 1.0 3.0 2e-12 1e-12]]
} -result {5.8 3.9}

# ---------------------------------------------------------------------------
# Limits
# ---------------------------------------------------------------------------

# Characterisation at tt of the unit counts that the map 7900 Hz to LAST Hz
# takes, in a folder of its own
proc characterised {last} {
    set folder [file join $::size_runs map_$last]
    file mkdir $folder
    exec [info nameofexecutable] $::program characterise --corner tt --peaks 7900,$last \
        --out [file join $folder tt.tcl] --run [file join $folder run]
    return $folder
}

# A last peak of 400 Hz puts the tail of stage 16 at 1.499 nA and one of
# 401 Hz, whose unit counts differ, at 1.501 nA. Three whole MiM units a
# capacitor, 97.73 pF, are the least budget over the floor.
test size-tail-past {a last peak that puts the tail just under 1.5 nA is refused with the least budget} -body {
    size_refused --peaks 7900,400 --characterisation [characterised 400]
} -result {1 1 0 0 {wranel: size: tail current 1.499 nA at stage 16 is under 1.5 nA; a capacitor budget of 97.73 pF or more meets it}}

test size-tail-inside {a last peak that puts the tail just over 1.5 nA passes} -body {
    lassign [size_command --peaks 7900,401 --characterisation [characterised 401] \
        --out [file join $size_runs tail.tcl]] code output
    list $code [regexp {stage 16 f0_hz \S+ peak_hz \S+ g_ns \S+ ib_na 1.50\d} $output]
} -result {0 1}

# The map 6000 Hz to 300 Hz puts the formulas' tail of stage 16 under the
# least characterised current, and four units a capacitor, 130.3 pF, scale
# it over the floor
test size-tail-budget {a map far under the floor names the budget that meets it} -body {
    size_refused --peaks 6000,300
} -result {1 1 0 0 {wranel: size: tail current 0.9706 nA at stage 16 is under 1.5 nA by the formulas; a capacitor budget of 130.3 pF or more meets it}}

test size-missing-characterisation {a missing characterisation is refused with one line} -body {
    size_refused --characterisation [file join $size_runs none]
} -match glob -result {1 1 0 0 {wranel: size: characterise: no characterisation *none/tt.tcl; run make characterise}}

test size-garbled-parasitics {a garbled parasitics file is refused with one line} -body {
    set path [file join $size_runs garbled_parasitics.tcl]
    set channel [open $path w]
    puts $channel "set parasitics \{cell section"
    close $channel
    size_refused --parasitics $path
} -match glob -result {1 1 0 0 {wranel: size: parasitics: *garbled_parasitics.tcl*}}

test size-tail-least-first {the least tail is found first in the list} -body {
    stage_check ib {1.495e-9 1.6e-9}
} -match oneline -result {size: tail current 1.495 nA at stage 1 is under 1.5 nA}

test size-tail-least-last {the least tail is found last in the list} -body {
    stage_check ib {1.6e-9 1.495e-9}
} -match oneline -result {size: tail current 1.495 nA at stage 2 is under 1.5 nA}

test size-tail-inside-orders {tails just over 1.5 nA pass in both orders} -body {
    list [stage_check ib {1.505e-9 1.6e-9}] [stage_check ib {1.6e-9 1.505e-9}]
} -result {accepted accepted}

# 0.1995 nA lies 0.25% under the floor
test size-fluid-least-first {fluid bias just under 0.2 nA, first} -body {
    stage_check fluid {0.1995e-9 0.25e-9}
} -match oneline -result {size: fluid-resistor bias current 0.1995 nA at stage 1 is under 0.2 nA}

test size-fluid-least-last {fluid bias just under 0.2 nA, last} -body {
    stage_check fluid {0.25e-9 0.1995e-9}
} -match oneline -result {size: fluid-resistor bias current 0.1995 nA at stage 2 is under 0.2 nA}

test size-fluid-inside {fluid bias just over 0.2 nA passes in both orders} -body {
    list [stage_check fluid {0.2005e-9 0.25e-9}] [stage_check fluid {0.25e-9 0.2005e-9}]
} -result {accepted accepted}

test size-density-greatest-first {nfet density just over 0.25 nA, first} -body {
    stage_check density_n {0.251e-9 0.2e-9}
} -match oneline -result {size: nfet bias current density 0.251 nA per unit W/L at stage 1 is over 0.25 nA}

test size-density-greatest-last {pfet density just over 0.25 nA, last} -body {
    stage_check density_p {0.2e-9 0.251e-9}
} -match oneline -result {size: pfet bias current density 0.251 nA per unit W/L at stage 2 is over 0.25 nA}

test size-density-inside {density just under 0.25 nA passes in both orders} -body {
    list [stage_check density_n {0.249e-9 0.2e-9}] [stage_check density_p {0.2e-9 0.249e-9}]
} -result {accepted accepted}

test size-density-baseline {the baseline's greatest density is at stage 1 and within the limit} -body {
    lassign [size::extreme [dict get $base_sizes stages] density_n greatest] stage value
    list $stage [expr {$value <= 0.25e-9}]
} -result {1 1}

# The baseline's least of 10 units gives 12/4 for the nfet and 13/4 for the
# pfet; a least of 13 pushes the nfet to 15/5
test size-ratio-least-bias {Sb/Sr takes the least units that meet the density} -body {
    list [size::ratio 3.0203 10 nfet] [size::ratio 3.2617 10 pfet] [size::ratio 3.0203 13 nfet]
} -result {{12 4} {13 4} {15 5}}

# floor(2 x 1.5709/0.2) = 15, and at the floor itself floor(2 x 1.5/0.2) = 15
test size-mirror-diode {the mirror's diode takes the most units that keep the floor} -body {
    list [size::mirror_diode 1.5709e-9] [size::mirror_diode 1.5e-9] [size::mirror_diode 0.05e-9]
} -result {15 15 2}

test size-ratio-not-whole {a ratio not made within 1% in 64 units is refused} -body {
    size::ratio 1.0 70 nfet
} -returnCodes error -match oneline -result {size: nfet Sb/Sr = 1 is not whole units within 1% in 64 resistor units}

test size-c2-not-whole {C2 = Q^2 C1 just over 1% off whole units is refused} -body {
    size::capacitors [dict replace $base_targets q [expr {sqrt(5.055 / 4)}] cap_budget 150e-12]
} -returnCodes error -match oneline -result {size: C2 = Q^2 C1 is 5.055 MiM units, a ratio that is not whole units}

test size-c2-inside {C2 = Q^2 C1 just under 1% off whole units passes} -body {
    size::capacitors [dict replace $base_targets q [expr {sqrt(5.045 / 4)}] cap_budget 150e-12]
} -result {4 5}

test size-budget-past {a budget just under one MiM unit a capacitor is refused} -body {
    size_refused --cap-budget 32.5e-12
} -match glob -result {1 1 0 0 {wranel: size: capacitor budget 3.25e-11 F is under one MiM unit*}}

test size-budget-inside {a budget just over one MiM unit a capacitor gives one unit} -body {
    size::capacitors [dict replace $base_targets cap_budget 32.6e-12]
} -result {1 1}

test size-linear-range-past {a linear range just over the pair's is refused} -body {
    size_refused --linear-range 0.0614
} -match glob -result {1 1 0 0 {wranel: size: linear range 61.4 mV is over the 61.37 mV *}}

test size-linear-range-inside {a linear range just under the pair's passes} -body {
    lindex [size_command --linear-range 0.0613 --out [file join $size_runs range.tcl]] 0
} -result 0

test size-pair-hd3 {the pair's HD3 is 1% at its range and X^4/576 when small} -body {
    set range [size::pair_range 2.0]
    list [within [size::pair_hd3 $range 2.0] 0.01 1e-6] \
        [within [size::pair_hd3 0.3 2.0] [expr {0.3 ** 4 / 576}] 0.02]
} -result {1 1}

test size-peaks-equal {equal tap 1 and tap 16 peaks are refused} -body {
    size_with peaks {470 470}
} -match oneline -result {size: target peaks: the tap 1 peak 470 Hz is not above the last tap's 470 Hz}

test size-peaks-reversed {reversed peaks are refused on the command line} -body {
    size_refused --peaks 470,7900
} -match glob -result {1 1 0 0 {wranel: size: target peaks: the tap 1 peak 470 Hz is not above*}}

test size-peaks-inside {a tap 1 peak just above the last passes the target check} -body {
    dict get [size::check_targets [dict replace $base_targets peaks {471 470}]] peaks
} -result {471 470}

# ---------------------------------------------------------------------------
# Targets and fits
# ---------------------------------------------------------------------------

test size-target-missing {each missing target is refused by name} -body {
    lmap key {peaks stages linear_range cap_budget q alpha} {
        size_with $key -unset
    }
} -result {{size: target peaks: missing} {size: target stages: missing} {size: target linear_range: missing} {size: target cap_budget: missing} {size: target q: missing} {size: target alpha: missing}}

test size-target-non-numeric {a target with a unit suffix is refused} -body {
    size_with linear_range 29.2mV
} -match oneline -result {size: target linear_range: '29.2mV' is not a positive number}

test size-target-stages {a fractional stage count is refused} -body {
    size_with stages 16.5
} -match oneline -result {size: target stages: '16.5' is not a whole number of 2 or more}

test size-target-one-peak {a single peak is refused} -body {
    size_with peaks 7900
} -match oneline -result {size: target peaks: '7900' is not two frequencies}

test size-target-unit {a missing unit size is refused} -body {
    size_with {unit mos l} -unset
} -match oneline -result {sizing: unit.mos.l: missing}

test size-targets-garbled {a garbled targets file is refused} -body {
    size_refused --targets [file join $size_cases garbled_targets.tcl]
} -match glob -result {1 1 0 0 {wranel: size: */garbled_targets.tcl: missing close-brace}}

test size-fit-missing {a missing pfet fit is refused} -body {
    set folder [makeDirectory size_fit_missing]
    file copy -force [file join $fit_folder nfet_01v8_tt.tcl] $folder
    size_with peaks {7900 470} $folder
} -match glob -result {size: no fit */pfet_01v8_tt.tcl}

test size-fit-garbled {a garbled nfet fit is refused} -body {
    set folder [makeDirectory size_fit_garbled]
    file copy -force [file join $fit_folder pfet_01v8_tt.tcl] $folder
    file copy -force [file join $size_cases garbled_fit.tcl] [file join $folder nfet_01v8_tt.tcl]
    size_with peaks {7900 470} $folder
} -match glob -result {size: fit: */nfet_01v8_tt.tcl: missing close-brace}

test size-fit-unit {a fit of another unit is refused} -body {
    size_with {unit mos l} 8.0
} -match glob -result {size: */nfet_01v8_tt.tcl: l '4.0' is not the sizing's '8.0'}

test size-nokit {the made-up kit nokit is refused} -body {
    size_refused --pdk nokit
} -match glob -result {1 1 0 0 {wranel: ngspice: no kit 'nokit' under *}}

# ---------------------------------------------------------------------------
# Command line
# ---------------------------------------------------------------------------

test size-command {every target on the command line, the file names the command} -body {
    set out [file join $size_runs command.tcl]
    lassign [size_command --peaks 7900,470 --linear-range 0.0292 --cap-budget 66e-12 \
        --out $out] code output
    set channel [open $out]
    set first [gets $channel]
    close $channel
    list $code [llength [regexp -all -inline -line {^stage \d+ } $output]] \
        [string match "# command.tcl written by wranel: bin/wranel size --peaks 7900,470 *" $first]
} -result {0 16 1}

test size-bad-option {an unknown option gives the usage line} -body {
    size_refused --tap-map 7900
} -match glob -result {1 1 0 0 {wranel: usage: wranel size *}}

cleanupTests
