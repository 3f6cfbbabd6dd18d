# pfet_01v8_tt.tcl written by wranel: bin/wranel fit --device pfet_01v8 --corner tt --temp 27
set fit {
    device   pfet_01v8
    corner   tt
    temp     27
    kit      sky130A
    w        4.0
    l        4.0
    window   {1e-12  30e-12}
    points   103
    kappa    0.79795
    i0       3.3596e-19
    ut       0.026829
    rms      0.0321
    check    {vg 0.81 vs 0.2 gm_over_id 29.984 slope_error_pct -0.81 ut_over_kt 1.0373}
}
