Peak order with the least step of 0.11% first
.param r1 = 620 r2 = 620 r3 = 620 r4 = 620
.param c1 = 175.905n c2 = 176.292n c3 = 198.082n c4 = 248.474n
.include four_taps.inc
.end
