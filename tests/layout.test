# ---------------------------------------------------------------------------
# layout.test  Unit patterns of the fluid resistor's generator
# ---------------------------------------------------------------------------

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib wranel sizing.tcl]
source [file join $root layout cres.tcl]
set baseline [sizing::load [file join $root tests cases sizing baseline.tcl]]

# Centroid of ROLE over ROWS, in unit pitches from the block's middle, each
# row centred on it
proc layout_centroid {rows role} {
    set count [llength $rows]
    set sum_x 0.0
    set sum_y 0.0
    set units 0
    for {set row 0} {$row < $count} {incr row} {
        set line [lindex $rows $row]
        set length [llength $line]
        for {set k 0} {$k < $length} {incr k} {
            if {[lindex $line $k] eq $role} {
                set sum_x [expr {$sum_x + $k - ($length - 1) / 2.0}]
                set sum_y [expr {$sum_y + $row - ($count - 1) / 2.0}]
                incr units
            }
        }
    }
    list $units [format %.3f [expr {$sum_x / $units}]] [format %.3f [expr {$sum_y / $units}]]
}

# SIZES with the body of the pair of TYPE on NET
proc layout_body {sizes type net} {
    dict set sizes cres body $type $net
    return $sizes
}

# Every block of SIZES as {block role units x y}
proc layout_blocks {sizes} {
    set result {}
    foreach {name roles kind body well} [cres::blocks $sizes] {
        set rows [cres::rows $sizes $roles]
        foreach role $roles {
            lappend result [list $name $role {*}[layout_centroid $rows $role]]
        }
    }
    return $result
}

test layout-cres-centroids {every ratio of the baseline is centred on its block; bias_p's odd count leaves it 1/26 row low} -body {
    join [layout_blocks $baseline] \n
} -result {well bias_p 13 0.000 -0.038
well res_p 4 0.000 0.000
sub down_d 8 0.000 0.000
sub down_o 4 0.000 0.000
sub sink 4 0.000 0.000
iso bias_n 12 0.000 0.000
iso res_n 4 0.000 0.000
mirror mirror_d 30 0.000 0.000
mirror mirror_p 4 0.000 0.000
mirror mirror_n 2 0.000 0.000}

test layout-cres-dummies {every row has one dummy at each end and none inside} -body {
    set found {}
    foreach {name roles kind body well} [cres::blocks $baseline] {
        foreach units [cres::rows $baseline $roles] {
            lappend found [list [lindex $units 0] [lindex $units end] \
                [llength [lsearch -all [lrange $units 1 end-1] dummy]]]
        }
    }
    lsort -unique $found
} -result {{dummy dummy 0}}

test layout-cres-shares {the remainder of a count goes to mirrored rows, least filled first} -body {
    list [cres::shares {a b} {30 2} 4] [cres::shares {a b} {13 4} 2] [cres::shares {a} {5} 3] [cres::shares {a} {4} 3]
} -result {{{7 8 8 7} {1 0 0 1}} {{7 6} {2 2}} {{2 1 2}} {{1 2 1}}}

test layout-cres-pattern {minority roles sit mirrored about the row's middle} -body {
    list [cres::pattern {b r} {6 2}] [cres::pattern {b r} {7 2}] [cres::pattern {b r s} {4 2 2}]
} -result {{dummy b r b b b b r b dummy} {dummy b r b b b b b r b dummy} {dummy s r b b b b r s dummy}}

test layout-cres-full {a row with no free place left fails} -body {
    cres::free {1 1 1} 1 0
} -returnCodes error -result {cres: no free places left in a row of 3}

test layout-cres-body-substrate {an nfet pair on VSS is drawn on the substrate} -body {
    lrange [cres::blocks [layout_body $baseline nfet VSS]] 10 14
} -result {iso {bias_n res_n} p VSS {}}

test layout-cres-body-refused {a pfet pair off T, or an nfet pair on another net, is refused} -body {
    list [catch {cres::blocks [layout_body $baseline pfet VDD]} pfet] $pfet \
        [catch {cres::blocks [layout_body $baseline nfet nokit]} nfet] $nfet
} -result {1 {cres: the layout draws the pfet pair in a well on T, not on VDD} 1 {cres: no layout for the nfet pair on nokit}}

cleanupTests
