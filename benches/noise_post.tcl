# ---------------------------------------------------------------------------
# noise_post.tcl  Integrated velocity noise of the 16 taps
# ---------------------------------------------------------------------------
# Reads the spectra that benches/noise.sp wrote in SIGNOFF_DIR (or the
# folder given) and prints each tap's rms noise over the band, and the
# greatest. Any missing or garbled spectrum prints one Error line and
# exits 1, and no figure is printed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel noise.tcl]

lassign $noise::band low high

if {[catch {ngspice::post_folder $argv} folder]} {
    puts "Error: noise_post: $folder"
    exit 1
}

set lines {}
set greatest ""
if {[catch {
    for {set tap 1} {$tap <= 16} {incr tap} {
        set rows [noise::read [file join $folder noise_tap$tap.txt]]
        set microvolts [expr {1e6 * [noise::rms $rows $low $high]}]
        lappend lines [format "noise%d_uv = %.5g" $tap $microvolts]
        if {$greatest eq "" || $microvolts > $greatest} {
            set greatest $microvolts
        }
    }
} message]} {
    puts "Error: noise_post: $message"
    exit 1
}

lappend lines [format "noise_max_uv = %.5g" $greatest]
puts [join $lines \n]
