# pfet_01v8_ff.tcl written by wranel: bin/wranel fit --device pfet_01v8 --corner ff --temp 27
set fit {
    device   pfet_01v8
    corner   ff
    temp     27
    kit      sky130A
    w        4.0
    l        4.0
    window   {1e-12  30e-12}
    points   102
    kappa    0.79805
    i0       4.5301e-19
    ut       0.026805
    rms      0.032
    check    {vg 0.8 vs 0.2 gm_over_id 29.991 slope_error_pct -0.73 ut_over_kt 1.0364}
}
