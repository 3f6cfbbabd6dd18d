# ---------------------------------------------------------------------------
# agreement.tcl  wranel's predictions against ngspice on the netlists
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] predict.tcl]
source [file join [file dirname [info script]] netlist.tcl]
source [file join [file dirname [info script]] ladder.tcl]

namespace eval agreement {
    # Largest error of a prediction, as a fraction of the simulated value.
    # The characterised models sit within 1% of ngspice, so the bar stands
    # well under the factor 1/kappa of UT for UT/kappa.
    variable bar 0.05

    # Bias currents of gm and req, run in this order and in the other
    variable currents {2e-9 12e-9}

    # req also runs at the least fluid-resistor bias of the sizing against
    # this current, in both orders
    variable fluid_partner 12e-9

    # Small-signal probe in Hz, and the tap sweep: points a decade, range
    variable probe 1
    variable sweep {100 20 40e3}

    # Common mode of the cells, V
    variable middle 0.9
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# Deck text: title, models at CORNER, the netlists of CELLS from FOLDER
proc agreement::deck {title corner folder cells lines} {
    set includes {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file readable $path]} {
            error "agreement: no netlist $path"
        }
        lappend includes ".include [file normalize $path]"
    }
    return [join [list $title [ngspice::header $corner] {*}$includes {*}$lines .end] \n]
}

# Reference diode of one unit device on VB, fed from VDD
proc agreement::reference {sizes} {
    set unit [dict get $sizes unit mos]
    return [list "Vdd VDD 0 {vdd}" "Iref VDD VB 1e-9" \
        "Xref VB VB 0 0 sky130_fd_pr__nfet_01v8 W=[dict get $unit w] L=[dict get $unit l]"]
}

# One AC point at the probe for each of AMPS in order, the reference set to
# each current over UNITS, printing NAME_1, NAME_2 and so on from FIGURE
proc agreement::points {name figure amps units} {
    variable probe
    set lines {}
    set index 0
    foreach current $amps {
        incr index
        lappend lines [format "alter @iref\[dc\] = %.6g" [expr {$current / $units}]] \
            "ac lin 1 $probe $probe" "let ${name}_$index = $figure" "print ${name}_$index"
    }
    return $lines
}

# ota with its output held at the common mode; gm is the output current
# for 1 V between the inputs. The tail holds its units of the reference.
proc agreement::gm_deck {sizes corner folder amps} {
    variable middle
    set units [sizing::units $sizes {ota tail units}]
    return [deck "gm of the ota for the agreement check" $corner $folder ota [concat \
        [reference $sizes] \
        [list "Vp INP 0 dc $middle ac 0.5" "Vn INN 0 dc $middle ac 0.5 180" \
            "Vout OUT 0 $middle" "Xota INP INN OUT VB VDD 0 ota" .control] \
        [points gm "real(i(vout))" $amps $units] .endc]]
}

# cres with T held at the middle of P and N; the reference is set so that
# each bias device carries the current asked for
proc agreement::req_deck {sizes corner folder amps} {
    variable middle
    set units [expr {[sizing::units $sizes {ota tail units}] * [predict::share $sizes]}]
    return [deck "Resistance of the cres for the agreement check" $corner $folder cres [concat \
        [reference $sizes] \
        [list "Vp P 0 dc $middle ac 0.5" "Vn N 0 dc $middle ac 0.5 180" "Vt T 0 $middle" \
            "Xres P N T VB VDD 0 cres" .control] \
        [points req "-1/real(i(vp))" $amps $units] .endc]]
}

