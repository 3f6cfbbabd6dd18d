# ---------------------------------------------------------------------------
# parasitics.tcl  Wiring capacitance of the extracted section
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]
source [file join [file dirname [info script]] sizing.tcl]

namespace eval parasitics {
    variable cell    section
    variable signals {A B E}

    # Keys of each pair of signal nets, then of each signal net to the rest
    variable pairs   {AB ab AE ae BE be}
    variable keys    {ab ae be a b e}

    variable tolerance 0.01
    variable floor     1e-18

    variable scales {
        t 1e12  g 1e9  meg 1e6  k 1e3
        m 1e-3  u 1e-6  n 1e-9  p 1e-12  f 1e-15
    }
}

# ---------------------------------------------------------------------------
# Extracted netlist
# ---------------------------------------------------------------------------

# Net of an extracted node, upper case: Magic names a node after its net,
# then a double underscore and its own tag
proc parasitics::net {node} {
    set index [string first __ $node]
    if {$index > 0} {
        set node [string range $node 0 $index-1]
    }
    return [string toupper $node]
}

# Farads of a SPICE value with or without its scale suffix, or an empty
# string for no number
proc parasitics::value {text} {
    variable scales
    if {![regexp -nocase {^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$} \
            $text - number suffix]} {
        return ""
    }
    if {$suffix eq ""} {
        return [expr {double($number)}]
    }
    return [expr {$number * [dict get $scales [string tolower $suffix]]}]
}

# Lines of TEXT with continuation lines joined, as {number line} pairs
proc parasitics::logical {text} {
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string match +* $line] && [llength $lines] > 0} {
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }
    return $lines
}

# Capacitance of the section between A, B and E and from each to every
# other net, in farads
proc parasitics::read_extracted {path} {
    variable cell
    variable signals
    variable pairs
    variable keys

    if {![file readable $path] || [catch {open $path} channel]} {
        error "parasitics: cannot read $path"
    }
    set text [read $channel]
    close $channel

    set totals [dict create]
    foreach key $keys {
        dict set totals $key 0.0
    }
    set inside 0
    set found 0
    set ended 0
    set touching 0
    foreach entry [logical $text] {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $fields 0]]

        # Subcircuit bounds
        if {$first eq ".subckt"} {
            set name [lindex $fields 1]
            if {[string tolower $name] ne $cell || $found} {
                error "parasitics: $path: line $number: subcircuit '$name' besides\
                    one $cell, so the section is not extracted flat"
            }
            set inside 1
            set found 1
            continue
        }
        if {$first eq ".ends"} {
            if {$inside} {
                set ended 1
            }
            set inside 0
            continue
        }
        if {!$inside || ![string match -nocase c* $first]} {
            continue
        }

        # Capacitor
        if {[llength $fields] != 4} {
            error "parasitics: $path: line $number is not 'Cname node node value'"
        }
        lassign $fields - one other text
        set farads [value $text]
        if {$farads eq ""} {
            error "parasitics: $path: line $number: capacitor value '$text' is no number"
        }
        set one [net $one]
        set other [net $other]
        if {$one eq $other} {
            continue
        }
        set pair [join [lsort [list $one $other]] ""]
        if {[dict exists $pairs $pair]} {
            dict set totals [dict get $pairs $pair] \
                [expr {[dict get $totals [dict get $pairs $pair]] + $farads}]
            incr touching
            continue
        }
        foreach net [list $one $other] {
            if {$net in $signals} {
                set key [string tolower $net]
                dict set totals $key [expr {[dict get $totals $key] + $farads}]
                incr touching
            }
        }
    }

    if {!$found} {
        error "parasitics: $path: no .subckt $cell line"
    }
    if {!$ended} {
        error "parasitics: $path: the $cell subcircuit has no .ends"
    }
    if {$touching == 0} {
        error "parasitics: $path: no capacitor touches [join $signals {, }]"
    }
    return $totals
}

# ---------------------------------------------------------------------------
# Parasitics files
# ---------------------------------------------------------------------------

# Each of the six values present and a number of 0 or more
proc parasitics::check {values where} {
    variable keys
    if {[catch {dict size $values}]} {
        error "parasitics: $where: the values are not a dict"
    }
    foreach key $keys {
        if {![dict exists $values $key]} {
            error "parasitics: $where: no $key"
        }
        set value [dict get $values $key]
        if {![ngspice::number $value] || $value < 0} {
            error "parasitics: $where: $key '$value' is not a number of 0 or more"
        }
    }
    return $values
}

# Write VALUES, read from SOURCE, to PATH in one step, so a refusal leaves
# no file
proc parasitics::write {path values command} {
    variable cell
    variable keys
    check $values "values for $path"
    if {![dict exists $values source]} {
        error "parasitics: values for $path: no source"
    }
    set lines [list "# [file tail $path] written by wranel: $command" "set parasitics \{"]
    lappend lines [format "    %-8s %s" cell $cell]
    lappend lines [format "    %-8s %s" source [list [dict get $values source]]]
    foreach key $keys {
        lappend lines [format "    %-8s %.6g" $key [dict get $values $key]]
    }
    lappend lines "\}"
    return [sizing::replace $path "[join $lines \n]\n"]
}

# Read a parasitics file in a child interpreter and check its fields
proc parasitics::load {path} {
    set values [sizing::read_variable $path parasitics parasitics]
    if {[catch {dict size $values}]} {
        error "parasitics: $path: the values are not a dict"
    }
    foreach key {cell source} {
        if {![dict exists $values $key]} {
            error "parasitics: $path: no $key"
        }
    }
    return [check $values $path]
}

# Regenerated values against the committed ones, each within the tolerance.
# Values under the floor are too small for a ratio and match only each other.
proc parasitics::compare {committed regenerated} {
    variable keys
    variable tolerance
    variable floor
    check $committed "committed values"
    check $regenerated "regenerated values"

    set worst 0.0
    foreach key $keys {
        set old [dict get $committed $key]
        set new [dict get $regenerated $key]
        if {$old < $floor && $new < $floor} {
            continue
        }
        set error [expr {$old > 0 ? $new / double($old) - 1 : Inf}]
        if {$old < $floor || $new < $floor || abs($error) > $tolerance} {
            error [format "parasitics: %s %.6g F is %+.2f%% from the committed %.6g F, past %g%%" \
                $key $new [expr {100 * $error}] $old [expr {100 * $tolerance}]]
        }
        set worst [expr {max($worst, abs($error))}]
    }
    return $worst
}

# ---------------------------------------------------------------------------
# Command
# ---------------------------------------------------------------------------

# Read EXTRACTED, write OUT and return its values as written
proc parasitics::run {extracted out command} {
    set values [read_extracted $extracted]
    dict set values source $extracted
    write $out $values $command
    return [load $out]
}
