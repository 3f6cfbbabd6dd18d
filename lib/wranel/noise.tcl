# ---------------------------------------------------------------------------
# noise.tcl  Noise spectra of the benches and their integrals
# ---------------------------------------------------------------------------

source [file join [file dirname [info script]] ngspice.tcl]

namespace eval noise {
    # Band ends may miss the sweep's own by this much, relative
    variable slack 1e-6

    # Band of the benches' integrals, Hz
    variable band {100 10e3}
}

# Text of the file PATH, a KIND of file that a bench wrote
proc noise::contents {path kind} {
    set name [file tail $path]
    if {![file exists $path]} {
        error "noise: no $kind $name"
    }
    if {[catch {open $path} channel]} {
        error "noise: $kind $name can't be read"
    }
    set text [::read $channel]
    close $channel
    return $text
}

# Rows {frequency density} of a spectrum that wrdata wrote: two numbers a
# line, frequencies positive and rising, densities in V/sqrt(Hz)
proc noise::read {path} {
    set name [file tail $path]
    set text [contents $path spectrum]
    if {[string trim $text] eq ""} {
        error "noise: spectrum $name is empty"
    }

    set rows {}
    set number 0
    foreach line [split [string trim $text] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![ngspice::number [lindex $fields 0]]
                || ![ngspice::number [lindex $fields 1]]} {
            error "noise: $name line $number: '[string trim $line]' is not a frequency and a density"
        }
        lassign $fields frequency density
        if {$density < 0} {
            error "noise: $name line $number: density $density is negative"
        }
        if {$frequency <= 0} {
            error "noise: $name line $number: frequency $frequency is not positive"
        }
        if {[llength $rows] > 0 && $frequency <= [lindex $rows end 0]} {
            error "noise: $name line $number: frequency $frequency does not rise"
        }
        lappend rows [list [expr {double($frequency)}] [expr {double($density)}]]
    }
    if {[llength $rows] < 3} {
        error "noise: spectrum $name holds [llength $rows] points"
    }
    return $rows
}

# (e^x - 1)/x, by its series near 0 where the quotient loses its digits
proc noise::growth {x} {
    if {abs($x) < 1e-4} {
        return [expr {1 + $x / 2 + $x * $x / 6}]
    }
    return [expr {(exp($x) - 1) / $x}]
}

# RMS volts of the density of ROWS over LOW to HIGH Hz. Between two points
# the density squared is taken as a power law of frequency, as a noise
# spectrum is on log axes, and the band's ends are cut from their
# segments the same way. A segment with a zero at either end has no power
# law, so it is taken as linear in the density squared.
proc noise::rms {rows low high} {
    variable slack
    if {![ngspice::number $low] || ![ngspice::number $high] || $low <= 0} {
        error "noise: band $low to $high Hz is not two positive numbers"
    }
    if {$low >= $high} {
        error "noise: band $low to $high Hz is empty"
    }
    if {[llength $rows] < 2} {
        error "noise: a spectrum of [llength $rows] points has no band"
    }
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$first > $low * (1 + $slack)} {
        error [format "noise: the spectrum starts at %g Hz, above %g Hz" $first $low]
    }
    if {$last < $high * (1 - $slack)} {
        error [format "noise: the spectrum ends at %g Hz, below %g Hz" $last $high]
    }
    set low [expr {max(double($low), $first)}]
    set high [expr {min(double($high), $last)}]

    set power 0.0
    foreach row [lrange $rows 0 end-1] next [lrange $rows 1 end] {
        lassign [lmap value [concat $row $next] {expr {double($value)}}] f1 d1 f2 d2
        set start [expr {max($f1, $low)}]
        set stop [expr {min($f2, $high)}]
        if {$stop <= $start} {
            continue
        }
        set p1 [expr {$d1 * $d1}]
        set p2 [expr {$d2 * $d2}]
        if {$p1 == 0 || $p2 == 0} {
            set slope [expr {($p2 - $p1) / ($f2 - $f1)}]
            set at [expr {$p1 + $slope * ($start - $f1)}]
            set to [expr {$p1 + $slope * ($stop - $f1)}]
            set power [expr {$power + ($at + $to) / 2 * ($stop - $start)}]
            continue
        }
        set exponent [expr {log($p2 / $p1) / log($f2 / $f1)}]
        set at [expr {$p1 * ($start / $f1) ** $exponent}]
        set span [expr {log($stop / $start)}]
        set power [expr {$power + $at * $start * $span * [growth [expr {($exponent + 1) * $span}]]}]
    }
    return [expr {sqrt($power)}]
}

# Figures of a small result file of NAME = NUMBER lines, as a dict of KEYS.
# The lines are read as ngspice::figures reads a run's printout, and a line
# of any other form or a missing key fails as well.
proc noise::results {path keys} {
    set name [file tail $path]
    set text [contents $path "result file"]

    set number 0
    foreach line [split $text \n] {
        incr number
        if {[string trim $line] ne "" && ![regexp {^[A-Za-z_]\w* = \S*\s*$} $line]} {
            error "noise: $name line $number: '[string trim $line]' is not NAME = VALUE"
        }
    }
    if {[catch {ngspice::figures $text} found]} {
        error "noise: $name: [string map {"ngspice: " ""} $found]"
    }
    set figures {}
    foreach key $keys {
        if {![dict exists $found $key]} {
            error "noise: $name holds no $key"
        }
        dict set figures $key [dict get $found $key]
    }
    return $figures
}
