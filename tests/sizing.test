# ---------------------------------------------------------------------------
# sizing.test  Sizing dictionary checks
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel sizing.tcl]
set cases [file join $root tests cases sizing]

# Refusal of one case, as its message or "accepted"
proc refusal {name} {
    if {[catch {sizing::load [file join $::cases $name.tcl]} message]} {
        return $message
    }
    return accepted
}

# A refusal is one line that names the entry
customMatch oneline {apply {{pattern message} {
    expr {[string first \n $message] < 0 && [string match $pattern $message]}
}}}

# ---------------------------------------------------------------------------
# Baseline
# ---------------------------------------------------------------------------

test sizing-baseline {the baseline sizing is accepted} -body {
    set sizes [sizing::load [file join $cases baseline.tcl]]
    list [dict get $sizes ota tail units] [dict get $sizes mimpair c1 units]
} -result {2 2}

# C1 = 2 units x 2 fF/um2 x (22.21 + 0.15 um)^2 = 1.99988 pF
test sizing-c1-value {C1 of the baseline is 2 pF within 0.1%} -body {
    set sizes [sizing::load [file join $cases baseline.tcl]]
    expr {abs([sizing::mim_farads [dict get $sizes mimpair c1]] - 2e-12) < 2e-15}
} -result 1

test sizing-mim-inside {C1 just under 1% low is accepted} -body {
    refusal mim_value_inside
} -result accepted

# ---------------------------------------------------------------------------
# Refusals
# ---------------------------------------------------------------------------

test sizing-missing {a missing size fails} -body {
    refusal missing_size
} -match oneline -result {sizing: ota.tail.l: missing}

test sizing-non-numeric {a size with a unit suffix fails} -body {
    refusal non_numeric
} -match oneline -result {sizing: ota.load.w: '4u' is not a positive number}

test sizing-nan {a size of NaN fails} -body {
    refusal nan_size
} -match oneline -result {sizing: ota.tail.w: 'nan' is not a positive number}

test sizing-width-ratio {a ratio made by width fails} -body {
    refusal width_ratio
} -match oneline -result {sizing: ota.bump.w: 8.0 um is not the unit's 4.0 um*}

test sizing-fractional {a unit count that is not whole fails} -body {
    refusal fractional_units
} -match oneline -result {sizing: ota.tail.units: '2.5' is not a whole number*}

test sizing-tail-area {a tail just under 32 um2 fails} -body {
    refusal tail_area_low
} -match oneline -result {sizing: ota.tail: gate area 31.92 um2 is under 32.0 um2}

test sizing-sink-area {a fluid-resistor sink of one unit fails} -body {
    refusal sink_area_low
} -match oneline -result {sizing: cres.sink: gate area 16 um2 is under 32.0 um2}

test sizing-body-missing {a fluid resistor with no nfet body fails} -body {
    refusal body_missing
} -match oneline -result {sizing: cres.body.nfet: missing}

test sizing-body-rail {nfets of the fluid resistor on VDD fail} -body {
    refusal body_rail
} -match oneline -result {sizing: cres.body.nfet: 'VDD' is not one of T, VSS}

test sizing-body-substrate {nfets of the fluid resistor on the substrate are accepted} -body {
    refusal body_substrate
} -result accepted

test sizing-resistor-unit {a bias-line resistor off the unit fails} -body {
    refusal resistor_unit
} -match oneline -result {sizing: biasseg.resistor.l: 60.0 um is not the unit's 52.5 um*}

test sizing-apex-side {a C_t plate just over 30 um fails} -body {
    refusal apex_side_high
} -match oneline -result {sizing: apex.ct.w: 30.01 um is outside*}

test sizing-bump-ratio {a middle branch of three units fails} -body {
    refusal bump_ratio
} -match oneline -result {sizing: ota.bump.units: 3 is not twice the input's 1}

test sizing-mim-side {a MiM unit just over 30 um fails} -body {
    refusal mim_side_high
} -match oneline -result {sizing: unit.mim.w: 30.01 um is outside*}

test sizing-mim-side-low {a MiM unit just under 2 um fails} -body {
    refusal mim_side_low
} -match oneline -result {sizing: unit.mim.w: 1.99 um is outside*}

# C1 of 2 units drawn 22.09 um and 22.33 um square against 22.21 um:
# 4 fF x 22.24^2 = 1.9783 pF (1.08% low) and 4 fF x 22.48^2 = 2.0214 pF
# (1.08% high); 22.11 um gives 1.9820 pF (0.89% low)
test sizing-mim-value {C1 just over 1% low fails} -body {
    refusal mim_value_low
} -match oneline -result {sizing: mimpair.c1: drawn 1.98e-12 F is not the stated 2e-12 F}

test sizing-mim-value-high {C1 just over 1% high fails} -body {
    refusal mim_value_high
} -match oneline -result {sizing: mimpair.c1: drawn 2.02e-12 F is not the stated 2e-12 F}

test sizing-unknown-model {a device of an unknown kit fails} -body {
    refusal unknown_model
} -match oneline -result {sizing: ota.tail.model: 'nokit_nfet' is not a device*}

test sizing-garbled {a garbled file fails} -body {
    refusal garbled
} -match oneline -result {sizing: */garbled.tcl: missing close-brace}

test sizing-absent {a missing file fails} -body {
    refusal absent
} -match oneline -result {sizing: cannot read */absent.tcl}

cleanupTests
