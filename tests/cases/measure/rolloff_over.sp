Skirt falling at 40.5 dB/oct from 10 dB to 40 dB down
* ---------------------------------------------------------------------------
* rolloff_over.sp  Six poles at 10k and 15.38n
* ---------------------------------------------------------------------------

.param cpole = 15.38n
.include skirt_chain.inc

.control
ac dec 100 100 10k
let measure_y = v(y6)/v(x)
set measure = peak
.include ../../../benches/measure.inc
if measure_ok = 1
  echo peak_hz = $&measure_peak_hz
  set measure = skirt
  .include ../../../benches/measure.inc
  if measure_ok = 1
    echo rolloff_db_oct = $&measure_rolloff
    echo phase_deg = $&measure_phase
  end
end
.endc
.end
