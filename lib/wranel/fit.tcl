# ---------------------------------------------------------------------------
# fit.tcl  Subthreshold fit of kappa, I0 and UT
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] sizing.tcl]

namespace eval fit {
    variable devices {nfet_01v8 pfet_01v8}

    # Sweep grid, volts from the bulk: start stop step
    variable gate   {0.0 1.5 0.01}
    variable source {0.0 0.4 0.05}
    variable vds    0.5
    variable vdd    1.8

    # Weak inversion, amperes per unit device. The kit's pfet leaves the
    # exponential above about 30 pA at 27 C, so its window sits lower.
    variable windows {
        nfet_01v8 {10e-12 2e-9}
        pfet_01v8 {1e-12  30e-12}
    }
    variable least  20

    # Bounds of the checks, fractions
    variable thermal_bound 0.15
    variable slope_bound   0.10
    variable tolerance     0.01

    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Unit device of the cells from the targets FILE, {w l} in um
proc fit::unit {path} {
    set targets [sizing::read_variable $path targets fit]
    return [list [sizing::number $targets {unit mos w}] [sizing::number $targets {unit mos l}]]
}

# File name of a fit, DEVICE_CORNER with _TEMPc added away from 27 C
proc fit::name {device corner temp} {
    variable devices
    if {$device ni $devices} {
        error "fit: unknown device '$device', expected [join $devices { or }]"
    }
    if {![string is double -strict $temp]} {
        error "fit: temperature '$temp' is no number"
    }
    if {$temp == 27} {
        return ${device}_$corner
    }
    return ${device}_${corner}_${temp}c
}

# Node voltage of a grid value from the bulk: the pfet is mirrored about VDD
proc fit::node {device volts} {
    variable vdd
    if {$device eq "pfet_01v8"} {
        return [format %.6g [expr {$vdd - $volts}]]
    }
    return [format %.6g $volts]
}

# Title, models and the device at its gate and source, the drain VDS past
# the source and the bulk on its rail
proc fit::circuit {title device corner temp w l vg vs} {
    variable vds
    variable vdd
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    set bulk [expr {$device eq "pfet_01v8" ? $vdd : 0}]
    return [list \
        "$device $title for wranel fit" \
        [ngspice::header $corner $temp] \
        "VB B 0 $bulk" \
        "VG G 0 [node $device $vg]" \
        "VS S 0 [node $device $vs]" \
        "VD D S [expr {$sign * $vds}]" \
        "XM D G S B sky130_fd_pr__$device W=$w L=$l"]
}

# Gate and source stepped together over the grid
proc fit::sweep_deck {device corner temp w l} {
    variable gate
    variable source
    lassign $gate g0 g1 gstep
    lassign $source s0 s1 sstep
    set sign [expr {$device eq "pfet_01v8" ? -1 : 1}]
    return [join [list \
        {*}[circuit "subthreshold sweep" $device $corner $temp $w $l $g0 $s0] \
        ".control" \
        "dc VG [node $device $g0] [node $device $g1] [expr {$sign * $gstep}]\
            VS [node $device $s0] [node $device $s1] [expr {$sign * $sstep}]" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata sweep.txt v(g) v(s) i(vd)" \
        ".endc" \
        ".end"] \n]
}

# Operating point at one bias, printing ngspice's own gm and drain current
proc fit::point_deck {device corner temp w l vg vs} {
    set instance "@m.xm.msky130_fd_pr__$device"
    return [join [list \
        {*}[circuit "weak-inversion point" $device $corner $temp $w $l $vg $vs] \
        ".control" \
        "op" \
        "let gm_s = abs($instance\[gm\])" \
        "let id_a = abs($instance\[id\])" \
        "print gm_s id_a" \
        ".endc" \
        ".end"] \n]
}

# ---------------------------------------------------------------------------
# Sweep and fit
# ---------------------------------------------------------------------------

proc fit::steps {range} {
    lassign $range start stop step
    return [expr {int(round(($stop - $start) / $step)) + 1}]
}

# Points {vg vs id} of a sweep file, volts from the bulk and drain current
# into the channel. A row that is not four numbers, a header that is not
# the deck's or a count that is not the grid's fails.
proc fit::read_sweep {path device} {
    variable gate
    variable source
    variable vdd
    if {![file readable $path]} {
        error "fit: no sweep output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel

    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {v-sweep v(g) v(s) i(vd)}} {
        error "fit: $path: the header is not 'v-sweep v(g) v(s) i(vd)'"
    }
    set points {}
    set row 1
    foreach line [lrange $lines 1 end] {
        incr row
        set values [regexp -all -inline {\S+} $line]
        set numbers 0
        foreach value $values {
            incr numbers [ngspice::number $value]
        }
        if {[llength $values] != 4 || $numbers != 4} {
            error "fit: $path: line $row is not four numbers"
        }
        lassign $values - vg vs current
        if {$device eq "pfet_01v8"} {
            lappend points [list [expr {$vdd - $vg}] [expr {$vdd - $vs}] $current]
        } else {
            lappend points [list $vg $vs [expr {-$current}]]
        }
    }
    set expected [expr {[steps $gate] * [steps $source]}]
    if {[llength $points] != $expected} {
        error "fit: $path: [llength $points] points, the grid has $expected"
    }
    return $points
}

# Points whose current per unit lies in the weak-inversion WINDOW
proc fit::weak {points window} {
    lassign $window low high
    set weak {}
    foreach point $points {
        set current [lindex $point 2]
        if {$current >= $low && $current <= $high} {
            lappend weak $point
        }
    }
    return $weak
}

# Least squares of ln ID = a + p VG + q VS, so UT = -1/q, kappa = -p/q and
# I0 = exp(a) L/W
proc fit::solve {points w l window} {
    variable least

    set weak [weak $points $window]
    if {[llength $weak] < $least} {
        error [format "fit: %d points in weak inversion (%g A to %g A), %d needed" \
            [llength $weak] {*}$window $least]
    }

    # Normal equations
    foreach name {n g s gg ss gs y gy sy} { set sum($name) 0.0 }
    foreach point $weak {
        lassign $point vg vs current
        set y [expr {log($current)}]
        set sum(n)  [expr {$sum(n) + 1}]
        set sum(g)  [expr {$sum(g) + $vg}]
        set sum(s)  [expr {$sum(s) + $vs}]
        set sum(gg) [expr {$sum(gg) + $vg * $vg}]
        set sum(ss) [expr {$sum(ss) + $vs * $vs}]
        set sum(gs) [expr {$sum(gs) + $vg * $vs}]
        set sum(y)  [expr {$sum(y) + $y}]
        set sum(gy) [expr {$sum(gy) + $vg * $y}]
        set sum(sy) [expr {$sum(sy) + $vs * $y}]
    }
    set matrix [list \
        [list $sum(n) $sum(g)  $sum(s)] \
        [list $sum(g) $sum(gg) $sum(gs)] \
        [list $sum(s) $sum(gs) $sum(ss)]]
    lassign [cramer $matrix [list $sum(y) $sum(gy) $sum(sy)]] a p q

    if {$q >= 0 || $p <= 0 || -$p / $q >= 1} {
        error [format "fit: the weak-inversion points give no subthreshold slope\
            (kappa/UT %.4g, 1/UT %.4g)" $p [expr {-$q}]]
    }
    set ut    [expr {-1.0 / $q}]
    set kappa [expr {-$p / $q}]
    set i0    [expr {exp($a) * $l / $w}]

    set squares 0.0
    foreach point $weak {
        lassign $point vg vs current
        set squares [expr {$squares + (log($current) - $a - $p * $vg - $q * $vs) ** 2}]
    }
    return [dict create kappa $kappa i0 $i0 ut $ut points [llength $weak] \
        rms [expr {sqrt($squares / [llength $weak])}]]
}

# Solution of a 3 by 3 system by Cramer's rule
proc fit::cramer {matrix vector} {
    set det [determinant $matrix]
    set scale 1.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    if {abs($det) <= 1e-12 * $scale ** 3} {
        error "fit: the weak-inversion points do not span both gate and source"
    }
    set solution {}
    foreach column {0 1 2} {
        set replaced {}
        foreach row $matrix value $vector {
            lappend replaced [lreplace $row $column $column $value]
        }
        lappend solution [expr {[determinant $replaced] / $det}]
    }
    return $solution
}

proc fit::determinant {matrix} {
    lassign $matrix r0 r1 r2
    lassign $r0 a b c
    lassign $r1 d e f
    lassign $r2 g h i
    return [expr {$a * ($e * $i - $f * $h) - $b * ($d * $i - $f * $g) + $c * ($d * $h - $e * $g)}]
}

# Bias of the gm/ID check: the source nearest the middle of the grid and
# the gate whose current is nearest the middle of the window
proc fit::check_bias {points window} {
    variable source
    lassign $source s0 s1
    lassign $window low high
    set weak [weak $points $window]
    if {[llength $weak] == 0} {
        error "fit: no weak-inversion point for the gm/ID check"
    }
    set sources [lsort -real -unique [lmap point $weak {lindex $point 1}]]
    set distances [lmap vs $sources {expr {abs($vs - ($s0 + $s1) / 2.0)}}]
    set vs [lindex $sources [lsearch -exact -real $distances [tcl::mathfunc::min {*}$distances]]]

    set middle [expr {sqrt($low * $high)}]
    set best {}
    foreach point [lsearch -all -inline -exact -real -index 1 $weak $vs] {
        set distance [expr {abs(log([lindex $point 2] / $middle))}]
        if {$best eq "" || $distance < [lindex $best 0]} {
            set best [list $distance [lindex $point 0]]
        }
    }
    return [list [lindex $best 1] $vs]
}

# ---------------------------------------------------------------------------
# Checks
# ---------------------------------------------------------------------------

proc fit::positive {value} {
    expr {[ngspice::number $value] && $value > 0}
}

proc fit::thermal {temp} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp + 273.15) / $charge}]
}

