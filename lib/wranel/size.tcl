# ---------------------------------------------------------------------------
# size.tcl  Sizing of the cascade from its targets and fits
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] predict.tcl]
source [file join [file dirname [info script]] volterra.tcl]
source [file join [file dirname [info script]] ladder.tcl]
source [file join [file dirname [info script]] parasitics.tcl]

namespace eval size {
    # Limits of the bias network
    variable tail_least   1.5e-9
    variable fluid_least  0.2e-9
    variable density_most 0.25e-9
    variable line_least   45e6
    variable line_share   0.05

    # Linear range: HD3 of the pair's DC transfer at the range
    variable hd3_level    0.01
    variable hd3_samples  256

    # Whole-unit ratios
    variable ratio_tolerance 0.01
    variable most_units      64
    variable whole_tolerance 0.01

    # res_xhigh_po of the kit's nominal model: sheet resistance, the length
    # and width lost at the edges, the narrow-line crowding below 0.69 um and
    # the head resistance of each end
    variable sheet_ohms    2000.0
    variable length_loss   0.0592
    variable width_loss    0.056
    variable crowding      {0.0672 0.69}
    variable head          {188.2 1.41}

    # Cell structure in units: the ota's devices, and the outputs of the
    # mirrors of the fluid-resistor bias
    variable ota         {input 1 bump 2 tail 2 load 1}
    variable mirror      2

    # The copy of the tail and the mirrors behind it hold COPY times the
    # least units, and so carry COPY times the current. Their mismatch set
    # most of R's spread; the output into GN stays at its least, since its
    # drain loads GN.
    variable copy        2

    # Bodies of the fluid resistor's devices and their diodes. The nfets sit
    # in a p-well on T isolated by deep n-well, so that GN follows the
    # common mode through its own gate capacitance as GP does in its n-well.
    variable body        {nfet T pfet T}

    # Keys of the targets and the fit of each device
    variable numbers {linear_range cap_budget q alpha}
    variable fits {nfet nfet_01v8 pfet pfet_01v8}
}

# ---------------------------------------------------------------------------
# Targets
# ---------------------------------------------------------------------------

# Targets of FILE, checked
proc size::targets {path} {
    set targets [sizing::read_variable $path targets size]
    if {[catch {dict size $targets}]} {
        error "size: $path: the targets are not a dict"
    }
    return $targets
}

# Every target present and in range, refused with one line naming it
proc size::check_targets {targets} {
    variable numbers
    foreach key [concat peaks stages $numbers] {
        if {![dict exists $targets $key]} {
            error "size: target $key: missing"
        }
    }
    set peaks [dict get $targets peaks]
    if {[catch {llength $peaks} count] || $count != 2} {
        error "size: target peaks: '$peaks' is not two frequencies"
    }
    foreach value $peaks {
        if {![fit::positive $value]} {
            error "size: target peaks: '$value' is not a positive number"
        }
    }
    lassign $peaks first last
    if {$first <= $last} {
        error "size: target peaks: the tap 1 peak $first Hz is not above the\
            last tap's $last Hz"
    }
    set stages [dict get $targets stages]
    if {![string is integer -strict $stages] || $stages < 2} {
        error "size: target stages: '$stages' is not a whole number of 2 or more"
    }
    foreach key $numbers {
        if {![fit::positive [dict get $targets $key]]} {
            error "size: target $key: '[dict get $targets $key]' is not a\
                positive number"
        }
    }
    foreach key {{mos w} {mos l} {mim w} {mim l} {res w} {res l}} {
        sizing::number $targets [concat unit $key]
    }
    return $targets
}

# ---------------------------------------------------------------------------
# Fits
# ---------------------------------------------------------------------------

# tt fit of DEVICE from FOLDER, for the targets' unit and the kit
proc size::fit {folder device unit} {
    if {[catch {predict::fit $folder $device tt $unit} fit]} {
        error "size: $fit"
    }
    return $fit
}

