# ---------------------------------------------------------------------------
# noise.test  Noise integrals, the noise bench and its post scripts
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel noise.tcl]
set cases [file join $root tests cases noise]
set runs  [makeDirectory noise]

set pi        [expr {acos(-1)}]
set boltzmann 1.380649e-23
set kelvin    300.15

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}

# Rows of DENSITY (a command prefix taking the frequency) at POINTS a
# decade from LOW to HIGH
proc law_rows {density points low high} {
    set count [expr {round($points * log10($high / $low))}]
    set rows {}
    for {set k 0} {$k <= $count} {incr k} {
        set frequency [expr {$low * ($high / $low) ** ($k / double($count))}]
        lappend rows [list $frequency [{*}$density $frequency]]
    }
    return $rows
}

proc flat {frequency} {
    return 2e-7
}

# Density whose square falls as 1/f, 1 uV/sqrt(Hz) at 100 Hz
proc pink {frequency} {
    expr {1e-6 * sqrt(100 / $frequency)}
}

proc falling {frequency} {
    expr {1e-6 * 100 / $frequency}
}

proc rising {frequency} {
    expr {1e-9 * ($frequency / 100) ** 2}
}

# Closed forms of the power over F1 to F2
proc flat_power {f1 f2} {
    expr {4e-14 * ($f2 - $f1)}
}

proc pink_power {f1 f2} {
    expr {1e-12 * 100 * log(double($f2) / $f1)}
}

proc falling_power {f1 f2} {
    expr {1e-12 * 1e4 * (1.0 / $f1 - 1.0 / $f2)}
}

proc rising_power {f1 f2} {
    expr {1e-18 * (double($f2) ** 5 - double($f1) ** 5) / (5 * 100.0 ** 4)}
}

# Writes ROWS as a wrdata spectrum at PATH
proc write_rows {path rows} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    foreach row $rows {
        puts $channel [format " %.8e  %.8e " {*}$row]
    }
    close $channel
}

# Runs the post script NAME on FOLDER, as {status figure_lines error_lines
# figures}
proc post {name folder} {
    set status [catch {
        exec [info nameofexecutable] [file join $::root benches $name] $folder
    } text]
    set figures [regexp -all -inline -line {^\w+ = .*$} $text]
    set errors [regexp -all -inline -line "^Error: [file rootname $name]: .*\$" $text]
    set values {}
    foreach line $figures {
        dict set values [lindex $line 0] [lindex $line 2]
    }
    list $status [llength $figures] [llength $errors] $values
}

# ---------------------------------------------------------------------------
# Integrals of power laws
# ---------------------------------------------------------------------------

test noise-rms-laws {flat, 1/f and f^2 spectra over the whole sweep, within 1e-6} -body {
    lmap law {flat pink falling rising} {
        set rows [law_rows $law 10 100 10e3]
        near [noise::rms $rows 100 10e3] [expr {sqrt([${law}_power 100 10e3])}] 1e-6
    }
} -result {1 1 1 1}

test noise-rms-band {a band inside the sweep, its ends cut from their segments} -body {
    lmap law {flat pink falling rising} {
        set rows [law_rows $law 10 100 10e3]
        near [noise::rms $rows 150 7300] [expr {sqrt([${law}_power 150 7300])}] 1e-6
    }
} -result {1 1 1 1}

test noise-rms-coarse {a power law is exact on a grid of three points} -body {
    set rows [law_rows falling 1 100 10e3]
    list [llength $rows] [near [noise::rms $rows 100 10e3] [expr {sqrt([falling_power 100 10e3])}] 1e-9]
} -result {3 1}

test noise-rms-zero {a segment that ends at zero is linear in the density squared} -body {
    set rows {{100 0} {5050 1e-6} {10000 1e-6}}
    near [noise::rms $rows 100 10e3] [expr {sqrt(1e-12 * (4950 / 2.0 + 4950))}] 1e-9
} -result 1

test noise-rms-ends {ends within 1e-6 of the band pass, ends past it fail} -body {
    set inside [law_rows flat 10 [expr {100 * (1 + 0.9e-6)}] [expr {10e3 * (1 - 0.9e-6)}]]
    list [near [noise::rms $inside 100 10e3] [expr {sqrt([flat_power 100 10e3])}] 1e-6] \
        [catch {noise::rms [law_rows flat 10 [expr {100 * (1 + 1.1e-6)}] 10e3] 100 10e3}] \
        [catch {noise::rms [law_rows flat 10 100 [expr {10e3 * (1 - 1.1e-6)}]] 100 10e3}]
} -result {1 1 1}

