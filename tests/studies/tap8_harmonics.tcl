#!/usr/bin/env tclsh
# ---------------------------------------------------------------------------
# tap8_harmonics.tcl  Second and third harmonic of cascade16's tap 8
# ---------------------------------------------------------------------------

package require cmdline

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib wranel sizing.tcl]
source [file join $root lib wranel channel.tcl]

# ---------------------------------------------------------------------------
# Settings
# ---------------------------------------------------------------------------

set tap      8
set middle   0.9
set sweep    {100 200 10e3}
set window   1
set parallel 3

# Samples a period. At 120 mV, HD2 and HD3 moved by under 0.003 percentage
# points from 400 to 800 samples, and by under 0.001 from 200 to 400.
set points   400

# Periods run ahead of the window. The table gives the worst change of HD2
# and HD3 over 60, 90 and 120 mV against a run settling twice as long, in
# percentage points, read from windows at every period of 25-period runs.
# The cascade rings for about nine periods, so 8 is taken although 5
# already passes. Separate runs of 8 and 16 periods agreed within 0.002.
# The old cres is the one with its nfet bodies on VSS.
#
#   settle   schematic       old cres        ideal
#            HD2     HD3     HD2     HD3     HD2     HD3
#   2        0.031   0.027   0.041   0.043   0.003   0.015
#   4        0.019   0.022   0.025   0.004   0.001   0.002
#   5        0.003   0.002   0.016   0.006   0.007   0.005
#   6        0.015   0.010   0.008   0.010   0.008   0.006
#   8        0.002   0.001   0.004   0.001   0.002   0.001
#   10       0.000   0.000   0.002   0.001   0.000   0.000
set settle   8

# Models of the sign-off decks: continuous models at tt, no mismatch
set kit [file join $ngspice::pdk_root $ngspice::pdk libs.tech combined]
set header [list \
    ".param MC_MM_SWITCH=0" \
    ".param MC_PR_SWITCH=0" \
    ".param corner_factor=1" \
    ".param process_mc_factor=1" \
    ".param mismatch_factor=1"]
foreach name {
    continuous/parameters_fet_tt.spice
    continuous/parameters_res_nom.spice
    continuous/parameters_cap_nom.spice
    continuous/models_global.spice
    continuous/models_fet.spice
    continuous/models_bjt.spice
    continuous/models_diodes.spice
    continuous/models_resistors.spice
    continuous/models_capacitors.spice
    corners/tt.spice
    corners/tt/specialized_cells.spice
    rescap/res_typical__cap_typical.spice
    rescap/res_typical__cap_typical__lin.spice
} {
    lappend header ".include $kit/$name"
}
lappend header ".option rshunt=1e15 gmin=1e-15" ".temp 27" ".param vdd=1.8"

# ---------------------------------------------------------------------------
# Netlists
# ---------------------------------------------------------------------------

proc write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# Text of each cell of FOLDER and of the cascade's bias values, with every
# continuation line joined to the line above it
proc cells {folder} {
    set texts {}
    foreach cell {ota mimpair section cres biasseg stage cascade16 cascade16_bias} {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            error "no netlist $path"
        }
        set channel [open $path]
        dict set texts $cell [regsub -all {\n[ \t]*\+} [read $channel] " "]
        close $channel
    }
    return $texts
}

# Instance line LINE of a cres as a resistor of OHMS from its P to its N
# port, or LINE when it holds no cres
proc resistor {line ports ohms} {
    set words [regexp -all -inline {\S+} $line]
    if {![string equal -nocase [lindex $words end] cres]
            || ![string match -nocase x* [lindex $words 0]]} {
        return $line
    }
    set nodes [lrange $words 1 end-1]
    set positive [lindex $nodes [lsearch -exact $ports P]]
    set negative [lindex $nodes [lsearch -exact $ports N]]
    return "R[string range [lindex $words 0] 1 end] $positive $negative $ohms"
}

