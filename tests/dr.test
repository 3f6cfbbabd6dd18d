# ---------------------------------------------------------------------------
# dr.test  Level search of the dr bench on decks with known HD3
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ngspice.tcl]
set cases [file join $root tests cases dr]
set runs  [makeDirectory dr]

# Whether the run of case NAME failed, and the figures it printed
proc search {name} {
    set folder [file join $::runs $name]
    set failed [catch {ngspice::run $folder [file join $::cases $name.sp]} message]
    set channel [open [file join $folder run.log]]
    set text [read $channel]
    close $channel
    set found [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)\s*$} $text] {
        dict set found $key $value
    }
    dict set found failed $failed
    return $found
}

# Cubic y = x + k x^3 of the cases, with its 1% point at 0.2 V
set k 1.0309278
proc cubic_hd3 {level} {
    set term [expr {$::k * $level ** 2}]
    expr {100 * $term / (4 + 3 * $term)}
}
proc cubic_fund {level} {
    expr {$level + 0.75 * $::k * $level ** 3}
}
proc cubic_level {percent} {
    set ratio [expr {$percent / 100.0}]
    expr {sqrt(4 * $ratio / ((1 - 3 * $ratio) * $::k))}
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# ---------------------------------------------------------------------------
# Counted levels
# ---------------------------------------------------------------------------

test dr-level-cubic-first {a first level reading 0.81% is counted at once} -body {
    set found [search cubic_first]
    puts [format "cubic at 0.18 V: HD3 %.4f%% (exact %.4f%%), fundamental %.6f V (exact %.6f V)" \
        [dict get $found hd3_pct] [cubic_hd3 0.18] [dict get $found fund_v] [cubic_fund 0.18]]
    list [dict get $found failed] [dict get $found transients] [dict get $found level_v] \
        [near [dict get $found hd3_pct] [cubic_hd3 0.18] 0.005] \
        [near [dict get $found fund_v] [cubic_fund 0.18] 0.0005]
} -result {0 1 0.18 1 1}

test dr-level-cubic-low {a first level reading 0.26% moves up by the square law} -body {
    set found [search cubic_low]
    set level [dict get $found level_v]
    set moved [expr {0.1 * sqrt(0.85 / [cubic_hd3 0.1])}]
    puts [format "cubic from 0.1 V: counted %.5f V (square law %.5f V), HD3 %.4f%% (exact %.4f%%)" \
        $level $moved [dict get $found hd3_pct] [cubic_hd3 $level]]
    list [dict get $found failed] [dict get $found transients] [near $level $moved 0.005] \
        [expr {$level >= [cubic_level 0.7] && $level <= [cubic_level 1.0]}] \
        [near [dict get $found hd3_pct] [cubic_hd3 $level] 0.005] \
        [near [dict get $found fund_v] [cubic_fund $level] 0.0005]
} -result {0 2 1 1 1 1}

test dr-level-over-first {a first level reading 1.37% is lowered and never counted} -body {
    set found [search cubic_over]
    set level [dict get $found level_v]
    puts [format "cubic from 0.235447 V (%.3f%%): counted %.5f V at %.4f%%" \
        [cubic_hd3 0.235447] $level [dict get $found hd3_pct]]
    list [dict get $found failed] [dict get $found transients] [expr {$level < 0.235}] \
        [expr {$level <= [cubic_level 1.0]}] \
        [expr {[dict get $found hd3_pct] >= 0.7 && [dict get $found hd3_pct] <= 1.0}]
} -result {0 2 1 1 1}

test dr-level-under-ceiling {HD3 of 0.995% at every level is counted at the first level} -body {
    set found [search flat_under]
    list [dict get $found failed] [dict get $found transients] [dict get $found level_v]
} -result {0 1 0.1}

test dr-level-over-floor {HD3 of 0.705% at every level is counted at the first level} -body {
    set found [search flat_above_floor]
    list [dict get $found failed] [dict get $found transients] [dict get $found level_v]
} -result {0 1 0.1}

# ---------------------------------------------------------------------------
# No figure
# ---------------------------------------------------------------------------

# Every level below 0.2 V reads 0.69% and every level above reads 1.37%
test dr-level-highest-069 {a search whose highest counted level reads 0.69% gives no level} -body {
    set found [search step_069]
    list [dict get $found failed] [dict exists $found level_v] [dict get $found transients]
} -result {1 0 4}

test dr-level-no-convergence {HD3 of 0.3% at every level runs out of transients} -body {
    set found [search flat_low]
    list [dict get $found failed] [dict exists $found level_v] [dict get $found transients]
} -result {1 0 4}

test dr-level-over-ceiling {HD3 of 1.005% at every level is never counted} -body {
    set found [search flat_over]
    list [dict get $found failed] [dict exists $found level_v] [dict get $found transients]
} -result {1 0 4}

test dr-level-under-floor {HD3 of 0.695% at every level gives no level} -body {
    set found [search flat_below_floor]
    list [dict get $found failed] [dict exists $found level_v] [dict get $found transients]
} -result {1 0 4}

test dr-level-start-high {a first level over the most level runs no transient} -body {
    set found [search start_too_high]
    list [dict get $found failed] [dict exists $found level_v] [dict get $found transients]
} -result {1 0 0}

# ---------------------------------------------------------------------------
# Second simulation of dr8_db
# ---------------------------------------------------------------------------

# Rows {level fundamental hd3} of the committed five-level sweep, in mV and %
proc sweep_rows {} {
    set channel [open [file join $::cases sweep_tt.txt]]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[regexp {^schematic (\S+) (\S+) \S+ (\S+)$} $line - level fund hd3]} {
            lappend rows [list $level $fund $hd3]
        }
    }
    close $channel
    if {[llength $rows] != 5} {
        error "the sweep holds [llength $rows] levels, not 5"
    }
    return $rows
}

