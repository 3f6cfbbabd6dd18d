# nfet_01v8_tt.tcl garbled: the fit is cut off inside its dictionary
set fit {
    device   nfet_01v8
    corner   tt
    kappa    0.79463
