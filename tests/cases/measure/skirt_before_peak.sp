Skirt asked before any peak step
* ---------------------------------------------------------------------------
* skirt_before_peak.sp  Skirt of a good sweep with no peak step
* ---------------------------------------------------------------------------

.param cpole = 15.38n
.include skirt_chain.inc

.control
ac dec 100 100 10k
let measure_y = v(y6)/v(x)
set measure = skirt
.include ../../../benches/measure.inc
if measure_ok = 1
  echo rolloff_db_oct = $&measure_rolloff
  echo phase_deg = $&measure_phase
end
.endc
.end
