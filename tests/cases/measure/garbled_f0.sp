Harmonics asked at a frequency of zero
* ---------------------------------------------------------------------------
* garbled_f0.sp  measure_f0 left at 0, as after a failed peak
* ---------------------------------------------------------------------------

Vin X 0 dc 0 sin(0 0.02 1k)
By Y 0 v = v(x) + 50*v(x)*v(x)*v(x)
Ry Y 0 1k

.control
let measure_f0     = 0
let measure_settle = 2
let measure_window = 4
let measure_points = 1000
let measure_values = vector(1)*0 - 1
set measure_signal = "v(y)"
set measure = harmonics
.include ../../../benches/measure.inc
if measure_ok = 1
  let measure_values[0] = measure_hd3_pct
end
set measure_name = hd3_pct
set measure = greatest
.include ../../../benches/measure.inc
.endc
.end
