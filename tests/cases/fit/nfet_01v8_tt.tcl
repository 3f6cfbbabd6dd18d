# nfet_01v8_tt.tcl written by wranel: bin/wranel fit --device nfet_01v8 --corner tt --temp 27
set fit {
    device   nfet_01v8
    corner   tt
    temp     27
    kit      sky130A
    w        4.0
    l        4.0
    window   {10e-12 2e-9}
    points   173
    kappa    0.79463
    i0       1.4034e-13
    ut       0.028974
    rms      0.0428
    check    {vg 0.5 vs 0.2 gm_over_id 27.592 slope_error_pct -0.60 ut_over_kt 1.1202}
}
