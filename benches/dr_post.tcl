# ---------------------------------------------------------------------------
# dr_post.tcl  Dynamic range at tap 8 from the dr bench's files
# ---------------------------------------------------------------------------
# Reads the tap 8 noise spectrum and the level search's result that
# benches/dr.sp wrote in SIGNOFF_DIR (or the folder given), and prints the
# tap's rms noise over the band and its dynamic range. The deck writes no
# result file when its search counted no level. Any missing or garbled
# file prints one Error line and exits 1, and no figure is printed.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel noise.tcl]

lassign $noise::band low high

if {[catch {ngspice::post_folder $argv} folder]} {
    puts "Error: dr_post: $folder"
    exit 1
}

if {[catch {
    set volts [noise::rms [noise::read [file join $folder noise_tap8.txt]] $low $high]
    if {$volts <= 0} {
        error "the tap 8 spectrum holds no noise"
    }
    set result [noise::results [file join $folder dr_tap8.txt] {level_v fund_v hd3_pct}]
    set fundamental [dict get $result fund_v]
    if {$fundamental <= 0} {
        error "dr_tap8.txt: fund_v = $fundamental is not positive"
    }
    set range [expr {20 * log10($fundamental / sqrt(2) / $volts)}]
} message]} {
    puts "Error: dr_post: $message"
    exit 1
}

puts [format "noise8_uv = %.5g" [expr {1e6 * $volts}]]
puts [format "dr8_db = %.5g" $range]
