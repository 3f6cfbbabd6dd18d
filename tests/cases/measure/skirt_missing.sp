Sweep that ends before the skirt falls 40 dB
* ---------------------------------------------------------------------------
* skirt_missing.sp  Sweep stops at 1.5 kHz, under the 40 dB point
* ---------------------------------------------------------------------------

.param cpole = 15.38n
.include skirt_chain.inc

.control
ac dec 100 100 1.5k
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
