# ---------------------------------------------------------------------------
# channel.test  cres bench figures on a behavioural resistor
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel channel.tcl]
set cases [file join $root tests cases channel]
set runs  [makeDirectory channel]

# Behavioural case: conductance 1e-7 S, high-pass of 1/(2 pi 10 kHz)
set channel_g0  1e-7
set channel_tau [expr {1 / (2 * acos(-1) * 1e4)}]

# Relative conductance change X(t) = c sin(wt + phase) + d sin(wt) for
# the 20 mV drive at HERTZ: the high-pass part of GAIN and the static part
# of STATIC, as {c phase d}
proc channel_move {gain static hertz} {
    set x [expr {2 * acos(-1) * $hertz * $::channel_tau}]
    list [expr {0.01 * $gain * $x / hypot(1, $x)}] [expr {atan2(1, $x)}] [expr {0.01 * $static}]
}

# Swing in percent of R = R0/(1 + s X) over drive signs s: twice the
# fundamental of (R+ - R-)/2 = -R0 X/(1 - X^2) over the mean of
# (R+ + R-)/2 = R0/(1 - X^2), summed here on a grid of its own
proc channel_swing {gain static hertz} {
    lassign [channel_move $gain $static $hertz] c phase d
    set count 4096
    set sine 0.0
    set cosine 0.0
    set sum 0.0
    for {set k 0} {$k < $count} {incr k} {
        set angle [expr {2 * acos(-1) * $k / $count}]
        set move [expr {$c * sin($angle + $phase) + $d * sin($angle)}]
        set odd [expr {$move / (1 - $move * $move)}]
        set sine [expr {$sine + $odd * sin($angle)}]
        set cosine [expr {$cosine + $odd * cos($angle)}]
        set sum [expr {$sum + 1 / (1 - $move * $move)}]
    }
    expr {100 * 2 * 2 * hypot($sine, $cosine) / $sum}
}

# HD2 in percent: the channel current's even part is g0 X v, exactly
proc channel_hd2 {gain static hertz} {
    lassign [channel_move $gain $static $hertz] c phase d
    expr {100 * hypot($c * cos($phase) + $d, $c * sin($phase)) / 2}
}

# Gain that gives a swing of PERCENT at HERTZ with no static part
proc channel_gain {percent hertz} {
    set gain [expr {$percent / 200 / [lindex [channel_move 1 0 $hertz] 0]}]
    for {set k 0} {$k < 30} {incr k} {
        set gain [expr {$gain * $percent / [channel_swing $gain 0 $hertz]}]
    }
    return $gain
}

