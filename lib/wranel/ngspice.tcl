# ---------------------------------------------------------------------------
# ngspice.tcl  Batch ngspice runs and their printed figures
# ---------------------------------------------------------------------------

namespace eval ngspice {
    variable pdk_root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    variable pdk      [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    variable options  "rshunt=1e15 gmin=1e-15"
    variable project  [file dirname [file dirname [file dirname [file normalize [info script]]]]]

    # One thread a run, and the kit's HSPICE compatibility for sky130
    variable init {
        set num_threads=1
        set ngbehavior=hsa
        set ng_nomodcheck
    }

    # Words of the kit's file names for each resistor and capacitor corner
    # of a crossing: the parameter files, then the rescap files
    variable passives {
        low     {low  low}
        nominal {nom  typical}
        high    {high high}
    }

    # Lines that make a run's results worthless
    variable failures {^\s*(Error|ERROR|Fatal|FATAL)\y|^Warning from checkvalid|simulation\(s\) aborted|Timestep too small|no such command|Unable to open input file|^Undefined parameter}
}

# Model lines of the kit at one process corner, which must be a section of
# the kit's combined library
proc ngspice::models {corner} {
    variable pdk_root
    variable pdk
    if {![file isdirectory [file join $pdk_root $pdk]]} {
        error "ngspice: no kit '$pdk' under $pdk_root"
    }
    set library [file join $pdk_root $pdk libs.tech combined sky130.lib.spice]
    if {![file readable $library]} {
        error "ngspice: no sky130 models at $library"
    }
    set channel [open $library]
    set sections [regexp -all -inline -line -nocase {^\.lib\s+(\S+)\s*$} [read $channel]]
    close $channel
    if {$corner ni [lmap {- name} $sections {set name}]} {
        error "ngspice: the $pdk library has no corner '$corner'"
    }
    return ".lib $library $corner"
}

# Header for a deck of the project's own: models, options, temperature
proc ngspice::header {corner {temp 27}} {
    variable options
    return [join [list [models $corner] ".option $options" ".temp $temp" ".param vdd=1.8"] \n]
}

# Header at a crossing of process, resistor and capacitor corners (low,
# nominal or high), supply and temperature. It is built from the kit's
# continuous models, as the sign-off's is, with the corners chosen apart and
# no mismatch. The combined library's sections pair ss and ff with nominal
# resistors and capacitors only, so its files are included one by one.
proc ngspice::crossing {process resistors capacitors vdd temp} {
    variable pdk_root
    variable pdk
    variable options
    variable passives
    set kit [file join $pdk_root $pdk]
    if {![file isdirectory $kit]} {
        error "ngspice: no kit '$pdk' under $pdk_root"
    }
    set combined [file join $kit libs.tech combined]
    if {![file readable [file join $combined continuous parameters_fet_$process.spice]]} {
        error "ngspice: the $pdk kit has no process '$process'"
    }
    foreach {kind corner} [list resistor $resistors capacitor $capacitors] {
        if {![dict exists $passives $corner]} {
            error "ngspice: no $kind corner '$corner', only low, nominal and high"
        }
    }
    foreach {name value} [list supply $vdd temperature $temp] {
        if {![number $value]} {
            error "ngspice: the $name '$value' is no number"
        }
    }
    lassign [dict get $passives $resistors] res_parameters res_rescap
    lassign [dict get $passives $capacitors] cap_parameters cap_rescap

    # Kit files in the order of the combined library's sections
    set files [list \
        continuous/parameters_fet_$process.spice \
        continuous/parameters_res_$res_parameters.spice \
        continuous/parameters_cap_$cap_parameters.spice \
        continuous/models_global.spice \
        continuous/models_fet.spice \
        continuous/models_bjt.spice \
        continuous/models_diodes.spice \
        continuous/models_resistors.spice \
        continuous/models_capacitors.spice \
        corners/$process.spice \
        corners/$process/specialized_cells.spice \
        rescap/res_${res_rescap}__cap_$cap_rescap.spice \
        rescap/res_${res_rescap}__cap_${cap_rescap}__lin.spice]

    set lines [list \
        ".param MC_MM_SWITCH=0" \
        ".param MC_PR_SWITCH=0" \
        ".param corner_factor=1" \
        ".param process_mc_factor=1" \
        ".param mismatch_factor=1"]
    foreach name $files {
        set path [file join $combined $name]
        if {![file readable $path]} {
            error "ngspice: the $pdk kit has no $name in [file join libs.tech combined]"
        }
        lappend lines ".include $path"
    }
    lappend lines ".option $options" ".temp $temp" ".param vdd=$vdd"
    return [join $lines \n]
}

# Run folder of a bench's post script: its one argument, else the
# SIGNOFF_DIR that signoff sets
proc ngspice::post_folder {arguments} {
    if {[llength $arguments] == 1} {
        return [lindex $arguments 0]
    }
    if {[llength $arguments] > 1} {
        error "one run folder expected, [llength $arguments] given"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        return $::env(SIGNOFF_DIR)
    }
    error "no folder given and SIGNOFF_DIR unset"
}

# Write TEXT as the deck run.sp of FOLDER, and return its path
proc ngspice::deck {folder text} {
    file mkdir $folder
    set path [file join $folder run.sp]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}

# Run the deck file DECK from FOLDER and return what ngspice printed. The
# deck's relative includes are read from its own folder. A run that prints
# an error line or exits non-zero fails.
proc ngspice::run {folder deck} {
    variable init
    if {![file readable $deck]} {
        error "ngspice: no deck $deck"
    }
    set deck [file normalize $deck]
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel [join [lmap line [split [string trim $init] \n] {string trim $line}] \n]
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck 2>@1} text options]
    cd $here
    set channel [open [file join $folder run.log] w]
    puts $channel $text
    close $channel
    set code NONE
    if {$failed} {
        set code [lindex [dict get $options -errorcode] 0]
    }
    if {$code eq "POSIX"} {
        error "ngspice: not found on PATH"
    }
    set bad [errors $text]
    if {[llength $bad] > 0} {
        error "ngspice: [string trim [lindex $bad 0]]"
    }
    if {$failed && $code eq "CHILDSTATUS"} {
        error "ngspice: exit [lindex [dict get $options -errorcode] 2], see [file join $folder run.log]"
    } elseif {$failed && $code ne "NONE"} {
        error "ngspice: $text"
    }
    return $text
}

