Cubic with its 1% point at 0.2 V, first level at 0.18 V
.param start=0.18 cubic=1 k=1.0309278 c_low=0 c_high=0 thr=1
.csparam start={start}
.include level.inc
.end