# ---------------------------------------------------------------------------
# Linear range
# ---------------------------------------------------------------------------

# HD3 of the bump-linearised pair, Iout/Ib = 2 sinh x/(2 + w + 2 cosh x),
# for a sine of X peak in units of UT/kappa, W the middle branch ratio
proc size::pair_hd3 {amplitude ratio} {
    variable hd3_samples
    set first 0.0
    set third 0.0
    for {set n 0} {$n < $hd3_samples} {incr n} {
        set phase [expr {2.0 * $cascade::pi * $n / $hd3_samples}]
        set x [expr {$amplitude * cos($phase)}]
        set y [expr {2.0 * sinh($x) / (2.0 + $ratio + 2.0 * cosh($x))}]
        set first [expr {$first + $y * cos($phase)}]
        set third [expr {$third + $y * cos(3.0 * $phase)}]
    }
    return [expr {abs($third / $first)}]
}

# Peak input, in units of UT/kappa, at which the pair reaches the HD3 level
proc size::pair_range {ratio} {
    variable hd3_level
    set low 0.01
    set high 6.0
    if {[pair_hd3 $high $ratio] < $hd3_level} {
        error "size: the pair's HD3 stays under [expr {100 * $hd3_level}]% at\
            $high UT/kappa"
    }
    for {set n 0} {$n < 60} {incr n} {
        set middle [expr {($low + $high) / 2.0}]
        if {[pair_hd3 $middle $ratio] < $hd3_level} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return [expr {($low + $high) / 2.0}]
}

# ---------------------------------------------------------------------------
# Capacitors
# ---------------------------------------------------------------------------

# C1 and C2 in whole MiM units from the budget, which holds C1 and C2 of
# every stage and C_t = Q C1 / sqrt(alpha)
proc size::capacitors {targets} {
    variable whole_tolerance
    dict with targets {}
    lassign [budget_rate $targets] unit_farads per_unit
    set units [expr {int(floor($cap_budget / ($per_unit * $unit_farads) * (1 + 1e-9)))}]
    if {$units < 1} {
        error [format "size: capacitor budget %.4g F is under one MiM unit of %.4g F\
            per capacitor (%.4g F in all)" $cap_budget $unit_farads \
            [expr {$per_unit * $unit_farads}]]
    }
    set c2_units [expr {$q * $q * $units}]
    set whole [expr {round($c2_units)}]
    if {abs($c2_units - $whole) > $whole_tolerance * $c2_units} {
        error [format "size: C2 = Q^2 C1 is %.4g MiM units, a ratio that is not\
            whole units" $c2_units]
    }
    return [list $units $whole]
}

# One MiM unit's capacitance, and the units of the budget for each unit of
# C1: C1 and C2 of every stage and C_t = Q C1/sqrt(alpha)
proc size::budget_rate {targets} {
    dict with targets {}
    set unit_farads [sizing::mim_farads [dict create w [dict get $unit mim w] \
        l [dict get $unit mim l] units 1]]
    return [list $unit_farads [expr {$stages * (1.0 + $q * $q) + $q / sqrt($alpha)}]]
}

# C_t as the least count of equal square plates no wider than the kit
# allows, each side on the 10 nm grid
proc size::apex_capacitor {farads} {
    lassign $sizing::mim_side_um least most
    set plate_most [sizing::mim_farads [dict create w $most l $most units 1]]
    set plates [expr {int(ceil($farads / $plate_most))}]
    set area [expr {$farads / $plates / $sizing::mim_farads_um2}]
    set side [expr {round((sqrt($area) - $sizing::mim_grow_um) * 100.0) / 100.0}]
    if {$side < $least} {
        error [format "size: C_t plate side %.2f um is under the kit's %.2f um" $side $least]
    }
    set device [dict create model cap_mim_m3_1 w $side l $side units $plates]
    dict set device farads [format %.6g [sizing::mim_farads $device]]
    return $device
}

# ---------------------------------------------------------------------------
# End resonances
# ---------------------------------------------------------------------------

# FIRST and LAST, the end values of a cascade that BUILD (a command prefix
# given them) returns, moved until its first and last velocity peaks lie on
# the targets. A peak moves nearly in step with either end value.
proc size::settle {targets build first last what} {
    dict with targets {}
    lassign $peaks want_first want_last
    lassign [cascade::band $peaks] low high
    for {set run 0} {$run < $cascade::most_runs} {incr run} {
        set model [{*}$build $first $last]
        lassign [cascade::peaks $model [list 0 [expr {$stages - 1}]] $low $high] \
            got_first got_last
        set error_first [expr {$want_first / $got_first}]
        set error_last  [expr {$want_last / $got_last}]
        if {abs($error_first - 1) < $cascade::match && abs($error_last - 1) < $cascade::match} {
            return [list $first $last $model]
        }
        set first [expr {$first * $error_first}]
        set last  [expr {$last * $error_last}]
    }
    error "size: the $what did not settle in $cascade::most_runs runs"
}

# f0 of the first and last stage of the ideal ladder that put the first
# and last velocity peaks on the targets
proc size::ends {targets c1 ct alpha} {
    dict with targets {}
    set build [list cascade::ladder_of $stages $q $alpha $c1 $ct]
    return [lrange [settle $targets $build [expr {[lindex $peaks 0] * 1.6}] \
        [expr {[lindex $peaks 1] * 2.4}] "end resonances"] 0 1]
}

# ---------------------------------------------------------------------------
# Fluid resistor
# ---------------------------------------------------------------------------

# Least parallel units of the bias device SB and the resistor SR with
# SB/SR within tolerance of RATIO and SB at least LEAST
proc size::ratio {ratio least name} {
    variable ratio_tolerance
    variable most_units
    for {set resistor 1} {$resistor <= $most_units} {incr resistor} {
        set bias [expr {round($ratio * $resistor)}]
        if {$bias < $least} {
            continue
        }
        if {abs(double($bias) / $resistor - $ratio) <= $ratio_tolerance * $ratio} {
            return [list $bias $resistor]
        }
    }
    error [format "size: %s Sb/Sr = %.4g is not whole units within %g%% in %d\
        resistor units" $name $ratio [expr {100 * $ratio_tolerance}] $most_units]
}

# Units of the pfet mirror's diode. The sink copies the tail, and each
# mirror output of a few units carries the tail over the diode's count, so
# the diode takes the most units that keep the least stage at the floor.
proc size::mirror_diode {least_tail} {
    variable fluid_least
    variable mirror
    set units [expr {int(floor($mirror * $least_tail / $fluid_least * (1 + 1e-9)))}]
    return [expr {max($mirror, $units)}]
}

# Fluid-resistor bias over the tail current: the copy of the tail times
# the pfet mirror's output over its diode
proc size::share {cres} {
    variable ota
    expr {double([dict get $cres sink units]) / [dict get $ota tail] \
        * [dict get $cres mirror_n units] / [dict get $cres mirror_d units]}
}

# ---------------------------------------------------------------------------
# Stages
# ---------------------------------------------------------------------------

# Stage list of the ladder: f0, g, tail and R of each stage
proc size::stage_list {model fits} {
    variable ota
    set ratio [expr {double([dict get $ota bump]) / [dict get $ota input]}]
    set per_amp [predict::gm_per_amp [dict get $fits nfet] $ratio]
    set stages {}
    set k 0
    foreach section [dict get $model sections] {
        incr k
        set g [dict get $section g1]
        lappend stages [dict create stage $k f0 [dict get $section f0] g $g \
            ib [expr {$g / $per_amp}] r [dict get $section r]]
    }
    return $stages
}

# Fluid-resistor bias of every stage, with its density in the bias devices
proc size::add_bias {stages cres} {
    set share [share $cres]
    set result {}
    foreach stage $stages {
        set fluid [expr {$share * [dict get $stage ib]}]
        dict set stage fluid $fluid
        dict set stage density_n [expr {$fluid / [dict get $cres bias_n units]}]
        dict set stage density_p [expr {$fluid / [dict get $cres bias_p units]}]
        lappend result $stage
    }
    return $result
}

# Stage that gives the least or greatest value of KEY, with the value
proc size::extreme {stages key sense} {
    set found ""
    foreach stage $stages {
        set value [dict get $stage $key]
        if {$found eq "" || ($sense eq "least" ? $value < $best : $value > $best)} {
            set found [dict get $stage stage]
            set best $value
        }
    }
    return [list $found $best]
}

# Limits of the bias currents on every stage, one line naming the first
# broken
proc size::check_stages {stages {targets ""}} {
    variable fluid_least
    variable density_most
    check_tail $stages $targets
    lassign [extreme $stages fluid least] stage value
    if {$value < $fluid_least} {
        error [format "size: fluid-resistor bias current %.4g nA at stage %d is\
            under %.4g nA" [expr {$value * 1e9}] $stage [expr {$fluid_least * 1e9}]]
    }
    foreach key {density_n density_p} device {nfet pfet} {
        lassign [extreme $stages $key greatest] stage value
        if {$value > $density_most} {
            error [format "size: %s bias current density %.4g nA per unit W/L at\
                stage %d is over %.4g nA" $device [expr {$value * 1e9}] $stage \
                [expr {$density_most * 1e9}]]
        }
    }
    return $stages
}

# The least tail at or over its floor, else one line that names it and,
# given the TARGETS, the least capacitor budget that meets it. At a fixed
# map every tail grows in step with C1, so the budget is the one of the
# whole units that scale the least tail past the floor.
proc size::check_tail {stages {targets ""} {basis ""}} {
    variable tail_least
    lassign [extreme $stages ib least] stage value
    if {$value >= $tail_least} {
        return
    }
    set message [format "size: tail current %.4g nA at stage %d is under %.4g nA" \
        [expr {$value * 1e9}] $stage [expr {$tail_least * 1e9}]]
    if {$targets eq ""} {
        error $message
    }
    lassign [budget_rate $targets] unit_farads per_unit
    lassign [capacitors $targets] units
    set needed [expr {int(ceil($units * $tail_least / $value - 1e-9))}]
    set basis [expr {$basis eq "" ? "" : " $basis"}]
    error [format "%s%s; a capacitor budget of %.4g pF or more meets it" $message $basis \
        [expr {$needed * $per_unit * $unit_farads * 1e12}]]
}

# ---------------------------------------------------------------------------
# Characterised cascade
# ---------------------------------------------------------------------------

# Tail currents of the first and last stage that put the first and last
# velocity peaks of the characterised cascade on the targets, from the
# guesses FIRST and LAST, and the cascade
proc size::land {targets data c1 c2 ct wiring scale first last} {
    set build [list ladder::model_of $data [dict get $targets stages] $c1 $c2 $ct $wiring $scale]
    return [settle $targets $build $first $last "characterised end peaks"]
}

# ---------------------------------------------------------------------------
# Bias line
# ---------------------------------------------------------------------------

# Nominal resistance of one res_xhigh_po of drawn W and L, in ohms, by the
# kit's model: the body over its effective width and the two heads
proc size::resistor_ohms {w l} {
    variable sheet_ohms
    variable length_loss
    variable width_loss
    variable crowding
    variable head
    lassign $crowding crowd narrow
    lassign $head head_ohms head_width
    set width [expr {$w - $width_loss - $crowd * max($narrow - $w, 0.0)}]
    if {$width <= 0} {
        error "size: res_xhigh_po of $w um has no effective width"
    }
    set body [expr {$sheet_ohms * ($l - $length_loss) / $width}]
    return [expr {$body + 2.0 * $head_ohms / ($width + $head_width)}]
}

# Segments of whole resistor units, end diodes of whole MOS units and the
# reference currents with the line current added at the top and taken off
# at the bottom
proc size::line {stages targets data} {
    variable line_least
    variable line_share
    variable ota
    set unit [dict get $targets unit]
    set count [expr {[llength $stages] - 1}]

    set unit_squares [expr {[dict get $unit res l] / [dict get $unit res w]}]
    set unit_ohms [resistor_ohms [dict get $unit res w] [dict get $unit res l]]
    set units [expr {int(ceil($line_least / $count / $unit_ohms - 1e-9))}]
    set squares [expr {$units * $unit_squares}]
    set ohms [expr {$count * $units * $unit_ohms}]

    set first [dict get [lindex $stages 0] ib]
    set last  [dict get [lindex $stages end] ib]
    set volts [expr {[ladder::value $data vb $first] - [ladder::value $data vb $last]}]
    set amps [expr {$volts / $ohms}]

    # A unit of the tail's device carries the tail over its unit count
    set tail [dict get $ota tail]
    set mos_w [dict get $unit mos w]
    set mos_l [dict get $unit mos l]
    set result [dict create]
    foreach end {hi lo} ib [list $first $last] {
        set per_unit [expr {$ib / $tail}]
        set diode [expr {max($tail, int(ceil($amps / ($line_share * $per_unit) - 1e-9)))}]
        dict set result diode_$end [dict create model nfet_01v8 w $mos_w l $mos_l units $diode]
        set amps_diode($end) [expr {$diode * $per_unit}]
        dict set result vb_$end [format %.4g [ladder::value $data vb $ib]]
    }
    dict set result segment [dict create model res_xhigh_po_0p35 \
        w [dict get $unit res w] l [dict get $unit res l] units $units]
    dict set result segment_squares [format %.6g $squares]
    dict set result segment_ohms [format %.6g [expr {$units * $unit_ohms}]]
    dict set result line_ohms [format %.6g $ohms]
    dict set result line_volts [format %.6g $volts]
    dict set result line_amps [format %.6g $amps]
    dict set result diode_hi_amps [format %.6g $amps_diode(hi)]
    dict set result diode_lo_amps [format %.6g $amps_diode(lo)]
    dict set result iref_hi [format %.6g [expr {$amps_diode(hi) + $amps}]]
    dict set result iref_lo [format %.6g [expr {$amps_diode(lo) - $amps}]]
    return $result
}

# ---------------------------------------------------------------------------
# Sizing
# ---------------------------------------------------------------------------

proc size::mos {model unit units} {
    return [dict create model $model w [dict get $unit mos w] l [dict get $unit mos l] \
        units $units]
}

# Every size that the formulas set from TARGETS and the tt fits of FOLDER:
# the unit counts, the capacitors and the guesses of the stage currents, as
# a dict of their names
proc size::draft {targets folder} {
    variable ota
    variable body
    variable mirror
    variable copy
    variable fits
    check_targets $targets
    ngspice::models tt
    set unit [dict get $targets unit]
    foreach key {stages linear_range cap_budget q alpha} {
        set $key [dict get $targets $key]
    }

    set fit [dict create]
    foreach {key device} $fits {
        dict set fit $key [fit $folder $device [dict get $unit mos]]
    }
    set nfet [dict get $fit nfet]
    set pfet [dict get $fit pfet]
    set slope [expr {[dict get $nfet ut] / [dict get $nfet kappa]}]

    # Linear range of the pair by the fit
    set ratio [expr {double([dict get $ota bump]) / [dict get $ota input]}]
    set range [expr {[pair_range $ratio] * $slope}]
    if {$linear_range > $range} {
        error [format "size: linear range %.4g mV is over the %.4g mV that the\
            bump-linearised pair gives at %g%% HD3 by the fit" \
            [expr {$linear_range * 1e3}] [expr {$range * 1e3}] [expr {100 * $size::hd3_level}]]
    }

    # Capacitors
    lassign [capacitors $targets] c1_units c2_units
    set mim [dict create model cap_mim_m3_1 w [dict get $unit mim w] l [dict get $unit mim l]]
    set c1_device [dict merge $mim [dict create units $c1_units]]
    set c2_device [dict merge $mim [dict create units $c2_units]]
    set c1 [sizing::mim_farads $c1_device]
    set c2 [sizing::mim_farads $c2_device]
    dict set c1_device farads [format %.6g $c1]
    dict set c2_device farads [format %.6g $c2]

    # First pass at the target alpha gives the currents of the fluid resistor
    set ct_wanted [expr {sqrt($c1 * $c2 / $alpha)}]
    lassign [ends $targets $c1 $ct_wanted $alpha] first last
    set model [cascade::ladder $first $last $stages $q $alpha $c1 $ct_wanted]
    set rough [stage_list $model $fit]

    set diode [mirror_diode [lindex [extreme $rough ib least] 1]]
    set share [expr {double($mirror) / $diode}]
    set fluid_most [expr {$share * [lindex [extreme $rough ib greatest] 1]}]
    set unit_ratio [expr {[dict get $unit mos w] / [dict get $unit mos l]}]
    set bias_least [expr {int(ceil($fluid_most / ($size::density_most * $unit_ratio) - 1e-9))}]

    # Rn = Rp = 2 alpha/g, at a bias of share times the tail
    set per_amp [predict::gm_per_amp $nfet $ratio]
    set want_n [expr {2.0 * $alpha * $share / ($per_amp * [dict get $nfet ut])}]
    set want_p [expr {$want_n * [dict get $nfet ut] / [dict get $pfet ut]}]
    lassign [ratio $want_n $bias_least nfet] bias_n resistor_n
    lassign [ratio $want_p $bias_least pfet] bias_p resistor_p

    # Realised alpha of the whole-unit ratios, the same at every stage
    set ohms_n [predict::ohmic $nfet $bias_n $resistor_n]
    set ohms_p [predict::ohmic $pfet $bias_p $resistor_p]
    set alpha_real [expr {$ohms_n * $ohms_p / ($ohms_n + $ohms_p) / $share * $per_amp}]

    # Second pass by the formulas, at the realised alpha and C_t, gives the
    # guesses of the characterised search
    set ct_device [apex_capacitor [expr {sqrt($c1 * $c2 / $alpha_real)}]]
    set ct [dict get $ct_device farads]
    lassign [ends $targets $c1 $ct $alpha_real] first last
    set model [cascade::ladder $first $last $stages $q $alpha_real $c1 $ct]
    set guesses [stage_list $model $fit]

    set cres [dict create \
        body     $body \
        res_n    [mos nfet_01v8 $unit $resistor_n] \
        res_p    [mos pfet_01v8 $unit $resistor_p] \
        bias_n   [mos nfet_01v8 $unit $bias_n] \
        bias_p   [mos pfet_01v8 $unit $bias_p] \
        sink     [mos nfet_01v8 $unit [expr {$copy * [dict get $ota tail]}]] \
        mirror_d [mos pfet_01v8 $unit [expr {$copy * $diode}]] \
        mirror_n [mos pfet_01v8 $unit $mirror] \
        mirror_p [mos pfet_01v8 $unit [expr {$copy * $mirror}]] \
        down_d   [mos nfet_01v8 $unit [expr {$copy * $copy * $mirror}]] \
        down_o   [mos nfet_01v8 $unit [expr {$copy * $mirror}]]]
    set cells [dict create cres $cres ota [dict create \
        input [mos nfet_01v8 $unit [dict get $ota input]] \
        bump  [mos nfet_01v8 $unit [dict get $ota bump]] \
        tail  [mos nfet_01v8 $unit [dict get $ota tail]] \
        load  [mos pfet_01v8 $unit [dict get $ota load]]]]

    set draft [dict create]
    foreach name {unit stages linear_range cap_budget q alpha fit nfet pfet range c1_device
            c2_device c1 c2 share ohms_n ohms_p want_n want_p per_amp alpha_real ct_device ct
            first last guesses cres cells} {
        dict set draft $name [set $name]
    }
    return $draft
}

# Partial sizing of the unit counts alone, enough to write the ota and cres
# netlists that the characterisation reads
proc size::cells {targets folder} {
    set draft [draft $targets $folder]
    return [dict merge [dict get $draft cells] [dict create \
        targets [dict create stages [dict get $draft stages]] \
        unit [dict create mos [dict get $draft unit mos]]]]
}

# Sizing dictionary of TARGETS with the tt fits of FOLDER, the
# characterisations of CHARACTERISATION and the section's wiring in the
# file PARASITICS
proc size::run {targets folder {characterisation ""} {parasitics ""}} {
    if {$characterisation eq ""} {
        set characterisation [file join $ngspice::project tests cases characterise]
    }
    if {$parasitics eq ""} {
        set parasitics [file join $ngspice::project tests cases parasitics section.tcl]
    }
    set draft [draft $targets $folder]
    dict with draft {}

    # A guess of the formulas under the least characterised current lies far
    # under the floor
    if {[lindex [extreme $guesses ib least] 1] < [lindex $characterise::currents 0]} {
        check_tail $guesses $targets "by the formulas"
    }

    # Characterised cascade with the section's extracted wiring
    if {[catch {
        set data [characterise::of $characterisation tt $cells]
        set wiring [ladder::wiring extracted [parasitics::load $parasitics]]
    } message]} {
        error "size: $message"
    }
    set scale [expr {$per_amp / [dict get $data fit per_amp]}]

    lassign [land $targets $data $c1 $c2 $ct $wiring $scale \
        [dict get [lindex $guesses 0] ib] [dict get [lindex $guesses end] ib]] - - model
    set peaks [cascade::all_peaks $model {*}[cascade::band [dict get $targets peaks]]]

    # Stages of the characterised cascade: g and R of its curves, f0 the
    # section's resonance as the hd3 bench finds it
    set formula [expr {$ohms_n * $ohms_p / ($ohms_n + $ohms_p)}]
    set found {}
    set k 0
    foreach stage [dict get $model stages] {
        incr k
        set amps [dict get $stage ib]
        set g [expr {$scale * $amps * [ladder::value $data g_per_amp $amps]}]
        set r [expr {[ladder::value $data r_ib $amps] / ($share * $amps)}]
        set guess [expr {$g / (2 * $cascade::pi * sqrt($c1 * $c2))}]
        lappend found [dict create stage $k ib $amps g $g r $r \
            f0 [ladder::section_f0 [dict get $stage ota] $c1 $c2 $wiring $guess]]
    }
    set stages_list [check_stages [add_bias $found $cres] $targets]
    set bias [line $stages_list $targets $data]

    # Stage table, rounded for the file; Rn and Rp take R's share of the
    # formulas
    set table {}
    foreach stage $stages_list peak $peaks {
        set fluid [dict get $stage fluid]
        set r [dict get $stage r]
        set row [dict create stage [dict get $stage stage]]
        foreach {key value} [list f0 [dict get $stage f0] peak $peak g [dict get $stage g] \
                ib [dict get $stage ib] r $r alpha [expr {$r * [dict get $stage g]}] fluid $fluid \
                density_n [dict get $stage density_n] density_p [dict get $stage density_p] \
                rn [expr {$r * $ohms_n / $formula}] rp [expr {$r * $ohms_p / $formula}]] {
            dict set row $key [format %.6g $value]
        }
        lappend table $row
    }

    set sizes [dict create \
        targets [dict create peaks [dict get $targets peaks] stages $stages linear_range $linear_range \
            cap_budget $cap_budget q $q alpha $alpha] \
        fits [dict create nfet [dict filter $nfet key kappa i0 ut corner] \
            pfet [dict filter $pfet key kappa i0 ut corner]] \
        unit [dict create mos [dict get $unit mos] mim [dict get $unit mim] \
            res [dict get $unit res]] \
        ota [dict get $cells ota] \
        mimpair [dict create c1 $c1_device c2 $c2_device] \
        cres $cres \
        biasseg [dict create resistor [dict get $bias segment] \
            squares [dict get $bias segment_squares] ohms [dict get $bias segment_ohms]] \
        apex [dict create ct $ct_device rt [dict get [lindex $table end] r]] \
        bias [dict create \
            diode_hi [dict get $bias diode_hi] diode_lo [dict get $bias diode_lo] \
            iref_hi [dict get $bias iref_hi] iref_lo [dict get $bias iref_lo] \
            diode_hi_amps [dict get $bias diode_hi_amps] \
            diode_lo_amps [dict get $bias diode_lo_amps] \
            line_ohms [dict get $bias line_ohms] line_volts [dict get $bias line_volts] \
            line_amps [dict get $bias line_amps] \
            vb_first [dict get $bias vb_hi] vb_last [dict get $bias vb_lo]] \
        figures [dict create \
            pair_range_v [format %.4g $range] alpha_real [format %.5g $alpha_real] \
            ratio_n [format %.5g $want_n] ratio_p [format %.5g $want_p] \
            f0_first [format %.6g $first] f0_last [format %.6g $last]] \
        stages $table]
    sizing::check $sizes

    # Estimate of the cres swing at each stage's f0
    set rows {}
    foreach row $table stage $stages_list {
        dict set row swing [format %.4g [predict::cres_swing $sizes $fit [dict get $stage g] \
            [dict get $stage fluid] [dict get $stage f0]]]
        lappend rows $row
    }
    dict set sizes stages $rows

    # Input levels at which the model reads 1% HD3 at the dr bench's tap,
    # and the middle of the bench's counted window, where its first
    # transient runs
    dict set sizes figures dr_1pct_v [format %.4g [volterra::level $sizes $fit $volterra::dr_target]]
    dict set sizes figures dr_aim_v [format %.4g [volterra::level $sizes $fit $volterra::dr_aim]]
    return $sizes
}

# ---------------------------------------------------------------------------
# Output
# ---------------------------------------------------------------------------

# One line a stage, for other tools to read; swing_pct is the estimate of
# the cres swing at f0 in percent
proc size::stage_lines {sizes} {
    set lines {}
    foreach stage [dict get $sizes stages] {
        lappend lines [format "stage %d f0_hz %.5g peak_hz %.5g g_ns %.4g ib_na %.4g r_mohm %.4g swing_pct %.3g" \
            [dict get $stage stage] [dict get $stage f0] [dict get $stage peak] \
            [expr {[dict get $stage g] * 1e9}] [expr {[dict get $stage ib] * 1e9}] \
            [expr {[dict get $stage r] * 1e-6}] [expr {[dict get $stage swing] * 100}]]
    }
    return $lines
}

# Write SIZES to PATH in one rename, so a refusal leaves no file
proc size::write {path sizes command} {
    set lines [list "# [file tail $path] written by wranel: $command" "set cochlea \{"]
    dict for {key value} $sizes {
        if {$key eq "stages"} {
            lappend lines "    stages \{"
            foreach stage $value {
                lappend lines "        [list $stage]"
            }
            lappend lines "    \}"
            continue
        }
        lappend lines "    $key \{"
        dict for {name entry} $value {
            lappend lines [format "        %-14s %s" $name [list $entry]]
        }
        lappend lines "    \}"
    }
    lappend lines "\}"
    return [sizing::replace $path "[join $lines \n]\n"]
}