test noise-rms-empty-band {a band whose low end is not under its high end fails} -body {
    lmap band {{1000 1000} {2000 1000}} {
        list [catch {noise::rms [law_rows flat 10 100 10e3] {*}$band} message] $message
    }
} -result {{1 {noise: band 1000 to 1000 Hz is empty}} {1 {noise: band 2000 to 1000 Hz is empty}}}

# ---------------------------------------------------------------------------
# Hand calculation: R with C to ground
# ---------------------------------------------------------------------------

# 1 Mohm and 159 pF: the pole at 1.0 kHz
test noise-rc {.noise of an RC node against 4kTR/(2 pi R C) [atan - atan], within 5%} -body {
    set ohms 1e6
    set farads 159e-12
    set text [join [list "RC node noise" [ngspice::header tt 27] \
        "Vin IN 0 dc 0 ac 1" "R1 IN OUT $ohms" "C1 OUT 0 $farads" \
        .control "noise v(out) vin dec 50 100 10k" "setplot noise1" \
        "wrdata rc_noise.txt onoise_spectrum" .endc .end] \n]
    set folder [file join $runs rc]
    ngspice::run $folder [ngspice::deck $folder $text]
    set measured [noise::rms [noise::read [file join $folder rc_noise.txt]] 100 10e3]
    set tau [expr {2 * $pi * $ohms * $farads}]
    set power [expr {4 * $boltzmann * $kelvin * $ohms / $tau * (atan($tau * 10e3) - atan($tau * 100))}]
    set expected [expr {sqrt($power)}]
    set error [expr {100 * ($measured / $expected - 1)}]
    puts [format "noise rc: integrated %.6g uV, closed form %.6g uV, error %+.4f%%" \
        [expr {1e6 * $measured}] [expr {1e6 * $expected}] $error]
    expr {abs($error) < 5}
} -result 1

# ---------------------------------------------------------------------------
# Garbled and short spectra
# ---------------------------------------------------------------------------

proc spectrum {name} {
    set rows [noise::read [file join $::cases $name.txt]]
    noise::rms $rows 100 10e3
}

test noise-read-flat {three points of 100 nV/sqrt(Hz) integrate to 100 nV sqrt(9900 Hz)} -body {
    near [spectrum flat] [expr {1e-7 * sqrt(9900)}] 1e-12
} -result 1

test noise-read-missing {a missing spectrum fails} -body {
    spectrum absent
} -returnCodes error -result {noise: no spectrum absent.txt}

test noise-read-empty {an empty spectrum fails} -body {
    spectrum empty
} -returnCodes error -result {noise: spectrum empty.txt is empty}

test noise-read-three-columns {a line of three columns fails} -body {
    spectrum three_columns
} -returnCodes error -result {noise: three_columns.txt line 2: '1.00000000e+03  1.00000000e-07  0.0' is not a frequency and a density}

test noise-read-word {a word in place of a density fails} -body {
    spectrum word
} -returnCodes error -result {noise: word.txt line 2: '1.00000000e+03  noise' is not a frequency and a density}

test noise-read-nan {a density of NaN fails} -body {
    spectrum nan
} -returnCodes error -match glob -result {noise: nan.txt line 2: * is not a frequency and a density}

test noise-read-falling {a frequency that falls fails} -body {
    spectrum falling
} -returnCodes error -result {noise: falling.txt line 3: frequency 1.00000000e+03 does not rise}

test noise-read-negative {a negative density fails} -body {
    spectrum negative
} -returnCodes error -result {noise: negative.txt line 2: density -1.00000000e-07 is negative}

test noise-read-short {a spectrum of two points fails} -body {
    spectrum two_points
} -returnCodes error -result {noise: spectrum two_points.txt holds 2 points}

test noise-read-starts-high {a spectrum that starts above 100 Hz fails} -body {
    spectrum starts_high
} -returnCodes error -result {noise: the spectrum starts at 100.1 Hz, above 100 Hz}

test noise-read-ends-low {a spectrum that ends below 10 kHz fails} -body {
    spectrum ends_low
} -returnCodes error -result {noise: the spectrum ends at 9990 Hz, below 10000 Hz}

# ---------------------------------------------------------------------------
# Result file of the dr bench
# ---------------------------------------------------------------------------

test noise-results {the three figures of a result file} -body {
    noise::results [file join $cases dr_tap8.txt] {level_v fund_v hd3_pct}
} -result {level_v 0.05 fund_v 0.02 hd3_pct 0.98}

test noise-results-missing-key {a result file without fund_v fails} -body {
    noise::results [file join $cases dr_no_fund.txt] {level_v fund_v hd3_pct}
} -returnCodes error -result {noise: dr_no_fund.txt holds no fund_v}