# cascade with IN at the common mode, fed as the ac bench feeds it from the
# testbench values that wranel netlist writes beside the cells; each tap's
# velocity peak by the benches' peak step. Only the ports are saved, because
# the peak step took 36 s on a plot of every node (doc/ci_budget.rst, run S).
proc agreement::peaks_deck {sizes corner folder root} {
    variable middle
    variable sweep
    lassign $sweep per_decade low high
    set cascade [netlist::cascade_name $sizes]
    set ports [netlist::cell_ports $sizes $cascade]
    set bias [file join $folder ${cascade}_bias.spice]
    if {![file readable $bias]} {
        error "agreement: no testbench values $bias"
    }
    set taps {}
    set saved {}
    for {set k 1} {$k <= [sizing::units $sizes {targets stages}]} {incr k} {
        lappend taps $k
        lappend saved v(A_$k) v(B_$k)
    }
    return [deck "Tap peaks of $cascade for the agreement check" $corner $folder \
        [netlist::cells $sizes] [list \
        ".include [file normalize $bias]" \
        "Vdd VDD 0 {vdd}" "Vin IN 0 dc $middle ac 1" \
        "Ihi 0 IREF_HI {iref_hi}" "Ilo 0 IREF_LO {iref_lo}" \
        "Xcascade [lreplace $ports end end 0] $cascade" \
        .control \
        "save $saved" \
        "ac dec $per_decade $low $high" \
        "foreach tap $taps" \
        "  let measure_y = v(a_\$tap) - v(b_\$tap)" \
        "  set measure = peak" \
        "  .include [file join $root benches measure.inc]" \
        "  if measure_ok = 1" \
        "    echo peak_\$tap = \$&measure_peak_hz" \
        "  end" \
        "end" \
        .endc]]
}

# Figures of DECK run in its own folder under RUN
proc agreement::simulate {run name text} {
    set folder [file join $run $name]
    return [ngspice::measure $folder [ngspice::deck $folder $text]]
}

# Figure NAME of FIGURES, or a one-line error
proc agreement::figure {figures name deck} {
    if {![dict exists $figures $name]} {
        error "agreement: the $deck run printed no $name"
    }
    return [dict get $figures $name]
}

# ---------------------------------------------------------------------------
# Rows
# ---------------------------------------------------------------------------

proc agreement::nano {amps} {
    return [format "%g nA" [expr {$amps * 1e9}]]
}

# gm and req rows at CURRENTS, run in that order and in the other
proc agreement::bias_rows {sizes fits data corner netlists run} {
    variable currents

    # The model with UT in place of UT/kappa, printed beside the clean one
    set slip [dict replace $fits nfet [dict replace [dict get $fits nfet] kappa 1.0]]
    set rows {}
    foreach order [list $currents [lreverse $currents]] label {first second} {
        set note "[nano [lindex $order 0]] first"
        foreach {name deck} {gm gm_deck req req_deck} {
            set figures [simulate $run ${name}_$label [$deck $sizes $corner $netlists $order]]
            set index 0
            set found($name) [lmap amps $order {
                figure $figures ${name}_[incr index] $name
            }]
        }
        foreach amps $order gm $found(gm) req $found(req) {
            lappend rows [dict create name "gm at [nano $amps], $note" unit S \
                predicted [ladder::gm $sizes $fits $data $amps] simulated $gm \
                patched [ladder::gm $sizes $slip $data $amps]]
            lappend rows [dict create name "req at [nano $amps], $note" unit Ohm \
                predicted [ladder::req $sizes $fits $data $amps] simulated $req]
        }
    }
    return $rows
}

# Least fluid-resistor bias over the stages of SIZES
proc agreement::least_fluid {sizes} {
    if {![dict exists $sizes stages] || [llength [dict get $sizes stages]] == 0} {
        error "agreement: the sizing has no stages"
    }
    set least {}
    set k 0
    foreach stage [dict get $sizes stages] {
        incr k
        set amps [expr {[dict exists $stage fluid] ? [dict get $stage fluid] : ""}]
        if {![fit::positive $amps]} {
            error "agreement: stage $k: fluid '$amps' is not a positive number"
        }
        if {$least eq "" || $amps < $least} {
            set least $amps
        }
    }
    return $least
}

# req rows at the fluid-resistor bias LEAST and the partner current, run in
# that order and in the other
proc agreement::fluid_rows {sizes fits data corner netlists run least} {
    variable fluid_partner
    set pair [list $least $fluid_partner]
    set rows {}
    foreach order [list $pair [lreverse $pair]] label {least_first least_second} {
        set note "[nano [lindex $order 0]] first"
        set figures [simulate $run req_$label [req_deck $sizes $corner $netlists $order]]
        set index 0
        foreach amps $order {
            lappend rows [dict create name "req at [nano $amps], $note" unit Ohm \
                predicted [ladder::req $sizes $fits $data $amps] \
                simulated [figure $figures req_[incr index] req]]
        }
    }
    return $rows
}

