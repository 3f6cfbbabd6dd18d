Peak order with tap 4 peaking above the sweep
.param r1 = 620 r2 = 620 r3 = 620 r4 = 620
.param c1 = 209.341n c2 = 253.303n c3 = 312.657n c4 = 500.251p
.include four_taps.inc
.end
