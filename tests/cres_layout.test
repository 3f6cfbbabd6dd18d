# ---------------------------------------------------------------------------
# cres_layout.test  Extracted fluid resistor against its schematic
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ngspice.tcl]
set runs [makeDirectory cres_layout]

# R may move this far with extraction before it is a finding; the swing is
# printed against the cres bench's own aim of 3%
set cres_limit     5.0
set cres_swing_aim 3.0

# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------

# The cres bench at tt on the cres of NETLIST, with the schematic ota as
# both followers, run in the folder NAME. Returns the figures of the deck
# and of its post script.
proc cres_layout_run {name netlist} {
    if {![file readable $netlist]} {
        error "cres_layout: no netlist $netlist"
    }
    set cells [list [file join $::root build spice ota.spice] $netlist]
    set folder [file join $::runs $name]
    set text [ngspice::bench [file join $::root benches cres.sp] tt $cells $::root]
    set figures [ngspice::measure $folder [ngspice::deck $folder $text]]
    set posted [exec [info nameofexecutable] [file join $::root benches cres_post.tcl] $folder]
    dict merge $figures [ngspice::figures $posted]
}

# The four figures compared, each as {name schematic extracted}
proc cres_layout_pairs {schematic extracted} {
    lmap name {r_s1_mohm r_s16_mohm swing_f0_s1_pct swing_f0_s16_pct} {
        foreach figures [list $schematic $extracted] side {schematic extracted} {
            if {![dict exists $figures $name]} {
                error "cres_layout: the $side run printed no $name"
            }
        }
        list $name [dict get $schematic $name] [dict get $extracted $name]
    }
}

# Signed distance of VALUE from REFERENCE in percent
proc cres_layout_margin {value reference} {
    foreach number [list $value $reference] {
        if {![ngspice::number $number] || $number <= 0} {
            error "cres_layout: '$number' is not a positive figure"
        }
    }
    expr {100.0 * ($value - $reference) / $reference}
}

# Prints every pair; 1 when each R lies within LIMIT percent of the
# schematic's
proc cres_layout_holds {pairs limit} {
    set held 1
    foreach pair $pairs {
        lassign $pair name schematic extracted
        set margin [cres_layout_margin $extracted $schematic]
        if {[string match r_* $name]} {
            puts [format "cres %s extracted = %.6g schematic = %.6g margin_pct = %.3f" \
                $name $extracted $schematic $margin]
            if {abs($margin) > $limit} {
                set held 0
            }
        } else {
            puts [format "cres %s extracted = %.4g schematic = %.4g ratio = %.3f aim_margin_pct = %.3f" \
                $name $extracted $schematic [expr {$extracted / $schematic}] \
                [expr {$::cres_swing_aim - $extracted}]]
        }
    }
    return $held
}

# ---------------------------------------------------------------------------
# Measurement cases
# ---------------------------------------------------------------------------

set cres_reference {r_s1_mohm 15.0 r_s16_mohm 150.0 swing_f0_s1_pct 0.2 swing_f0_s16_pct 0.1}

# Figures of the reference with R at stage STAGE scaled by FACTOR
proc cres_layout_scaled {stage factor} {
    set figures $::cres_reference
    dict set figures r_${stage}_mohm [expr {[dict get $figures r_${stage}_mohm] * $factor}]
    return $figures
}

test cres-layout-limit-above {R just inside 5% above passes and just past fails, at either stage} -body {
    lmap {stage factor} {s1 1.0499 s1 1.0501 s16 1.0499 s16 1.0501} {
        cres_layout_holds [cres_layout_pairs $cres_reference [cres_layout_scaled $stage $factor]] 5
    }
} -output * -match glob -result {1 0 1 0}

test cres-layout-limit-below {R just inside 5% below passes and just past fails, in both orders} -body {
    list \
        [cres_layout_holds [cres_layout_pairs $cres_reference [cres_layout_scaled s1 0.9501]] 5] \
        [cres_layout_holds [cres_layout_pairs $cres_reference [cres_layout_scaled s1 0.9499]] 5] \
        [cres_layout_holds [cres_layout_pairs [cres_layout_scaled s16 0.9499] $cres_reference] 5]
} -output * -match glob -result {1 0 0}

test cres-layout-swing-free {the swing is printed, not held} -body {
    set figures $cres_reference
    dict set figures swing_f0_s1_pct 0.9
    cres_layout_holds [cres_layout_pairs $cres_reference $figures] 5
} -output {*swing_f0_s1_pct extracted = 0.9 schematic = 0.2 ratio = 4.500 aim_margin_pct = 2.100*} \
    -match glob -result 1

test cres-layout-missing-figure {a run that printed no R fails} -body {
    cres_layout_pairs $cres_reference [dict remove $cres_reference r_s16_mohm]
} -returnCodes error -result {cres_layout: the extracted run printed no r_s16_mohm}

test cres-layout-garbled {a figure that is no number, or none, fails} -body {
    list [catch {cres_layout_margin abc 15.0} garbled] $garbled \
        [catch {cres_layout_margin 15.0 0} none] $none
} -result {1 {cres_layout: 'abc' is not a positive figure} 1 {cres_layout: '0' is not a positive figure}}

test cres-layout-netlist-missing {a missing extracted netlist fails} -body {
    cres_layout_run missing [file join $runs absent cres.spice]
} -returnCodes error -match glob -result {cres_layout: no netlist */absent/cres.spice}

# ---------------------------------------------------------------------------
# Extracted cell
# ---------------------------------------------------------------------------

test cres-layout-extracted {R of the extracted cres holds the schematic within 5% at stage 1 and 16} -body {
    set schematic [cres_layout_run schematic [file join $root build spice cres.spice]]
    set extracted [cres_layout_run extracted [file join $root build extracted cres.spice]]
    cres_layout_holds [cres_layout_pairs $schematic $extracted] $cres_limit
} -result 1

cleanupTests