# TEXTS with every cres of the cascade replaced by an ideal resistor: each
# stage's by its sizing value r, the apex's by the apex rt. Every stage
# gets its own copy of the stage cell, and the followers stay.
proc ideal {texts sizes} {
    if {![regexp -line -nocase {^\.subckt\s+cres\s+(.*)$} [dict get $texts cres] - ports]} {
        error "cres.spice holds no cres subcircuit"
    }
    set ports [string toupper [string trim $ports]]
    if {"P" ni $ports || "N" ni $ports} {
        error "cres has no ports P and N"
    }

    set stages {}
    foreach stage [dict get $sizes stages] {
        dict set stages [dict get $stage stage] [dict get $stage r]
    }

    # stage copies
    set copies {}
    dict for {index ohms} $stages {
        set found 0
        foreach line [split [dict get $texts stage] \n] {
            if {[regexp -nocase {^\s*\.(subckt|ends)\s+stage\y(.*)$} $line - keyword rest]} {
                set line ".$keyword stage_$index$rest"
            } else {
                set replaced [resistor $line $ports $ohms]
                if {$replaced ne $line} {
                    incr found
                    set line $replaced
                }
            }
            lappend copies $line
        }
        if {$found != 1} {
            error "the stage holds $found cres, not one"
        }
    }
    dict set texts stage [join $copies \n]

    # cascade
    set lines {}
    set found 0
    set apex 0
    foreach line [split [dict get $texts cascade16] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^xstage_(\d+)$} [lindex $words 0] - index]
                && [string equal -nocase [lindex $words end] stage]} {
            if {![dict exists $stages $index]} {
                error "the sizing has no stage $index"
            }
            set line [join [lreplace $words end end stage_$index]]
            incr found
        } else {
            set replaced [resistor $line $ports [dict get $sizes apex rt]]
            if {$replaced ne $line} {
                incr apex
                set line $replaced
            }
        }
        lappend lines $line
    }
    if {$found != [dict size $stages] || $apex != 1} {
        error "cascade16 holds $found stages and $apex apex cres, not [dict size $stages] and 1"
    }
    dict set texts cascade16 [join $lines \n]
    return $texts
}

# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------

# Deck of FOLDER: the cascade driven from IN by SOURCE, then CONTROL lines
proc deck {folder title source control} {
    global header tap
    file delete -force $folder
    write [file join $folder .spiceinit] [join [lmap line [split [string trim $ngspice::init] \n] {
        string trim $line
    }] \n]
    set ports IN
    foreach side {A B} {
        for {set k 1} {$k <= 16} {incr k} {
            lappend ports ${side}_$k
        }
    }
    lappend ports IREF_HI IREF_LO VDD 0
    write [file join $folder run.sp] [join [list $title {*}$header \
        ".include [file join [file dirname $folder] cells.spice]" \
        "Vdd VDD 0 {vdd}" \
        "Vin IN 0 $source" \
        "Ihi 0 IREF_HI {iref_hi}" \
        "Ilo 0 IREF_LO {iref_lo}" \
        "Xdut $ports cascade16" \
        .control \
        "save v(in) v(a_$tap) v(b_$tap)" \
        {*}$control \
        .endc .end] \n]
}

# Start ngspice on the deck of FOLDER, from FOLDER so it reads its .spiceinit
proc start {folder} {
    global output status running
    set output($folder) ""
    set status($folder) ""
    set here [pwd]
    cd $folder
    set failed [catch {open |[list ngspice -b run.sp 2>@1] r} channel]
    cd $here
    if {$failed} {
        set status($folder) $channel
        return
    }
    fconfigure $channel -blocking 0
    fileevent $channel readable [list collect $channel $folder]
    incr running
}

proc collect {channel folder} {
    global output status running
    append output($folder) [read $channel]
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    if {[catch {close $channel} message]} {
        set status($folder) "ngspice: [lindex [split $message \n] 0]"
    }
    write [file join $folder run.log] $output($folder)
    incr running -1
}

