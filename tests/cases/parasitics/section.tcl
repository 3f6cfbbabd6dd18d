# section.tcl written by wranel: bin/wranel parasitics --extracted build/extracted/section.spice
set parasitics {
    cell     section
    source   build/extracted/section.spice
    ab       9.39293e-14
    ae       1.0459e-15
    be       1.15576e-14
    a        1.57997e-14
    b        8.27681e-14
    e        1.16666e-13
}
