# ---------------------------------------------------------------------------
# ngspice.test  Batch runner and figure reader
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel ngspice.tcl]
set cases [file join $root tests cases ngspice]
set runs  [makeDirectory ngspice]

proc figures {name} {
    ngspice::measure [file join $::runs $name] [file join $::cases $name.sp]
}

test ngspice-divider {a divider of 3k over 1k prints 0.25 V} -body {
    figures divider
} -result {out_v 0.25}

test ngspice-error-line {an Error line voids the figures printed before it} -body {
    figures error_line
} -returnCodes error -match glob -result {ngspice: *nowhere*}

test ngspice-garbled {a figure that is no number fails} -body {
    figures garbled
} -returnCodes error -result {ngspice: out_v = '0.25V' is no number}

test ngspice-nan {a figure of NaN fails} -body {
    figures nan
} -returnCodes error -result {ngspice: out_v = 'nan' is no number}

test ngspice-twice {a figure printed twice fails} -body {
    figures twice
} -returnCodes error -result {ngspice: out_v is printed twice}

test ngspice-silent {a run that prints no figure fails} -body {
    figures silent
} -returnCodes error -result {ngspice: the run printed no figure}

test ngspice-no-deck {a missing deck fails} -body {
    figures absent
} -returnCodes error -match glob -result {ngspice: no deck *absent.sp}

test ngspice-no-tool {ngspice missing from PATH fails} -setup {
    set saved $env(PATH)
    set env(PATH) [makeDirectory empty_path]
} -body {
    figures divider
} -cleanup {
    set env(PATH) $saved
} -returnCodes error -result {ngspice: not found on PATH}

test ngspice-corner {a corner the kit lacks fails} -body {
    ngspice::header xx
} -returnCodes error -result "ngspice: the $ngspice::pdk library has no corner 'xx'"

test ngspice-kit-corner {a corner of the kit's library other than tt, ss and ff is taken} -body {
    lindex [ngspice::models sf] end
} -result sf

test ngspice-nokit {a kit that is not installed fails} -setup {
    set saved $ngspice::pdk
    set ngspice::pdk nokit
} -body {
    ngspice::header tt
} -cleanup {
    set ngspice::pdk $saved
} -returnCodes error -result "ngspice: no kit 'nokit' under $ngspice::pdk_root"

test ngspice-no-models {a kit folder without the combined library fails} -setup {
    set saved $ngspice::pdk_root
    set ngspice::pdk_root [makeDirectory kits]
    file mkdir [file join $ngspice::pdk_root $ngspice::pdk]
} -body {
    ngspice::header tt
} -cleanup {
    set ngspice::pdk_root $saved
} -returnCodes error -match glob -result {ngspice: no sky130 models at *kits*}

test ngspice-bench-includes {a bench's relative include is made whole} -body {
    set text [ngspice::bench [file join $root benches hd3.sp] tt {}]
    list [lindex [split $text \n] 0] \
        [regexp -line "^\\s*\\.include [file join $root benches measure.inc]\$" $text]
} -result {{hd3 bench of the section} 1}

test ngspice-bench-root {$ROOT in a bench's include is the project's folder, or the one given} -body {
    set bench_ac [file join $root benches ac.sp]
    set bench_given [file join $runs elsewhere]
    list [regexp -line "^\\.include [file join $root build spice cascade16_bias.spice]\$" \
            [ngspice::bench $bench_ac tt {}]] \
        [regexp -line "^\\.include [file join $bench_given build spice cascade16_bias.spice]\$" \
            [ngspice::bench $bench_ac tt {} $bench_given]] \
        [string match {*$ROOT*} [ngspice::bench $bench_ac tt {}]]
} -result {1 1 0}

test ngspice-bench-no-cell {a bench with a missing cell netlist fails} -body {
    ngspice::bench [file join $root benches hd3.sp] tt [file join $runs none.spice]
} -returnCodes error -match glob -result {ngspice: no cell netlist *none.spice}

cleanupTests
