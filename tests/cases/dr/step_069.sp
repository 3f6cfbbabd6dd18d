HD3 of 0.69% up to 0.2 V and 1.37% above
.param start=0.15 cubic=0 k=0 c_low=0.0281834 c_high=0.0571488 thr=0.2
.csparam start={start}
.include level.inc
.end
