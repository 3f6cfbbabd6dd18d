# ---------------------------------------------------------------------------
# characterise.tcl  ota and fluid-resistor admittances from ngspice
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] predict.tcl]

namespace eval characterise {
    # Tail currents, four a decade. The top holds the agreement check's
    # 12 nA of fluid bias at C1 = 4 pF, a tail of about 186 nA.
    variable currents {1e-9 1.77828e-9 3.16228e-9 5.62341e-9 1e-8 1.77828e-8 3.16228e-8
        5.62341e-8 1e-7 1.77828e-7 3.16228e-7}

    # Ports of each cell and the instances between them; the fluid resistor
    # is read with its two followers, as a stage holds it
    variable cells {
        ota  {ports {P N O} lines {"Xota P N O VB VDD 0 ota"}}
        cres {ports {P N} lines {"Xres P N T VB VDD 0 cres" "Xfollow_p P T T VB VDD 0 ota"
            "Xfollow_n N T T VB VDD 0 ota"}}
    }

    # Sense resistor of every port, common mode, the ota's one frequency and
    # the fluid resistor's sweep: points a decade, first and last
    variable sense     1000.0
    variable middle    0.9
    variable ota_hertz 1000.0
    variable sweep     {10 10 200e3}

    # Regenerated against committed: share of the largest entry of a group
    variable tolerance 0.01

    variable keys {corner temp kit cells fit sense ota_hertz hertz points}
    variable point_keys {ib vb g_per_amp g_ratio r_ib r_ratio ota_g ota_c cres_g cres_c}
}

# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------

# One deck of CELL with PORT driven: every port at the common mode behind
# its sense resistor, VB copied from a diode-connected unit of the TAIL
# units, at the tail current over TAIL, so that it
# is an AC ground, and every current run in turn. The port currents are
# taken from node voltages, because a probe read the AC current of a
# voltage source on these nodes up to 40% apart between solvers.
proc characterise::deck {corner netlists cell port tail} {
    variable cells
    variable currents
    variable sense
    variable middle
    variable ota_hertz
    variable sweep
    set ports [dict get $cells $cell ports]
    set lines [list "$cell admittance with $port driven, for wranel characterise" \
        [ngspice::header $corner]]
    foreach name {ota cres} {
        set path [file join $netlists $name.spice]
        if {![file readable $path]} {
            error "characterise: no netlist $path"
        }
        lappend lines ".include [file normalize $path]"
    }
    lappend lines "Vdd VDD 0 {vdd}" "Iref VDD VD 1e-9" \
        "Xref VD VD 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=4.0" "Evb VB 0 VD 0 1"
    foreach name $ports {
        set drive [expr {$name eq $port ? " ac 1" : ""}]
        lappend lines "V$name S$name 0 dc $middle$drive" "R$name S$name $name $sense"
    }
    lappend lines {*}[dict get $cells $cell lines] .control "set wr_singlescale" "set wr_vecnames"

    set vectors {}
    foreach name $ports {
        set low [string tolower $name]
        lappend vectors vr_$low vi_$low ir_$low ii_$low
    }
    if {$cell eq "ota"} {
        set analysis "ac lin 1 $ota_hertz $ota_hertz"
    } else {
        lassign $sweep per_decade first last
        set analysis "ac dec $per_decade $first $last"
    }
    set index 0
    foreach amps $currents {
        incr index
        lappend lines [format "alter @iref\[dc\] = %.6g" [expr {$amps / $tail}]] $analysis
        foreach name $ports {
            set low [string tolower $name]
            lappend lines "let vr_$low = real(v($low))" "let vi_$low = imag(v($low))" \
                "let ir_$low = real(v(s$low) - v($low))/$sense" \
                "let ii_$low = imag(v(s$low) - v($low))/$sense"
        }
        lappend lines "wrdata point_$index.txt $vectors" op "let vb_$index = v(vd)" "print vb_$index"
    }
    return [join [concat $lines .endc .end] \n]
}

# Rows of a wrdata file: the frequency and the vectors of NAMES, checked
proc characterise::rows {path names count} {
    if {![file readable $path]} {
        error "characterise: no output $path"
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne [concat frequency $names]} {
        error "characterise: $path: the header is not 'frequency $names'"
    }
    set rows {}
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $header]
                || [llength [lsearch -all -not -inline [lmap value $values {ngspice::number $value}] 1]] > 0} {
            error "characterise: $path: a row is not [llength $header] numbers"
        }
        lappend rows $values
    }
    if {[llength $rows] != $count} {
        error "characterise: $path: [llength $rows] rows, the sweep has $count"
    }
    return $rows
}

