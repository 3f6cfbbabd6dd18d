Roll-off figure printed with a letter in it
* ---------------------------------------------------------------------------
* garbled_rolloff.sp  Good skirt, figure line echoed as 4x.1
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
    echo rolloff12_db_oct = 4x.1
  end
end
.endc
.end
