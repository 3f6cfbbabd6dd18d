Peak order with taps 1 and 2 at the same frequency
.param r1 = 620 r2 = 1.24k r3 = 620 r4 = 620
.param c1 = 209.341n c2 = 209.341n c3 = 253.303n c4 = 312.657n
.include four_taps.inc
.end