# The fitted UT within the bound of kT/q at the sweep temperature
proc fit::check_thermal {fit} {
    variable thermal_bound
    set thermal [thermal [dict get $fit temp]]
    set error [expr {[dict get $fit ut] / $thermal - 1}]
    if {abs($error) > $thermal_bound} {
        error [format "fit: UT %.4g mV is %+.1f%% from kT/q %.4g mV at %g C, past %g%%" \
            [expr {1e3 * [dict get $fit ut]}] [expr {100 * $error}] \
            [expr {1e3 * $thermal}] [dict get $fit temp] [expr {100 * $thermal_bound}]]
    }
    return $error
}

# kappa/UT of the fit against ngspice's gm/ID at one point
proc fit::check_slope {fit gm_over_id} {
    variable slope_bound
    if {![positive $gm_over_id]} {
        error "fit: gm/ID '$gm_over_id' is not a positive number"
    }
    set slope [expr {[dict get $fit kappa] / [dict get $fit ut]}]
    set error [expr {$slope / $gm_over_id - 1}]
    if {abs($error) > $slope_bound} {
        error [format "fit: kappa/UT %.4g /V is %+.1f%% from ngspice's gm/ID %.4g /V, past %g%%" \
            $slope [expr {100 * $error}] $gm_over_id [expr {100 * $slope_bound}]]
    }
    return $error
}

