# ---------------------------------------------------------------------------
# channel.tcl  Swing and harmonics of the fluid resistor's channel
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval channel {
    # Drive signs and probe signs of the four runs at one frequency
    variable runs {{1 1} {1 -1} {-1 1} {-1 -1}}
}

# Times and values of one trace that the cres bench wrote with wrdata:
# two numbers a line, times rising on an even grid
proc channel::read_trace {path} {
    if {![file readable $path]} {
        error "channel: no trace [file tail $path]"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set times {}
    set values {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        if {[llength $line] != 2 || ![ngspice::number [lindex $line 0]]
                || ![ngspice::number [lindex $line 1]]} {
            error "channel: [file tail $path] line $number: '$line' is not a time and a value"
        }
        lappend times [lindex $line 0]
        lappend values [lindex $line 1]
    }
    if {[llength $times] < 3} {
        error "channel: [file tail $path] holds [llength $times] points"
    }
    set step [expr {[lindex $times 1] - [lindex $times 0]}]
    for {set k 1} {$k < [llength $times]} {incr k} {
        set gap [expr {[lindex $times $k] - [lindex $times $k-1]}]
        if {$step <= 0 || abs($gap - $step) > 1e-3 * $step} {
            error "channel: [file tail $path] is not on an even time grid at line [expr {$k + 1}]"
        }
    }
    return [list $times $values]
}

# The last COUNT samples of TRACE but its final point, as {times values}
proc channel::window {trace count} {
    lassign $trace times values
    set last [expr {[llength $times] - 2}]
    set first [expr {$last - $count + 1}]
    if {$first < 0} {
        error "channel: a trace of [llength $times] points is shorter than the window of $count"
    }
    return [list [lrange $times $first $last] [lrange $values $first $last]]
}

# Fourier coefficient of VALUES at harmonic K of FREQUENCY over TIMES, as
# {sine cosine} amplitudes; the window holds whole periods
proc channel::harmonic {times values frequency k} {
    set sine 0.0
    set cosine 0.0
    foreach time $times value $values {
        set phase [expr {2 * acos(-1) * $k * $frequency * $time}]
        set sine [expr {$sine + $value * sin($phase)}]
        set cosine [expr {$cosine + $value * cos($phase)}]
    }
    set count [llength $times]
    return [list [expr {2 * $sine / $count}] [expr {2 * $cosine / $count}]]
}

proc channel::magnitude {pair} {
    lassign $pair sine cosine
    return [expr {hypot($sine, $cosine)}]
}

# Figures of the four runs at one frequency. TRACES maps {drive probe} to
# the {times values} of (i_P - i_N)/2 in that run, where the probe puts
# PROBE volts on P and its negative on N. The two probe signs give the
# incremental R of each drive sign; half their difference is the part of R
# that the common mode moves, since the even part of the drive is the same
# in both. Swing is twice its fundamental over the mean incremental R, the
# peak to peak of a sinusoidal swing. The raw peak to peak is not used,
# because the kit's devices give the probe's two runs a glitch of their
# own where V(P) crosses V(N). The sum over the probe signs is the channel
# current of each drive sign, whose sum over the drive signs holds no
# linear capacitive current. HD2 and HD3 are over the in-phase fundamental.
proc channel::figures {traces frequency probe periods points} {
    variable runs
    set count [expr {$periods * $points}]
    foreach run $runs {
        if {![dict exists $traces $run]} {
            error "channel: no run at drive [lindex $run 0] and probe [lindex $run 1]"
        }
        dict set windows $run [window [dict get $traces $run] $count]
    }
    set times [lindex [dict get $windows {1 1}] 0]
    foreach run $runs {
        set other [lindex [dict get $windows $run] 0]
        if {abs([lindex $other 0] - [lindex $times 0]) > 1e-6 / $frequency} {
            error "channel: the runs at one frequency do not share a time grid"
        }
    }
    lassign [lmap run $runs {lindex [dict get $windows $run] 1}] plus_plus plus_minus \
        minus_plus minus_minus

    set ohms_sum 0.0
    set swing {}
    set even {}
    set odd {}
    foreach a $plus_plus b $plus_minus c $minus_plus d $minus_minus {
        if {$a == $b || $c == $d} {
            error "channel: the probe moves no current"
        }
        set plus [expr {4.0 * $probe / ($a - $b)}]
        set minus [expr {4.0 * $probe / ($c - $d)}]
        set ohms_sum [expr {$ohms_sum + ($plus + $minus) / 2}]
        lappend swing [expr {($plus - $minus) / 2}]
        set current_plus [expr {($a + $b) / 2}]
        set current_minus [expr {($c + $d) / 2}]
        lappend even [expr {($current_plus + $current_minus) / 2}]
        lappend odd [expr {($current_plus - $current_minus) / 2}]
    }
    set ohms [expr {$ohms_sum / [llength $swing]}]
    if {$ohms <= 0} {
        error "channel: the incremental resistance is not positive"
    }

    set fundamental [lindex [harmonic $times $odd $frequency 1] 0]
    if {$fundamental <= 0} {
        error "channel: the channel current has no fundamental in phase with the drive"
    }
    set second [magnitude [harmonic $times $even $frequency 2]]
    set third [magnitude [harmonic $times $odd $frequency 3]]
    set spread [expr {2 * [magnitude [harmonic $times $swing $frequency 1]]}]
    return [dict create ohms $ohms swing_pct [expr {100 * $spread / $ohms}] \
        hd2_pct [expr {100 * $second / $fundamental}] \
        hd3_pct [expr {100 * $third / $fundamental}] fundamental $fundamental]
}

# Traces of one stage and frequency in FOLDER, named
# cres_STAGE_FREQUENCY_DRIVE_PROBE.txt with p and m for the signs
proc channel::load {folder stage frequency} {
    variable runs
    set traces {}
    foreach run $runs {
        set name [join [lmap sign $run {expr {$sign > 0 ? "p" : "m"}}] _]
        dict set traces $run [read_trace [file join $folder cres_${stage}_${frequency}_$name.txt]]
    }
    return $traces
}

# Greatest of VALUES, by name
proc channel::greatest {values} {
    set found ""
    dict for {name value} $values {
        if {$found eq "" || $value > $best} {
            set found $name
            set best $value
        }
    }
    return [list $found $best]
}
