Peak order with the least step of 0.11% last
.param r1 = 620 r2 = 620 r3 = 620 r4 = 620
.param c1 = 175.905n c2 = 220.655n c3 = 247.928n c4 = 248.474n
.include four_taps.inc
.end
