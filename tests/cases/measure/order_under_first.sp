Peak order with the least step of 0.09% first
.param r1 = 620 r2 = 620 r3 = 620 r4 = 620
.param c1 = 175.905n c2 = 176.222n c3 = 198.003n c4 = 248.374n
.include four_taps.inc
.end
