# pfet_01v8_ss.tcl written by wranel: bin/wranel fit --device pfet_01v8 --corner ss --temp 27
set fit {
    device   pfet_01v8
    corner   ss
    temp     27
    kit      sky130A
    w        4.0
    l        4.0
    window   {1e-12  30e-12}
    points   103
    kappa    0.79788
    i0       2.4641e-19
    ut       0.026834
    rms      0.0322
    check    {vg 0.82 vs 0.2 gm_over_id 29.976 slope_error_pct -0.81 ut_over_kt 1.0375}
}
