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
        [regexp -line "^\\s*\\.include [file join $root benches measure.inc]\$" $text] \
        [regexp -line "^\\.include [file join $root build spice section_bias.spice]\$" $text]
} -result {{hd3 bench of the section} 1 1}

# ---------------------------------------------------------------------------
# Header at a crossing
# ---------------------------------------------------------------------------

# Kit files of a crossing's header, named from the combined library
proc crossing_files {header} {
    set combined [file join $ngspice::pdk_root $ngspice::pdk libs.tech combined]
    lmap {- path} [regexp -all -inline -line {^\.include (\S+)$} $header] {
        string range $path [string length $combined/] end
    }
}

test ngspice-crossing {ss with high R and C at 1.8 V and -40 C takes those files and runs} -body {
    set header [ngspice::crossing ss high high 1.8 -40]
    set folder [file join $runs crossing]
    set figures [ngspice::measure $folder [ngspice::deck $folder [join [list \
        "Diode-connected nfet at a crossing" $header \
        "Vdd VDD 0 {vdd}" "Iref VDD D 10n" \
        "Xn D D 0 0 sky130_fd_pr__nfet_01v8 W=4.0 L=4.0" \
        .control op "let value = v(vdd)" {echo vdd_v = $&value} \
        "let value = v(d)" {echo gate_v = $&value} .endc .end] \n]]]
    list [crossing_files $header] \
        [lsearch -all -inline -regexp [split $header \n] {^\.(param|temp|option) }] \
        [dict get $figures vdd_v] [expr {[dict get $figures gate_v] > 0.3}]
} -result {{continuous/parameters_fet_ss.spice continuous/parameters_res_high.spice continuous/parameters_cap_high.spice continuous/models_global.spice continuous/models_fet.spice continuous/models_bjt.spice continuous/models_diodes.spice continuous/models_resistors.spice continuous/models_capacitors.spice corners/ss.spice corners/ss/specialized_cells.spice rescap/res_high__cap_high.spice rescap/res_high__cap_high__lin.spice} {{.param MC_MM_SWITCH=0} {.param MC_PR_SWITCH=0} {.param corner_factor=1} {.param process_mc_factor=1} {.param mismatch_factor=1} {.option rshunt=1e15 gmin=1e-15} {.temp -40} {.param vdd=1.8}} 1.8 1}

test ngspice-crossing-nominal {nominal passives take the kit's nom and typical files} -body {
    lrange [crossing_files [ngspice::crossing ff nominal nominal 1.62 85]] end-1 end
} -result {rescap/res_typical__cap_typical.spice rescap/res_typical__cap_typical__lin.spice}

test ngspice-crossing-process {a process the kit lacks fails} -body {
    ngspice::crossing xx nominal nominal 1.8 27
} -returnCodes error -result "ngspice: the $ngspice::pdk kit has no process 'xx'"

test ngspice-crossing-resistor {a resistor corner other than low, nominal and high fails} -body {
    ngspice::crossing tt typical nominal 1.8 27
} -returnCodes error -result {ngspice: no resistor corner 'typical', only low, nominal and high}

test ngspice-crossing-capacitor {a capacitor corner other than low, nominal and high fails} -body {
    ngspice::crossing tt nominal hi 1.8 27
} -returnCodes error -result {ngspice: no capacitor corner 'hi', only low, nominal and high}

# The kit pairs high and low passives only with each other
test ngspice-crossing-file {high R with nominal C, which the kit has no file for, fails} -body {
    ngspice::crossing tt high nominal 1.8 27
} -returnCodes error -result {ngspice: the sky130A kit has no rescap/res_high__cap_typical.spice in libs.tech/combined}

test ngspice-crossing-garbled {a supply or temperature that is no number fails} -body {
    list [catch {ngspice::crossing tt nominal nominal 1.8V 27} supply] $supply \
        [catch {ngspice::crossing tt nominal nominal 1.8 {}} temperature] $temperature
} -result {1 {ngspice: the supply '1.8V' is no number} 1 {ngspice: the temperature '' is no number}}

test ngspice-crossing-nokit {a crossing of a kit that is not installed fails} -setup {
    set saved $ngspice::pdk
    set ngspice::pdk nokit
} -body {
    ngspice::crossing tt nominal nominal 1.8 27
} -cleanup {
    set ngspice::pdk $saved
} -returnCodes error -result "ngspice: no kit 'nokit' under $ngspice::pdk_root"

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

# ---------------------------------------------------------------------------
# Post scripts' folder
# ---------------------------------------------------------------------------

test ngspice-post-folder-argument {a post script's one argument is its folder, over SIGNOFF_DIR} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) /run/from/signoff
} -body {
    list [ngspice::post_folder {given}] [ngspice::post_folder {}]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
} -result {given /run/from/signoff}

test ngspice-post-folder-none {no argument and no SIGNOFF_DIR fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    ngspice::post_folder {}
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {no folder given and SIGNOFF_DIR unset}

test ngspice-post-folder-two {two arguments fail} -body {
    ngspice::post_folder {one two}
} -returnCodes error -result {one run folder expected, 2 given}

cleanupTests
