# ---------------------------------------------------------------------------
# predict.tcl  Transconductor, fluid-resistor and tap-peak predictions
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] fit.tcl]
source [file join [file dirname [info script]] cascade.tcl]
source [file join [file dirname [info script]] hd3.tcl]

namespace eval predict {
    # Fit of each device kind
    variable devices {nfet nfet_01v8 pfet pfet_01v8}

    # Split of the references between end diodes and line
    variable line_runs      50
    variable line_tolerance 1e-9

    # Fluid resistor's tracking of the common mode: gate capacitances per
    # 4/4 unit, output conductance over current of the mirror outputs into
    # GP and GN, and the follower's gain error, from the kit's operating
    # point at tt at the stage 1 and stage 16 bias (doc/cres.rst, section 5)
    variable swing_constants {
        gate         30e-15
        gate_fixed   21e-15
        follower     23.7e-15
        lambda_n     0.17
        lambda_p     0.017
        inverse_gain 0.0054
    }
    variable swing_drive 0.02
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

# Fluid-resistor bias over tail current: the copy of the tail over the
# tail, times the pfet mirror's output over its diode
proc predict::share {sizes} {
    return [expr {double([sizing::units $sizes {cres sink units}]) \
        / [sizing::units $sizes {ota tail units}] \
        * [sizing::units $sizes {cres mirror_n units}] \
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
# LINE, a command prefix given the end tails and the stage count, returns
# the tails and the tilt.
proc predict::line_split {sizes line} {
    variable line_runs
    variable line_tolerance
    set stages [sizing::units $sizes {targets stages}]
    set tail [sizing::units $sizes {ota tail units}]
    set high [sizing::units $sizes {bias diode_hi units}]
    set low  [sizing::units $sizes {bias diode_lo units}]
    set ohms [sizing::number $sizes {bias line_ohms}]
    set amps 0.0
    for {set run 0} {$run < $line_runs} {incr run} {
        set first [expr {$tail * ([sizing::number $sizes {bias iref_hi}] - $amps) / $high}]
        set last  [expr {$tail * ([sizing::number $sizes {bias iref_lo}] + $amps) / $low}]
        if {$first <= $last} {
            error "predict: the IREF_HI diode carries no more per unit than the IREF_LO diode"
        }
        set found [{*}$line $first $last $stages]
        set next [expr {[dict get $found tilt] / $ohms}]
        if {abs($next - $amps) <= $line_tolerance * $next} {
            return [dict replace $found line $next]
        }
        set amps $next
    }
    error "predict: the line current did not settle in $line_runs runs"
}

# Geometric tails between the end tails, and the tilt of a diode law of
# SLOPE volts a neper
proc predict::geometric {slope first last stages} {
    set amps {}
    for {set k 0} {$k < $stages} {incr k} {
        lappend amps [expr {$first * pow($last / $first, double($k) / ($stages - 1))}]
    }
    return [dict create tails $amps tilt [expr {$slope * log($first / $last)}]]
}

# Tails by the fit's UT/kappa
proc predict::tails {sizes nfet} {
    return [line_split $sizes [list predict::geometric [expr {[dict get $nfet ut] / [dict get $nfet kappa]}]]]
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

# Lines of `wranel predict QUANTITY`, one name = value each, by the
# characterisation DATA. AMPS is the tail current for gm and the bias of
# each fluid-resistor device for req; VIEW and WIRING set the section's
# capacitance for peaks.
proc predict::report {quantity sizes fits amps data view wiring} {
    switch -- $quantity {
        gm {
            return [list [format "gm = %.6g" [ladder::gm $sizes $fits $data $amps]]]
        }
        req {
            return [list [format "req = %.6g" [ladder::req $sizes $fits $data $amps]]]
        }
        peaks {
            set lines {}
            set k 0
            foreach peak [ladder::peaks $sizes $fits $data $wiring] {
                lappend lines [format "peak %d = %.6g" [incr k] $peak]
            }
            lappend lines [format "# %s view: C1 %.6g F and C2 %.6g F as drawn, wiring of the\
                section A-B %.4g F, B %.4g F, E %.4g F" $view \
                [sizing::number $sizes {mimpair c1 farads}] [sizing::number $sizes {mimpair c2 farads}] \
                [dict get $wiring ab] [dict get $wiring b] [dict get $wiring e]]
            return $lines
        }
    }
    error "predict: no quantity '$quantity'"
}

# ---------------------------------------------------------------------------
# Common-mode swing of the fluid resistor
# ---------------------------------------------------------------------------

# Peak-to-peak swing of R over R, driven 20 mV from one terminal at HERTZ,
# for the cres of SIZES at a stage with transconductance G and
# fluid-resistor bias FLUID. Each bias gate's error against T and
# T's error against the middle of P and N move the two devices'
# conductances, in their shares of R.
proc predict::cres_swing {sizes fits g fluid hertz} {
    variable swing_constants
    variable swing_drive
    dict with swing_constants {}
    foreach kind {nfet pfet} {
        set kappa($kind) [dict get $fits $kind kappa]
        set ut($kind) [dict get $fits $kind ut]
    }
    foreach name {res_n res_p bias_n bias_p} {
        set units($name) [sizing::units $sizes [list cres $name units]]
    }
    set inputs [expr {[sizing::units $sizes {ota input units}] + [sizing::units $sizes {ota bump units}]}]
    if {[dict get $sizes cres body pfet] ne "T"} {
        error "predict: no swing estimate for a cres whose pfets are not on T"
    }

    # Shares of the conductance by the fits, Rn and Rp
    set ohms_n [ohmic [dict get $fits nfet] $units(bias_n) $units(res_n)]
    set ohms_p [ohmic [dict get $fits pfet] $units(bias_p) $units(res_p)]
    set share_n [expr {$ohms_p / ($ohms_n + $ohms_p)}]
    set share_p [expr {1 - $share_n}]

    set s [list 0.0 [expr {2 * acos(-1) * $hertz}]]
    set diode_n [expr {$kappa(nfet) * $fluid / $ut(nfet)}]
    set diode_p [expr {$kappa(pfet) * $fluid / $ut(pfet)}]
    set node_n [list $diode_n [expr {[lindex $s 1] * $gate * ($units(bias_n) + $units(res_n))}]]
    set node_p [list $diode_p [expr {[lindex $s 1] * $gate * ($units(bias_p) + $units(res_p))}]]

    # GN against T: the mirror output's conductance, and with the nfets on
    # the substrate their fixed gate capacitance. The mirror outputs' drain
    # capacitance is left out: doubling down_o lowered the bench's swing.
    if {[dict get $sizes cres body nfet] eq "T"} {
        set push [list [expr {$lambda_p * $fluid}] 0.0]
        set error_n [hd3::mul [hd3::over $push $node_n] [list [expr {-$kappa(nfet)}] 0.0]]
        set load {0.0 0.0}
    } else {
        set fixed [expr {$gate_fixed * ($units(bias_n) + $units(res_n))}]
        set error_n [hd3::over [list 0.0 [expr {-[lindex $s 1] * $fixed}]] $node_n]
        set load [hd3::mul [hd3::add {1.0 0.0} $error_n] [list [expr {$fixed / $kappa(nfet)}] 0.0]]
    }

    # GP against T: the nfet mirror's output
    set push [list [expr {$lambda_n * $fluid}] 0.0]
    set error_p [hd3::mul [hd3::over $push $node_p] [list $kappa(pfet) 0.0]]

    # T against the middle: the followers' gain error, the bias currents they
    # carry and the gates on T
    set capacitance [hd3::add [list [expr {2 * $inputs * $follower}] 0.0] $load]
    set offset [expr {$inverse_gain + ($lambda_n + $lambda_p) * $fluid / (2 * $g)}]
    set track [hd3::over {1.0 0.0} [hd3::add [list [expr {1 + $offset}] 0.0] \
        [hd3::mul [hd3::mul $s $capacitance] [list [expr {1 / (2 * $g)}] 0.0]]]]

    set gates [hd3::add [hd3::mul $error_n [list [expr {$share_n / $ut(nfet)}] 0.0]] \
        [hd3::mul $error_p [list [expr {$share_p / $ut(pfet)}] 0.0]]]
    set total [hd3::add [hd3::mul $track $gates] \
        [hd3::mul [hd3::add $track {-1.0 0.0}] \
            [list [expr {$share_n / $ut(nfet) - $share_p / $ut(pfet)}] 0.0]]]
    return [expr {$swing_drive * [hd3::magnitude $total]}]
}