# Lines of TEXT that void a run
proc ngspice::errors {text} {
    variable failures
    return [lsearch -all -inline -regexp [split $text \n] $failures]
}

# A number, NaN and Inf excluded
proc ngspice::number {value} {
    expr {[string is double -strict $value] && ![catch {expr {abs($value) < Inf}} finite]
        && $finite}
}

# Figures NAME = NUMBER that TEXT prints, as a dict. No figure at all, a
# figure printed twice or a value that is no number, NaN or Inf fails.
proc ngspice::figures {text} {
    set found {}
    foreach line [split $text \n] {
        if {![regexp {^([A-Za-z_]\w*) = (\S*)\s*$} $line - name value]} {
            continue
        }
        if {![number $value]} {
            error "ngspice: $name = '$value' is no number"
        }
        if {[dict exists $found $name]} {
            error "ngspice: $name is printed twice"
        }
        dict set found $name $value
    }
    if {[dict size $found] == 0} {
        error "ngspice: the run printed no figure"
    }
    return $found
}

# Figures of one run of DECK in FOLDER
proc ngspice::measure {folder deck} {
    return [figures [run $folder $deck]]
}

# Text of a bench deck at CORNER with the project's SPICE cells included
# from CELLS (paths). Its title stays first and its relative includes are
# made whole, so it can run from any folder. $ROOT in an include stands for
# ROOT, the project's folder unless given, as it does under signoff.
proc ngspice::bench {path corner cells {root ""}} {
    variable project
    if {$root eq ""} {
        set root $project
    }
    if {![file readable $path]} {
        error "ngspice: no bench $path"
    }
    set channel [open $path]
    set lines [split [read $channel] \n]
    close $channel
    set folder [file dirname [file normalize $path]]

    set body {}
    foreach line [lrange $lines 1 end] {
        if {[regexp -nocase {^(\s*\.include\s+)"?([^"\s]+)"?\s*$} $line - keyword name]} {
            if {[string match {$ROOT/*} $name]} {
                set line "$keyword[file join $root [string range $name 6 end]]"
            } elseif {[file pathtype $name] eq "relative"} {
                set line "$keyword[file join $folder $name]"
            }
        }
        lappend body $line
    }
    set includes {}
    foreach cell $cells {
        if {![file readable $cell]} {
            error "ngspice: no cell netlist $cell"
        }
        lappend includes ".include [file normalize $cell]"
    }
    return [join [list [lindex $lines 0] [header $corner] {*}$includes {*}$body] \n]
}
