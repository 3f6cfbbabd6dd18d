# ---------------------------------------------------------------------------
# measure.test  Measurement include on ideal decks with known answers
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ngspice.tcl]
set cases [file join $root tests cases measure]
set runs  [makeDirectory measure]

proc figures {name} {
    ngspice::measure [file join $::runs $name] [file join $::cases $name.sp]
}

# Names that a run printed as NAME = value, whether or not it failed
proc printed {name} {
    set channel [open [file join $::runs $name run.log]]
    set text [read $channel]
    close $channel
    lmap {- found} [regexp -all -inline -line {^(\w+) = } $text] {set found}
}

# HD3 in percent of y = x + a x^3 for a 20 mV peak x
proc exact {a} {
    set cubic [expr {$a * 0.02 ** 2 / 4}]
    expr {100 * $cubic / (1 + 3 * $cubic)}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test measure-peak {band-pass peak at 1/(2 pi sqrt(L C)) within 0.1%} -body {
    set peak [dict get [figures poly_under] peak_hz]
    set expected [expr {1 / (2 * acos(-1) * sqrt(0.1 * 0.253303e-6))}]
    list [near $peak $expected [expr {0.001 * $expected}]] [format %.1f $expected]
} -result {1 1000.0}

test measure-poly-under {HD3 just under 1% reads within 0.002 of exact} -body {
    set found [figures poly_under]
    set value [dict get $found hd3_pct]
    list [near $value [exact 102.03] 0.002] [expr {$value < 1}] \
        [near [dict get $found hd3_second_pct] [exact 50] 0.002]
} -result {1 1 1}

test measure-poly-over {HD3 just over 1% reads within 0.002 of exact} -body {
    set value [dict get [figures poly_over] hd3_pct]
    list [near $value [exact 104.16] 0.002] [expr {$value > 1}]
} -result {1 1}

# Two resonances of unequal height, the larger one first and then second;
# each response is the sum of both, so the peak moves a little off 1 kHz
# and 3 kHz
test measure-peak-larger-first {the higher of two peaks is found when it comes first} -body {
    near [dict get [figures two_peaks_first] peak_hz] 1000 10
} -result 1

test measure-peak-larger-second {the higher of two peaks is found when it comes second} -body {
    near [dict get [figures two_peaks_second] peak_hz] 3000 30
} -result 1

# ---------------------------------------------------------------------------
# Worst of two biases
# ---------------------------------------------------------------------------

test measure-larger-first {larger HD3 at the first bias is the one printed} -body {
    set found [figures larger_first]
    list [near [dict get $found hd3_pct] [exact 80] 0.002] \
        [expr {[dict get $found hd3_pct] == [dict get $found hd3_first_pct]}]
} -result {1 1}

test measure-larger-second {larger HD3 at the second bias is the one printed} -body {
    set found [figures larger_second]
    list [near [dict get $found hd3_pct] [exact 80] 0.002] \
        [expr {[dict get $found hd3_pct] == [dict get $found hd3_second_pct]}]
} -result {1 1}

# ---------------------------------------------------------------------------
# Runs that must give no figure
# ---------------------------------------------------------------------------

test measure-tran-fails {a transient that stops part-way gives no figure} -body {
    list [catch {figures tran_fails}] [expr {"hd3_pct" in [printed tran_fails]}]
} -result {1 0}

test measure-missing-signal {a signal the run lacks gives no figure} -body {
    list [catch {figures missing_signal}] [expr {"hd3_pct" in [printed missing_signal]}]
} -result {1 0}

test measure-garbled-f0 {a frequency of zero gives no figure} -body {
    list [catch {figures garbled_f0}] [expr {"hd3_pct" in [printed garbled_f0]}]
} -result {1 0}

test measure-peak-edge {a peak at the edge of the sweep gives no figure} -body {
    list [catch {figures peak_at_edge}] [expr {"peak_hz" in [printed peak_at_edge]}]
} -result {1 0}

# ---------------------------------------------------------------------------
# Peak order and skirt
# ---------------------------------------------------------------------------

# Capacitances of the four tanks of four_taps.inc in each order deck
set tank_farads {
    order_under_first {175.905e-9 176.222e-9 198.003e-9 248.374e-9}
    order_under_last  {175.905e-9 220.655e-9 247.928e-9 248.374e-9}
    order_over_first  {175.905e-9 176.292e-9 198.082e-9 248.474e-9}
    order_over_last   {175.905e-9 220.655e-9 247.928e-9 248.474e-9}
    order_equal       {209.341e-9 209.341e-9 253.303e-9 312.657e-9}
    order_reversed    {209.341e-9 207.461e-9 253.316e-9 312.673e-9}
}

# Least of 100 (f_k/f_(k+1) - 1) over tanks of 0.1 H, each at 1/(2 pi sqrt(L C))
proc tank_step_min {farads} {
    set peaks [lmap farad $farads {expr {1 / (2 * acos(-1) * sqrt(0.1 * $farad))}}]
    set least Inf
    foreach upper [lrange $peaks 0 end-1] lower [lrange $peaks 1 end] {
        set least [expr {min($least, 100 * ($upper / $lower - 1))}]
    }
    return $least
}

# Tank and six poles of skirt_chain.inc, each pole 10k and CPOLE
proc six_pole_chain {cpole} {
    set pole [expr {1 / (2 * acos(-1) * 10e3 * $cpole)}]
    dict create rs 3160 l 0.1 c 253.303e-9 poles [lrepeat 6 $pole]
}

# Tank and two poles of phase_lag.sp
set phase_chain [dict create rs 1260 l 0.1 c 253.303e-9 \
    poles [lrepeat 2 [expr {1 / (2 * acos(-1) * 10e3 * 15.9155e-9)}]]]

# {dB degrees} of a chain at FREQUENCY, with the phase continuous from 0 Hz.
# A chain is a tank of L and C driven through RS, followed by unit-buffered
# poles at POLES Hz.
proc chain_response {chain frequency} {
    set l [dict get $chain l]
    set c [dict get $chain c]
    set x [expr {$frequency * 2 * acos(-1) * sqrt($l * $c)}]
    set detune [expr {[dict get $chain rs] * sqrt($c / $l) * ($x - 1 / $x)}]
    set level [expr {-10 * log10(1 + $detune ** 2)}]
    set phase [expr {-atan($detune)}]
    foreach pole [dict get $chain poles] {
        set level [expr {$level - 10 * log10(1 + ($frequency / $pole) ** 2)}]
        set phase [expr {$phase - atan($frequency / $pole)}]
    }
    list $level [expr {$phase * 180 / acos(-1)}]
}

# Peak of a chain by golden-section search in log f from 300 Hz to 3 kHz
proc chain_peak {chain} {
    set low  [expr {log10(300.0)}]
    set high [expr {log10(3000.0)}]
    set ratio [expr {(sqrt(5.0) - 1) / 2}]
    for {set n 0} {$n < 100} {incr n} {
        set left  [expr {$high - $ratio * ($high - $low)}]
        set right [expr {$low + $ratio * ($high - $low)}]
        if {[lindex [chain_response $chain [expr {10 ** $left}]] 0]
                > [lindex [chain_response $chain [expr {10 ** $right}]] 0]} {
            set high $right
        } else {
            set low $left
        }
    }
    expr {10 ** (($low + $high) / 2)}
}

# Bisection above PEAK for the frequency FALL dB under it
proc chain_crossing {chain peak fall} {
    set target [expr {[lindex [chain_response $chain $peak] 0] - $fall}]
    set low  $peak
    set high [expr {100.0 * $peak}]
    for {set n 0} {$n < 100} {incr n} {
        set middle [expr {sqrt($low * $high)}]
        if {[lindex [chain_response $chain $middle] 0] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {sqrt($low * $high)}
}

# {roll-off lag f40} of a chain swept from START Hz
proc chain_skirt {chain start} {
    set peak  [chain_peak $chain]
    set upper [chain_crossing $chain $peak 10]
    set lower [chain_crossing $chain $peak 40]
    list [expr {30 * log(2) / log($lower / $upper)}] \
        [expr {[lindex [chain_response $chain $start] 1] - [lindex [chain_response $chain $lower] 1]}] \
        $lower
}

# Largest phase step of ac dec POINTS from 100 Hz, up to the first point 40 dB
# under the peak
proc chain_turn {chain points} {
    set floor [expr {[lindex [chain_response $chain [chain_peak $chain]] 0] - 40}]
    lassign [chain_response $chain 100.0] level last
    set turn 0
    for {set k 1} {$level > $floor} {incr k} {
        lassign [chain_response $chain [expr {100.0 * 10 ** (double($k) / $points)}]] level phase
        set turn [expr {max($turn, abs($phase - $last))}]
        set last $phase
    }
    return $turn
}

# Whether a run logged an error line that matches PATTERN
proc error_logged {name pattern} {
    set channel [open [file join $::runs $name run.log]]
    set text [read $channel]
    close $channel
    expr {[lsearch -glob [ngspice::errors $text] $pattern] >= 0}
}

# Peak order
test measure-order-under-first {a least step of 0.09% first reads under 0.1} -body {
    set order_read  [dict get [figures order_under_first] peak_step_min_pct]
    set order_exact [tank_step_min [dict get $tank_farads order_under_first]]
    list [near $order_read $order_exact 0.005] [expr {$order_read < 0.1}] [format %.2f $order_exact]
} -result {1 1 0.09}

test measure-order-under-last {a least step of 0.09% last reads under 0.1} -body {
    set order_read  [dict get [figures order_under_last] peak_step_min_pct]
    set order_exact [tank_step_min [dict get $tank_farads order_under_last]]
    list [near $order_read $order_exact 0.005] [expr {$order_read < 0.1}] [format %.2f $order_exact]
} -result {1 1 0.09}

test measure-order-over-first {a least step of 0.11% first reads over 0.1} -body {
    set order_read  [dict get [figures order_over_first] peak_step_min_pct]
    set order_exact [tank_step_min [dict get $tank_farads order_over_first]]
    list [near $order_read $order_exact 0.005] [expr {$order_read > 0.1}] [format %.2f $order_exact]
} -result {1 1 0.11}

test measure-order-over-last {a least step of 0.11% last reads over 0.1} -body {
    set order_read  [dict get [figures order_over_last] peak_step_min_pct]
    set order_exact [tank_step_min [dict get $tank_farads order_over_last]]
    list [near $order_read $order_exact 0.005] [expr {$order_read > 0.1}] [format %.2f $order_exact]
} -result {1 1 0.11}

# Taps 1 and 2 differ in Q, so their peaks are refined on unlike parabolas
test measure-order-equal {two taps at the same peak give a least step of 0} -body {
    set order_read  [dict get [figures order_equal] peak_step_min_pct]
    set order_exact [tank_step_min [dict get $tank_farads order_equal]]
    list [near $order_read $order_exact 0.005] [format %.2f $order_exact]
} -result {1 0.00}

test measure-order-reversed {tap 2 peaking above tap 1 gives the negative step} -body {
    set order_read  [dict get [figures order_reversed] peak_step_min_pct]
    set order_exact [tank_step_min [dict get $tank_farads order_reversed]]
    list [near $order_read $order_exact 0.005] [expr {$order_read < 0}] [format %.2f $order_exact]
} -result {1 1 -0.45}

# Roll-off and phase
test measure-rolloff-under {a roll-off of 39.5 dB/oct reads within 0.2 and under 40} -body {
    set skirt_read  [dict get [figures rolloff_under] rolloff_db_oct]
    set skirt_exact [lindex [chain_skirt [six_pole_chain 14.55e-9] 100.0] 0]
    list [near $skirt_read $skirt_exact 0.2] [expr {$skirt_read < 40}] [format %.1f $skirt_exact]
} -result {1 1 39.5}

test measure-rolloff-over {a roll-off of 40.5 dB/oct reads within 0.2 and over 40} -body {
    set skirt_read  [dict get [figures rolloff_over] rolloff_db_oct]
    set skirt_exact [lindex [chain_skirt [six_pole_chain 15.38e-9] 100.0] 0]
    list [near $skirt_read $skirt_exact 0.2] [expr {$skirt_read > 40}] [format %.1f $skirt_exact]
} -result {1 1 40.5}

test measure-phase-lag {a lag past 180 deg at the 40 dB point reads within 1 deg} -body {
    set lag_read [dict get [figures phase_lag] phase_deg]
    lassign [chain_skirt $phase_chain 100.0] - lag_exact lag_at
    list [near $lag_read $lag_exact 1.0] [expr {[lindex [chain_response $phase_chain $lag_at] 1] < -180}] \
        [format %.0f $lag_exact]
} -result {1 1 315}

# Runs that must give no peak order or skirt
test measure-skirt-missing {a sweep that ends before the 40 dB point gives no skirt} -body {
    list [expr {[lindex [chain_skirt [six_pole_chain 15.38e-9] 100.0] 2] > 1500}] \
        [catch {figures skirt_missing}] \
        [lmap skirt_name {peak_hz rolloff_db_oct phase_deg} {expr {$skirt_name in [printed skirt_missing]}}] \
        [error_logged skirt_missing "*no point 40 dB under the peak*"]
} -result {1 1 {1 0 0} 1}

test measure-order-edge {a tap that peaks at the edge of the sweep gives no order} -body {
    list [catch {figures order_edge}] [expr {"peak_step_min_pct" in [printed order_edge]}] \
        [error_logged order_edge "Error: least step:*"]
} -result {1 0 1}

test measure-order-one-tap {a single tap gives no order} -body {
    list [catch {figures order_one_tap}] [expr {"peak_step_min_pct" in [printed order_one_tap]}] \
        [error_logged order_one_tap "Error: least step:*two or more*"]
} -result {1 0 1}

test measure-order-no-values {a peak order with no peaks vector gives no figure} -body {
    list [catch {figures order_no_values}] [expr {"peak_step_min_pct" in [printed order_no_values]}] \
        [error_logged order_no_values "Error: least step:*two or more*"]
} -result {1 0 1}

test measure-worst-no-values {a worst of runs with no values vector gives no figure} -body {
    list [catch {figures worst_no_values}] [expr {"hd3_pct" in [printed worst_no_values]}] \
        [error_logged worst_no_values "Error: greatest step:*"]
} -result {1 0 1}

test measure-garbled-figure {a figure line that is no number is refused} -body {
    list [catch {figures garbled_rolloff} skirt_message] $skirt_message
} -result {1 {ngspice: rolloff12_db_oct = '4x.1' is no number}}

test measure-skirt-coarse {a phase step over 90 deg between points gives no skirt} -body {
    list [expr {[chain_turn [six_pole_chain 15.38e-9] 3] > 90}] [catch {figures skirt_coarse}] \
        [lmap skirt_name {rolloff_db_oct phase_deg} {expr {$skirt_name in [printed skirt_coarse]}}] \
        [error_logged skirt_coarse "*phase moves over 90 deg*"]
} -result {1 1 {0 0} 1}

test measure-skirt-no-peak {a skirt after a peak step that found none gives no skirt} -body {
    list [catch {figures skirt_no_peak}] \
        [lmap skirt_name {rolloff_db_oct phase_deg} {expr {$skirt_name in [printed skirt_no_peak]}}] \
        [error_logged skirt_no_peak "Error: skirt step: no peak step found a peak before it"]
} -result {1 {0 0} 1}

test measure-skirt-before-peak {a skirt with no peak step before it gives no skirt} -body {
    list [catch {figures skirt_before_peak}] \
        [lmap skirt_name {rolloff_db_oct phase_deg} {expr {$skirt_name in [printed skirt_before_peak]}}] \
        [error_logged skirt_before_peak "Error: skirt step: no peak step found a peak before it"]
} -result {1 {0 0} 1}

cleanupTests
