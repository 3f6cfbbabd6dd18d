# ---------------------------------------------------------------------------
# build.tcl  Draws one cell in batch Magic and writes its GDS
# ---------------------------------------------------------------------------
# Run from the cell's own run folder:
#   CELL=ota ROOT=/path/to/project magic -dnull -noconsole -rcfile RC build.tcl

set root $env(ROOT)
set cell $env(CELL)
source [file join $root lib wranel sizing.tcl]
source [file join $root layout common.tcl]
source [file join $root layout $cell.tcl]

if {[catch {
    set sizes [sizing::load [file join $root design cochlea.tcl]]
    draw_$cell $sizes
    load $cell
    select top cell
    file mkdir [file join $root build gds]
    gds write [file join $root build gds $cell.gds]
} message]} {
    puts stderr "layout $cell: $message"
    quit -noprompt
    exit 1
}
quit -noprompt