# Figures of the committed bench printout
proc bench_figures {} {
    set channel [open [file join $::cases bench_tt.txt]]
    set text [read $channel]
    close $channel
    if {![regexp -line {^dr tt: (.*)$} $text - list]} {
        error "the bench printout holds no tt line"
    }
    set found {}
    foreach item [split $list ,] {
        lassign [split [string trim $item] =] name value
        dict set found $name $value
    }
    return $found
}

# Column COLUMN of ROWS at LEVEL, by the power law through the neighbours
proc power_law {rows column level} {
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        lassign $lower x0
        lassign $upper x1
        if {$level >= $x0 && $level <= $x1} {
            set y0 [lindex $lower $column]
            set y1 [lindex $upper $column]
            set slope [expr {log($y1 / $y0) / log(double($x1) / $x0)}]
            return [expr {$y0 * ($level / double($x0)) ** $slope}]
        }
    }
    error "level $level mV lies outside the sweep"
}

# Input level of HD3 = PERCENT on the sweep, by the same power law
proc sweep_level {rows percent} {
    foreach lower [lrange $rows 0 end-1] upper [lrange $rows 1 end] {
        lassign $lower x0 - h0
        lassign $upper x1 - h1
        if {$percent >= $h0 && $percent <= $h1} {
            set slope [expr {log($h1 / $h0) / log(double($x1) / $x0)}]
            return [expr {$x0 * ($percent / $h0) ** (1.0 / $slope)}]
        }
    }
    error "HD3 of $percent% lies outside the sweep"
}

# The sweep runs 8 periods to settle and reads one whole period on 400
# points a period, where the bench reads a Hann window of 2 periods on 64
test dr-sweep-level {the bench's counted level agrees with a sweep of five levels} -body {
    set rows [sweep_rows]
    set bench [bench_figures]
    set level [dict get $bench level8_mv]
    set hd3 [power_law $rows 2 $level]
    set fund [power_law $rows 1 $level]
    puts [format "at %.1f mV: bench HD3 %.4f%% and tap %.3f mV, sweep %.4f%% and %.3f mV" \
        $level [dict get $bench hd3_8_pct] [dict get $bench tap8_mv] $hd3 $fund]
    list [near [dict get $bench hd3_8_pct] $hd3 0.1] [near [dict get $bench tap8_mv] $fund 0.01]
} -result {1 1}

test dr-sweep-figure {dr8_db lies under the sweep's 1% figure by at most the counted window} -body {
    set rows [sweep_rows]
    set bench [bench_figures]
    set noise [dict get $bench noise8_uv]
    set level [sweep_level $rows 1.0]
    set fund [power_law $rows 1 $level]
    set sweep [expr {20 * log10(1e3 * $fund / sqrt(2) / $noise)}]
    set own [expr {20 * log10(1e3 * [dict get $bench tap8_mv] / sqrt(2) / $noise)}]
    set dr [dict get $bench dr8_db]
    puts [format "sweep: 1%% at %.1f mV, tap %.3f mV, %.2f dB; bench %.2f dB at %.1f mV" \
        $level $fund $sweep $dr [dict get $bench level8_mv]]
    list [expr {abs($dr - $own) < 0.01}] [expr {$dr <= $sweep + 0.1}] [expr {$dr >= $sweep - 1.55}]
} -result {1 1 1}

cleanupTests
