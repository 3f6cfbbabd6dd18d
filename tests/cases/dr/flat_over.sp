HD3 of 1.005% at every level
.param start=0.1 cubic=0 k=0 c_low=0.0414497 c_high=0.0414497 thr=1
.csparam start={start}
.include level.inc
.end
