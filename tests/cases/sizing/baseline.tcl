# baseline.tcl written by wranel: bin/wranel size --out tests/cases/sizing/baseline.tcl
set cochlea {
    targets {
        peaks          {7900 470}
        stages         16
        linear_range   0.0292
        cap_budget     132e-12
        q              1.0
        alpha          3.0
    }
    fits {
        nfet           {corner tt kappa 0.79463 i0 1.4034e-13 ut 0.028974}
        pfet           {corner tt kappa 0.79795 i0 3.3596e-19 ut 0.026829}
    }
    unit {
        mos            {w 4.0  l 4.0}
        mim            {w 22.21 l 22.21}
        res            {w 0.35 l 52.5}
    }
    ota {
        input          {model nfet_01v8 w 4.0 l 4.0 units 1}
        bump           {model nfet_01v8 w 4.0 l 4.0 units 2}
        tail           {model nfet_01v8 w 4.0 l 4.0 units 2}
        load           {model pfet_01v8 w 4.0 l 4.0 units 1}
    }
    mimpair {
        c1             {model cap_mim_m3_1 w 22.21 l 22.21 units 4 farads 3.99976e-12}
        c2             {model cap_mim_m3_1 w 22.21 l 22.21 units 4 farads 3.99976e-12}
    }
    cres {
        body           {nfet T pfet T}
        res_n          {model nfet_01v8 w 4.0 l 4.0 units 7}
        res_p          {model pfet_01v8 w 4.0 l 4.0 units 7}
        bias_n         {model nfet_01v8 w 4.0 l 4.0 units 21}
        bias_p         {model pfet_01v8 w 4.0 l 4.0 units 23}
        sink           {model nfet_01v8 w 4.0 l 4.0 units 4}
        mirror_d       {model pfet_01v8 w 4.0 l 4.0 units 30}
        mirror_n       {model pfet_01v8 w 4.0 l 4.0 units 2}
        mirror_p       {model pfet_01v8 w 4.0 l 4.0 units 4}
        down_d         {model nfet_01v8 w 4.0 l 4.0 units 8}
        down_o         {model nfet_01v8 w 4.0 l 4.0 units 4}
    }
    biasseg {
        resistor       {model res_xhigh_po_0p35 w 0.35 l 52.5 units 8}
        squares        1200
        ohms           3.09619e+06
    }
    apex {
        ct             {model cap_mim_m3_1 w 23.88 l 23.88 units 2 farads 2.30976e-12}
        rt             1.04407e+08
    }
    bias {
        diode_hi       {model nfet_01v8 w 4.0 l 4.0 units 3}
        diode_lo       {model nfet_01v8 w 4.0 l 4.0 units 25}
        iref_hi        5.54682e-08
        iref_lo        3.73913e-08
        diode_hi_amps  5.35605e-08
        diode_lo_amps  3.9299e-08
        line_ohms      4.64429e+07
        line_volts     0.0885988
        line_amps      1.90769e-09
        vb_first       0.4286
        vb_last        0.34
    }
    figures {
        pair_range_v   0.06137
        alpha_real     3.0008
        ratio_n        3.0203
        ratio_p        3.2617
        f0_first       12989
        f0_last        1143.65
    }
    stages {
        {stage 1 f0 12989 peak 7899.79 g 3.26429e-07 ib 3.5707e-08 r 9.19282e+06 fluid 4.76094e-09 density_n 2.26711e-10 density_p 2.06997e-10 rn 1.82573e+07 rp 1.85158e+07 swing 0.001357}
        {stage 2 f0 11046.5 peak 5789.21 g 2.77611e-07 ib 3.0367e-08 r 1.08094e+07 fluid 4.04893e-09 density_n 1.92806e-10 density_p 1.7604e-10 rn 2.14679e+07 rp 2.17718e+07 swing 0.001357}
        {stage 3 f0 9394.45 peak 4549.99 g 2.36094e-07 ib 2.58255e-08 r 1.27102e+07 fluid 3.44341e-09 density_n 1.63972e-10 density_p 1.49713e-10 rn 2.5243e+07 rp 2.56004e+07 swing 0.001357}
        {stage 4 f0 7989.49 peak 3686.59 g 2.00786e-07 ib 2.19633e-08 r 1.49453e+07 fluid 2.92844e-09 density_n 1.39449e-10 density_p 1.27323e-10 rn 2.9682e+07 rp 3.01022e+07 swing 0.001357}
        {stage 5 f0 6794.65 peak 3034.14 g 1.70758e-07 ib 1.86786e-08 r 1.75735e+07 fluid 2.49048e-09 density_n 1.18595e-10 density_p 1.08282e-10 rn 3.49016e+07 rp 3.53957e+07 swing 0.001357}
        {stage 6 f0 5778.5 peak 2522.35 g 1.45221e-07 ib 1.58852e-08 r 2.06638e+07 fluid 2.11803e-09 density_n 1.00858e-10 density_p 9.20882e-11 rn 4.10391e+07 rp 4.162e+07 swing 0.001357}
        {stage 7 f0 4914.31 peak 2111.28 g 1.23503e-07 ib 1.35096e-08 r 2.42975e+07 fluid 1.80127e-09 density_n 8.57749e-11 density_p 7.83162e-11 rn 4.82559e+07 rp 4.89389e+07 swing 0.001357}
        {stage 8 f0 4179.37 peak 1775.55 g 1.05033e-07 ib 1.14892e-08 r 2.85702e+07 fluid 1.53189e-09 density_n 7.29471e-11 density_p 6.66039e-11 rn 5.67417e+07 rp 5.75449e+07 swing 0.001357}
        {stage 9 f0 3554.34 peak 1498.07 g 8.93248e-08 ib 9.77095e-09 r 3.35943e+07 fluid 1.30279e-09 density_n 6.20378e-11 density_p 5.66432e-11 rn 6.67197e+07 rp 6.76642e+07 swing 0.001357}
        {stage 10 f0 3022.78 peak 1266.89 g 7.59661e-08 ib 8.30968e-09 r 3.95019e+07 fluid 1.10796e-09 density_n 5.27599e-11 density_p 4.81721e-11 rn 7.84524e+07 rp 7.9563e+07 swing 0.001357}
        {stage 11 f0 2570.72 peak 1072.16 g 6.46052e-08 ib 7.06696e-09 r 4.64483e+07 fluid 9.42261e-10 density_n 4.48696e-11 density_p 4.09679e-11 rn 9.22483e+07 rp 9.35542e+07 swing 0.001357}
        {stage 12 f0 2186.26 peak 916.865 g 5.49434e-08 ib 6.01008e-09 r 5.46163e+07 fluid 8.01344e-10 density_n 3.81592e-11 density_p 3.4841e-11 rn 1.0847e+08 rp 1.10006e+08 swing 0.001357}
        {stage 13 f0 1859.3 peak 732.263 g 4.67265e-08 ib 5.11126e-09 r 6.42206e+07 fluid 6.81502e-10 density_n 3.24525e-11 density_p 2.96305e-11 rn 1.27545e+08 rp 1.2935e+08 swing 0.001357}
        {stage 14 f0 1581.24 peak 686.599 g 3.97385e-08 ib 4.34686e-09 r 7.55138e+07 fluid 5.79582e-10 density_n 2.75991e-11 density_p 2.51992e-11 rn 1.49974e+08 rp 1.52097e+08 swing 0.001357}
        {stage 15 f0 1344.76 peak 497.43 g 3.37955e-08 ib 3.69678e-09 r 8.8793e+07 fluid 4.92904e-10 density_n 2.34716e-11 density_p 2.14306e-11 rn 1.76347e+08 rp 1.78843e+08 swing 0.001357}
        {stage 16 f0 1143.65 peak 470.121 g 2.87413e-08 ib 3.14392e-09 r 1.04407e+08 fluid 4.1919e-10 density_n 1.99614e-11 density_p 1.82256e-11 rn 2.07357e+08 rp 2.10293e+08 swing 0.001357}
    }
}