test noise-results-twice {a key written twice fails} -body {
    noise::results [file join $cases dr_twice.txt] {level_v fund_v hd3_pct}
} -returnCodes error -result {noise: dr_twice.txt: fund_v is printed twice}

test noise-results-garbled {a value that is no number fails} -body {
    noise::results [file join $cases dr_garbled.txt] {level_v fund_v hd3_pct}
} -returnCodes error -result {noise: dr_garbled.txt: fund_v = '0.02V' is no number}

test noise-results-absent {a missing result file fails} -body {
    noise::results [file join $cases absent.txt] {fund_v}
} -returnCodes error -result {noise: no result file absent.txt}

# ---------------------------------------------------------------------------
# noise_post.tcl on hand-made spectra
# ---------------------------------------------------------------------------

# Folder NAME of 16 flat spectra, tap k at DENSITIES(k) V/sqrt(Hz)
proc taps_folder {name densities} {
    set folder [file join $::runs post $name]
    file delete -force $folder
    set tap 0
    foreach density $densities {
        write_rows [file join $folder noise_tap[incr tap].txt] \
            [law_rows [list apply {{value frequency} {set value}} $density] 10 100 10e3]
    }
    return $folder
}

# Densities 10 nV to 25 nV/sqrt(Hz), with 90 nV at tap NOISIEST
proc taps_densities {noisiest} {
    set densities [lmap k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {expr {1e-8 * (1 + 0.1 * $k)}}]
    lset densities [expr {$noisiest - 1}] 9e-8
    return $densities
}

# Figures of the post script against the flat spectra's rms
proc taps_right {values densities} {
    set right {}
    set tap 0
    foreach density $densities {
        set expected [expr {1e6 * $density * sqrt(9900)}]
        lappend right [near [dict get $values noise[incr tap]_uv] $expected 1e-4]
    }
    return $right
}

test noise-post-taps {the 16 figures and the greatest, the noisiest tap early} -body {
    set densities [taps_densities 2]
    lassign [post noise_post.tcl [taps_folder early $densities]] status count errors values
    list $status $count $errors [lsort -unique [taps_right $values $densities]] \
        [near [dict get $values noise_max_uv] [expr {1e6 * 9e-8 * sqrt(9900)}] 1e-4]
} -result {0 17 0 1 1}

test noise-post-late {the greatest with the noisiest tap late} -body {
    set densities [taps_densities 15]
    lassign [post noise_post.tcl [taps_folder late $densities]] status count errors values
    list $status [lsort -unique [taps_right $values $densities]] \
        [expr {[dict get $values noise_max_uv] == [dict get $values noise15_uv]}] \
        [near [dict get $values noise_max_uv] [expr {1e6 * 9e-8 * sqrt(9900)}] 1e-4]
} -result {0 1 1 1}

test noise-post-missing {a missing tap prints one Error line and no figure} -body {
    set folder [taps_folder missing [taps_densities 2]]
    file delete [file join $folder noise_tap9.txt]
    lrange [post noise_post.tcl $folder] 0 2
} -result {1 0 1}

test noise-post-garbled {a garbled tap prints one Error line and no figure} -body {
    set folder [taps_folder garbled [taps_densities 2]]
    file copy -force [file join $cases word.txt] [file join $folder noise_tap16.txt]
    lrange [post noise_post.tcl $folder] 0 2
} -result {1 0 1}

test noise-post-no-folder {the post script with no folder fails} -body {
    set status [catch {
        exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $root benches noise_post.tcl]
    } text]
    list $status [lindex [split $text \n] 0]
} -result {1 {Error: noise_post: no folder given and SIGNOFF_DIR unset}}

# ---------------------------------------------------------------------------
# dr_post.tcl
# ---------------------------------------------------------------------------

# Folder NAME holding the flat spectrum and the result file RESULT of the
# cases, either left out when empty
proc dr_folder {name spectrum result} {
    set folder [file join $::runs dr $name]
    file delete -force $folder
    file mkdir $folder
    if {$spectrum ne ""} {
        file copy [file join $::cases $spectrum.txt] [file join $folder noise_tap8.txt]
    }
    if {$result ne ""} {
        file copy [file join $::cases $result.txt] [file join $folder dr_tap8.txt]
    }
    return $folder
}

