First level over the most level
.param start=0.9 cubic=1 k=1.0309278 c_low=0 c_high=0 thr=1
.csparam start={start}
.include level.inc
.end
