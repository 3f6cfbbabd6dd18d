Peak order with tap 2 peaking above tap 1
.param r1 = 620 r2 = 620 r3 = 620 r4 = 620
.param c1 = 209.341n c2 = 207.461n c3 = 253.316n c4 = 312.673n
.include four_taps.inc
.end
