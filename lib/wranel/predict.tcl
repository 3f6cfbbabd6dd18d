# ---------------------------------------------------------------------------
# predict.tcl  Transconductor, fluid-resistor and tap-peak predictions
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] cascade.tcl]

namespace eval predict {
    # Fit of each device kind
    variable devices {nfet nfet_01v8 pfet pfet_01v8}

    # Split of the references between end diodes and line
    variable line_runs      50
    variable line_tolerance 1e-9
}

# ---------------------------------------------------------------------------
# Device models
# ---------------------------------------------------------------------------

# Transconductance per ampere of tail of the bump-linearised pair whose
# middle branch holds RATIO times the input device:
# g = 2 Ib kappa/((4 + RATIO) UT), which is (2/3) Ib kappa/(2 UT) at 2
proc predict::gm_per_amp {fit ratio} {
    set slope [expr {[dict get $fit ut] / [dict get $fit kappa]}]
    return [expr {2.0 / ((4.0 + $ratio) * $slope)}]
}

# Resistance times bias current of an ohmic device whose diode-connected
# bias device holds BIAS units to its RESISTOR units: (Sb/Sr) UT
proc predict::ohmic {fit bias resistor} {
    return [expr {double($bias) / $resistor * [dict get $fit ut]}]
}

# Middle branch over input device of the ota
proc predict::ota_ratio {sizes} {
    return [expr {double([sizing::units $sizes {ota bump units}]) \
        / [sizing::units $sizes {ota input units}]}]
}

# Fluid-resistor bias over tail current, the pfet mirror's output over
# its diode
proc predict::share {sizes} {
    return [expr {double([sizing::units $sizes {cres mirror_n units}]) \
        / [sizing::units $sizes {cres mirror_d units}]}]
}

# gm of the ota at a tail of AMPS
proc predict::gm {sizes fits amps} {
    return [expr {$amps * [gm_per_amp [dict get $fits nfet] [ota_ratio $sizes]]}]
}

# Resistance of the cres between P and N with its gates referred to T, for
# AMPS in each bias device: Rn and Rp in parallel
proc predict::req {sizes fits amps} {
    foreach kind {n p} fit [list [dict get $fits nfet] [dict get $fits pfet]] {
        set ohms($kind) [expr {[ohmic $fit [sizing::units $sizes [list cres bias_$kind units]] \
            [sizing::units $sizes [list cres res_$kind units]]] / $amps}]
    }
    return [expr {$ohms(n) * $ohms(p) / ($ohms(n) + $ohms(p))}]
}

# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

# Fit of DEVICE at CORNER from FOLDER, refused unless it is of the unit
# device UNIT and of the kit in use
proc predict::fit {folder device corner unit} {
    set path [file join $folder ${device}_$corner.tcl]
    if {![file exists $path]} {
        error "no fit $path"
    }
    set fit [fit::load $path]
    foreach {key wanted} [list device $device corner $corner kit $ngspice::pdk \
            w [dict get $unit w] l [dict get $unit l]] {
        set value [dict get $fit $key]
        if {$key in {w l} ? $value != $wanted : $value ne $wanted} {
            error "$path: $key '$value' is not the sizing's '$wanted'"
        }
    }
    return $fit
}

# Fits of both devices at CORNER for the unit of SIZES
proc predict::fits {folder corner sizes} {
    variable devices
    set fits [dict create]
    foreach {key device} $devices {
        if {[catch {fit $folder $device $corner [dict get $sizes unit mos]} found]} {
            error "predict: $found"
        }
        dict set fits $key $found
    }
    return $fits
}

# ---------------------------------------------------------------------------
# Cascade
# ---------------------------------------------------------------------------

# Tail current of every stage and the line's tilt, from the reference
# currents. Each end diode carries its reference less or plus the line
# current, which follows the tilt, so the split is found by substitution.
proc predict::tails {sizes nfet} {
    variable line_runs
    variable line_tolerance
    set stages [sizing::units $sizes {targets stages}]
    set tail [sizing::units $sizes {ota tail units}]
    set high [sizing::units $sizes {bias diode_hi units}]
    set low  [sizing::units $sizes {bias diode_lo units}]
    set ohms [sizing::number $sizes {bias line_ohms}]
    set slope [expr {[dict get $nfet ut] / [dict get $nfet kappa]}]

    set line 0.0
    for {set run 0} {$run < $line_runs} {incr run} {
        set first [expr {([sizing::number $sizes {bias iref_hi}] - $line) / $high}]
        set last  [expr {([sizing::number $sizes {bias iref_lo}] + $line) / $low}]
        if {$first <= $last} {
            error "predict: the IREF_HI diode carries no more per unit than the IREF_LO diode"
        }
        set tilt [expr {$slope * log($first / $last)}]
        set next [expr {$tilt / $ohms}]
        if {abs($next - $line) <= $line_tolerance * $next} {
            set amps {}
            for {set k 0} {$k < $stages} {incr k} {
                lappend amps [expr {$tail * $first * pow($last / $first, double($k) / ($stages - 1))}]
            }
            return [dict create tails $amps tilt $tilt line $next]
        }
        set line $next
    }
    error "predict: the line current did not settle in $line_runs runs"
}

# Ideal ladder of the sized cascade: every stage's g and R from its tail
# current by the models, the capacitors as drawn
proc predict::ladder {sizes fits} {
    set share [share $sizes]
    set c1 [sizing::number $sizes {mimpair c1 farads}]
    set c2 [sizing::number $sizes {mimpair c2 farads}]
    set sections {}
    foreach amps [dict get [tails $sizes [dict get $fits nfet]] tails] {
        set g [gm $sizes $fits $amps]
        set r [req $sizes $fits [expr {$share * $amps}]]
        lappend sections [dict create f0 [expr {$g / (2.0 * $cascade::pi * sqrt($c1 * $c2))}] \
            g1 $g g2 $g r $r]
    }
    return [dict create c1 $c1 c2 $c2 rt [dict get [lindex $sections end] r] \
        ct [sizing::number $sizes {apex ct farads}] sections $sections]
}

# Velocity peak of every tap, in Hz
proc predict::peaks {sizes fits} {
    return [cascade::all_peaks [ladder $sizes $fits] \
        {*}[cascade::band [dict get $sizes targets peaks]]]
}

# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

# Lines of `wranel predict QUANTITY`, one name = value each. AMPS is the
# tail current for gm and the bias of each fluid-resistor device for req.
proc predict::report {quantity sizes fits amps} {
    switch -- $quantity {
        gm {
            return [list [format "gm = %.6g" [gm $sizes $fits $amps]]]
        }
        req {
            return [list [format "req = %.6g" [req $sizes $fits $amps]]]
        }
        peaks {
            set lines {}
            set k 0
            foreach peak [peaks $sizes $fits] {
                lappend lines [format "peak %d = %.6g" [incr k] $peak]
            }
            lappend lines [format "# C1 %.6g F and C2 %.6g F as drawn; the wiring capacitance\
                of the extracted mimpair is not counted" \
                [sizing::number $sizes {mimpair c1 farads}] [sizing::number $sizes {mimpair c2 farads}]]
            return $lines
        }
    }
    error "predict: no quantity '$quantity'"
}
