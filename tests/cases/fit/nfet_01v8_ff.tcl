# nfet_01v8_ff.tcl written by wranel: bin/wranel fit --device nfet_01v8 --corner ff --temp 27
set fit {
    device   nfet_01v8
    corner   ff
    temp     27
    kit      sky130A
    w        4.0
    l        4.0
    window   {10e-12 2e-9}
    points   174
    kappa    0.79475
    i0       2.171e-13
    ut       0.028955
    rms      0.0435
    check    {vg 0.49 vs 0.2 gm_over_id 27.572 slope_error_pct -0.45 ut_over_kt 1.1195}
}