# Rows of the tap peaks of the schematic cascade, predicted without the
# section's extracted wiring
proc agreement::peak_rows {sizes fits data corner netlists run root} {
    set figures [simulate $run peaks [peaks_deck $sizes $corner $netlists $root]]
    set wiring [ladder::wiring schematic {}]
    set rows {}
    set k 0
    foreach predicted [ladder::peaks $sizes $fits $data $wiring] stage [dict get $sizes stages] {
        incr k
        lappend rows [dict create name "peak $k" unit Hz predicted $predicted \
            simulated [figure $figures peak_$k peaks] target [dict get $stage peak]]
    }
    return $rows
}

# Worst distance in percent of the simulated peaks from the sizing's map,
# the peaks that its characterised model puts on the targets
proc agreement::map_pct {rows} {
    set worst -1.0
    foreach row $rows {
        if {![dict exists $row target]} {
            continue
        }
        set off [error_pct [dict get $row name] [dict get $row simulated] [dict get $row target]]
        set worst [expr {max($worst, abs($off))}]
    }
    if {$worst < 0} {
        error "agreement: no peak to hold against the map"
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

# Error of PREDICTED against SIMULATED in percent, both positive numbers
proc agreement::error_pct {name predicted simulated} {
    foreach {what value} [list prediction $predicted simulation $simulated] {
        if {![fit::positive $value]} {
            error "agreement: $name: the $what '$value' is not a positive number"
        }
    }
    return [expr {100.0 * ($predicted / $simulated - 1.0)}]
}

# Lines of every row with its margin to the bar, the worst error and the
# verdict; the verdict is PASS only when every row lies within the bar
proc agreement::judge {rows} {
    variable bar
    if {[llength $rows] == 0} {
        error "agreement: no prediction to judge"
    }
    set limit [expr {100.0 * $bar}]
    set width 26
    foreach row $rows {
        set width [expr {max($width, [string length [dict get $row name]])}]
    }
    set lines {}
    set failures {}
    set worst -1.0
    foreach row $rows {
        dict with row {}
        set off [error_pct $name $predicted $simulated]
        set line [format "%-*s predicted %-11.5g ngspice %-11.5g %-3s %+7.2f%%  margin %6.2f points" \
            $width $name $predicted $simulated $unit $off [expr {$limit - abs($off)}]]
        if {[dict exists $row patched]} {
            set other [error_pct $name $patched $simulated]
            append line [format "; with UT for UT/kappa %+.2f%%, margin %.2f points" \
                $other [expr {$limit - abs($other)}]]
        }
        lappend lines $line
        set worst [expr {max($worst, abs($off))}]
        if {abs($off) > $limit} {
            lappend failures [format "FAIL %s: predicted %.5g %s against ngspice's %.5g %s,\
                %+.2f%%, over the %g%% bar" $name $predicted $unit $simulated $unit $off $limit]
        }
    }
    lappend lines [format "agreement worst_pct = %.2f" $worst]
    if {1 in [lmap row $rows {dict exists $row target}]} {
        lappend lines [format "peaks worst_pct = %.2f" [map_pct $rows]]
    }
    lappend lines {*}$failures
    if {[llength $failures] == 0} {
        lappend lines "agreement PASS: [llength $rows] predictions within $limit%"
    } else {
        lappend lines "agreement FAIL: [llength $failures] of [llength $rows] predictions\
            outside $limit%"
    }
    return [list [expr {[llength $failures] == 0}] $lines]
}

# Every row of the sizing's netlists at CORNER, judged
proc agreement::run {sizing netlists fit_folder characterisation corner run root} {
    set sizes [sizing::load $sizing]
    set fits [predict::fits $fit_folder $corner $sizes]
    set data [characterise::of $characterisation $corner $sizes]
    set least [least_fluid $sizes]
    file mkdir $run
    set rows [concat [bias_rows $sizes $fits $data $corner $netlists $run] \
        [fluid_rows $sizes $fits $data $corner $netlists $run $least] \
        [peak_rows $sizes $fits $data $corner $netlists $run $root]]
    return [judge $rows]
}