# Frequencies of the fluid resistor's sweep, as ngspice steps them
proc characterise::hertz {} {
    variable sweep
    lassign $sweep per_decade first last
    set count [expr {int(floor(log10(double($last) / $first) * $per_decade + 1e-6)) + 1}]
    set result {}
    for {set n 0} {$n < $count} {incr n} {
        lappend result [expr {$first * pow(10.0, double($n) / $per_decade)}]
    }
    return $result
}

# ---------------------------------------------------------------------------
# Admittance
# ---------------------------------------------------------------------------

# Complex matrix as rows of {re im}: the solution X of M X = B, by Gauss
# elimination with the largest pivot
proc characterise::solve {matrix right} {
    set size [llength $matrix]
    set rows {}
    foreach row $matrix extra $right {
        lappend rows [concat $row $extra]
    }
    for {set column 0} {$column < $size} {incr column} {
        set best $column
        for {set row $column} {$row < $size} {incr row} {
            if {[hd3::magnitude [lindex $rows $row $column]] > [hd3::magnitude [lindex $rows $best $column]]} {
                set best $row
            }
        }
        if {[hd3::magnitude [lindex $rows $best $column]] == 0} {
            error "characterise: the port voltages are singular"
        }
        set swap [lindex $rows $column]
        lset rows $column [lindex $rows $best]
        lset rows $best $swap
        set pivot [lindex $rows $column $column]
        lset rows $column [lmap value [lindex $rows $column] {hd3::over $value $pivot}]
        for {set row 0} {$row < $size} {incr row} {
            if {$row == $column} {
                continue
            }
            set factor [lindex $rows $row $column]
            set updated {}
            foreach value [lindex $rows $row] top [lindex $rows $column] {
                lappend updated [hd3::add $value [hd3::mul {-1.0 0.0} [hd3::mul $factor $top]]]
            }
            lset rows $row $updated
        }
    }
    return [lmap row $rows {lrange $row $size end}]
}

# Admittance Y = I V^-1 of one frequency, from the voltages and currents of
# every drive; VOLTS and AMPS hold one column a drive, indexed [port][drive]
proc characterise::admittance {volts amps} {
    set size [llength $volts]

    # Y V = I, so V^T Y^T = I^T
    set transposed {}
    set currents {}
    for {set drive 0} {$drive < $size} {incr drive} {
        lappend transposed [lmap row $volts {lindex $row $drive}]
        lappend currents [lmap row $amps {lindex $row $drive}]
    }
    set solution [solve $transposed $currents]
    set result {}
    for {set port 0} {$port < $size} {incr port} {
        lappend result [lmap row $solution {lindex $row $port}]
    }
    return $result
}

# Admittance of CELL at every frequency and current, from the runs of its
# drives in FOLDER: a list over currents of lists over frequencies
proc characterise::tables {folder cell count} {
    variable cells
    variable currents
    set ports [dict get $cells $cell ports]
    set names {}
    foreach name $ports {
        set low [string tolower $name]
        lappend names vr_$low vi_$low ir_$low ii_$low
    }
    set result {}
    for {set index 1} {$index <= [llength $currents]} {incr index} {
        foreach port $ports {
            set data($port) [rows [file join $folder ${cell}_$port point_$index.txt] $names $count]
        }
        set table {}
        for {set row 0} {$row < $count} {incr row} {
            set volts {}
            set amps {}
            foreach name $ports {
                lappend volts {}
                lappend amps {}
            }
            foreach drive $ports {
                set values [lrange [lindex $data($drive) $row] 1 end]
                set port 0
                foreach {vr vi ir ii} $values {
                    lset volts $port [concat [lindex $volts $port] [list [list $vr $vi]]]
                    lset amps $port [concat [lindex $amps $port] [list [list $ir $ii]]]
                    incr port
                }
            }
            lappend table [list [lindex $data([lindex $ports 0]) $row 0] [admittance $volts $amps]]
        }
        lappend result $table
    }
    return $result
}

# G and C of an admittance matrix at HERTZ, each flattened by rows
proc characterise::parts {matrix hertz} {
    set omega [expr {2 * $cascade::pi * $hertz}]
    set conductance {}
    set capacitance {}
    foreach row $matrix {
        foreach entry $row {
            lappend conductance [format %.6g [lindex $entry 0]]
            lappend capacitance [format %.6g [expr {[lindex $entry 1] / $omega}]]
        }
    }
    return [list $conductance $capacitance]
}

# ---------------------------------------------------------------------------
# Run
# ---------------------------------------------------------------------------