# 20 mV peak over 100 nV/sqrt(Hz) in 9900 Hz: 20 log10(14.142 mV / 9.9499 uV)
test noise-dr {a flat spectrum and fund_v of 20 mV give 63.054 dB} -body {
    lassign [post dr_post.tcl [dr_folder good flat dr_tap8]] status count errors values
    set expected [expr {20 * log10(0.02 / sqrt(2) / (1e-7 * sqrt(9900)))}]
    list $status $count $errors [format %.3f $expected] \
        [near [dict get $values dr8_db] $expected 1e-5] \
        [near [dict get $values noise8_uv] [expr {0.1 * sqrt(9900)}] 1e-5]
} -result {0 2 0 63.054 1 1}

test noise-dr-no-result {no dr_tap8.txt, as when the search counted no level, gives no figure} -body {
    lrange [post dr_post.tcl [dr_folder no_result flat ""]] 0 2
} -result {1 0 1}

test noise-dr-no-fund {a dr_tap8.txt without fund_v gives no figure} -body {
    lrange [post dr_post.tcl [dr_folder no_fund flat dr_no_fund]] 0 2
} -result {1 0 1}

test noise-dr-garbled {a garbled fund_v gives no figure} -body {
    lrange [post dr_post.tcl [dr_folder garbled flat dr_garbled]] 0 2
} -result {1 0 1}

test noise-dr-no-spectrum {a missing tap 8 spectrum gives no figure} -body {
    lrange [post dr_post.tcl [dr_folder no_spectrum "" dr_tap8]] 0 2
} -result {1 0 1}

test noise-dr-garbled-spectrum {a garbled tap 8 spectrum gives no figure} -body {
    lrange [post dr_post.tcl [dr_folder bad_spectrum word dr_tap8]] 0 2
} -result {1 0 1}

# ---------------------------------------------------------------------------
# The noise bench on resistor taps
# ---------------------------------------------------------------------------

# Runs benches/noise.sp on the cases' cascade16 in a project folder of its
# own, whose bias include selects KLU as the cascade's does, and returns
# the run's folder. EDIT, a regsub pattern and its replacement, changes
# the deck first.
proc bench_run {name {edit {}}} {
    set project [file join $::runs bench $name project]
    file mkdir [file join $project build spice]
    set bias [open [file join $project build spice cascade16_bias.spice] w]
    puts $bias [join [list "* bias of the resistor taps" ".option klu gminsteps=0" \
        ".param iref_hi=1e-8 iref_lo=1e-8"] \n]
    close $bias
    set folder [file join $::runs bench $name run]
    set text [ngspice::bench [file join $::root benches noise.sp] tt \
        [list [file join $::cases cascade16.spice]] $project]
    if {$edit ne ""} {
        if {![regsub [lindex $edit 0] $text [lindex $edit 1] text]} {
            error "the deck holds no '[lindex $edit 0]'"
        }
    }
    ngspice::run $folder [ngspice::deck $folder $text]
    return $folder
}

# RMS microvolts of tap K, R = k x 100k with 1 nF
proc bench_expected {k} {
    set ohms [expr {$k * 1e5}]
    set tau [expr {2 * $::pi * $ohms * 1e-9}]
    expr {1e6 * sqrt(4 * $::boltzmann * $::kelvin * $ohms / $tau
        * (atan($tau * 10e3) - atan($tau * 100)))}
}

set bench_folder [bench_run taps]

test noise-bench-taps {each tap's file holds its own tap's spectrum, within 0.2%} -body {
    lassign [post noise_post.tcl $bench_folder] status count errors values
    set right {}
    foreach k {1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16} {
        lappend right [near [dict get $values noise${k}_uv] [bench_expected $k] 2e-3]
    }
    list $status $count [lsort -unique $right] \
        [expr {[dict get $values noise_max_uv] == [dict get $values noise2_uv]}]
} -result {0 17 1 1}

test noise-bench-points {each spectrum holds 41 points from 100 Hz to 10 kHz} -body {
    lsort -unique [lmap k {1 8 16} {
        set rows [noise::read [file join $bench_folder noise_tap$k.txt]]
        list [llength $rows] [lindex $rows 0 0] [lindex $rows end 0]
    }]
} -result {{41 100.0 10000.0}}

test noise-bench-stale {with the plots kept from tap to tap, tap 2's sweep fails} -body {
    list [catch {bench_run stale {{\n  destroy all\n} "\n"}} message] $message \
        [lsort [glob -nocomplain -tails -directory [file join $runs bench stale run] noise_tap*]]
} -result {1 {ngspice: Error: noise bench: the sweep of tap 2 left plot noise4 in place of noise2} noise_tap1.txt}

test noise-bench-klu {the sweeps fail under the bias include's KLU without option sparse} -body {
    list [catch {bench_run klu {{\noption sparse\n} "\n"}} message] $message
} -result {1 {ngspice: Error: Noise simulation is not (yet) supported with 'option KLU'.}}

cleanupTests
