# nfet_01v8_ss.tcl written by wranel: bin/wranel fit --device nfet_01v8 --corner ss --temp 27
set fit {
    device   nfet_01v8
    corner   ss
    temp     27
    kit      sky130A
    w        4.0
    l        4.0
    window   {10e-12 2e-9}
    points   175
    kappa    0.7946
    i0       9.0704e-14
    ut       0.028992
    rms      0.0434
    check    {vg 0.52 vs 0.2 gm_over_id 27.565 slope_error_pct -0.57 ut_over_kt 1.1209}
}