# Runs the cres bench on the behavioural cells in a project folder of its
# own, and returns the figures of the deck and of its post script
proc channel_bench {name first last gain static cubic} {
    set project [file join $::runs $name project]
    file mkdir [file join $project build spice]
    set bias [open [file join $project build spice cres_bias.spice] w]
    puts $bias [join [list "* bias of the behavioural case" \
        ".param ref_first=1e-8 ref_last=1e-9 f0_first=$first f0_last=$last" \
        ".param g0=$::channel_g0 tau=$::channel_tau swing_gain=$gain static_gain=$static" \
        ".param cubic_gain=$cubic" \
        {.csparam ref_first={ref_first}} {.csparam ref_last={ref_last}} \
        {.csparam f0_first={f0_first}} {.csparam f0_last={f0_last}} \
        {Iref VDD VB {ref_first}}] \n]
    close $bias
    set folder [file join $::runs $name run]
    set text [ngspice::bench [file join $::root benches cres.sp] tt \
        [list [file join $::cases ota.spice] [file join $::cases cres.spice]] $project]
    set figures [ngspice::measure $folder [ngspice::deck $folder $text]]
    set posted [exec [info nameofexecutable] [file join $::root benches cres_post.tcl] $folder]
    return [dict merge $figures [ngspice::figures $posted]]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Stage 1 at 10 kHz just over a 3% swing; the last stage at 1 kHz
set channel_over [channel_gain 3.05 1e4]
set channel_high [channel_bench over 1e4 1e3 $channel_over 0 0]

# The first stage at 1 kHz; the last stage at 10 kHz just under 3%
set channel_under [channel_gain 2.95 1e4]
set channel_low [channel_bench under 1e3 1e4 $channel_under 0 0]

# No swing, a cubic channel
set channel_cubic 200.0
set channel_odd [channel_bench cubic 1e4 1e3 0 0 $channel_cubic]

# A static part beside the high-pass, which the probe must count once
set channel_static 2.0
set channel_both [channel_bench static 1e4 1e3 $channel_over $channel_static 0]

# ---------------------------------------------------------------------------
# Known answers
# ---------------------------------------------------------------------------

test channel-resistance {the probe reads R = 1/g0 at both stages} -body {
    lmap key {r_s1_mohm r_s16_mohm} {
        near [dict get $channel_high $key] 10.0 0.01
    }
} -result {1 1}

test channel-gate-margin {the margin is the lower gate's 250 mV, under VDD - GN} -body {
    list [dict get $channel_high gate_margin_mv] [dict get $channel_high gate_margin_s1_mv]
} -result {250 250}

test channel-swing-over {a swing of 3.05% reads over 3%, within 0.01 points} -body {
    set swing [dict get $channel_high swing_f0_s1_pct]
    puts [format "channel: swing %.4f%% against 3.05%%, HD2 %.4f%% against %.4f%%" $swing \
        [dict get $channel_high hd2_f0_s1_pct] [channel_hd2 $channel_over 0 1e4]]
    list [near $swing 3.05 0.01] [expr {$swing > 3}]
} -result {1 1}

test channel-swing-under {a swing of 2.95% reads under 3%, within 0.01 points} -body {
    set swing [dict get $channel_low swing_f0_s16_pct]
    list [near $swing 2.95 0.01] [expr {$swing < 3}]
} -result {1 1}

test channel-swing-low {the swing at f0/10 and at 1 kHz follows the high-pass} -body {
    list [near [dict get $channel_high swing_f10_s1_pct] [channel_swing $channel_over 0 1e3] 0.005] \
        [near [dict get $channel_high swing_f0_s16_pct] [channel_swing $channel_over 0 1e3] 0.005] \
        [near [dict get $channel_high swing_f10_s16_pct] [channel_swing $channel_over 0 1e2] 0.005]
} -result {1 1 1}

test channel-swing-static {a static part is counted once, beside the high-pass} -body {
    set expected [channel_swing $channel_over $channel_static 1e4]
    list [near [dict get $channel_both swing_f0_s1_pct] $expected 0.01] \
        [near [dict get $channel_both swing_f10_s16_pct] [channel_swing $channel_over $channel_static 1e2] 0.01] \
        [expr {abs([dict get $channel_both swing_f0_s1_pct] - [channel_swing $channel_over [expr {2 * $channel_static}] 1e4]) > 0.1}]
} -result {1 1 1}

test channel-hd2 {HD2 is half the conductance move, the capacitive current left out} -body {
    set expected [channel_hd2 $channel_over 0 1e4]
    set static [channel_hd2 $channel_over $channel_static 1e4]
    list [near [dict get $channel_high hd2_f0_s1_pct] $expected [expr {0.01 * $expected}]] \
        [near [dict get $channel_both hd2_f0_s1_pct] $static [expr {0.01 * $static}]]
} -result {1 1}

test channel-hd3 {HD3 of i = g0 (v + a v^3) at 20 mV, with no swing} -body {
    set cubic [expr {$channel_cubic * 0.02 ** 2 / 4}]
    set expected [expr {100 * $cubic / (1 + 3 * $cubic)}]
    list [near [dict get $channel_odd hd3_f0_s1_pct] $expected [expr {0.01 * $expected}]] \
        [expr {[dict get $channel_odd swing_f0_s1_pct] < 0.01}] \
        [expr {[dict get $channel_odd hd2_f0_s1_pct] < 0.01}]
} -result {1 1 1}

test channel-worst-first {the worst swing at f0 is stage 1's when it is larger} -body {
    expr {[dict get $channel_high swing_f0_pct] == [dict get $channel_high swing_f0_s1_pct]
        && [dict get $channel_high swing_f0_s1_pct] > [dict get $channel_high swing_f0_s16_pct]}
} -result 1

test channel-worst-last {the worst swing at f0 is the last stage's when it is larger} -body {
    expr {[dict get $channel_low swing_f0_pct] == [dict get $channel_low swing_f0_s16_pct]
        && [dict get $channel_low swing_f0_s16_pct] > [dict get $channel_low swing_f0_s1_pct]}
} -result 1

test channel-greatest-orders {the greatest of two unequal values in both orders} -body {
    list [channel::greatest {s1 2.0 s16 3.0}] [channel::greatest {s1 3.0 s16 2.0}]
} -result {{s16 3.0} {s1 3.0}}

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

# Copy of the traces of the first case, with CHANGE applied to one of them
proc channel_broken {name change} {
    set folder [file join $::runs broken $name]
    file delete -force $folder
    file mkdir [file dirname $folder]
    file copy [file join $::runs over run] $folder
    set path [file join $folder cres_s16_f10_m_p.txt]
    {*}$change $path
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches cres_post.tcl] $folder
    } text]
    list $status [llength [regexp -all -inline -line {^\w+ = } $text]] \
        [regexp -line {^Error: cres_post: } $text]
}

proc channel_edit {line text path} {
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    if {$text eq ""} {
        set lines [lreplace $lines $line $line]
    } else {
        lset lines $line $text
    }
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
}

test channel-missing {a missing trace prints no figure and fails} -body {
    channel_broken missing {file delete}
} -result {1 0 1}

test channel-garbled {a garbled line prints no figure and fails} -body {
    channel_broken garbled {channel_edit 700 " 1.2e-03 nan"}
} -result {1 0 1}

test channel-short {a trace cut short prints no figure and fails} -body {
    channel_broken short {channel_edit end ""}
} -result {1 0 1}

test channel-uneven {a trace off its even grid prints no figure and fails} -body {
    channel_broken uneven {channel_edit 10 " 1.0e-09 1.0e-10"}
} -result {1 0 1}

test channel-no-folder {the post script with no folder fails} -body {
    set status [catch {
        exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $root benches cres_post.tcl]
    } text]
    list $status [lindex [split $text \n] 0]
} -result {1 {Error: cres_post: no folder given and SIGNOFF_DIR unset}}

test channel-no-run {a missing run of the four fails} -body {
    channel::figures [dict create {1 1} {{0 1 2} {1 2 3}}] 1e3 0.001 1 1
} -returnCodes error -result {channel: no run at drive 1 and probe -1}

test channel-no-probe {a probe that moves no current fails} -body {
    set trace {{0 1 2 3} {1 1 1 1}}
    channel::figures [dict create {1 1} $trace {1 -1} $trace {-1 1} $trace {-1 -1} $trace] \
        1e3 0.001 1 2
} -returnCodes error -result {channel: the probe moves no current}

cleanupTests
