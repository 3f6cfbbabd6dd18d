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
        rt             1.43469e+08
    }
    bias {
        diode_hi       {model nfet_01v8 w 4.0 l 4.0 units 4}
        diode_lo       {model nfet_01v8 w 4.0 l 4.0 units 44}
        iref_hi        4.24727e-08
        iref_lo        3.8281e-08
        diode_hi_amps  4.04628e-08
        diode_lo_amps  4.02909e-08
        line_ohms      4.64429e+07
        line_volts     0.0933463
        line_amps      2.00992e-09
        vb_first       0.4146
        vb_last        0.3213
    }
    figures {
        pair_range_v   0.06137
        alpha_real     2.9845
        ratio_n        3.0203
        ratio_p        3.2617
        f0_first       12988.8
        f0_last        1142.9
        dr_1pct_v      0.2586
        dr_aim_v       0.2414
    }
    stages {
        {stage 1 f0 11956.5 peak 7897.69 g 1.71197e-07 ib 2.02314e-08 r 1.36994e+07 alpha 2.34531 fluid 2.69752e-09 density_n 2.24793e-10 density_p 2.07501e-10 rn 2.73561e+07 rp 2.74418e+07 swing 0.001435}
        {stage 2 f0 10314.7 peak 5881.42 g 1.47636e-07 ib 1.73241e-08 r 1.59351e+07 alpha 2.35259 fluid 2.30988e-09 density_n 1.9249e-10 density_p 1.77683e-10 rn 3.18204e+07 rp 3.192e+07 swing 0.001431}
        {stage 3 f0 8876.1 peak 4666.9 g 1.27002e-07 ib 1.48023e-08 r 1.85808e+07 alpha 2.3598 fluid 1.97363e-09 density_n 1.64469e-10 density_p 1.51818e-10 rn 3.71036e+07 rp 3.72198e+07 swing 0.001427}
        {stage 4 f0 7637.81 peak 3802.64 g 1.09247e-07 ib 1.26475e-08 r 2.16655e+07 alpha 2.3669 fluid 1.68634e-09 density_n 1.40528e-10 density_p 1.29718e-10 rn 4.32634e+07 rp 4.33989e+07 swing 0.001423}
        {stage 5 f0 6571.98 peak 3138.44 g 9.39704e-08 ib 1.08064e-08 r 2.5262e+07 alpha 2.37388 fluid 1.44086e-09 density_n 1.20072e-10 density_p 1.10835e-10 rn 5.04451e+07 rp 5.06031e+07 swing 0.001419}
        {stage 6 f0 5646.45 peak 2612.91 g 8.07095e-08 ib 9.22231e-09 r 2.94938e+07 alpha 2.38043 fluid 1.22964e-09 density_n 1.0247e-10 density_p 9.45878e-11 rn 5.88956e+07 rp 5.908e+07 swing 0.001415}
        {stage 7 f0 4844.25 peak 2182.61 g 6.92199e-08 ib 7.86124e-09 r 3.44783e+07 alpha 2.38658 fluid 1.04816e-09 density_n 8.73471e-11 density_p 8.06281e-11 rn 6.88489e+07 rp 6.90645e+07 swing 0.001412}
        {stage 8 f0 4155.87 peak 1836.7 g 5.93638e-08 ib 6.70104e-09 r 4.03046e+07 alpha 2.39263 fluid 8.93471e-10 density_n 7.4456e-11 density_p 6.87286e-11 rn 8.04833e+07 rp 8.07353e+07 swing 0.001408}
        {stage 9 f0 3565.18 peak 1548.63 g 5.09092e-08 ib 5.71206e-09 r 4.71148e+07 alpha 2.39858 fluid 7.61608e-10 density_n 6.34674e-11 density_p 5.85853e-11 rn 9.40825e+07 rp 9.43772e+07 swing 0.001405}
        {stage 10 f0 3051.12 peak 1309.68 g 4.35547e-08 ib 4.86013e-09 r 5.51836e+07 alpha 2.4035 fluid 6.48017e-10 density_n 5.40015e-11 density_p 4.98475e-11 rn 1.10195e+08 rp 1.1054e+08 swing 0.001401}
        {stage 11 f0 2610.45 peak 1108.21 g 3.7252e-08 ib 4.13444e-09 r 6.46473e+07 alpha 2.40824 fluid 5.51258e-10 density_n 4.59382e-11 density_p 4.24045e-11 rn 1.29093e+08 rp 1.29497e+08 swing 0.001398}
        {stage 12 f0 2233.35 peak 948.448 g 3.18604e-08 ib 3.5171e-09 r 7.57331e+07 alpha 2.41289 fluid 4.68947e-10 density_n 3.90789e-11 density_p 3.60728e-11 rn 1.5123e+08 rp 1.51703e+08 swing 0.001395}
        {stage 13 f0 1909.16 peak 753.319 g 2.72269e-08 ib 2.9902e-09 r 8.87729e+07 alpha 2.41701 fluid 3.98693e-10 density_n 3.32244e-11 density_p 3.06687e-11 rn 1.77269e+08 rp 1.77824e+08 swing 0.001392}
        {stage 14 f0 1629.53 peak 717.25 g 2.32316e-08 ib 2.53938e-09 r 1.04178e+08 alpha 2.42023 fluid 3.38584e-10 density_n 2.82154e-11 density_p 2.6045e-11 rn 2.08032e+08 rp 2.08683e+08 swing 0.001389}
        {stage 15 f0 1390.81 peak 525.948 g 1.9822e-08 ib 2.15653e-09 r 1.22256e+08 alpha 2.42336 fluid 2.87538e-10 density_n 2.39615e-11 density_p 2.21183e-11 rn 2.4413e+08 rp 2.44895e+08 swing 0.001386}
        {stage 16 f0 1187.05 peak 469.804 g 1.69125e-08 ib 1.83141e-09 r 1.43469e+08 alpha 2.42642 fluid 2.44187e-10 density_n 2.0349e-11 density_p 1.87837e-11 rn 2.8649e+08 rp 2.87387e+08 swing 0.001383}
    }
}