# Characterisation of the netlists in NETLISTS, of the sizing SIZES, at
# CORNER with the fits of FITS, run under FOLDER
proc characterise::run {sizes fits corner netlists folder} {
    variable cells
    variable currents
    variable sense
    variable ota_hertz
    set frequencies [hertz]
    file delete -force $folder

    # One ngspice run a drive
    set vb {}
    foreach cell {ota cres} {
        foreach port [dict get $cells $cell ports] {
            set run [file join $folder ${cell}_$port]
            set figures [ngspice::measure $run [ngspice::deck $run [deck $corner $netlists $cell $port \
                [sizing::units $sizes {ota tail units}]]]]
            if {$cell eq "ota" && $port eq "P"} {
                for {set index 1} {$index <= [llength $currents]} {incr index} {
                    if {![dict exists $figures vb_$index]} {
                        error "characterise: the ota run printed no vb_$index"
                    }
                    lappend vb [dict get $figures vb_$index]
                }
            }
        }
    }
    set ota [tables $folder ota 1]
    set cres [tables $folder cres [llength $frequencies]]

    # Formulas of the fits at this corner
    set per_amp [predict::gm_per_amp [dict get $fits nfet] [predict::ota_ratio $sizes]]
    set share [predict::share $sizes]
    set ohmic [expr {[predict::req $sizes $fits 1.0]}]

    set points {}
    foreach amps $currents volts $vb table $ota sweep $cres {
        lassign [parts [lindex $table 0 1] $ota_hertz] ota_g ota_c

        # g from INP to the current out of OUT; R at the sweep's first point
        set g [expr {-[lindex $table 0 1 2 0 0]}]
        set fluid [expr {$share * $amps}]
        set ohms [expr {-1.0 / [lindex $sweep 0 1 1 0 0]}]
        set cres_g {}
        set cres_c {}
        foreach entry $sweep {
            lassign $entry hertz matrix
            lassign [parts $matrix $hertz] conductance capacitance
            lappend cres_g $conductance
            lappend cres_c $capacitance
        }
        lappend points [dict create \
            ib        [format %.6g $amps] \
            vb        [format %.6g $volts] \
            g_per_amp [format %.6g [expr {$g / $amps}]] \
            g_ratio   [format %.5f [expr {$g / $amps / $per_amp}]] \
            r_ib      [format %.6g [expr {$ohms * $fluid}]] \
            r_ratio   [format %.5f [expr {$ohms * $fluid / $ohmic}]] \
            ota_g     $ota_g ota_c $ota_c cres_g $cres_g cres_c $cres_c]
    }
    return [dict create corner $corner temp 27 kit $ngspice::pdk \
        cells [dict create ota [dict get $sizes ota] cres [dict get $sizes cres]] \
        fit [dict create per_amp [format %.6g $per_amp] r_ib [format %.6g $ohmic] \
            nfet [dict filter [dict get $fits nfet] key kappa ut] \
            pfet [dict filter [dict get $fits pfet] key kappa ut]] \
        sense $sense ota_hertz $ota_hertz \
        hertz [lmap value $frequencies {format %.6g $value}] points $points]
}

# ---------------------------------------------------------------------------
# Files
# ---------------------------------------------------------------------------

# Write CHARACTERISATION to PATH in one rename, so a refusal leaves no file
proc characterise::write {path characterisation command} {
    variable keys
    set lines [list "# [file tail $path] written by wranel: $command" "set characterisation \{"]
    foreach key $keys {
        if {$key eq "points"} {
            lappend lines "    points \{"
            foreach point [dict get $characterisation points] {
                lappend lines "        \{"
                dict for {name value} $point {
                    lappend lines [format "            %-10s %s" $name [list $value]]
                }
                lappend lines "        \}"
            }
            lappend lines "    \}"
            continue
        }
        lappend lines [format "    %-10s %s" $key [list [dict get $characterisation $key]]]
    }
    lappend lines "\}"
    return [sizing::replace $path "[join $lines \n]\n"]
}

# Read a characterisation file in a child interpreter and check its fields
proc characterise::load {path} {
    variable keys
    variable point_keys
    variable currents
    set data [sizing::read_variable $path characterisation characterise]
    if {[catch {dict size $data}]} {
        error "characterise: $path: the characterisation is not a dict"
    }
    foreach key $keys {
        if {![dict exists $data $key]} {
            error "characterise: $path: no $key"
        }
    }
    foreach key {per_amp r_ib} {
        if {[catch {dict get $data fit $key} value] || ![fit::positive $value]} {
            error "characterise: $path: the recorded formula $key is not a positive number"
        }
    }
    set frequencies [dict get $data hertz]
    set points [dict get $data points]
    if {[llength $points] < 2} {
        error "characterise: $path: fewer than two currents"
    }
    set previous 0.0
    set index 0
    foreach point $points {
        incr index
        if {[catch {dict size $point}]} {
            error "characterise: $path: current $index is not a dict"
        }
        foreach key $point_keys {
            if {![dict exists $point $key]} {
                error "characterise: $path: current $index has no $key"
            }
        }
        foreach key {ib vb g_per_amp r_ib} {
            if {![fit::positive [dict get $point $key]]} {
                error "characterise: $path: current $index: $key '[dict get $point $key]'\
                    is not a positive number"
            }
        }
        if {[dict get $point ib] <= $previous} {
            error "characterise: $path: the currents do not rise at current $index"
        }
        set previous [dict get $point ib]
        foreach {key count} [list ota_g 9 ota_c 9] {
            numbers $path $index $key [dict get $point $key] $count
        }
        foreach key {cres_g cres_c} {
            set table [dict get $point $key]
            if {[llength $table] != [llength $frequencies]} {
                error "characterise: $path: current $index: $key has [llength $table]\
                    frequencies, the sweep [llength $frequencies]"
            }
            foreach entry $table {
                numbers $path $index $key $entry 4
            }
        }
    }
    foreach value $frequencies {
        if {![fit::positive $value]} {
            error "characterise: $path: frequency '$value' is not a positive number"
        }
    }
    return $data
}