# Run the decks of FOLDERS, PARALLEL at most at once
proc run {folders} {
    global parallel running
    set running 0
    set waiting $folders
    while {[llength $waiting] > 0 || $running > 0} {
        while {$running < $parallel && [llength $waiting] > 0} {
            start [lindex $waiting 0]
            set waiting [lrange $waiting 1 end]
        }
        if {$running > 0} {
            vwait running
        }
    }
}

# First line of FOLDER's run that voids it, or "" for a clean run
proc fault {folder} {
    global output status
    set bad [ngspice::errors [string map {\r \n} $output($folder)]]
    if {[llength $bad] > 0} {
        return [string trim [lindex $bad 0]]
    }
    return $status($folder)
}

# Rows of numbers of a wrdata file, two columns each
proc rows {path} {
    if {![file readable $path]} {
        error "no data file [file tail $path]"
    }
    set channel [open $path]
    set rows {}
    foreach line [split [read $channel] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[llength $line] != 2 || ![ngspice::number [lindex $line 0]]
                || ![ngspice::number [lindex $line 1]]} {
            close $channel
            error "[file tail $path] holds '$line'"
        }
        lappend rows $line
    }
    close $channel
    return $rows
}

# ---------------------------------------------------------------------------
# Measures
# ---------------------------------------------------------------------------

# Frequency of the greatest gain in a wrdata file of frequency and gain,
# refined by a parabola through the three highest points in dB over log f
proc peak {path} {
    set rows [rows $path]
    set top 0
    set index 0
    foreach row $rows {
        if {[lindex $row 1] > [lindex $rows $top 1]} {
            set top $index
        }
        incr index
    }
    if {$top == 0 || $top == [llength $rows] - 1} {
        error "the tap's peak lies at the edge of the sweep"
    }
    foreach row [lrange $rows $top-1 $top+1] {
        lassign $row frequency gain
        if {$frequency <= 0 || $gain <= 0} {
            error "the sweep holds a point at or under zero"
        }
        lappend x [expr {log10($frequency)}]
        lappend y [expr {20*log10($gain)}]
    }
    lassign $x x0 x1 x2
    lassign $y y0 y1 y2
    set u0 [expr {$x0 - $x1}]
    set u2 [expr {$x2 - $x1}]
    set d0 [expr {$y0 - $y1}]
    set d2 [expr {$y2 - $y1}]
    set a [expr {($d0*$u2 - $d2*$u0)/($u0*$u2*($u0 - $u2))}]
    set b [expr {($d0 - $a*$u0*$u0)/$u0}]
    if {$a >= 0} {
        error "the three highest points of the sweep are flat"
    }
    return [expr {10**($x1 - $b/(2*$a))}]
}

# Amplitude of the first three harmonics of F0 over the last WINDOW periods
# of a wrdata file of time and value on a grid of POINTS samples a period.
# The window holds whole periods, so each harmonic falls on its own bin and
# the plain sum needs no taper. The sum is taken here rather than by
# ngspice's fourier command, which would interpolate the period once more
# onto a grid of its own, so the figures come from exactly the samples kept
# in tap.txt.
proc harmonics {path f0} {
    global points window
    set rows [rows $path]
    set span [expr {$window*$points}]
    if {[llength $rows] < $span + 1} {
        error "the tap holds [llength $rows] samples, under one window"
    }
    set samples [lrange $rows end-$span end-1]
    set first [lindex $samples 0 0]
    set last  [lindex $rows end 0]
    if {abs(($last - $first)*$f0 - $window) > 1e-6} {
        error "the tap's last samples span [expr {($last - $first)*$f0}] periods, not $window"
    }
    set times  [lmap row $samples {lindex $row 0}]
    set values [lmap row $samples {lindex $row 1}]
    set amplitudes {}
    foreach order {1 2 3} {
        lappend amplitudes [channel::magnitude [channel::harmonic $times $values $f0 $order]]
    }
    return $amplitudes
}

# ---------------------------------------------------------------------------
# Study
# ---------------------------------------------------------------------------

proc fail {message} {
    puts stderr "tap8_harmonics: $message"
    exit 1
}

set usage "tclsh tests/studies/tap8_harmonics.tcl ?--variant schematic|ideal?\
    ?--levels 0.06,0.09,0.12? ?--folder DIR?"