# The warmer of two fits of one device and corner has the larger UT
proc fit::check_rising {one other} {
    foreach key {device corner} {
        if {[dict get $one $key] ne [dict get $other $key]} {
            error "fit: the fits are of different ${key}s"
        }
    }
    if {[dict get $one temp] == [dict get $other temp]} {
        error "fit: both fits are at [dict get $one temp] C"
    }
    if {[dict get $one temp] > [dict get $other temp]} {
        lassign [list $one $other] other one
    }
    if {[dict get $other ut] <= [dict get $one ut]} {
        error [format "fit: UT %.4g mV at %g C is not above %.4g mV at %g C" \
            [expr {1e3 * [dict get $other ut]}] [dict get $other temp] \
            [expr {1e3 * [dict get $one ut]}] [dict get $one temp]]
    }
    return [expr {[dict get $other ut] - [dict get $one ut]}]
}

# A regenerated fit against the committed one, kappa, I0 and UT within the
# tolerance
proc fit::compare {committed regenerated} {
    variable tolerance
    foreach key {device corner temp kit w l} {
        if {[dict get $committed $key] ne [dict get $regenerated $key]} {
            error "fit: $key is '[dict get $regenerated $key]', the committed fit has\
                '[dict get $committed $key]'"
        }
    }
    set worst 0.0
    foreach key {kappa i0 ut} {
        set error [expr {[dict get $regenerated $key] / [dict get $committed $key] - 1}]
        if {abs($error) > $tolerance} {
            error [format "fit: %s %.5g is %+.2f%% from the committed %.5g, past %g%%" \
                $key [dict get $regenerated $key] [expr {100 * $error}] \
                [dict get $committed $key] [expr {100 * $tolerance}]]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Fit files
# ---------------------------------------------------------------------------

proc fit::keys {} {
    return {device corner temp kit w l window points kappa i0 ut rms check}
}

# Read a fit file in a safe interpreter and check its fields
proc fit::load {path} {
    set fit [sizing::read_variable $path fit fit]
    if {[catch {dict size $fit}]} {
        error "fit: $path: the fit is not a dict"
    }
    foreach key [keys] {
        if {![dict exists $fit $key]} {
            error "fit: $path: no $key"
        }
    }
    if {![string is double -strict [dict get $fit temp]]} {
        error "fit: $path: temp '[dict get $fit temp]' is no number"
    }
    foreach key {w l kappa i0 ut} {
        if {![positive [dict get $fit $key]]} {
            error "fit: $path: $key '[dict get $fit $key]' is not a positive number"
        }
    }
    return $fit
}

# Write FIT to PATH in one step, so a refused fit leaves no file
proc fit::write {path fit command} {
    set lines [list "# [file tail $path] written by wranel: $command" "set fit \{"]
    foreach key [keys] {
        lappend lines [format "    %-8s %s" $key [list [dict get $fit $key]]]
    }
    lappend lines "\}"
    return [sizing::replace $path "[join $lines \n]\n"]
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Sweep, fit, check and write one device at one corner and temperature
proc fit::run {device corner temp unit folder out} {
    variable windows
    name $device $corner $temp
    set window [dict get $windows $device]
    lassign $unit w l

    set sweep [file join $folder sweep]
    file delete -force $sweep
    ngspice::run $sweep [ngspice::deck $sweep [sweep_deck $device $corner $temp $w $l]]
    set points [read_sweep [file join $sweep sweep.txt] $device]
    set fit [dict merge [dict create device $device corner $corner temp $temp \
        kit $ngspice::pdk w $w l $l window $window] [solve $points $w $l $window]]

    set thermal [check_thermal $fit]

    lassign [check_bias $points $window] vg vs
    set point [file join $folder point]
    file delete -force $point
    set figures [ngspice::measure $point [ngspice::deck $point \
        [point_deck $device $corner $temp $w $l $vg $vs]]]
    foreach name {gm_s id_a} {
        if {![dict exists $figures $name] || ![positive [dict get $figures $name]]} {
            error "fit: the gm/ID run printed no positive $name"
        }
    }
    set gm_over_id [expr {[dict get $figures gm_s] / [dict get $figures id_a]}]
    set slope [check_slope $fit $gm_over_id]

    dict set fit check [dict create vg [format %.4g $vg] vs [format %.4g $vs] \
        gm_over_id [format %.5g $gm_over_id] slope_error_pct [format %.2f [expr {100 * $slope}]] \
        ut_over_kt [format %.4f [expr {1 + $thermal}]]]
    foreach {key digits} {kappa 5 i0 5 ut 5 rms 3} {
        dict set fit $key [format %.${digits}g [dict get $fit $key]]
    }
    write $out $fit "bin/wranel fit --device $device --corner $corner --temp $temp"
    return $fit
}
