# ---------------------------------------------------------------------------
# cochlea.tcl  Sizing dictionary of the cochlea cells
# ---------------------------------------------------------------------------
# The values are the plan's baseline, entered by hand until wranel size
# writes this dictionary. Lengths are in um.

set cochlea {
    unit {
        mos {w 4.0 l 4.0}
        mim {w 22.21 l 22.21}
    }
    ota {
        input {model nfet_01v8 w 4.0 l 4.0 units 1}
        bump  {model nfet_01v8 w 4.0 l 4.0 units 2}
        tail  {model nfet_01v8 w 4.0 l 4.0 units 2}
        load  {model pfet_01v8 w 4.0 l 4.0 units 1}
    }
    mimpair {
        c1 {model cap_mim_m3_1 w 22.21 l 22.21 units 4 farads 4e-12}
        c2 {model cap_mim_m3_1 w 22.21 l 22.21 units 4 farads 4e-12}
    }
}
