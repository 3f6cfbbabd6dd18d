# ---------------------------------------------------------------------------
# cres_post.tcl  Swing and channel harmonics from the cres bench's traces
# ---------------------------------------------------------------------------
# Reads the traces that benches/cres.sp wrote in SIGNOFF_DIR (or the folder
# given) and prints the figures. Any missing or garbled trace prints one
# Error line and exits 1, and no figure is printed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel channel.tcl]

# Grid of the bench's transients
set points  256
set periods 5
set window  2
set probe   0.001

if {[catch {ngspice::post_folder $argv} folder]} {
    puts "Error: cres_post: $folder"
    exit 1
}

set lines {}
set worst {}
if {[catch {
    foreach stage {s1 s16} {
        foreach frequency {f0 f10} {
            set traces [channel::load $folder $stage $frequency]
            lassign [dict get $traces {1 1}] times
            if {[llength $times] != $periods * $points + 1} {
                error "channel: $stage $frequency traces hold [llength $times] points, not [expr {$periods * $points + 1}]"
            }
            set hertz [expr {1.0 / ($points * ([lindex $times 1] - [lindex $times 0]))}]
            set figures [channel::figures $traces $hertz $probe $window $points]
            foreach key {swing hd2 hd3} {
                set value [dict get $figures ${key}_pct]
                lappend lines [format "%s_%s_%s_pct = %.5g" $key $frequency $stage $value]
                dict set worst $key $frequency $stage $value
            }
        }
    }
} message]} {
    puts "Error: cres_post: $message"
    exit 1
}

# Worst of the two stages at f0
foreach key {swing hd2 hd3} {
    lappend lines [format "%s_f0_pct = %.5g" $key \
        [lindex [channel::greatest [dict get $worst $key f0]] 1]]
}
puts [join $lines \n]
