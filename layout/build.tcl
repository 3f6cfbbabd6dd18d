# ---------------------------------------------------------------------------
# build.tcl  Draws one cell in batch Magic and writes its GDS
# ---------------------------------------------------------------------------
# Run from the cell's own run folder:
#   CELL=ota ROOT=/path/to/project magic -dnull -noconsole -rcfile RC build.tcl

# Magic's quit always exits with status 0, so a failure leaves through exit.
if {[catch {
    set root $env(ROOT)
    set cell $env(CELL)
    source [file join $root lib wranel sizing.tcl]
    source [file join $root layout common.tcl]
    source [file join $root layout $cell.tcl]

    set sizes [sizing::load [file join $root build sizing cochlea.tcl]]
    draw_$cell $sizes
    load $cell
    select top cell

    # Written aside and renamed, so a broken run leaves no GDS behind
    set gds [file join $root build gds $cell.gds]
    file mkdir [file dirname $gds]
    file delete -force $gds $gds.partial
    gds write $gds.partial
    if {![file exists $gds.partial] || [file size $gds.partial] == 0} {
        error "gds write gave no output"
    }
    file rename -force $gds.partial $gds
} message]} {
    puts stderr "layout $env(CELL): $message"
    puts stderr $::errorInfo
    exit 1
}
quit -noprompt