set options [list \
    {variant.arg schematic "schematic or ideal"} \
    {levels.arg 0.06,0.09,0.12 "peak levels of the sine on IN, V"} \
    [list folder.arg [file join $root build study tap8] "run folder"]]
if {[catch {cmdline::getoptions argv $options} values] || [llength $argv] > 0} {
    fail "usage: $usage"
}
dict with values {}
if {$variant ni {schematic ideal}} {
    fail "usage: $usage"
}
set levels [split $levels ,]
if {[llength $levels] == 0} {
    fail "no level given"
}
foreach level $levels {
    if {![ngspice::number $level] || $level <= 0 || $level >= $middle} {
        fail "level '$level' is no peak voltage between 0 and $middle V"
    }
}
set base [file join [file normalize $folder] $variant]

# Netlists of this run, read from build/spice once so every deck sees the same
if {[catch {
    set sizes [sizing::load [file join $root build sizing cochlea.tcl]]
    set texts [cells [file join $root build spice]]
    if {$variant eq "ideal"} {
        set texts [ideal $texts $sizes]
    }
} message]} {
    fail "$variant netlist: $message"
}
write [file join $base cells.spice] [join [dict values $texts] \n]

# Tap peak
lassign $sweep density low high
set folder [file join $base ac]
deck $folder "tap $tap ac of cascade16, $variant" "dc $middle ac 1" [list \
    "ac dec $density $low $high" \
    "let gain = mag((v(a_$tap) - v(b_$tap))/v(in))" \
    "wrdata gain.txt gain"]
run [list $folder]
set problem [fault $folder]
if {$problem eq "" && [catch {peak [file join $folder gain.txt]} f0]} {
    set problem $f0
}
if {$problem ne ""} {
    fail "$variant ac run: $problem"
}
puts stderr [format "%s: tap %d peaks at %.2f Hz" $variant $tap $f0]

# Transients at the peak, one folder a level
set step [expr {1.0/($f0*$points)}]
set stop [expr {($settle + $window)/$f0}]
set folders {}
foreach level $levels {
    set folder [file join $base [format %gmv [expr {1000*$level}]]]
    deck $folder "tap $tap harmonics of cascade16, $variant" \
        [format "dc %g sin(%g %.12g %.12g)" $middle $middle $level $f0] [list \
        [format "tran %.12g %.12g 0 %.12g" $step $stop $step] \
        "rusage trantime" \
        "let finish = time\[length(time) - 1\]" \
        "echo finish = \$&finish" \
        "let tap = v(a_$tap) - v(b_$tap)" \
        "linearize tap" \
        "wrdata tap.txt tap"]
    lappend folders $folder
}
run $folders

# Figures, printed only when every run gave them
set lines {}
foreach level $levels folder $folders {
    set name [format "%s %g mV" $variant [expr {1000*$level}]]
    set problem [fault $folder]
    if {$problem eq ""} {
        if {![regexp -line {^finish = (\S+)} $output($folder) - finish] || ![ngspice::number $finish]} {
            set problem "the transient printed no end time"
        } elseif {$finish < $stop - $step/2} {
            set problem [format "the transient stopped at %.6g s of %.6g s" $finish $stop]
        } elseif {[catch {harmonics [file join $folder tap.txt] $f0} amplitudes]} {
            set problem $amplitudes
        } elseif {[lindex $amplitudes 0] <= 0} {
            set problem "the tap has no fundamental"
        }
    }
    if {$problem ne ""} {
        fail "$name transient: $problem"
    }
    lassign $amplitudes first second third
    lappend lines [format "%s %g %.3f %.3f %.3f" $variant [expr {1000*$level}] \
        [expr {1000*$first}] [expr {100*$second/$first}] [expr {100*$third/$first}]]
    if {[regexp {Transient analysis time = (\S+)} $output($folder) - seconds]} {
        puts stderr [format "%s: transient %.0f s CPU" $name $seconds]
    }
}
puts [join $lines \n]