proc characterise::numbers {path index key values count} {
    if {[llength $values] != $count} {
        error "characterise: $path: current $index: $key is not $count numbers"
    }
    foreach value $values {
        if {![ngspice::number $value]} {
            error "characterise: $path: current $index: $key holds '$value', no number"
        }
    }
}

# Characterisation of CORNER from FOLDER, refused unless it holds the unit
# counts of SIZES and the kit in use
proc characterise::of {folder corner sizes} {
    set path [file join $folder $corner.tcl]
    if {![file exists $path]} {
        error "characterise: no characterisation $path; run make characterise"
    }
    set data [load $path]
    if {[dict get $data corner] ne $corner || [dict get $data kit] ne $ngspice::pdk} {
        error "characterise: $path is of [dict get $data kit] [dict get $data corner],\
            not $ngspice::pdk $corner"
    }
    foreach cell {ota cres} {
        if {![same [dict get $data cells $cell] [dict get $sizes $cell]]} {
            error "characterise: $path holds other $cell units than the sizing's;\
                run make characterise"
        }
    }
    return $data
}

# The same devices in two dicts of a cell, whatever their spacing
proc characterise::same {one other} {
    if {[lsort [dict keys $one]] ne [lsort [dict keys $other]]} {
        return 0
    }
    dict for {name device} $one {
        if {[list {*}$device] ne [list {*}[dict get $other $name]]} {
            return 0
        }
    }
    return 1
}

# A regenerated characterisation against the committed one: every number
# within the tolerance of the largest entry of its group
proc characterise::compare {committed regenerated} {
    variable tolerance
    foreach cell {ota cres} {
        if {![same [dict get $committed cells $cell] [dict get $regenerated cells $cell]]} {
            error "characterise: the regenerated file holds other $cell units"
        }
    }
    foreach key {corner temp kit sense ota_hertz} {
        if {[dict get $committed $key] ne [dict get $regenerated $key]} {
            error "characterise: $key is '[dict get $regenerated $key]', the committed\
                file has '[dict get $committed $key]'"
        }
    }
    set worst 0.0
    foreach group {hertz} {
        set worst [max_error $group [dict get $committed $group] [dict get $regenerated $group] $worst]
    }
    if {[llength [dict get $committed points]] != [llength [dict get $regenerated points]]} {
        error "characterise: the regenerated file has another count of currents"
    }
    set index 0
    foreach old [dict get $committed points] new [dict get $regenerated points] {
        incr index
        foreach key {ib vb g_per_amp r_ib ota_g ota_c} {
            set worst [max_error "current $index $key" [dict get $old $key] [dict get $new $key] $worst]
        }
        foreach key {cres_g cres_c} {
            set worst [max_error "current $index $key" [concat {*}[dict get $old $key]] \
                [concat {*}[dict get $new $key]] $worst]
        }
    }
    return $worst
}

# Worst difference of two lists of numbers over the largest entry of the
# committed one, refused past the tolerance
proc characterise::max_error {name committed regenerated worst} {
    variable tolerance
    if {[llength $committed] != [llength $regenerated]} {
        error "characterise: $name has [llength $regenerated] values, the committed file\
            [llength $committed]"
    }
    set scale 0.0
    foreach value $committed {
        set scale [expr {max($scale, abs($value))}]
    }
    if {$scale == 0} {
        error "characterise: $name is zero in the committed file"
    }
    foreach old $committed new $regenerated {
        set error [expr {($new - $old) / $scale}]
        if {abs($error) > $tolerance} {
            error [format "characterise: %s %.5g is %+.2f%% of the largest entry from the\
                committed %.5g, past %g%%" $name $new [expr {100 * $error}] $old \
                [expr {100 * $tolerance}]]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}
