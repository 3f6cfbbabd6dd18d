# baseline.tcl written by wranel: bin/wranel size --out tests/cases/sizing/baseline.tcl
set cochlea {
    targets {
        peaks          {7900 470}
        stages         16
        linear_range   0.0292
        cap_budget     66e-12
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
        c1             {model cap_mim_m3_1 w 22.21 l 22.21 units 2 farads 1.99988e-12}
        c2             {model cap_mim_m3_1 w 22.21 l 22.21 units 2 farads 1.99988e-12}
    }
    cres {
        body           {nfet T pfet T}
        res_n          {model nfet_01v8 w 4.0 l 4.0 units 4}
        res_p          {model pfet_01v8 w 4.0 l 4.0 units 4}
        bias_n         {model nfet_01v8 w 4.0 l 4.0 units 12}
        bias_p         {model pfet_01v8 w 4.0 l 4.0 units 13}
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
        ct             {model cap_mim_m3_1 w 23.91 l 23.91 units 1 farads 1.15777e-12}
        rt             2.07818e+08
    }
    bias {
        diode_hi       {model nfet_01v8 w 4.0 l 4.0 units 5}
        diode_lo       {model nfet_01v8 w 4.0 l 4.0 units 49}
        iref_hi        4.65415e-08
        iref_lo        3.65795e-08
        diode_hi_amps  4.46333e-08
        diode_lo_amps  3.84877e-08
        line_ohms      4.64429e+07
        line_volts     0.0886224
        line_amps      1.9082e-09
        vb_first       0.4033
        vb_last        0.3147
    }
    figures {
        pair_range_v   0.06137
        alpha_real     2.9845
        ratio_n        3.0203
        ratio_p        3.2617
        f0_first       12988.8
        f0_last        1142.9
        dr_1pct_v      0.2579
        dr_aim_v       0.2408
    }
    stages {
        {stage 1 f0 12988.8 peak 7909.68 g 1.63213e-07 ib 1.78533e-08 r 1.82861e+07 fluid 2.38044e-09 density_n 1.9837e-10 density_p 1.83111e-10 rn 3.65151e+07 rp 3.66294e+07 swing 0.001334}
        {stage 2 f0 11045.9 peak 5796.4 g 1.38798e-07 ib 1.51827e-08 r 2.15026e+07 fluid 2.02436e-09 density_n 1.68696e-10 density_p 1.5572e-10 rn 4.29381e+07 rp 4.30726e+07 swing 0.001334}
        {stage 3 f0 9393.53 peak 4555.5 g 1.18035e-07 ib 1.29115e-08 r 2.5285e+07 fluid 1.72153e-09 density_n 1.43461e-10 density_p 1.32426e-10 rn 5.0491e+07 rp 5.06491e+07 swing 0.001334}
        {stage 4 f0 7988.37 peak 3690.9 g 1.00379e-07 ib 1.09801e-08 r 2.97326e+07 fluid 1.46401e-09 density_n 1.22001e-10 density_p 1.12616e-10 rn 5.93724e+07 rp 5.95584e+07 swing 0.001334}
        {stage 5 f0 6793.4 peak 3037.6 g 8.53632e-08 ib 9.3376e-09 r 3.49626e+07 fluid 1.24501e-09 density_n 1.03751e-10 density_p 9.57703e-11 rn 6.98161e+07 rp 7.00348e+07 swing 0.001334}
        {stage 6 f0 5777.18 peak 2525.16 g 7.25938e-08 ib 7.9408e-09 r 4.11126e+07 fluid 1.05877e-09 density_n 8.82311e-11 density_p 8.14441e-11 rn 8.20969e+07 rp 8.2354e+07 swing 0.001334}
        {stage 7 f0 4912.98 peak 2113.58 g 6.17346e-08 ib 6.75295e-09 r 4.83444e+07 fluid 9.00393e-10 density_n 7.50328e-11 density_p 6.9261e-11 rn 9.65378e+07 rp 9.68402e+07 swing 0.001334}
        {stage 8 f0 4178.06 peak 1777.42 g 5.24998e-08 ib 5.74279e-09 r 5.68482e+07 fluid 7.65705e-10 density_n 6.38087e-11 density_p 5.89004e-11 rn 1.13519e+08 rp 1.13874e+08 swing 0.001334}
        {stage 9 f0 3553.07 peak 1499.61 g 4.46465e-08 ib 4.88373e-09 r 6.68479e+07 fluid 6.51164e-10 density_n 5.42637e-11 density_p 5.00896e-11 rn 1.33487e+08 rp 1.33905e+08 swing 0.001334}
        {stage 10 f0 3021.57 peak 1268.14 g 3.79679e-08 ib 4.15318e-09 r 7.86065e+07 fluid 5.53758e-10 density_n 4.61465e-11 density_p 4.25967e-11 rn 1.56968e+08 rp 1.57459e+08 swing 0.001334}
        {stage 11 f0 2569.58 peak 1073.18 g 3.22883e-08 ib 3.53191e-09 r 9.24335e+07 fluid 4.70922e-10 density_n 3.92435e-11 density_p 3.62248e-11 rn 1.84578e+08 rp 1.85157e+08 swing 0.001334}
        {stage 12 f0 2185.2 peak 917.705 g 2.74583e-08 ib 3.00358e-09 r 1.08693e+08 fluid 4.00477e-10 density_n 3.33731e-11 density_p 3.08059e-11 rn 2.17046e+08 rp 2.17726e+08 swing 0.001334}
        {stage 13 f0 1858.32 peak 733.325 g 2.33509e-08 ib 2.55428e-09 r 1.27812e+08 fluid 3.4057e-10 density_n 2.83809e-11 density_p 2.61977e-11 rn 2.55225e+08 rp 2.56024e+08 swing 0.001334}
        {stage 14 f0 1580.33 peak 687.289 g 1.98579e-08 ib 2.17219e-09 r 1.50294e+08 fluid 2.89625e-10 density_n 2.41354e-11 density_p 2.22788e-11 rn 3.00119e+08 rp 3.01059e+08 swing 0.001334}
        {stage 15 f0 1343.94 peak 498.124 g 1.68874e-08 ib 1.84725e-09 r 1.76731e+08 fluid 2.463e-10 density_n 2.0525e-11 density_p 1.89462e-11 rn 3.5291e+08 rp 3.54016e+08 swing 0.001334}
        {stage 16 f0 1142.9 peak 470.55 g 1.43612e-08 ib 1.57093e-09 r 2.07818e+08 fluid 2.09457e-10 density_n 1.74547e-11 density_p 1.61121e-11 rn 4.14988e+08 rp 4.16288e+08 swing 0.001334}
    }
}
