# ---------------------------------------------------------------------------
# sizing.tcl  Reads and checks the sizing dictionary
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval sizing {
    # MiM area capacitance and edge growth of the kit's nominal model
    variable mim_farads_um2 2e-15
    variable mim_grow_um    0.15
    variable mim_side_um    {2.0 30.0}
    variable source_area_um2 32.0

    # Devices of each cell, and those drawn at their own size
    variable devices {
        ota     {input bump tail load}
        mimpair {c1 c2}
        cres    {res_n res_p bias_n bias_p sink mirror_d mirror_n mirror_p down_d down_o}
        biasseg {resistor}
        apex    {ct}
        bias    {diode_hi diode_lo}
    }
    variable own_size {{apex ct}}

    # Nets that may carry the body of the resistor's devices and their
    # diodes: T, or the device type's own rail
    variable bodies {nfet {T VSS} pfet {T VDD}}

    # Every tail and current source
    variable sources {{ota tail} {cres sink} {cres mirror_d} {cres mirror_n}
        {cres mirror_p} {cres down_d} {cres down_o} {bias diode_hi} {bias diode_lo}}
}

# Value of the variable NAME set by the Tcl file PATH, sourced in a child
# interpreter; errors begin with PREFIX
proc sizing::read_variable {path name prefix} {
    if {![file readable $path]} {
        error "$prefix: cannot read $path"
    }
    set child [interp create]
    set failed [catch {
        $child eval [list source $path]
        $child eval [list set $name]
    } value]
    interp delete $child
    if {$failed} {
        error "$prefix: $path: [lindex [split $value \n] 0]"
    }
    return $value
}

# Write TEXT to PATH through a partial file renamed at the end, so a run
# that stops leaves no half-written file
proc sizing::replace {path text} {
    file mkdir [file dirname $path]
    set partial $path.partial
    set channel [open $partial w]
    puts -nonewline $channel $text
    close $channel
    file rename -force $partial $path
    return $path
}

# Source FILE in a child interpreter and return its checked dict
proc sizing::load {path} {
    set sizes [read_variable $path cochlea sizing]
    check $sizes
    return $sizes
}

proc sizing::number {sizes key} {
    if {![dict exists $sizes {*}$key]} {
        error "sizing: [join $key .]: missing"
    }
    set value [dict get $sizes {*}$key]
    if {![ngspice::number $value] || $value <= 0} {
        error "sizing: [join $key .]: '$value' is not a positive number"
    }
    return $value
}

proc sizing::units {sizes key} {
    set value [number $sizes $key]
    if {![string is integer -strict $value]} {
        error "sizing: [join $key .]: '$value' is not a whole number of units"
    }
    return $value
}

# Every ratio is made of whole units of one width and length
proc sizing::check {sizes} {
    variable devices
    variable own_size
    variable mim_side_um
    variable source_area_um2
    variable sources

    foreach {kind sides} {mos {w l} mim {w l} res {w l}} {
        foreach side $sides {
            set unit($kind,$side) [number $sizes [list unit $kind $side]]
        }
    }
    lassign $mim_side_um least most
    foreach side {w l} {
        if {$unit(mim,$side) < $least || $unit(mim,$side) > $most} {
            error "sizing: unit.mim.$side: $unit(mim,$side) um is outside the\
                kit's $least um to $most um"
        }
    }

    dict for {cell names} $devices {
        foreach name $names {
            set key [list $cell $name]
            if {![dict exists $sizes {*}$key model]} {
                error "sizing: [join $key .].model: missing"
            }
            set model [dict get $sizes {*}$key model]
            switch -- $model {
                nfet_01v8 - pfet_01v8 { set kind mos }
                cap_mim_m3_1          { set kind mim }
                res_xhigh_po_0p35     { set kind res }
                default {
                    error "sizing: [join $key .].model: '$model' is not a\
                        device of the cells"
                }
            }
            foreach side {w l} {
                set value [number $sizes [concat $key $side]]
                if {$key in $own_size} {
                    if {$value < $least || $value > $most} {
                        error "sizing: [join $key .].$side: $value um is outside\
                            the kit's $least um to $most um"
                    }
                } elseif {$value != $unit($kind,$side)} {
                    error "sizing: [join $key .].$side: $value um is not the\
                        unit's $unit($kind,$side) um; make the ratio of\
                        whole units"
                }
            }
            units $sizes [concat $key units]
        }
    }

    # Tails and current sources
    foreach key $sources {
        set device [dict get $sizes {*}$key]
        set area [expr {[dict get $device units] * [dict get $device w] * [dict get $device l]}]
        if {$area < $source_area_um2 - 1e-9} {
            error "sizing: [join $key .]: gate area [format %.4g $area] um2 is\
                under $source_area_um2 um2"
        }
    }

    # Bodies of the fluid resistor
    variable bodies
    dict for {type nets} $bodies {
        if {![dict exists $sizes cres body $type]} {
            error "sizing: cres.body.$type: missing"
        }
        set net [dict get $sizes cres body $type]
        if {$net ni $nets} {
            error "sizing: cres.body.$type: '$net' is not one of [join $nets {, }]"
        }
    }

    # ota
    set input [dict get $sizes ota input units]
    set bump  [dict get $sizes ota bump units]
    if {$bump != 2 * $input} {
        error "sizing: ota.bump.units: $bump is not twice the input's $input"
    }

    # Capacitors
    foreach key {{mimpair c1} {mimpair c2} {apex ct}} {
        set stated [number $sizes [concat $key farads]]
        set drawn [mim_farads [dict get $sizes {*}$key]]
        if {abs($drawn - $stated) > 0.01 * $stated} {
            error [format "sizing: %s: drawn %.3g F is not the stated %.3g F" \
                [join $key .] $drawn $stated]
        }
    }
    return $sizes
}

# Nominal capacitance of a MiM device entry
proc sizing::mim_farads {device} {
    variable mim_farads_um2
    variable mim_grow_um
    set w [expr {[dict get $device w] + $mim_grow_um}]
    set l [expr {[dict get $device l] + $mim_grow_um}]
    return [expr {[dict get $device units] * $mim_farads_um2 * $w * $l}]
}
