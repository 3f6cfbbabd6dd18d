Band-pass whose peak lies above the sweep
* ---------------------------------------------------------------------------
* peak_at_edge.sp  Sweep stops below the 1000 Hz resonance
* ---------------------------------------------------------------------------

Vin X 0 dc 0 ac 1
Rs X Z 1k
Lp Z 0 0.1
Cp Z 0 0.253303u

.control
ac dec 100 10 500
let measure_y = v(z)/v(x)
set measure = peak
.include ../../../benches/measure.inc
if measure_ok = 1
  echo peak_hz = $&measure_peak_hz
end
.endc
.end
