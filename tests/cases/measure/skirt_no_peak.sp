Skirt asked after a peak step that found no peak
* ---------------------------------------------------------------------------
* skirt_no_peak.sp  Sweep stops at 500 Hz, under the peak
* ---------------------------------------------------------------------------

.param cpole = 15.38n
.include skirt_chain.inc

.control
ac dec 100 100 500
let measure_y = v(y6)/v(x)
set measure = peak
.include ../../../benches/measure.inc
set measure = skirt
.include ../../../benches/measure.inc
if measure_ok = 1
  echo rolloff_db_oct = $&measure_rolloff
  echo phase_deg = $&measure_phase
end
.endc
.end
